# lemcas_bootsw design failures

## Device voltages above vdd at the clock edges

The first cut of the cell kept the switch's own gate-drain voltage within vdd, because its gate rises over about 2 ns. Its helper devices did not. The switch bench read 1.57 V gate-source, 1.66 V gate-drain and 1.66 V drain-source at ff, 1.32 V, -40 C (schematic). Three effects added up at each edge:

- The long pass device (0.5u/1.5u) coupled the fall of its control node into the gate, which went 0.19 V below ground as the switch closed.
- The control node discharged into the bottom plate when the switch closed. The plates carry little capacitance to ground, so the bottom plate and the top plate jumped by 0.15 V.
- The cascode source of the gate reset floated, so the cascode saw the whole gate voltage less one threshold at ff and was pulled below ground as the reset opened.

The pass device is now 0.15u/0.45u with the same ratio. A 75 fF capacitor holds the bottom plate, a 10 fF capacitor from the control node to the bottom plate damps the clock edge, and a small PMOS holds the cascode source at vdd while the switch is closed. The cascode is 4 um and the reset 0.5 um, so the gate falls with the cascode source. The worst figures fell to 1.37 V gate-source, 1.37 V gate-drain and 1.36 V drain-source at ff, -40 C. They are short spikes of a few tens of ps on the helper devices. The clock lines themselves overshoot vdd by 20 to 40 mV at their edges, so a gate driven from them reads about 1.36 V. The signal switch stays at vdd or below.

## vcm loaded by bootstrapped switches

A bootstrapped switch draws its gate charge from its signal side every cycle and returns it to ground. Two 2 um switches on a copy of the bias block's vcm divider (100 kohm a side, 2 pF) pulled it from 0.54 V to 0.510 V at ss, -40 C, and from 0.66 V to 0.610 V at ff, -40 C (probe deck, schematic). The calibration short of int1 therefore joins the two bottom plates rather than taking each to vcm, and int2 returns its v1 branch to vcm and samples vcm on its DAC branch through transmission gates sized for 3 ns.

## Operating point did not converge

While the switch is closed, its gate and top plate have no DC path, so the operating point depends on leakage. After the changes above, the transient operating point of the switch and int1_step decks failed at ss_cold with "timestep too small", and single changes of one device's size moved it between converging and failing. Two diode-connected 0.15u/4u NMOS devices from the gate to the bottom plate now bound the gate in DC. They conduct only near vdd across them, and at ff, 85 C the gate's level fell by about 40 mV at 10 um length and by 0.12 V at 2 um (probe deck). Lengths of 3 to 5 um converged at ss_cold, 2 um too, 6 and 10 um did not. The margin is small, so an rshunt option for the whole configuration would be the sturdier cure.

## Cascode above vdd as the switch opens

The first cut discharged the boosted gate through a cascode with its gate on vdd (gateclamp) and a reset to vss (gatereset). The switch bench on the schematic (commit 9daa7a5) read the cascode at 1.58 V drain to source at tt, 1.73 V at ff_hot, -40 C and 1.87 V at ss, 1.32 V, -40 C, for about 50 ps an edge, in int2's switches, whose signal stands near 1.1 V. A probe at tt showed the reset pull the cascode source to 0.53 V within 0.1 ns while the gate still stood at 2.24 V. A cascode with its gate on vdd holds its source below vdd less a threshold whenever it conducts, so it drops about the signal plus a threshold, whatever the reset's strength. A weaker or slower reset alone cannot keep it within vdd plus 0.1 V once the signal exceeds about vdd less a threshold.

The first attempt returned the reset to the bottom plate instead of vss, so that the cascode source could not fall below the bottom plate, which the gate follows through the top plate. The cascode then read 1.23 V at tt and 1.37 V at ff_hot, -40 C, but the gate-source voltage of bottomtrack and controlhold rose to 1.41 V there, and the switch opened late. With the signal above vdd less a threshold the cascode cannot conduct until the bottom plate has fallen, so only the weak pass device brought the gate down, and controlhold, still on, let controlrelease fight the bottom-plate reset. int2's switch held its gate above the signal plus a threshold for 1 ns after p1db rose at ff_hot, -40 C, against about 0.75 ns of non-overlap, and 4 to 6 ns at ss, 1.08 V, -40 C in a probe deck of one switch. This attempt was not kept.

