# lemcas_ota

## Plain folded cascode short of gain

The first cut was a plain folded cascode with a 100 uA output branch, and its ota_dc gain (schematic) was 42 dB at tt, 38 dB at the swing ends. The sg13_lv NMOS has a low intrinsic gain at the 0.15 V to 0.25 V drain voltages that the 1.08 V stack allows (gm/gds of 15 to 30, even at L = 2 um), so the fold node resistance times one cascode gain cannot reach 1000. The NMOS cascodes are now regulated by a single-transistor booster each. The PMOS side keeps a plain cascode, because a PMOS booster would need a Vsg of headroom above the load.

## Fold node too high at ss_cold

With 0.5 um boosters the fold node sat at the booster's Vgs, 0.33 V at ss_cold, so the NMOS cascode had no drain voltage left at a 0.34 V output and gain fell to 35.8 dB at vod = -0.4 V (scratch sweep with an ideal ib, ss, 1.08 V, -40 C). The boosters are now 2 um long and run at 5 uA. The longer channel lowers Vt by the reverse short-channel effect, and the fold node now sits at 0.19 V at ss, 85 C.

## Load cascode bias lost at high temperature

A plain long PMOS diode set vbpc. At ss, 1.08 V, 85 C it pushed the PMOS cascodes into triode (vds 0.06 V) and gain at the swing end fell to 47.5 dB. vbpc now comes from a diode at cascode density stacked on a narrow triode PMOS, which tracks the load's saturation voltage. The output loads also run from their own bias (vbpl) at half the tail density.

## vbcm replica oscillated with the CMFB

The first replica copied the regulated cascode with its own booster and fed its output back to the replica sink gate. In the ota_cmfb_check transient at tt this loop relaxed with a 2 us period, vbcm swung from 0.26 V to 0.40 V, and the output common mode wandered by 20 mV. The replica sink is now a plain diode on vbcm, 11 um instead of the 12 um that a strict tenth would give, to cancel the offset from its higher drain voltage. The output common mode now holds within 4.1 mV of vcm at every corner and the ripple is about 3 mV peak to peak.

## Booster peaking at ff_hot

At ff_hot, with a feedback factor of 0.95 into 1.5 pF, the booster loop peaked near 450 MHz and the estimated loop phase margin was about zero. A 0.1 pF MIM capacitor on each booster output keeps it below the fold pole, and the same estimate now gives 64 degrees at ff_hot and 70 degrees at tt.

## Booster lock-up after a full-scale step

A full-scale int1 step kicks the summing nodes 0.36 V apart at the start of p2, the input pair switches fully and one fold node rises. Its booster then pulled the cascode gate to ground, and the 5 uA booster load recharged it so slowly that the cascode stayed off for about 10 ns, and the 0.2 V step overshot to +0.83 V (int1_step, schematic, tt, -40 C). A diode between each booster and its cascode gate now keeps the gate near 0.35 V, and the booster load is doubled. int1 now settles in 16.9 ns at tt and 24.8 ns at ss_cold, -40 C, but the gain at 85 C fell to 51.4 dB at ff_hot and the int1 sampling-phase margin to 45.6 degrees at ff_hot, -40 C (CI run, schematic), so the booster needs another pass.

## PMOS-input boosters in triode

The redesign first gave each NMOS cascode a five-transistor booster with a PMOS pair that compared the fold node with vrefn. The pair's sources sit a Vsg above the fold node and its output, the cascode gate, sits a Vgs above it, so the output device had 0.1 V or less of drain voltage. The boosters gained 3 to 8 and the amplifier 45 to 50 dB at balance (scratch sweep of ota_dc with an ideal 6.65 uA ib, ss, 1.08 V, 85 C). Each booster is now an NMOS pair with a PMOS mirror, and matched PMOS followers lift the fold node and the reference by the same Vsg into its input range.

## Short loads without a booster

With 0.5 um loads and a plain 0.5 um PMOS cascode the amplifier read 52.1 dB at balance and 49.3 dB at +-0.5 V (same scratch sweep). The loads are now 1 um long at 0.44 uA/um, the cascodes 400u/0.3u, and vbpc puts the load drains about 30 mV above their Vdsat. The lowest ota_dc gain is now 56.4 dB (schematic, ss_cold, 85 C).

