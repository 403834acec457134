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
