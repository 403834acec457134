# Noise estimate design failures

## Sub-band rise taken for flicker noise

The first noise figure at tt, 85 C was 3297 uVrms, almost all of it flicker noise. The fit of S(f) = W + K/f used every point up to 100 kHz, and below about 100 Hz the bench's spectrum rises faster than 1/f, so the 1 Hz point set K. The fit and the white-noise integral now start at 1 kHz, the lower edge of the counted flicker band, and a test with a steep rise below 1 kHz checks that it no longer reaches either term.

## Output noise referred through the signal weight

The same estimate referred int1's output noise to the input by dividing by g1 = 1/4. The OTA noise that matters is the voltage at the summing node, the output noise times the feedback factor, and the charge that it leaves on the capacitors at that node, divided by the sampling capacitor, is the input-referred error. For int1 that is a factor of about 0.9 in place of 4. The estimate now uses that factor for int1 and int2, with 0.25 pF of summing-node parasitics until the layout is extracted.

## Leakage fitted as flicker and switch noise counted twice

The fit of S(f) = W + K/f to the whole output spectrum took the summing nodes' gate leakage, which rises as 1/f^2 on a floating node, for flicker noise, and its white floor held the switches' noise that the kT/C terms already count. The noise deck now holds the summing nodes to vcmi through 1 Gohm without noise and writes each device's own contributions. The estimate sums the channel thermal, induced gate and resistive sources of the amplifier's devices as white noise and their flicker sources as flicker noise, and leaves out gate-to-source and gate-to-drain leakage and junction shot noise, which in the switched circuit integrate over one clock period only. Switch noise enters through kT/C alone. The kit's rppd makes both thermal and 1/f noise in .noise (a 20 um resistor read 11.3 nV/sqrt(Hz) of body thermal noise at tt), and rsil is modelled the same way.

## OTA white noise above the budget

The plan's budget is 50 uVrms, and the specification's limit 60 uVrms, at 85 C. Every attempt below is a noise run on the schematic at ff_hot, 85 C.

| attempt | change | int1 white | int2 white | total |
|---|---|---|---|---|
| 1 | boosted amplifier with level-shifted boosters, gate current noise igig left out | 55.3 uVrms | 39.4 uVrms | 77.0 uVrms |
| 2 | igig counted as white noise, long booster mirror, follower sources on the load bias | 54.8 uVrms | 42.9 uVrms | 78.1 uVrms |
| 3 | wider followers, 2 um follower sources on the tail bias | 49.0 uVrms | 33.7 uVrms | 68.1 uVrms |
| 4 | booster mirror 4u/1.5u, so the pair stays in saturation | 50.5 uVrms | 35.1 uVrms | 69.4 uVrms |
| 5 | int1 output load 0.8 pF a side | 45.6 uVrms | 35.1 uVrms | 65.9 uVrms |
| 6 | int1 output load 1.2 pF a side, for the sampling-phase margin | 42.7 uVrms | 35.1 uVrms | 63.9 uVrms |
| 7 | int2 output load 1 pF a side | 42.7 uVrms | 27.2 uVrms | 59.9 uVrms |
| 8 | int2 output load 1.5 pF a side | 42.7 uVrms | 24.7 uVrms | 58.8 uVrms |

At 1 MHz the white-noise factor is 5.8 after attempt 4, with the sinks and loads at 1.1 and 1.0 times the input pair. Integrated over the whole spectrum it is 8.7, because above 100 MHz, past the loop crossover, the booster mirrors and followers make most of the noise. About 77 % of int1's integrated white noise lies above 100 MHz. A booster's input noise reaches the output through the fold node's conductance, about 0.55 mS at the edge of saturation, so it weighs more than the 3 to 4 that the plan assumed. Slowing the boosters with 0.1 pF MIM capacitors at their outputs lost the noise deck's operating point and was dropped.

Sampled amplifier noise goes as the noise factor over the load that the output sees at the end of p2, so the output loads buy the rest. The estimate now meets the specification's 60 uVrms at every corner with about 1 uVrms to spare at ff_hot, but not the plan's budget of 50 uVrms. Bringing the noise factor toward 4 needs quieter boosters, which means more booster current than the int1 budget of 0.95 mA leaves.