The second attempt puts a follower (gatefollow, 4 um) between the gate and the cascode, with its gate on the top plate. Its source stays a threshold below the top plate, so the cascode sees at most the top plate less a threshold less its own source, and the gate comes down with the top plate while the bottom plate is cleared. The follower is wider than the reset, so its source does not fall far below the top plate while the reset conducts. The switch opens within about 0.1 ns of p1d in the probe deck, as before.

The follower charges its source node from the gate at each rise, so the gate rises about 15 % slower: 2.12 ns against 1.85 ns at tt and 1.34 ns against 1.15 ns at ff_hot, -40 C. The sampling errors did not move.

At ss_cold the worst device then read 1.198 V gate to source against 1.18 V. It was controlrelease of the calibration short, whose gate is the local clock, and controlstart read 1.188 V gate to drain for the same reason: calclk and inclk dipped 0.12 V and 0.09 V below ground when their inverter's input fell, through the Miller capacitance of the inverter in int1's clock gating. The first cut read the same 1.20 V there. The NANDs that drive those inverters now pull down through 1 um devices instead of 2 um, so their outputs fall more slowly, and the worst device at ss_cold reads 1.157 V with the gate rise and the sampling errors unchanged.

## Results

Figures are from the switch bench on the schematic at commit 508d8c8, with the first-cut amplifier. The peaks cover every device of the five bootstrapped switches of int1 and int2 after the first two cycles, with the input at vdd/2, in calibration and at full scale.

| corner | temp | vdd | int1 error, mV | int2 error, mV | gate rise, ns | worst device, V | signal switch Vgs, Vgd, V |
|---|---|---|---|---|---|---|---|
| tt | 27 C | 1.20 | 0.00047 | 0.0020 | 1.84 | 1.26 | 1.16, 1.16 |
| ss_cold | -40 C | 1.08 | 0.00063 | 0.076 | 2.48 | 1.28 | 1.07, 1.06 |
| ff_hot | 85 C | 1.32 | 0.00030 | 0.00057 | 1.50 | 1.36 | 1.25, 1.24 |
| ff_hot | -40 C | 1.32 | 0.00051 | 0.00069 | 1.15 | 1.37 | 1.27, 1.26 |

At ss_cold the worst device is the gate-reset cascode of the int1 input switch at full scale, 1.28 V drain-source for a few tens of ps as the switch opens, because the reset pulls the cascode source down faster than the cascode can discharge the gate. The gate rise is read from 10 % to 90 % of the gate's swing. A holder now lifts the gate to about vdd less a threshold quickly, so the 1.15 ns at ff, -40 C is shorter than three time constants of the 6 um switch with Cs1 and 50 ohm (about 1.4 ns), while the slow part above the threshold keeps the switch's own gate-drain voltage at 1.26 V.

## Figures with the follower

Figures are from the switch bench on int1's schematic (its LVS copy, as `signoff sim --schematic` runs it) with the gate follower and the slower NANDs, at commit 17ef91f. The last two rows are crossings from benches/crossings.toml. The peaks cover every transistor of the five bootstrapped switches of int1 and int2 after the first two cycles, with the input at vdd/2, in calibration and at full scale, and the worst device is given as its gate-source, gate-drain and drain-source peaks. The limit is the corner's vdd plus 0.1 V.

| corner | temp | vdd | int1 error, mV | int2 error, mV | gate rise, ns | worst device Vgs, Vgd, Vds, V | signal switch Vgs, Vgd, V |
|---|---|---|---|---|---|---|---|
| tt | 27 C | 1.20 | 0.00078 | 0.0023 | 2.12 | 1.248, 1.246, 1.245 | 1.156, 1.154 |
| ss_cold | -40 C | 1.08 | 0.00099 | 0.0036 | 2.67 | 1.157, 1.150, 1.139 | 1.061, 1.067 |
| ff_hot | 85 C | 1.32 | 0.00055 | 0.0014 | 1.76 | 1.364, 1.362, 1.356 | 1.236, 1.236 |
| ff_hot | -40 C | 1.32 | 0.00091 | 0.0026 | 1.34 | 1.370, 1.368, 1.366 | 1.272, 1.284 |
| ss, bcs passives | -40 C | 1.08 | 0.0019 | 0.0063 | 2.58 | 1.163, 1.156, 1.138 | 1.065, 1.085 |
| ss | -40 C | 1.32 | 0.00078 | 0.0024 | 1.74 | 1.378, 1.375, 1.377 | 1.288, 1.300 |

