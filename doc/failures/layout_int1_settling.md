# lemcas_int1 layout: settling after extraction

int1_settling must stay at most 24 ns on the extracted layout. Every figure below is from the int1_step bench at tt, on the extraction of build/layout/lemcas_int1.gds unless it says schematic.

## First amplifier and transmission-gate input

The first wiring put each channel's tracks in alphabetical order at a 0.7 um pitch. It read 30.1 ns at -40 C and 30.9 ns at 85 C, and v1 started the step 13 mV and 9.6 mV away from zero, where the schematic starts within 0.1 mV. The tracks of p1 and sump ran side by side (22.6 fF), so every p1 edge put charge on one summing node only. The halves of the outputs and of the summing nodes also ran side by side, 205 fF between outp and outn.

The tracks were then reordered so that the summing nodes keep off the clocks, with a 1.6 um pitch under the capacitor rows. The offset fell to 0.6 mV and each output to 395 fF, and the row read 29.1 ns at -40 C and 29.9 ns at 85 C. With the trunks of the integrator's own nets moved next to the rows each output fell to 364 fF, and the row read 29.9 ns and 29.6 ns.

Settling to 0.1 % is not monotonic in the wiring. At -40 C the output runs 0.49 V the wrong way at the start of p2, slews for about 15 ns, overshoots by 8 mV at 21 ns and then decays with a time constant near 3 ns. Deleting wiring capacitors from the extracted netlist gave 26.9 ns with none at all, 29.5 ns without those on the outputs, and 31.1 ns without those on the amplifier's inner nodes. The schematic with its wire estimates read 25.4 ns at -40 C and 28.1 ns at 85 C, so that amplifier missed the row before any layout.

## Boosted amplifier and bootstrapped input

With the schematics of the bootstrapped switches (commit 7467d2e) and of the boosted amplifier (commit 553698b), the halves of each floating node (summing nodes, top plates, bottom plates) were put on adjacent tracks, so that a clock couples into both alike, and the rails now separate them from the clocks and the top plates from the bottom plates.

| attempt | -40 C | 85 C |
|---|---|---|
| schematic with wire estimates | 23.9 ns | 27.5 ns |
| extracted, trunks left of the rows | 25.3 ns | 29.6 ns |
| extracted, trunks right of the rows for nets that stay near the right edge | 25.2 ns | 29.6 ns |
| extracted, output loads raised to 28.2 um units (commit e89d25a) | 26.0 ns | 31.1 ns |
| the same at ff_hot | 17.7 ns | 21.6 ns |

At 85 C, deleting every wiring capacitor from the extraction gives 27.7 ns, close to the schematic. Without those of the outputs it gives 28.8 ns, without those of the summing nodes, top plates and bottom plates 28.8 ns, and without those of the amplifier's inner nodes 29.6 ns. The layout therefore costs about 2 ns, shared about equally by the outputs and the capacitor nets, whose wires cross the whole array in each of its five channels. The amplifier alone misses the row at 85 C on the schematic. v1 starts the step 16 mV from zero at -40 C on the extraction and 11 mV on the schematic, so that offset comes from the circuit and not from the wiring.

## Operating point at ss_cold

At ss_cold the extraction's operating point fails at both temperatures under the KLU option that int1_step now carries. ngspice reports a singular matrix at the node between the two gate-limit devices of the positive input switch. The schematic converges with the same deck and reads 41.1 ns at -40 C and 43.3 ns at 85 C. Without the KLU option the extraction converges and reads 43.8 ns at -40 C and 46.9 ns at 85 C. These are hand runs of the signoff deck, not signoff figures.

## Operating point of the extraction