## Booster mirror squeezing its pair

A 2u/3u mirror, chosen for a small noise current, raised the mirror's Vsg until the diode-side pair device ran at 16 mV of Vds at ss_cold. The pair was then unbalanced, the booster tail's noise no longer cancelled, and the white-noise factor at 1 MHz read 13.2 (noise, schematic, ff_hot, 85 C). A 4u/1.5u mirror keeps that device at 0.2 V at ss_cold and the factor at 1 MHz is 5.8.

## Slewing at ss_cold with the rppd bias

With rppd in the constant-gm core, ib1 at ss_cold was 0.63 times its typical value and int1 took 45.0 ns to settle at ss_cold, -40 C (int1_step, schematic). A full-scale step must move Cs1 times 0.43 V, 1.37 pC a side, with at most half the tail current a side, which is 9 ns at a 300 uA tail. The core now uses rsil, whose resistance rises with absolute temperature and cancels the kT/q rise of the weak-inversion current. ib1 moves by less than 4 % from -40 C to 85 C and by 0.81 times from tt to ss_cold, wcs.

## Sampling-phase margin with a lighter load

Cutting the int1 output load from 0.8 pF to 0.3 pF a side sped settling by about 1.5 ns at tt, but the flat bias gives the highest gm at -40 C and the int1 sampling-phase margin fell to 55.9 degrees (ota_loop, schematic, ss_cold, -40 C), 57.7 degrees with 0.8 pF. With 1.2 pF it reads 61.2 degrees, and int1 settles 1.5 ns later at tt, 85 C (28.5 ns).

## int1 settling at tt and ss_cold

The drawn int1 still misses int1_settling. These attempts are int1_step runs on the schematic, in ns at -40 C and 85 C.

| attempt | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | boosted amplifier, rppd bias, 0.8 pF int1 load | 28.8, 25.9 | 45.0, 37.8 | not run |
| 2 | 0.3 pF int1 load, booster tails at 20 uA | 27.0, 24.5 | not run | not run |
| 3 | rsil bias core, flat current, still 0.3 pF | 22.2, 27.0 | 38.7, 40.6 | 17.1, 21.2 |
| 4 | 1.2 pF int1 load for the sampling-phase margin | 24.6, 28.5 | 40.7, 43.4 | 16.5, 19.8 |
| 5 | int1 reference and DAC gates doubled (mult 8) | not run | 36.1, 39.1 | not run |
| 6 | as 5, with ib1 raised 1.4 times (int1 OTA near 1.26 mA) | 18.7, 22.0 | 30.4, 32.8 | not run |
| 7 | as 4 and 5, int1 output load cut from 1.2 pF to 0.3 pF a side | 22.1, 26.2 | 35.9, 38.9 | not run |
| 8 | tail twice the output branch, 480 um pair, 0.35 um sinks, 0.3 pF int1 load, gates at mult 16 | 13.2, 16.5 | 19.8, 22.1 | 10.2, 13.3 |
| 9 | as 8 with the pair kept at 320 um | not run, 16.6 | 21.3, 22.6 | not run |

At tt the amplifier slews for about 8 ns, because half the tail current must move 1.37 pC a side, and then settles with a time constant near 2.5 ns. At 85 C gm/Id is lower and the linear part takes longer. Doubling the booster tails changed nothing (27.4 ns against 27.0 ns at tt, 85 C), so the boosters do not set it. At ss_cold, -40 C the bottom plates of Cs1 still settle through the reference switches with a time constant of about 4.4 ns and stand 5.5 mV from their final value at 24 ns, so the amplifier follows a moving input. That part belongs to the reference switches. A faster int1 within 0.95 mA needs either a larger tail with less overhead or a smaller charge step per cycle.

Attempt 5 doubled the gates of int1's reference path. At ss_cold the bottom plates then stand 1.8 mV from their final value at 24 ns, against 5.5 mV, and settling gains about 4 ns, but the row is still missed by 12 to 15 ns. A probe of that run shows why (int1_step, schematic, ss_cold, -40 C): the summing nodes jump 0.28 V at the start of p2, Cf1 carries the kick to the outputs, which first move 0.21 V the wrong way, and the amplifier then slews about 0.4 V at 35 mV/ns before its linear settling starts near 12 ns.

