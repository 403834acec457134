# lemcas_calibration design failures

## Floored filter steps pulled the power ratio towards 1

The first lowpass sections took each step as (drive - state) >>> 3, which rounds towards minus infinity. Every section then settled about 0.2 LSB of y below its input, so the three sections left a DC offset of about 0.6 LSB. That offset adds the same power to both copies, about 5 % of the lowpassed power of the shorted loop, and moved the ratio of the two powers towards 1 (0.9970 in place of 0.9947 in floating point for trial code 16 of a 40 dB loop). The search still ended on the code of the floating-point search there, but a step near a tie could have turned. Each step is now rounded by adding 4 before the shift. The fixed-point ratio of every step now lies within 0.0005 of the floating-point one (tests/test_calibration.py).

## Two sections let the stage-2 error decide

With two sections of pole 7/8 the least-squares code of a 4096-sample window sat near 30 on a 40 dB loop whose leak is about 18 codes, because the third-order shaped stage-2 error above the band still carried most of the filtered power and correlated with the code term. Three sections brought every window of three dither seeds to 18 to 19, and a fourth section changed them by less than half a code, so the filter has three.

## Margin lost with a faster int1 amplifier

The model's calibration case fixes the first-stage gain at 40 dB and the ratio error at 1 %, but it takes every other parameter, the amplifiers' gm, slew current and load among them, from the block runs at tt. With the 1.3 mA folded cascode (doc/ota.md) int1's gm read 5.18 mS and its load 3.34 pF. The sine-driven best code moved from 18 to 19 while the search still ended at 16, and cal_gain fell from 6.34 dB to 5.54 dB (6.56 dB with the noise halved, 4.72 dB doubled; model_cal in the clean-clone CI run of commit 9a02a46). The search's bias of two to five codes, listed as calibration_code_bias, leaves no room for a change of the analog blocks, so the faster amplifier waits for a search that ends within a code of the best.

The redrawn int1 of doc/failures/layout_int1_settling.md, with the committed amplifier, also read 5.75 dB (search at 16, best code 19, CI run of commit 1e73ba3). The model's calibration case therefore moves below its limit with any change of int1's extraction, and both changes wait for the calibration.