The bench's operating point at ss_cold depended on the solver option. With KLU the extraction failed with a singular matrix at the node between the two gate-limit devices of the positive input switch. With a 1 Tohm shunt from every node to ground it converged, but the floating switched-capacitor nodes started at ground, both int1 outputs ran to the supply, and within the eight cycles before the step the common mode only came back to 0.87 V. The step then took 147 ns to settle at -40 C (int1_step, extraction, ss_cold). With neither option the operating point converges through ngspice's transient fallback at every corner, and the deck now sets none. The modulator deck converged at ss_cold on the extraction only with KLU and the 1 Tohm shunt, and CI now runs it on int1's schematic for its run time.

## Amplifier below the switches

The drawing before this section put the amplifier above the array and the switches below it, so the summing nodes and outputs crossed the whole array, and it ran every net of the bootstrapped switches through the shared channels and trunks. It read 42.0 ns at ss_cold, 85 C on the extraction (design review R24). The redrawing moved the amplifier below the switches and drew each bootstrapped switch as its own subcell. Figures are from int1_step at ss_cold, 85 C, on the merged extraction, against 39.01 ns on the schematic (its LVS copy, as `signoff sim --schematic` runs it) and 38.95 ns once the bootstrapped switches had their gate follower. The wiring capacitances are Magic's, in fF, the summing node and output of the positive side.

| drawing | sump | outp | extraction | gap |
|---|---|---|---|---|
| amplifier above the array (before) | 266 | 413 | 42.0 ns | 3.0 ns |
| amplifier below the switches, bootstrapped switches as subcells | 262 | 450 | not run | not run |
| the same with outn moved to the first track and the outermost trunk | 264 | 426 | not run | not run |
| the same with the array units 3 um apart instead of 1 um | 254 | 406 | 41.95 ns | 2.94 ns |
| array rows facing in pairs, capacitor tracks and floating-node trunks at 3 um, switch rows next to the array, CMFB above the amplifier, gate follower in the bootstrapped switches | 187 | 344 | 40.90 ns | 1.95 ns |
| each bootstrapped switch in two rows facing one channel, clocks kept off their complements | 187 | 343 | 40.97 ns | 2.02 ns |
| top-plate switches at the trunk end of the switch rows (last) | 181 | 343 | 40.90 ns | 1.96 ns |

In the second row outp and outn had come to lie on adjacent tracks in every array channel and on adjacent trunks, 112 fF between them, which counts twice for a differential step. Keeping them apart took the coupling to 40 fF, and spacing the units took it to 20 fF, because the two sides' Cf1 bottom plates face each other across the checkerboard.

Deleting groups of wiring capacitors from the extraction of the fourth row showed where the 2.94 ns went. All of them: 38.92 ns. Those of the outputs: 40.63 ns. Those of the summing nodes, top plates, bottom plates and the amplifier's gates: 40.25 ns, of which the summing nodes and gates 41.04 ns, the top plates 41.20 ns, the bottom plates 41.73 ns, and the coupling between sump and sumn alone 41.55 ns. Those of the amplifier's inner nodes: 41.86 ns. The summing nodes and top plates therefore cost as much as the outputs, although they are small against Cs1 and Cf1. Pairing the array rows put every array net on three channels instead of five, and the wider pitches cut the coupling between the halves of each node (sump to sumn from 75 to 46 fF, topp to topn from 45 to 18 fF).

The summing node's wires are now about 55 fF of its 187 fF (780 um of track and 230 um of trunk). Most of the rest, and about 130 fF of each output, comes from the Cf1 plates themselves: the Metal5 bottom plates to the substrate and the plates' fringes, which the kit's cap_cmim model leaves out. Turning Cf1 over, with its bottom plate on the summing node, would move about 100 fF from each output to a node that carries 16 pF already, but it changes the schematic and was not tried.

A trunk order with the summing nodes and top plates nearest the rows took sump to 182 fF but lengthened the outputs' and bottom plates' tracks (outp 350 fF, botp 152 fF), which the sensitivities above weigh as a loss, so it was not kept. The kept drawing stays within 2 ns of the schematic at ss_cold, 85 C, by 0.04 ns.

## The 1.3 mA folded cascode on the drawing