Attempt 6 kept attempt 5 and raised ib1 by 1.4 times. int1 then meets the row at tt (22.0 ns at 85 C) but still misses at ss_cold (32.8 ns at 85 C), and it costs two rows that are met without it: ota_gain falls to 54.7 dB at ss_cold, 85 C (ota_dc), and the int1 sampling-phase margin to 58.0 degrees at ss_cold, -40 C (ota_loop), because the stack's saturation voltages and the loop bandwidth both rise with the current. The design keeps the bias of attempt 4. Meeting 24 ns at ss_cold needs about 1.6 times the slew rate of attempt 4 without a wider loop bandwidth in p1. The next attempt would raise the tail current at a lower gm/Id of the input pair, with the sinks and the stack resized so that the gain at ss, 85 C holds, within the 0.3 mW left of the plan's power budget. It has not been made.

Attempt 7 went back to a lighter int1 output load. The 1.2 pF of attempt 4 had been chosen for a sampling-phase margin that the loop bench later proved to be its own artefact: with int2's bootstrapped gates held in their phase state the margin at ss_cold, -40 C reads 74.8 degrees with 1.2 pF and 74.8 degrees with 0.3 pF (ota_loop, schematic). Settling gained 2.5 ns at tt and 3 ns at ss_cold, and the row is still missed by 15 ns at ss_cold. A probe of the run at ss_cold, 85 C (int1_step, schematic, 0.3 pF) shows where the time goes. The bottom plates swing 730 mV differentially within 3 ns, the summing nodes jump 310 mV, and the outputs run 240 mV the wrong way. The amplifier slews back until about 12 ns, and from there the error decays with a time constant of 4.2 ns. The bottom plates themselves settle through the reference gates with about the same time constant and stand 1.9 mV from their final value at 24 ns, which alone leaves 0.47 mV on v1 against the 0.2 mV of the row. To settle from the end of the slew in the 12 ns left, the linear time constant must fall to about 1.9 ns, so the amplifier needs about 2.2 times its transconductance at ss_cold, 85 C, with the output load that it drives, and the reference gates a faster path as well. In this folded cascode the sinks carry 1.3 times the tail, so that is about 2.2 times int1's amplifier current, 1 mA more at tt, and the power would pass the specification's 3 mW. The design keeps the 1.2 pF load of attempt 4, which the drawn int1 carries, since 0.3 pF does not meet the row either; the lighter load stays the first change for a faster amplifier topology, which this design does not have.

Attempts 8 and 9 meet the row on the schematic, but neither is adopted. In both the tail carries 600 uA at int1 and each output branch 300 uA, so the slew current a side doubles for about 0.4 mA more at tt, and int2 and int3 run at 0.6 times their former bias. The sinks carry as much as the tail, which leaves the cascode of the side that takes the whole tail just cut off at the start of p2. Its booster then pulls the cascode gate down by about 0.16 V, and the fold node dips to 0.086 V while the gate recovers, which makes the tail of the settling from about 15 ns.

Attempt 8 holds ota_gain at every corner (lowest 58.0 dB at ss_cold, 85 C), but the loop bench found no operating point at -40 C at ss_cold and tt. Gmin and source stepping failed there, and the transient fallback left no loop crossing unity. Attempt 9 converges at both. Over the four loop runs made (ss_cold and tt at -40 C, ff_hot at -40 C and 85 C) its lowest phase margin is 65.7 degrees and its lowest CMFB margin 51.6 degrees, both at ss_cold, -40 C. It raises the input noise to 64.1 uVrms at ff_hot, 85 C, against 58.7 uVrms for the committed design in the same run (noise, schematic). The int1 white noise rises from 42.5 uVrms to 48.7 uVrms, because each sink now carries twice the current of its pair device, and the int2 white noise from 24.9 uVrms to 26.6 uVrms at its lower bias. Attempt 8 reads 62.1 uVrms, and the 320 um pair with 0.5 um sinks 63.4 uVrms, so the noise follows the new current split and not the sink length. With 1.3 uVrms of margin in the committed design, a faster int1 amplifier must not add noise beyond its input pair.

The variants below are int1_step runs on the schematic at ss_cold, 85 C, and ota_loop runs at ff_hot, -40 C.

