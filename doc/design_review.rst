Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand and with small difference-equation runs. A second reading of the plan added cases
S1 to S3. Each row gives the failing case, its severity, the fix that the design carries, and the
run or test that covers it. Status is the state of the schematic design described in the
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - A 16-segment ladder put the flash thresholds at 50 mV steps while each int3 DAC unit moves
       v3 by 57.1 mV, so the last loop had a gain of 8/7 and about an eighth of E1 leaked past the
       cancellation at every corner.
     - moderate
     - 14-segment rppd ladder, comparator k on taps 7+k and 7-k, thresholds at multiples of
       57.1 mV.
     - flash_trip bench at tt, ss_cold and ff_hot (own check, printed by CI). Met: every trip point
       within 2.2 mV of 57.14 k mV.
   * - R2
     - v3 sat at vdd/2 while the ladder sat at a fixed 0.6 V, so the four-input latch gain moved
       with supply (5 to 9 dB lost), and the int2 and int3 DAC branches moved the OTA input common
       mode.
     - serious
     - One common mode, vcm = vdd/2, for integrator outputs, input, reference and ladder. The
       benches centre input and reference on vdd/2, and vcm is an output pin.
     - flash_trip at the three corners, sndr_corners. sndr_corners met at every corner, 66.5 dB at
       ss_cold after the switch change of R11.
   * - R3
     - About 650 PSP devices put the 288-cycle modulator run at 13 to 40 minutes a corner, and a
       fault on the modulator row would rerun every corner.
     - serious
     - A 16-cycle run at tt is timed first and must stay under 2 s a cycle. Only y1, t, v1 to v3
       and the supply and reference currents are saved. Planted faults sit on short benches.
     - The timing runs in doc/run_time.md and the cpu_s figure of every modulator run. Against
       the 4 s of the revised plan (R16) the run at tt with int1 extracted took 3.89 s a cycle of
       elapsed time on one day and 5.43 s a cycle of CPU on another, when the machine ran the same
       deck about 1.4 times slower, so the 4 s is not held (signoff/pending). The 2 s of the first
       plan is not met.
   * - R4
     - A 256-cycle SNDR reading varies from 61 to 80 dB with stimulus phase, and a symmetric
       window leaks the tone, so a 3 dB agreement goal would pass or fail by chance.
     - serious
     - The estimator is tested product code with a periodic window, a fixed stimulus phase,
       integrators at zero at the start, and a known-answer test against a long record.
     - tests/test_sndr.py, tests/test_modulator_records.py. The model bench prints the median
       over 32 start states beside its pooled figure (sndr_nonoise_median_db, 68.7 dB at tt), and
       doc/estimator.md records how often nearby start states part by over 3 dB (46 %), so the
       typical transistor row should pool records (R18).
   * - R5
     - The noise budget counted int1 only. int2 noise reaches the input through (1 - z^-1)/g1,
       and with Cs2 = 0.4 pF the total reached 64 to 66 uVrms.
     - moderate
     - Cs2 = Cf2 = 0.8 pF. The noise bench reports int1 and int2 referred to the input.
     - noise bench at 85 C (row input_noise). Met: 55.5 uVrms at ff_hot, extracted, with Cs2 = Cf2 = 1.2 pF
       (R14).
   * - R6
     - A constant-gm bias raises overdrive by 1.5 to 1.9 times from -40 C to 85 C, so a stack
       sized at ss_cold collapses at ss, 1.08 V and 85 C.
     - serious
     - The output stack is sized at ss, 1.08 V, 85 C with at most 0.1 V of saturation voltage a
       device, and the cascode gates come from replica bias.
     - ota_dc at every corner and both temperature ends (row ota_gain). Met, 56.4 dB lowest at
       ss_cold, 85 C. Missed at two crossings at 1.08 V, 85 C with bcs passives, listed.
   * - R7
     - With the input shorted and 40 dB first-stage gain, the leaky 1-bit stage locks into its
       period-2 idle pattern and the calibration search drifts to low codes.
     - serious
     - While cal_en is high, an LFSR bit dithers the stage-1 threshold between taps 8/6 and 6/8.
     - The threshold switch is built in lemcas_modulator and the LFSR in lemcas_logic.
       model_cal (row cal_gain) prints the code that the search ends on beside the sine-driven
       best code and repeats the search with the noise halved and doubled: met, 6.34 dB at
       code 16 against a best code of 18. The search ends 2 to 5 codes low and the gain falls to
       4.87 dB with doubled noise, listed as calibration_code_bias.
   * - R8
     - Stability was shown for int1 in p2 only, while p1 has a feedback factor of 0.95 into
       1.5 pF and int2 and int3 were not checked.
     - moderate
     - ota_loop opens each loop in both phases of all three integrators, with their networks
       and loads, and prints the lowest margins.
     - ota_loop (rows ota_stability and cmfb_stability). Both met on the schematic after the loop bench held int2's bootstrapped gates (doc/failures/ota_loop_bench.md), 70.6 deg and 71.2 deg lowest where rerun.
   * - R9
     - lemcas_cmfb had no voltage to charge its bias capacitors to, so the output common mode
       followed a gate voltage by 0.1 to 0.2 V. lemcas_tg had no body pins.
     - moderate
     - lemcas_ota exports vbcm from a replica, lemcas_cmfb switches between vcm and vbcm, and
       lemcas_tg has vdd and vss.
     - Output common mode of the integrators in the modulator run (own check). Met: within 6 mV of vcm
       at every corner.
   * - R10
     - The settling budget paired a 2 ns slew with gm of 1 mS, where the real slew is 2.7 to
       5 ns, so 1 mS needs about 27 ns.
     - moderate
     - gm at least 2 mS with a tail of about 0.27 mA.
     - int1_step at every corner and both temperature ends (row int1_settling). Missed at tt, 85 C
       and ss_cold with Cu1 = 0.8 pF (28.7 and 43.0 ns, extracted), listed (R13, R17).
   * - S1
     - The only configuration is of kind models, so a drawn int1 with a slow wiring or an LVS
       error would never be judged on its extracted netlist.
     - serious
     - A configuration of kind analog for the drawn lemcas_int1, holding int1_settling and
       input_noise on its extracted netlist.
     - signoff/lemcas_int1.toml, of kind analog: zero DRC errors, an LVS match, int1_settling on the
       extraction, and a planted layout fault caught by LVS. The noise row stays in the models
       configuration, where the noise bench simulates the same extraction.
   * - S2
     - With p1 made from clk high, the latches change their outputs close to the clk edge on
       which the logic registers them, so a clock-tree delay can capture a stale y1.
     - serious
     - p1 starts on the falling edge of clk, the strobe follows the end of p2, and the logic
       registers y1 and t on the rising edge, half a period later.
     - lemcas_clockgen and the modulator run with the cancellation RTL in co-simulation. Input
       delays for the OpenROAD flow wait for the flow, listed in signoff/pending.
   * - S3
     - Dividing all OTA noise by the oversampling ratio counts only a sixteenth of the flicker
       noise, which already lies in band.
     - moderate
     - The noise estimate fits S(f) = W + K/f to the .noise spectrum, divides only the white
       part by the oversampling ratio, and counts flicker from 1 kHz to 500 kHz whole.
     - tests/test_noise.py and the noise bench. Passing both parts to the model waits for the
       model, listed in signoff/pending.

