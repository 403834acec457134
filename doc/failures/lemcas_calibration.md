# lemcas_calibration design failures

## Floored filter steps pulled the power ratio towards 1

The first lowpass sections took each step as (drive - state) >>> 3, which rounds towards minus infinity. Every section then settled about 0.2 LSB of y below its input, so the three sections left a DC offset of about 0.6 LSB. That offset adds the same power to both copies, about 5 % of the lowpassed power of the shorted loop, and moved the ratio of the two powers towards 1 (0.9970 in place of 0.9947 in floating point for trial code 16 of a 40 dB loop). The search still ended on the code of the floating-point search there, but a step near a tie could have turned. Each step is now rounded by adding 4 before the shift. The fixed-point ratio of every step now lies within 0.0005 of the floating-point one (tests/test_calibration.py).

## Two sections let the stage-2 error decide

With two sections of pole 7/8 the least-squares code of a 4096-sample window sat near 30 on a 40 dB loop whose leak is about 18 codes, because the third-order shaped stage-2 error above the band still carried most of the filtered power and correlated with the code term. Three sections brought every window of three dither seeds to 18 to 19, and a fourth section changed them by less than half a code, so the filter has three.