| variant | settle_ns | lowest phase margin |
|---|---|---|
| input pair widened with the tail (640 um), 1.2 pF load, mult 8 | 24.9 | not run |
| as above with 0.3 pF | 23.1 | not run |
| as above with mult 16 | 21.6 | 55.3 deg (int3), 56.7 deg (int1) |
| as above, booster tails and level-shift followers at twice the current | 21.7 | not run |
| as above, sinks at 1.15 times the tail and 390 uA loads | 22.3 | 62.0 deg at ss_cold, -40 C |
| pair kept at 320 um, 0.5 um sinks | 22.5 | 61.1 deg |
| 320 um pair, 0.35 um sinks (attempt 9) | 22.6 | 65.9 deg |
| 480 um pair, 0.35 um sinks (attempt 8) | 22.1 | 62.5 deg |

A wider input pair adds capacitance to the fold nodes and the summing nodes, so it buys settling time for phase margin. Shorter sinks remove fold-node capacitance and gained 4.8 degrees for 0.7 uVrms of noise. Faster boosters changed nothing. The sinks at 1.15 times the tail shrank the booster excursion, but at ss_cold, -40 C the outputs still stood near 1 V when the step came, because the switched-capacitor CMFB pulls a railed output back by only 10 mV to 40 mV of cmc a cycle.

The extraction has added 2 ns to 5 ns to the schematic figures so far, so even attempt 8 would miss the row on the drawn int1 at ss_cold, 85 C. A faster amplifier needs the settling tail shortened as well as the slew. The tail comes from the booster recovery after the cascode cuts off, so a clamp that holds each cascode gate near its operating value is the next change to try.

## Folded cascode at up to 1.3 mA

This first cut keeps the boosted folded cascode and gives int1's amplifier up to 1.3 mA at tt, against the settling budget of at most 20 ns on the schematic at ss_cold, 85 C. The amplifier's ratios change for all three integrators, so ib2 and ib3 are cut in the bias block to hold int2 at 0.5 mA and int3 at 0.2 mA. The int1 output load of 1.2 pF a side is removed in both phases. The table lists each attempt. Settling is int1_step on the schematic at ss_cold, 85 C, noise is the noise bench on the schematic at ff_hot, 85 C, and the current is int1's amplifier at tt, 27 C (ota_bias, or an operating point of the same amplifier for attempts 10 to 15).

| attempt | change | settle_ns | inband_uvrms | int1 white, factor | int1 OTA |
|---|---|---|---|---|---|
| 10 | tail 560 uA (52 fingers), each output branch 280 uA, sinks 560u/0.35u at the tail, no int1 output load, ib2 and ib3 at 0.375 and 0.15 of ib1, reference gates at mult 8 | 25.4 | 65.8 | 51.3 uVrms, 8.36 | 1.24 mA |
| 11 | as 10, a 0.1 pF MIM capacitor on each booster output | not run | 61.0 | 46.5 uVrms, 6.46 | 1.24 mA |
| 12 | as 11, fold reference raised from 0.147 V to 0.204 V at tt (xmrb 2 um long) | 25.2 | 59.6 | 45.4 uVrms, 6.05 | 1.25 mA |
| 13 | sinks at 1.25 times the tail: tail 470 uA, output branches 350 uA, reference gates at mult 16 | 25.2 | 61.9 | 47.1 uVrms, 7.08 | 1.30 mA |
| 14 | as 12, boosters and followers at twice the current without a capacitor, tail 514 uA, mult 16 | 24.7 | 63.0 | 50.0 uVrms, 7.34 | 1.23 mA |
| 15 | as 14 with 40 fF booster capacitors and the tail at 557 uA, mult 32 | 21.9 | not run | not run | 1.31 mA |
| 16 | as 12 with 40 fF booster capacitors, tail 610 uA (57 fingers), reference gates at mult 32 | 18.7 | 59.6 | 45.0 uVrms, 6.53 | 1.30 mA |
| 17 | as 16, sinks 420u/0.35u | 18.5 | 58.8 | 43.9 uVrms, 6.09 | 1.30 mA |
| 18 | as 16, sinks 320u/0.35u | 18.3 | no operating point | not run | 1.30 mA |
| 19 | as 16, sinks 360u/0.35u | 18.4 | 58.2 | 43.2 uVrms, 5.83 | 1.30 mA |
| 20 | as 19, booster followers 16u/0.5u | 19.0 | 59.4 | 44.3 uVrms, 6.11 | 1.30 mA |