Review of the first cut
-----------------------

A review of the first cut reran its OTA, switch and noise benches at the corners and timed
short modulator runs, and a second reading of the revised plan checked it by hand. Their cases
are R11 to R21.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R11
     - Transmission gates hardly conduct near vdd/2 at ss_cold (17.8 kohm at 0.54 V for a
       4u/8u gate), so int1's input path left 5 to 17 mV near each zero crossing and the
       modulator read 39.1 dB at ss_cold.
     - serious
     - int1 samples through lemcas_bootsw with no gate in series, and the calibration short is a
       second bootstrapped switch. int2 samples v1 through bootstrapped switches, and its gates
       at vcm are sized for 3 ns at ss_cold.
     - switch bench at the three corners (own check), sndr_corners, crossings.
       Met: int1's sampling error 0.0009 mV at ss_cold, -40 C, against 73.4 mV with gates, and 0.0019 mV at ss, 1.08 V, -40 C, bcs (commit c1c2f4d), once the bench read its errors after its own start had died away (doc/failures/switch_bench_start.md); ss_cold reads 67.6 dB with int1 extracted (CI run of 454b7dc).
   * - R12
     - The booster's level-shift diode put the booster in triode at ff, 85 C, and the gain fell
       to 51.4 dB, with stack saturation voltages of 0.14 to 0.17 V at ss, 85 C.
     - serious
     - Each NMOS cascode has a booster amplifier, an NMOS pair against a fold-node reference
       lifted by matched PMOS followers. The PMOS side has 1 um loads.
     - ota_gain at every corner and both temperature ends. Met at every corner: 56.4 dB lowest, at ss_cold, 85 C. Missed at two crossings (54.0 and 54.3 dB at 1.08 V, 85 C, bcs), listed.
   * - R13
     - The booster's unity-gain frequency sat on the loop crossover (45.6 deg at ff, -40 C), and
       the sinks carried less than the tail, so a full-scale kick cut a cascode off (24.8 ns).
     - serious
     - Small booster input devices, sinks at 1.28 times the tail, 1.2 pF int1 output loads for
       the sampling-phase margin.
     - ota_stability and int1_settling at every corner. ota_stability met at every corner on the extraction, 71.0 deg lowest at ff_hot, -40 C (CI run of c1c2f4d); at ss_cold, -40 C the loop bench gives Newton a first guess, without which the extraction's operating point was not found. int1_settling missed at tt, 85 C and at ss_cold (28.7 and 42.0 to 43.0 ns, extracted) after the seven attempts in doc/failures/lemcas_ota.md, listed; the seventh found that the 1.2 pF loads are not needed for the margin but that the row needs about 2.2 times int1's amplifier current, beyond the power limit.
   * - R14
     - Input noise read 91 to 124 uVrms: half of the OTA's white noise from loads, cascodes and
       boosters, floating summing nodes in the noise deck, and switch noise counted twice.
     - serious
     - The noise deck holds the summing nodes through noiseless 1 Gohm and sums each device's
       own white and flicker terms apart from kT/C. Cu1 is 0.8 pF, int2's capacitors 1.5 times
       larger, and int1 and int2 carry output loads.
     - input_noise at 85 C, with each contribution printed; tests/test_noise.py. Met: 55.5 uVrms at ff_hot, 85 C, extracted, against 60. The plan's 50 uVrms is missed, because the white-noise factor is 8.4 to 9.7, listed.
   * - R15
     - int2's OTA kept 62 dB over +-0.4 V but 38.9 dB over +-0.5 V at ss, -40 C, and ota_dc tested
       int1's bias only.
     - moderate
     - The amplifier holds 55 dB over each integrator's own swing plus 0.1 V at its own bias.
     - ota_bias at the three corners (own check, printed by CI). Met at the three corners: int2 55.5 dB lowest over +-0.5 V, at ss_cold, 85 C (ota_bias, schematic). The 0.09 V stack rule is missed for cascodes and loads (0.096 to 0.117 V), listed.
   * - R16
     - The modulator run cost 11.7 s of CPU a cycle, an hour a corner and 65 minutes of CI, with
       parallel subcircuit copies and a first decision taken at a metastable operating point.
     - serious
     - One kit device a side with m for every wide gate, solver settings accepted against a
       tight-tolerance run, latches in a definite state at the start.
     - cpu_s of every modulator run; doc/run_time.md. The extraction's fingers are merged into kit devices with m, and the deck uses the trapezoidal rule, accepted against tight runs. The common-mode loops start at their target, the logic's bench edges are slower and int2 and int3 pass each reference through one device. Met: 3.89 s of CPU a cycle at tt with most of the machine to itself, against the plan's 4 s. The first cut took 11.7 s.
   * - R17
     - The OTA rules did not fit 1.08 V for int2's swing, and a white-noise factor of 2 was out
       of reach.
     - serious
     - Stack rule of 0.09 V at int2's bias printed by ota_bias, noise bought with capacitance.
     - ota_bias, input_noise, int1_settling. Noise met, stack rule missed (see R15), int1 gm 2.95 mS at ss_cold against 3.5 mS, listed.
   * - R18
     - One 256-cycle reading scatters by about 2.9 dB, so a 3 dB agreement goal is decided by
       chance.
     - serious
     - A lower-spread estimator and pooled transistor records at tt.
     - model_agreement_db. A lowpass and sine fit warmed up on the 32 start-up cycles reads 15
       to 30 dB low, so the Hann estimator stays. The modulator bench can pool records run side by
       side at tt and the model runs the same ones, but four records took CI to 39 minutes and
       two to 46, so one is run. Two faithful readings of one record part by over 3 dB in 48 %
       of trials against the plan's 2 %, which needs about ten records, listed as
       estimator_spread (doc/estimator.md).
   * - R19
     - Running lemcas_cancel outside ngspice would leave logic that acts every cycle out of the
       transistor run, and the timing was taken on a netlist without the new devices.
     - serious
     - lemcas_cancel stays co-simulated, every solver setting is accepted on v1 to v3 at every
       phase end at tt and ss_cold, and the timing is repeated on the final netlist.
     - doc/run_time.md and cpu_s. xtrtol and a looser reltol were tried and rejected, gear was replaced by the trapezoidal rule after both were compared with tight runs on the extracted netlist. Timing repeated on the final netlist with int1 extracted, 3.89 s a cycle at tt. xtrtol=2 was tried again from the defined start and stopped the run at ss_cold.
   * - R20
     - The drawn int1 could not enter the loop and noise benches, which opened the loop inside
       the schematic.
     - serious
     - lemcas_int1 brings sump, sumn, gatep, gaten, cmcfb and cmcota out as ports, joined by
       net name in the modulator and int1_step decks.
     - ota_loop, noise, int1_step and modulator on the extraction. Met: CI's models configuration simulates the extraction of int1, with its fingers merged, in ota_loop, noise, int1_step and the modulator (CI run of c1c2f4d), and the analog configuration judges int1_settling on Magic's extraction.
   * - R21
     - A bootstrapped gate rising in a few hundred ps saw 1.5 to 1.6 V gate to drain at ff,
       1.32 V.
     - moderate
     - The gate rises through a weak pass device over about 2 ns, and the switch bench prints
       each device's peak voltages.
     - switch bench at ff, -40 C and 85 C. The signal device stays within vdd. Helper devices see at most 1.38 V gate to source or drain at ff_hot, -40 C, and up to 1.73 V drain to source there, 1.59 V at ss_cold from the gate-clamp cascode for about 50 ps as the switch opens (CI run of c1c2f4d), and the gate rises in 1.15 ns against 1.4 ns, both listed.
   * - R22
     - int1_settling missed on the extraction (28.7 ns at tt, 42.0 ns at ss_cold, 85 C). The
       linear loop set the time, and the effective Gm needed about 2.3 times.
     - serious
     - Settling budget of 20 ns on the schematic at ss, 1.08 V, 85 C. Two amplifiers cut at
       int1's bias and compared; the folded cascode at 1.3 mA with the tail at twice each output
       branch came closer and was built out (doc/ota.md).
     - int1_step at every corner on the extraction. The 1.3 mA folded cascode meets the budget
       on the schematic (18.4 ns at ss_cold, 85 C) but reads 28.0 ns on the merged extraction,
       and it lowers cal_gain to 5.54 dB, so it is not in the design yet. The committed
       amplifier still misses the row on the former drawing, listed with its attempts.
   * - R23
     - int1's 1.2 pF output load bought a p1 margin that the loop bench showed it did not need,
       and cost about 3 ns of settling.
     - moderate
     - No output load with the faster amplifier, whose p1 margin holds without a switched load.
     - ota_loop at ff_hot and ss_cold, -40 C. With the 1.3 mA folded cascode and no load,
       int1's p1 margin reads 85.7 and 88.1 deg on the schematic. The committed design keeps its
       1.2 pF until that amplifier is adopted.
   * - R24
     - The drawing added 2 to 5 ns to the settling and slowed the bootstrapped input gate from
       2.5 to about 20 ns, with int1's sampling error at 0.305 mV at ss_cold.
     - serious
     - Amplifier on the switches' side of the array, array rows facing in pairs, each
       bootstrapped switch a local subcell wired within itself.
     - int1_step and the switch bench on the extraction. The redrawn int1 passed DRC and LVS,
       stayed within 1.96 ns of the schematic at ss_cold, 85 C and met the sampling error on the
       extraction (at most 0.0026 mV), but it lowered cal_gain to 5.75 dB in a clean-clone CI
       run (commit 1e73ba3), so the committed drawing is the former one, and
       switch_int1_extracted stays listed (doc/failures/layout_int1_settling.md).
   * - R25
     - A helper device of the bootstrapped switch saw up to 1.87 V drain to source at the edges,
       because the reset pulled the gate-clamp cascode's source down faster than the gate.
     - moderate
     - A follower on the top plate ahead of the cascode, so the cascode's source cannot fall more
       than a threshold below the boosted plate; slower clock-gating NANDs in int1.
     - switch bench at the three corners and the crossings. The fix read at most 1.248, 1.157,
       1.370 and 1.378 V on the schematic against 1.30, 1.18, 1.42 and 1.42 V. It was drawn
       with the redrawn int1 and left out with it, so bootsw_device_voltage stays listed
       (doc/failures/lemcas_bootsw.md).
   * - R26
     - The OTA's white-noise factor read 8.4 at int1, mostly from the boosters reaching the
       output through the fold node's conductance.
     - moderate
     - Fold nodes 80 mV clear of the sinks' Vdsat, 40 fF on each booster output, narrower sinks
       in the 1.3 mA folded cascode; the noise table lists each device group.
     - noise at 85 C with its table. The 1.3 mA folded cascode reads a factor of 5.87 on the
       extraction; the committed amplifier keeps its 8.4, listed as ota_noise_factor. The own
       checks print the device groups' shares.
   * - R28
     - The recycling amplifier slews lopsided and cuts a cascode off on every large step, with
       the outputs' common mode dipping.
     - serious
     - int1_step prints the outputs' common mode at 24 ns; the recycling candidate clamps its fold
       nodes.
     - int1_step. The recycling candidate read -12.7 mV at ss_cold, 85 C and was not kept; the
       1.3 mA folded cascode reads 0.2 mV there on the schematic and -18.5 mV on the extraction.
   * - R29
     - Without the output load the recycling amplifier's p1 margin fails unless a load is switched
       on in p1 only.
     - serious
     - The recycling candidate switched 1 pF onto each output in p1; the 1.3 mA folded cascode needs
       none.
     - ota_loop in p1 at ss_cold and ff_hot, -40 C. The candidate read 67.2 deg (int1) at
       ss_cold; the 1.3 mA folded cascode 88.1 and 85.7 deg.
   * - R30
     - A plain K = 3 mirror cannot meet its pole rule and keep its ratio.
     - serious
     - Short mirror with a cascode in its diode branch; ota_dc prints the ratio and the pole.
     - ota_dc on the recycling candidate: K 2.94 to 3.05, pole 3.85 times the p2 crossover at
       ss_cold, -40 C against four. The candidate was not kept, so the design has no mirror.
   * - R31
     - The noise budget was derived from Gm, while sampled OTA noise goes as the noise factor
       over beta C_eff; the recycling input alone gives a factor of 2.5.
     - serious
     - Noise bought with quiet boosters and fold nodes clear of triode; the factor compared with
       an ideal pair of the same Gm; the table lists each device group.
     - noise at 85 C. The recycling candidate read 4.75 against an ideal pair but 66.4 uVrms in
       all; the 1.3 mA folded cascode 58.2 uVrms on the schematic and 53.7 on the extraction.
