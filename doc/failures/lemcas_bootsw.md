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

## Results

Figures are from the switch bench on the schematic at commit 508d8c8, with the first-cut amplifier. The peaks cover every device of the five bootstrapped switches of int1 and int2 after the first two cycles, with the input at vdd/2, in calibration and at full scale.

| corner | temp | vdd | int1 error, mV | int2 error, mV | gate rise, ns | worst device, V | signal switch Vgs, Vgd, V |
|---|---|---|---|---|---|---|---|
| tt | 27 C | 1.20 | 0.00047 | 0.0020 | 1.84 | 1.26 | 1.16, 1.16 |
| ss_cold | -40 C | 1.08 | 0.00063 | 0.076 | 2.48 | 1.28 | 1.07, 1.06 |
| ff_hot | 85 C | 1.32 | 0.00030 | 0.00057 | 1.50 | 1.36 | 1.25, 1.24 |
| ff_hot | -40 C | 1.32 | 0.00051 | 0.00069 | 1.15 | 1.37 | 1.27, 1.26 |

At ss_cold the worst device is the gate-reset cascode of the int1 input switch at full scale, 1.28 V drain-source for a few tens of ps as the switch opens, because the reset pulls the cascode source down faster than the cascode can discharge the gate. The gate rise is read from 10 % to 90 % of the gate's swing. A holder now lifts the gate to about vdd less a threshold quickly, so the 1.15 ns at ff, -40 C is shorter than three time constants of the 6 um switch with Cs1 and 50 ohm (about 1.4 ns), while the slow part above the threshold keeps the switch's own gate-drain voltage at 1.26 V.

## Slow gate on the extraction

On the extraction of the drawn int1 the switch bench reads int1's sampling error at the end of p1 as 0.305 mV at ss_cold, where the schematic reads 0.001 mV. A probe of that run (switch bench on the merged extraction, ss_cold, -40 C) shows the input switch's boosted gate at 0.94 V 8 ns into p1, 1.30 V at 13 ns and 1.42 V at 23 ns, so it rises over about 20 ns instead of the 2.5 ns of the schematic. The sampled error decays with a time constant near 2.2 ns in the last 5 ns of p1, and 15 ns before the end it still stands at 0.25 V.

The pass device's control node carries about 75 fF of wiring against its own 10 fF load, 12 to 16 fF of it to the gate itself and 11 fF to inclk. The drawing routes every net of the switch through the shared channels and trunks, so the control node runs the length of the switch rows. When the gate rises, the coupling lifts the control and turns the weak pass device off, and the gate creeps up. Reordering the channel tracks so that the control lies beside its bottom plate, away from the gate, took the gate coupling from 15.9 to 12.1 fF and the error only to 0.249 mV, because most of the load is in the trunks and pin wires. That change was not kept. The mend is a local layout of each bootstrapped switch, with its gate, control and top plate wired within the switch, which the row-and-channel drawing does not do yet. The miss stands in signoff/pending as switch_int1_extracted.