Attempt 10 moves the current split of attempts 8 and 9 into the new budget: the tail carries twice each output branch, so the sinks carry about the tail. Dropping the output load sped settling but raised int1's white noise from 42.5 uVrms to 51.3 uVrms. The device table of that run shows the boosters' noise peaking between 100 MHz and 300 MHz, where it was eight times the input pair's in the same band. A 0.1 pF capacitor on each booster output cut that peak by 2.5 times (attempt 11), and raising the fold nodes by 57 mV, to 82 mV above the sinks' Vdsat at tt, lowered the fold node's conductance and the boosters' low-frequency share (attempt 12).

Attempt 13 follows the sink rule instead. With the sinks at 1.25 times the tail, 1.3 mA leaves a 470 uA tail, and the larger output branches add capacitance at the outputs. It settled 3 ns slower than attempt 12 with the same mult 16 (22.2 ns) and was noisier, so the sinks went back to about the tail. Attempt 14 doubled the boosters for a unity-gain frequency above the crossovers (182 MHz to 340 MHz against 80 MHz to 160 MHz). Their noise moved up to 300 MHz to 1 GHz and the white noise rose, and the smaller tail settled more slowly.

The variants below are hand runs of the int1_step deck of attempt 12 at ss_cold, 85 C, with one change each to its netlist.

| variant | settle_ns |
|---|---|
| booster capacitors removed (mult 8) | 25.7 |
| reference gates at mult 16 | 22.2 |
| mult 16, tail at 1.3 times (724 uA, over budget) | 20.5 |
| mult 32 | 21.3 |
| mult 32, tail 610 uA | 20.6 |
| mult 32, tail 663 uA, output branches 250 uA | 24.4 |
| mult 32, tail 610 uA, input pair 240 um | 21.0 |
| mult 32, tail 610 uA, pmos cascodes 360 um | 20.5 |
| mult 32, tail 610 uA, booster capacitors 0, 40, 60, 100 and 300 fF | 22.0, 18.7, 19.4, 20.6, 25.5 |
| mult 16, tail 610 uA, 40 fF | 23.2 |
| mult 8, tail 610 uA, 40 fF | 24.6 |

The reference gates set the last nanoseconds. With eight gates the bottom plates still stand 9.4 mV from their final value at 12 ns, which Cs1/Cf1 carries to the outputs as 2.3 mV. The probe of attempt 12 with mult 16 shows the rest: the cascode of the side that takes the whole tail cuts off, its booster pulls the gate down by 0.12 V (0.2 V in attempt 16), the fold node then drops to 0.15 V (0.10 V) with the sink in triode, and the error stalls between 10 ns and 18 ns while the gate recovers. Shorter output branches make the cut deeper, which is why 250 uA branches lost 4 ns. The booster capacitor trades the depth of that dip against the speed of its recovery, so settling has an optimum near 40 fF, and the residual error sits within 0.1 mV to 0.2 mV of the 0.2 mV band from 18 ns on, so one netlist change can move settle_ns by several nanoseconds.

Attempts 17 to 20 go after the boosters' path to the outputs, the fold-node capacitance. Narrower sinks of the same length keep the fold nodes about 77 mV above their Vdsat at tt and cut the sinks' drain area, and both the boosters' and the sinks' shares fell. At 320 um the noise bench found no operating point for the whole modulator at ff_hot, 85 C (gmin and source stepping failed), so the sinks stay at 360 um. Smaller booster followers add to the fold-node capacitance less but make more noise of their own, and attempt 20 was noisier.

Attempt 19 is the first cut of this candidate. It meets the settling budget on the schematic, holds the gain and the loop margins, and needs no load in either phase, so int1 has no output capacitor. It misses three of the amplifier's rules. The sinks carry 0.96 times the tail with no clamp on the cascode gates, the white-noise factor is 5.8 against at most 5, and the boosters' unity-gain frequency lies below both of int1's crossovers at every corner. Its figures, all on the schematic:

| bench | corner, temperature | figure |
|---|---|---|
| int1_step | ss_cold 85 C, ss_cold -40 C | 18.4 ns, 22.3 ns |
| int1_step | tt 85 C, tt -40 C | 15.5 ns, 12.8 ns |
| int1_step | ff_hot 85 C, ff_hot -40 C | 12.5 ns, 9.7 ns |
| int1_step out_cm_mv | ss_cold, tt, ff_hot at 85 C | 1.8 mV, 10.6 mV, 18.3 mV |
| int1_step out_cm_mv | ss_cold, tt, ff_hot at -40 C | 39.4 mV, 39.7 mV, 40.0 mV |
| ota_loop margin_sample1 | ff_hot -40 C, ss_cold -40 C | 85.7 deg, 88.1 deg |
| ota_loop lowest margin, lowest CMFB margin | ff_hot -40 C, ss_cold -40 C | 73.0, 59.8 deg; 76.8, 57.4 deg |
| ota_loop lowest margin, lowest CMFB margin | tt -40 C, tt 85 C | 76.0, 57.7 deg; 76.0, 64.3 deg |
| ota_loop lowest margin, lowest CMFB margin | ss_cold 85 C, ff_hot 85 C | 78.2, 59.8 deg; 74.4, 64.3 deg |
| ota_loop int1 crossover, p1 and p2 | ss_cold 85 C, ff_hot -40 C | 231 and 119 MHz, 433 and 246 MHz |
| booster loop unity gain | ss_cold 85 C, ff_hot -40 C | 100 MHz, 198 MHz |
| ota_dc gain_min_db | tt, ss_cold, ff_hot at -40 C | 64.2 dB, 63.9 dB, 64.5 dB |
| ota_dc gain_min_db | tt, ss_cold, ff_hot at 85 C | 58.7 dB, 57.4 dB, 59.7 dB |
| noise | ff_hot 85 C | 58.2 uVrms in band, int1 white 43.2 uVrms, factor 5.83, int2 white 22.0 uVrms |
| noise | tt 85 C, ss_cold 85 C | 57.5 uVrms, 57.6 uVrms, int1 factor 5.70, 5.58 |
| ota_bias supply current | tt 27 C | int1 1.298 mA, int2 0.492 mA, int3 0.194 mA |
| ota_bias int2, int3 gain | tt 27 C, ss_cold 85 C | 63.3, 63.9 dB; 58.6, 59.9 dB |

The booster loop figure comes from an ac run of the amplifier at int1's bias with the booster opened at its follower's gate. The common mode at -40 C is the bench's start: the outputs leave the initial condition about 0.3 V above vcm, and the switched-capacitor CMFB is still pulling them in when the step comes. The amplifier before these attempts reads 66.8 mV there in the same deck (int1_step, tt, -40 C, with 22.1 ns).

ota_bias finds stack devices below their Vdsat at the lower biases, as they were before these attempts. At tt, int3's sinks read -6 mV and its loads -14 mV. At ss_cold, 85 C, int2's loads read -5 mV and its foldp cascode -4 mV at the swing end, and int3's sinks and loads -18 mV and -25 mV, against -28 mV and -18 mV for int3 before. The fold reference and the load cascode bias scale with the bias current, while the sinks' Vdsat in weak inversion does not, so int3 would need a fold reference of its own.

The noise factor stays above 5 because, with no load at the outputs, every device's current noise reaches the outputs up to several GHz. Above 1 GHz the output branch (loads and pmos cascodes) makes about a fifth of int1's white noise. Below 300 MHz the boosters still make about three times the input pair's share. A larger booster capacitor lowers that share but slows settling beyond the budget (25.5 ns with 300 fF). A passive clamp on the cascode gates was not tried. By estimate, a MOS clamp in weak inversion that holds a gate within 50 mV against the booster's 20 uA conducts a few microamperes at the operating point, which loads the booster output about as much as its own output conductance and would cost several dB of the 2.4 dB of gain margin at ss_cold, 85 C.

At ss_cold, -40 C int1 settles in 22.3 ns, within the row but over the 20 ns budget, and the extraction has added 2 ns to 5 ns so far. The reference gates at mult 32 give y1, y1b, p2d and p2db four times the gate load that the latch and the clock generator drive today, and the modulator bench has not been run with them. The modulator's power at tt, from the amplifier currents above, rises from 2.08 mW to about 2.56 mW.

