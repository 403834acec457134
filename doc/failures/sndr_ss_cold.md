# SNDR at ss_cold

## Symptom

The first cut read 39.1 dB at ss_cold in its CI record of the modulator, against 70.4 dB at tt and 68.5 dB at ff_hot. The limit is 55 dB at every corner.

## Cause

int1 sampled its input through transmission gates, a cal_en select gate in series with the p1d gate, each four 4u/8u gates wide. At ss, 1.08 V, -40 C, Vtn plus |Vtp| is about the supply once body effect is counted, so near vdd/2 neither device of a gate conducts well. One 4u/8u gate reads 17.8 kohm at 0.54 V against 0.6 kohm at 0.3 V and 0.86 V. After a reference phase the bottom plates start 0.2 V away from vcm, and they had not reached the input by the end of p1. The error is largest where the input sits near vcm, so it is a distortion of the input rather than a gain error, and it follows the zero crossings of the sine.

The switch bench holds the input at vdd/2 through 50 ohm, lets y1 toggle so that every p1 follows a reference phase of the other sign, and reads the differential charge error on the sampling capacitors just before p1 falls. Figures are from the schematic, with the first-cut amplifier.

| int1 input path | Cs1 | tt, 27 C | ss_cold, -40 C | ff_hot, 85 C |
|---|---|---|---|---|
| first cut, two gate groups in series | 1.6 pF | 0.0000002 mV | 31.4 mV | 0.0000002 mV |
| main after the port separation, same gates with mult 4 | 3.2 pF | | 73.4 mV | |
| lemcas_bootsw, 6 um | 3.2 pF | 0.0005 mV | 0.0006 mV | 0.0003 mV |

The transmission-gate rows come from copies of the switch bench that load the first-cut netlist (commit a689573) and the netlist of commit 66e899c. The KLU solver was needed for their operating point at ss_cold. The bootstrapped row is the switch bench on the netlist of this branch. Only ss_cold shows the error, which is why only ss_cold lost its SNDR.

## Fix

int1 samples its input through bootstrapped NMOS switches (lemcas_bootsw), whose gate follows the input plus about 0.95 vdd, with no gate in series. The calibration short is a third bootstrapped switch across the two bottom plates, and clocks gated with cal_en pick between them. int2 samples v1 through 2 um bootstrapped switches. Its returns to vcm stay transmission gates, sized for at most 3 ns with their capacitors, because a bootstrapped switch on vcm would draw its gate charge from the bias block's divider every cycle. The limit of 0.1 mV for int1 holds more than a hundred times over at every corner, at -40 C and 85 C. int2's worst path, the DAC branch returning to vcm, reads 0.076 mV at ss_cold, -40 C, against 16.0 mV on the netlist of 66e899c and 5.2 mV on the first cut.

## Modulator figures

| run | netlist | deck | sndr_db | cpu_s |
|---|---|---|---|---|
| first-cut CI record | commit a689573 | first cut | 39.1 | |
| modulator, ss_cold, -40 C | commit d35c449, first cut of lemcas_bootsw | modulator.sp of 66e899c with lemcas_bootsw included | 70.2 | 3571 |
| modulator, ss_cold, -40 C | commit 1f668a3 | modulator.sp of b4999ff, the faster solver settings, with lemcas_bootsw included | 71.4 | 1882 |

Both runs are on the schematic with the first-cut amplifier. The last one also read int1_peak_v 0.296 V, power_mw 0.871 and output common-mode errors of -2.4, 3.9 and 3.1 mV for int1 to int3. int3 still samples v2 through transmission gates, and 71.4 dB shows no loss from them at ss_cold.
