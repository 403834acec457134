# Switch check: int1 sampling error at ss_cold

The switch bench read int1's sampling error as 1.39 mV at ss_cold, -40 C against the check's 0.1 mV (schematic int1), and 0.163 mV at ss, 1.08 V, -40 C with bcs passives, while tt and ff_hot read below 0.001 mV.

## Cause

The bench took the worst of p1 edges 5 to 8. A hand run of the bench deck at ss_cold, -40 C with the plates saved showed that only edge 5 missed, and that the miss was the bench's own start. From its start state the first cycles kick vcmi from 0.27 V up to 0.48 V, and vcmi comes back over about ten cycles through its high-resistance divider and 5 pF. While vcmi stands high, the NMOS of each top-plate gate has only about 0.65 V of gate drive at ss, -40 C, and the top plates, left 13 mV apart by a p2 in which the amplifier had not yet come out of its start, settle with a time constant near 12 ns. At edge 5 they were still 1.15 mV apart. Edges 6 to 8 read under 0.001 mV. In operation the top plates start p1 from the summing nodes, a few millivolts apart, with vcmi at its level.

## Fix

The bench now reads the errors from the eighth p1 on (edges 8 to 11 in operation, 12 to 14 in calibration), three cycles later than before, with the calibration and full-scale phases moved by the same amount. int1 then reads 0.0009 mV at ss_cold, -40 C and 0.0018 mV at ss, 1.08 V, -40 C with bcs passives (`signoff sim ... switch --schematic`). The start-up of vcmi itself is not changed; the modulator bench discards its first 32 cycles.