The drawing then took the 1.3 mA folded cascode of doc/ota.md: the tail at 610 uA, narrower sinks, a 40 fF capacitor on each booster output, reference and DAC gates at 32 units and no output loads. It passes DRC and LVS. On the schematic int1 settles in 18.4 ns at ss_cold, 85 C and 20.0 ns at -40 C, but the extraction adds 9.6 ns and 5.5 ns. Every figure below is int1_step at ss_cold on the merged extraction (`signoff sim`), in ns at 85 C and -40 C.

| attempt | change | 85 C | -40 C |
|---|---|---|---|
| 1 | the drawing above with the new amplifier's device table | 27.96 | 28.13 |
| 2 | as 1, the bench holding cmc at vbcm for the operating point | 28.00 | 25.48 |
| 3 | as 2, booster outputs moved off the fold nodes and followers onto adjacent tracks | 28.93 | 27.55 |
| 4 | as 2, booster outputs apart from each other and the amplifier's channels at the 3 um pitch | 28.36 | 25.84 |

Attempt 2 gave the best figures. Before it, the bench's start at -40 C had left the outputs' common mode 40 mV from vcm at the step, because the bench guessed cmc at 0.3 V, where the new sinks need more. Deleting groups of wiring capacitors from the extraction of attempt 1 at 85 C showed where the time goes. All of them: 18.54 ns, the schematic's figure. Those of the booster outputs gn and gp: 23.42 ns. Those of the fold nodes alone: 27.04 ns. Those of the outputs: 27.20 ns. Those of the summing nodes and top plates: 27.91 ns. Those of the load nodes: 27.95 ns. The booster outputs carry about 90 fF of wiring against the 40 fF capacitor that the schematic tuned, 32 fF of it to the fold node that the same booster senses, and the boosters' unity-gain frequency already lies below both of int1's crossovers. The booster loop then recovers slowly after the cascode of the side that takes the whole tail has cut off.

Attempt 3 cut the coupling of gn to foldn from 32 to 9 fF but put gn beside gp (33 fF), and lost 0.9 ns. Attempt 4 kept gn and gp apart and spaced every channel of the amplifier at 3 um, which left gn with 39 fF to vss, 10 fF to outn and 6 fF to foldn, and lost 0.4 ns at 85 C against attempt 2. The capacitance of the booster output matters as a whole, not only its coupling: in hand runs of attempt 4's netlist, removing the 40 fF capacitors read 25.8 ns at 85 C but 27.9 ns at -40 C, and halving them read 26.8 and 28.2 ns. The settling of this amplifier sits in a narrow optimum of booster speed against the depth of the cascode's cut-off, which the schematic places at 40 fF and the wiring moves. Closing the row on the drawing needs boosters whose unity-gain frequency lies above int1's crossovers with their wiring included, so that the booster output's capacitance no longer sets the recovery. At the crossings the same extraction read 16.0 ns at ss, 1.08 V, 85 C and 19.0 ns at ff, 1.08 V, 85 C, both with bcs passives, against 28.0 ns at ss_cold, 85 C with wcs passives, so the error's tail lies near the 0.1 % band and a few percent more capacitance moves it by many nanoseconds. The amplifier was not adopted (doc/ota.md), and the drawing carries the committed amplifier again, which reads 39.3 ns and 41.0 ns at ss_cold, -40 C and 85 C on the merged extraction with the bench's new start.

## The redrawing left out

The redrawn int1 with the committed amplifier read cal_gain 5.75 dB in a clean-clone CI run (commit 1e73ba3, stopped once its model results were in), against 6.34 dB with the former drawing. The model takes int1's capacitor ratios and its noise from the extraction, and the calibration search ended at code 16 against a best code of 19 (doc/failures/lemcas_calibration.md). The former drawing is therefore committed again, and the layout picture shows it. The redrawn script stays in the history of commit 1e73ba3, with the figures above.
