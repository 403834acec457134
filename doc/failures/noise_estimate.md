# Noise estimate design failures

## Sub-band rise taken for flicker noise

The first noise figure at tt, 85 C was 3297 uVrms, almost all of it flicker noise. The fit of S(f) = W + K/f used every point up to 100 kHz, and below about 100 Hz the bench's spectrum rises faster than 1/f, so the 1 Hz point set K. The fit and the white-noise integral now start at 1 kHz, the lower edge of the counted flicker band, and a test with a steep rise below 1 kHz checks that it no longer reaches either term.

## Output noise referred through the signal weight

The same estimate referred int1's output noise to the input by dividing by g1 = 1/4. The OTA noise that matters is the voltage at the summing node, the output noise times the feedback factor, and the charge that it leaves on the capacitors at that node, divided by the sampling capacitor, is the input-referred error. For int1 that is a factor of about 0.9 in place of 4. The estimate now uses that factor for int1 and int2, with 0.25 pF of summing-node parasitics until the layout is extracted.