Attempt 19 was then built out with int1 drawn and run through the whole CI in a clean clone (commit 9a02a46). The merged extraction read 25.5 ns and 28.0 ns at ss_cold, -40 C and 85 C, 18.0 and 22.4 ns at tt and 13.8 and 18.0 ns at ff_hot, and the modulator read 67.6 dB at tt (2.57 mW) and 71.4 dB at ff_hot. Three checks failed. cal_gain fell to 5.54 dB, because the model's calibration case takes the amplifiers' gm, slew current and load from the same block runs and the search ended at code 16 against a best code of 19. The modulator's operating point at ss_cold failed gmin and source stepping, and so did the loop bench's at ss_cold, -40 C. The modulator also took 2028 s of CPU at tt, 6.9 s a cycle. The first two were found again with 1 Tohm and 10 Gohm from every node to ground, but the calibration row is a row that was met, so the amplifier is not committed. It waits for a calibration with margin and for boosters that stay fast with their wiring.

## Recycling folded cascode

These attempts replace the folded cascode with the recycling variant at int1's bias (Assaad and Silva-Martinez, "The recycling folded cascode: a general enhancement of the folded cascode amplifier", IEEE JSSC, 2009). Each input device is split in halves. The a halves feed the fold nodes, and the b halves feed diodes whose three-times mirrors sink at the opposite fold node. A cascode in each diode branch, biased from vrefg, holds the diode's drain at vrefn, where the boosters hold the fold nodes. The boosters and level-shift followers are those of the folded cascode. The tail carries 470 uA at int1, the loads 240 uA a side, and the amplifier draws about 1.1 mA at tt. Unless stated, figures are on the schematic, int1_step at ss_cold, 85 C, ota_loop at ss_cold, -40 C, and noise at ff_hot, 85 C.

| attempt | change | settle_ns | lowest ota_loop margin | int1 noise factor, inband_uvrms |
|---|---|---|---|---|
| R1 | K = 3 mirror at 0.2 um, 240 um halves, loads steered whole by cmc, no clamps, no output load | 17.9, outputs 0.22 V low | not run | not run |
| R1b | as R1, loads split into a fixed 1 um part and a steered 0.5 um part | 19.6 | 52.3 deg (int1 p1), 59.7 deg (int1 p2) | not run |
| R1c | as R1b with 96 um halves | 20.2 | 58.8 deg (int1 p1) | not run |
| R2 | as R1c, mirror at 0.13 um, fold-node clamps, 1 pF switched onto each output in p1 | 19.3 | 63.6 deg (int2 p1) | 6.94, 74.3 |
| R3 | 240 um halves, narrower mirror, loads and PMOS cascodes | 19.0 | 57.8 deg (int2 p1) | 4.57, 64.6 |
| R4 | 160 um halves, top-plate switches four times wider, ib2 and ib3 lowered | 22.2 | 62.9 deg (int2 p1) | 5.30, 64.9 |
| R5 | as R4 with a fixed 0.5 pF on each output | 22.4 | not run | 5.87, 61.1 |
| R6 | as R4 with 240 um halves | 22.5 | not run | not run |
| R7 | 200 um halves, top-plate switches as before | 18.9 | 60.6 deg (int2 p1) | 4.75, 66.4 |

R1 settled in time, but its outputs sat 0.22 V below vcm. The loads on cmc came to about 16 pF of gate, so the switched-capacitor CMFB moved cmc by about 1 % a cycle and had not pulled it from the bench's first guess after eight cycles. Each load is now a 1 um part on its own bias (vbpl) and a 0.5 um part on cmc, which leaves about 1 pF on cmc. The vbcm replica copies an a half, a diode branch with its trickle and cascode, the mirror output with its cascode and both load parts at 1/22, and it holds the outputs' common mode within 5 mV of vcm at tt and 22 mV at ss_cold, -40 C with the ideal CMFB of ota_dc. int1_step now guesses cmc at vdd - 0.45 V.

Without output load the crossover in both phases lay near 450 MHz at ss_cold, -40 C, with the mirror pole at 400 to 450 MHz, so neither phase reached 60 degrees. At 0.13 um the mirror pole reads 1.9 GHz at ss_cold and 2.7 GHz at ff_hot (ota_dc), and the capacitor switched on in p1 brings the p1 crossover from 500 MHz to about 300 MHz. With the p2 crossover at 490 MHz the pole stands 3.9 times above it at ss_cold, -40 C, just short of four.

