# LEMCAS datasheet

LEMCAS converts a differential input of 0.8 V peak-to-peak full scale into a 1-bit first-stage stream y1 and a 3-bit second-stage thermometer code t[6:0], clocked at 16 MHz. The logic lemcas_logic combines them into an 18-bit output whose first-stage quantization error cancels and whose second-stage error is shaped to third order over the 500 kHz band, and at start-up it calibrates one coefficient of that cancellation to the integrators as built. The first integrator is drawn and every bench that holds it simulates its extraction. The other blocks are schematics with junction areas and estimated wire loads. Every figure below names the run that made it.

## Operation

The two stages share one two-phase clock. Every integrator samples in p1 and integrates in p2, and p1 starts after the falling edge of clk. int1 samples its input, and int2 samples v1, through bootstrapped NMOS switches whose gate follows the signal plus the supply, so their resistance does not rise near vdd/2 at the slow corner. Both quantizers strobe in the gap after p2d falls and before p1 rises, and their set-reset latches hold y1 and t through the next p2, where they drive the DAC switches. The logic registers y1 and t on the rising edge of clk, half a period after the strobe.

| integrator | branches | capacitors, each side |
|---|---|---|
| int1 | input and y1 DAC on one capacitor, g1 = 1/4 | Cs1 = 3.2 pF as 4 units of 0.8 pF, Cf1 = 12.8 pF as 16 units, 1.2 pF output load |
| int2 | v1, g2 = 1; y1 DAC, g2' = 1/2 | Cs2 = Cf2 = 1.2 pF, 0.6 pF DAC, 1.5 pF output load |
| int3 | v2 then y1 DAC, g3' = 1/2; v2 then 7-unit thermometer DAC, g3'' = 1/2 | 350 fF, 7 units of 50 fF, Cf3 = 700 fF |

All integrator outputs, the input, the reference and the flash ladder sit at one common mode, vcm = vdd/2. The OTA inputs sit at vcmi, a quarter of the supply. The output is

    Y = z^-1 Y1 + N(z) (z^-1 Y1 + 2 Y2),  N(z) = (1 - z^-1)(1 - (1 - c) z^-1),  c = code/1024

with Y1 = ±1, Y2 = (2k - 7)/7 for a thermometer count k, and the nominal code 0.

## Ports of lemcas_modulator

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | signal, centred on vdd/2, 0.8 V peak-to-peak differential full scale |
| refp, refn | input | reference, vdd/2 + 0.2 V and vdd/2 - 0.2 V |
| vcm | output | vdd/2 from the bias block, the common mode for the input and reference |
| clk | input | 16 MHz clock, 50 % duty |
| cal_en | input | high: int1 shorts its sampling capacitors to vcm and the stage-1 threshold follows dither |
| dither | input | with cal_en high, the stage-1 threshold is taps 8/6 when high and 6/8 when low |
| y1 | output | first-stage bit |
| t6 to t0 | output | second-stage thermometer code, t0 the lowest threshold |

## Logic lemcas_logic

lemcas_logic registers y1 and t[6:0] on the rising edge of clk, half a period after the strobe, and computes Y in lemcas_cancel with the running code. After reset with cal_request high it first calibrates. It raises cal_en, which opens int1's input switches and shorts its sampling capacitors, and drives dither from a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1), which moves the stage-1 threshold between taps 8/6 and 6/8. The search then finds the 6-bit code by successive approximation, MSB first. Each step runs the trial code and the code below it in two copies of the cancellation filter on the same samples, lowpass-filters both through three first-order sections of pole 7/8, and accumulates their power over 4096 samples after 512 cycles of settling. The bit is kept when the trial code leaves less power. The search takes 6 x 4608 = 27648 cycles (1.73 ms), after which cal_en and dither fall, cal_done rises and code holds the result. With cal_request low the code stays 0, the nominal filter.

| port | direction | function |
|---|---|---|
| clk, rst_n | input | 16 MHz clock, active-low asynchronous reset |
| cal_request | input | read on the first edge after reset: high runs the calibration |
| y1, t[6:0] | input | quantizer outputs, registered on the rising edge of clk |
| cal_en, dither | output | to lemcas_modulator, high and toggling only while the search runs |
| cal_done | output | high once code is final |
| y1_out, count[2:0] | output | registered y1 and the number of ones of t |
| y[17:0] | output | Y in two's complement, 1 LSB = 1/7168 of the reference, one clock after the registered inputs |
| code[5:0] | output | cancellation coefficient c = code/1024 |

y needs 18 bits because the worst case of the formula is 93184 LSB. The stock OpenROAD flow builds lemcas_logic at 16 MHz on the kit's standard cells (flow/run.sh): 8552 instances at 42 % utilisation on a die of about 0.52 mm by 0.52 mm.