Every device stays within vdd plus 0.1 V. The gate rise is read from 10 % to 90 % of the gate's swing in cycle 6, counted from the p2 before it, because the follower leaves a small start-up glitch on the gate that crossed the 10 % level on its own at ff_hot, -40 C. The signal switch stays at vdd plus about 0.03 V or below.

## Slow gate on the extraction

On the extraction of the drawn int1 the switch bench reads int1's sampling error at the end of p1 as 0.305 mV at ss_cold, where the schematic reads 0.001 mV. A probe of that run (switch bench on the merged extraction, ss_cold, -40 C) shows the input switch's boosted gate at 0.94 V 8 ns into p1, 1.30 V at 13 ns and 1.42 V at 23 ns, so it rises over about 20 ns instead of the 2.5 ns of the schematic. The sampled error decays with a time constant near 2.2 ns in the last 5 ns of p1, and 15 ns before the end it still stands at 0.25 V.

The pass device's control node carries about 75 fF of wiring against its own 10 fF load, 12 to 16 fF of it to the gate itself and 11 fF to inclk. The drawing routes every net of the switch through the shared channels and trunks, so the control node runs the length of the switch rows. When the gate rises, the coupling lifts the control and turns the weak pass device off, and the gate creeps up. Reordering the channel tracks so that the control lies beside its bottom plate, away from the gate, took the gate coupling from 15.9 to 12.1 fF and the error only to 0.249 mV, because most of the load is in the trunks and pin wires. That change was not kept. The mend is a local layout of each bootstrapped switch, with its gate, control and top plate wired within the switch, which the row-and-channel drawing does not do yet. The miss stands in signoff/pending as switch_int1_extracted.

The redrawn int1 draws each bootstrapped switch as its own subcell, with its gate, plates and pass control on the subcell's own tracks (doc/layout.md). Its boosted gate carries 15 fF of wiring and its pass control 14 fF. The switch bench on the merged extraction of commit 17ef91f then reads, at CI's corners and at a crossing:

| corner | temp | int1 error, mV | gate rise, ns | schematic gate rise, ns | worst device Vgs, Vgd, Vds, V |
|---|---|---|---|---|---|
| tt | 27 C | 0.0015 | 4.07 | 2.12 | 1.285, 1.282, 1.262 |
| ss_cold | -40 C | 0.0012 | 5.40 | 2.67 | 1.192, 1.190, 1.159 |
| ff_hot | 85 C | 0.0026 | 3.38 | 1.76 | 1.414, 1.403, 1.369 |
| ss, 1.08 V, bcs passives | -40 C | 0.0024 | 5.36 | 2.58 | 1.192, 1.190, 1.159 |

Before the NANDs were slowed (commit 5fa841e) the extraction read 1.185 V at ss_cold, and 1.410 V at the crossing ss, 1.32 V, -40 C, against 1.42 V.

The sampling error is met everywhere, but the gate still rises about twice as slowly as on the schematic, where it should be within a fifth of it. The pass device is weak on purpose, so the rise scales with the gate's whole capacitance, and 15 fF of wiring about doubles it. Seven terminals reach the gate, each with its via stack and pin wire, and putting the gate's track nearest the devices took it from 21.5 to 15 fF. At ss_cold the extraction still reads 1.192 V against 1.18 V, where the schematic now reads 1.157 V. A probe of that run shows inclkb rising 0.11 V above vdd and inclk dipping 0.07 V below ground at their edges, so the worst devices are bottomreset and gatereset of the input switches, whose gates are inclkb. The extracted clock nets carry about 100 fF each and 22 fF between inclk and inclkb, mostly in the clock-gating devices' own pin wires, and the edges of the gating reach the switches' clock devices with that overshoot.

## Follower and redrawing left out

The gate follower and the local drawing above were checked by a clean-clone CI run of the redrawn int1 with the committed amplifier (commit 1e73ba3, stopped once its first results were in). The model's calibration case, whose int1 ratios and noise come from the extraction, read cal_gain 5.75 dB against its limit of 6 dB, with the search at code 16 against a best code of 19. The row had been met at 6.34 dB with the former drawing. The switch and the drawing therefore stay out of the design until the calibration has margin, and bootsw_device_voltage, bootsw_gate_rise and switch_int1_extracted stay listed with the former figures. The follower's figures above are from the schematic and the merged extraction of that drawing.