Each fold node has a clamp, an NMOS sink driven by a small comparator of the fold node's follower against the reference follower, whose reference device is four times wider so that it trips about 0.1 V above the operating point. The booster outputs are not held. In the probe of R2 the comparator needs about 2 ns to trip, the cut-off fold node still climbs to 0.58 V, and after the step the sink stays on for about 1 ns while the node falls back, so the fold node undershoots to 0.07 V and the booster output swings 0.3 V. The outputs' common mode dips by 0.12 V at 3 ns and stands 8 mV below vcm at 24 ns (13 mV in R7).

The noise misses. With a factor of 4.75 against an ideal pair of the amplifier's Gm, R7 reads 50.6 uVrms of int1 white noise and 21.9 uVrms of int1 flicker noise, against 37.6 and 17.6 for the folded cascode with its 1.2 pF load. About 60 % of the white noise lies above 300 MHz, on a shelf at a quarter of the low-frequency density that ends near 2 GHz. Above the loop's crossover the outputs see the resistance of the switched network through Cf1 and Cs1, about 250 ohm, so the shelf scales with the amplifier's own noise current, which grows with its Gm, and it ends where that resistance meets the output capacitance. Widening the top-plate switches lowered the white noise little (R4, which also narrowed the halves, read 48.0 uVrms against 48.6 for R3) and cost 3.5 ns of settling (R6 against R3), because the summing nodes then jump 0.27 V instead of 0.23 V. A fixed 0.5 pF on each output (R5) lowered it to 42.8 uVrms but cost 3.5 ns as well. The b halves make 31 % of the white noise and the mirror diodes 14 %, and the diodes make half of the flicker noise, which the mirror multiplies by K squared.

At ff_hot, -40 C the loop bench found no operating point with the four chains together: gmin and source stepping failed, and the transient fallback failed with too small a step. Each chain alone converges. With the two sampling-phase chains alone (a hand run of the bench's deck, source stepping) the lowest p1 margin is 60.5 degrees (int2), int1's 66.0 degrees at 501 MHz, and the CMFB margins 91 degrees or more; the two integrating-phase chains alone found no operating point either.

R8 is R7 with ib3 trimmed to keep int3 within 0.2 mA, the last state of this candidate, which the design does not keep. Its other figures are below, on the schematic. At tt, 27 C the amplifiers draw 1.106 mA at int1, 0.498 mA at int2 and 0.191 mA at int3 (ota_bias), and int1's Gm, gm_a + K gm_b of one input device, is 8.9 mS.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| int1_step settle_ns, -40 C and 85 C | 11.6, 17.6 | no operating point, 18.9 | 10.8, 12.3 |
| ota_dc gain_min_db, -40 C and 85 C | 69.1, 61.6 | 68.6, 59.8 | 69.4, 61.0 |
| ota_dc mirror_ratio at balance, -40 C and 85 C | 2.98, 3.01 | 2.94, 2.95 | 3.01, 3.05 |
| ota_bias int2 and int3 gain_min_db | 67.0, 67.9 | 69.6, 70.8 at -40 C, 61.5, 64.9 at 85 C | 61.3, 58.9 |
| ota_loop lowest margin, int1 p1, CMFB, -40 C | 62.9 (int2 p1), 66.7, 88.4 | 60.6 (int2 p1), 67.2, 80.4 (R7) | no operating point |
| ota_loop lowest margin, int1 p1, CMFB, 85 C | not run | no operating point | 69.7 (int2 p1), 73.3, 90.5 |

The operating point is the open problem of this cut. int1_step at ss_cold, -40 C, ota_loop at ss_cold, 85 C, and ota_loop at ff_hot, -40 C all failed gmin and source stepping, and the transient fallback either failed or left the loops without a crossing. Each of the loop bench's four chains converges alone at ff_hot, -40 C, and removing the clamp comparators did not help int1_step at ss_cold, -40 C. At ss_cold, 85 C the int2 and int3 stacks read Vdsat of 0.13 V to 0.16 V at balance (ota_bias), above the 0.09 V that the architecture asks at int2's bias, and at int3's bias the fixed loads stand 25 mV into triode, because vrefn and vbpc scale with the bias current while the saturation voltages do not.