## Blocks

| cell | content | current at tt |
|---|---|---|
| lemcas_bias | constant-gm core on an rsil resistor, flat within 4 % over temperature, with a start-up branch; vcmi and vcm from rppd dividers with MIM decoupling | 0.06 mA |
| lemcas_ota | PMOS-input folded cascode, each NMOS cascode regulated by an NMOS-pair booster against a fold-node reference, 1 um PMOS loads, sinks at 1.28 times the tail, vbcm from a replica | 0.90 mA (int1), 0.48 mA (int2), 0.20 mA (int3) |
| lemcas_cmfb | switched-capacitor CMFB, 0.1 pF sense and bias capacitors | none |
| lemcas_bootsw | bootstrapped NMOS switch with a 0.5 pF boost capacitor, its gate rising over about 2 ns | clock charge only |
| lemcas_tg | CMOS transmission gate, sizes and multiplicity by instance, PMOS fingers of 8 um at most | none |
| lemcas_latch | four-input StrongARM with an rppd and MIM filter on each input and a NOR latch | about 4 uA |
| lemcas_flash | 14-segment rppd ladder and seven latches | 20 uA of reference current |
| lemcas_clockgen | two cross-held NOR gates, long-channel gap and delay inverters, 6u/12u drivers | 93 uA into the check bench's 0.5 pF lines (clockgen_check, schematic, tt) |

The amplifier currents come from the ota_bias bench (schematic, tt, 27 C), the others from the first cut's block benches. doc/ota.md describes the amplifier and doc/layout.md the drawn first integrator.

## Conditions

| corner | process | supply | temperature | passives | rows marked -40 C and 85 C |
|---|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical | run at -40 C and 85 C |
| ss_cold | slow | 1.08 V | -40 C | wcs | run at -40 C and 85 C |
| ff_hot | fast | 1.32 V | 85 C | bcs | run at -40 C and 85 C |

The input is a -6 dBFS sine at 187.5 kHz through 50 ohm a line, the reference 0.4 V differential through 50 ohm, the clock 16 MHz with 0.2 ns edges. A modulator record is 32 start-up cycles and 256 measured cycles.

## Results

