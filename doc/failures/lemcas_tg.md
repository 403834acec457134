# lemcas_tg design failures

## Wide PMOS fingers conduct less

The kit's PMOS model loses current on single fingers wider than about 12 um. At tt and -40 C a 32 um finger at 0.8 V reads 784 ohm, against 273 ohm for four 8 um fingers, so the 16u/32u gates of int1 were about three times slower at refp than sized, and widening them made the step slower. Every gate now has PMOS fingers of 8 um at most, and a wide gate is one 4u/8u gate with mult, which the kit device takes as m. No PMOS in the latch or the clock generator is wider than 8 um either.

## Gates near vdd/2 at ss_cold

With body effect, Vtn plus |Vtp| is about the supply at ss, 1.08 V, -40 C, so a gate hardly conducts near vdd/2. One 4u/8u gate reads 0.6 kohm at 0.3 V and 0.86 V but 17.8 kohm at 0.54 V. int1's input path (a cal_en select gate in series with the p1d gate, each four 4u/8u) then left the sampled input 73.4 mV from vcm at the end of p1 with Cs1 = 3.2 pF (switch bench, schematic, ss_cold, -40 C). int1 and int2 now sample through lemcas_bootsw, and the gates that remain near vcm are sized for a time constant of at most 3 ns at ss, 1.08 V, -40 C:

| gate | capacitor | size | resistance at vcm |
|---|---|---|---|
| int2 v1 branch to vcm, p2d | 1.2 pF | 4u/8u, mult 8 | 2.2 kohm |
| int2 DAC branch to vcm, p1d | 0.6 pF | 4u/8u, mult 4 | 4.5 kohm |

A gate whose plate sits at vcm and sees only 0.1 pF (the CMFB's sampling of the outputs and of vcm) needs at most 30 kohm over its range, which one 4u/8u gate meets. The reference gates stay as they are, because at vcm ± 0.2 V one of the two devices has at least 0.28 V of overdrive.
