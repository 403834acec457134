# lemcas_tg design failures

## Wide PMOS fingers conduct less

The kit's PMOS model loses current on single fingers wider than about 12 um. At tt and -40 C a 32 um finger at 0.8 V reads 784 ohm, against 273 ohm for four 8 um fingers, so the 16u/32u gates of int1 were about three times slower at refp than sized, and widening them made the step slower. int1 now uses four 4u/8u gates in parallel wherever it needed 16u/32u. int2 still has single 16 um PMOS fingers, and the latch and clock generator are not checked yet.