Every figure comes from the clean-clone `bash .ci/run` of commit 2041bf4, except the int1_settling rows, which come from that of commit f4c7132, where the bench starts each common-mode loop at its target and the analog configuration simulates the merged extraction as well, with the drawn int1 extracted in every bench that holds it (its fingers merged into kit devices with m in the models configuration, Magic's netlist as it comes in the analog configuration). A row marked -40 C and 85 C gives the worse of the two temperatures. The source column says whether a figure comes from transistors (with int1 extracted or on schematics alone), from the behavioural model, whose parameters come from block runs at the same corner, or from the logic. Noise is an estimate from .noise plus kT/C, because ngspice's devices are silent in transient and it has no periodic noise analysis, so the transistor SNDR holds quantization and circuit errors only.

| row | limit | tt | ss_cold | ff_hot | source | bench | status |
|---|---|---|---|---|---|---|---|
| sndr_typical | at least 55 dB | 67.8 dB | | | transistors, int1 extracted | modulator | met |
| sndr_corners | at least 55 dB | 67.8 dB | 63.1 dB | 71.7 dB | transistors, int1 extracted | modulator | met |
| power | at most 3 mW | 2.08 mW | | | transistors, int1 extracted | modulator | met |
| int1_swing | at most 0.4 V | 0.302 V | 0.293 V | 0.278 V | transistors, int1 extracted | modulator | met |
| int1_settling, -40 C and 85 C | at most 24 ns | 28.9 ns | 42.1 ns | 20.8 ns | transistors, int1 extracted and merged | int1_step | missed at tt and ss_cold |
| int1_settling (analog configuration) | at most 24 ns | 28.9 ns | 42.1 ns | 20.8 ns | transistors, int1 extracted and merged | int1_step | missed at tt and ss_cold |
| ota_gain, -40 C and 85 C | at least 55 dB | 58.2 dB | 56.4 dB | 59.5 dB | transistors, schematic | ota_dc | met |
| ota_stability, -40 C and 85 C | at least 60 deg | 73.1 deg | 74.8 deg | 71.0 deg | transistors, int1 extracted | ota_loop | met |
| cmfb_stability, -40 C and 85 C | at least 45 deg | 76.0 deg | 71.2 deg | 78.5 deg | transistors, int1 extracted | ota_loop | met |
| input_noise, 85 C | at most 60 uVrms | 54.3 uVrms | 54.2 uVrms | 55.5 uVrms | .noise and kT/C, int1 extracted | noise | met |
| bias_startup, -40 C and 85 C | at most 5 us | 0 us | 0 us | 0 us | transistors, schematic | bias_startup | met |
| model_sndr | at least 63 dB | 67.4 dB | 67.0 dB | 66.8 dB | model | model | met |
| cal_gain | at least 6 dB | 6.34 dB | | | model | model_cal | met |
| model_nonoise_typical (stretch) | none | 68.3 dB | | | model | model | printed |
| model_agreement_db (goal) | at most 3 dB | 0.5 dB | | | model against transistors | | met |
| model_dr (stretch) | at least 72 dB | 73.4 dB | 73.7 dB | 73.6 dB | model | model | met |
| flash_offset (stretch), 30 samples | sigma at most 8 mV | 6.0 mV | | | transistors, schematic | flash_offset | met |
| logic_bench | 0 failures | 0 | | | logic with the model | logic_bench | met |
| logic_reset | 0 unknown outputs | 0 | | | logic in Icarus | reset_test | met |
| flow_routing | 0 violations | 0 | | | OpenROAD flow | flow | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 20.67 ns, 0.55 ns | | | OpenROAD flow, slow Liberty | flow | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 20.89 ns, 0.20 ns | | | OpenROAD flow, fast Liberty | flow | met |

One 256-cycle record scatters by about 3 dB, so the spread from 63.1 to 71.7 dB over the corners says little about the corners themselves (doc/estimator.md). The model runs the same record without noise for model_nonoise_typical. doc/model.md gives the model's equations, its parameters at each corner and its longer sweeps.

![Output spectrum at tt](plots/spectrum_tt.png)

![SNDR against input level, model](plots/model_sndr_level.png)

![Calibration search, model](plots/model_cal_codes.png)

The layout of lemcas_int1 is pictured in doc/layout.md.

## Power by block

Power at tt from the supply, at 1.20 V. The amplifier and bias currents come from the ota_bias own check of the same CI run (schematic, tt, 27 C), and the rest is the modulator's measured total less those.

| block | current | power |
|---|---|---|
| int1 amplifier | 0.900 mA | 1.080 mW |
| int2 amplifier | 0.484 mA | 0.581 mW |
| int3 amplifier | 0.198 mA | 0.237 mW |
| bias | 0.058 mA | 0.070 mW |
| clock generator, switch drivers, latches and reference, by difference | | 0.113 mW |
| whole modulator (modulator bench) | | 2.08 mW |

## Noise by contributor

Input-referred in-band noise at ff_hot, 85 C, from the noise bench on the extracted int1 (clean-clone CI run of commit 2041bf4, which read the same as those of commits 4004860 and c1c2f4d).

| contributor | uVrms |
|---|---|
| int1 kT/C | 19.7 |
| int1 amplifier, white | 37.6 |
| int1 amplifier, flicker | 17.6 |
| int2 kT/C | 17.8 |
| int2 amplifier, white | 24.8 |
| int2 amplifier, flicker | 5.4 |
| total | 55.5 |

With the noise at tt (54.3 uVrms, 68.3 dB below the -6 dBFS tone) added in power to the transistor run's in-band error, the SNDR at tt would read about 65.0 dB (67.8 dB from the transistor record), an estimate and not a simulation. The model, which carries the noise, reads 67.4 dB after calibration at tt.

## Known shortfalls

- int1 settles in 28.7 ns at tt, 85 C and 42.0 to 43.0 ns at ss_cold, against 24 ns (extracted). A full-scale step kicks the summing nodes by 0.28 V, the outputs first run 0.2 V the wrong way, and the amplifier slews for about 0.4 V within its 0.95 mA.
- The amplifier's white-noise factor is 8.4 to 9.7, against the plan's 3 to 4, so the noise meets the specification's 60 uVrms but not the plan's 50 uVrms.
- The calibration search ends 2 to 5 codes below the sine-driven best code, so cal_gain is met by only 0.34 dB, and it reads 4.87 dB with the noise doubled (doc/model.md).
- One record at tt leaves a 48 % chance that a faithful model misses the 3 dB agreement, against the plan's 2 % (doc/estimator.md).
- On the extraction, int1's sampling error at the end of p1 reads 0.305 mV at ss_cold against the switch check's 0.1 mV, where the schematic reads 0.001 mV, because the drawing loads the bootstrapped switches' pass control with about 75 fF of channel wiring, so the boosted gate rises over about 20 ns (doc/failures/lemcas_bootsw.md).
- The modulator run takes 1360 to 1395 s of CPU a corner in CI, 4.7 s a cycle against the plan's 4 s (doc/run_time.md).
- At the crossings of 1.08 V and 85 C with bcs passives the amplifier's gain falls to 54.0 to 54.3 dB, and the bootstrapped switches' helper devices see more than the supply at the cold crossings (doc/crossings.md).

Every shortfall stands in signoff/pending with its figure.
