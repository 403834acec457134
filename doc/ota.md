# OTA, bias and common-mode feedback

lemcas_ota is a PMOS-input folded cascode that serves all three integrators with the same device sizes. Each integrator gets its own current from lemcas_bias, so int2 runs at about 0.38 and int3 at about 0.15 of the int1 current, and their devices sit at proportionally lower current densities. At int1 the tail carries 610 uA and each output branch 278 uA, so the tail is about twice each branch and the folding sinks carry about the tail. A full-scale step then slews each side with the whole tail less the branch current, twice the slew current of a split at equal branches, for 1.30 mA in all.

The NMOS cascodes are regulated. Each booster is an NMOS pair with a PMOS mirror that compares its fold node with vrefn, a replica that holds the fold nodes about 80 mV above the sinks' saturation voltage at tt, clear of triode. The fold nodes sit near 0.2 V, below the input range of an NMOS pair, so matched PMOS followers lift the fold node and the reference by the same Vsg. A 40 fF MIM capacitor on each booster output cuts the boosters' noise peak near 200 MHz. The PMOS side has 1 um loads and plain cascodes whose gate (vbpc) comes from a triode replica of the load. vbcm is a scaled replica of one half, which the switched-capacitor CMFB compares with vcm.

int1 carries no output load in either phase. The loop bench reads 85.7 degrees in p1 at ff_hot, -40 C without one, so no capacitor is switched onto the outputs in p1. Its reference and DAC gates are 32 units of 4u/8u each, because the bottom plates' settling through eight units set the last nanoseconds of the step.

lemcas_bias is a constant-gm reference whose core resistor is rsil. Its resistance rises with absolute temperature, which cancels the rise of the weak-inversion current, so the OTA currents hold within 4 % from -40 C to 85 C and the int1 tail does not starve at ss_cold.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | gates of the PMOS pair, common mode at vcmi |
| outp, outn | output | held at vcm by the CMFB |
| ib | input | bias current from lemcas_bias into an NMOS diode |
| cmc | input | gate of the folding sinks, driven by lemcas_cmfb |
| vbcm | output | the cmc voltage that puts the outputs at vcm |

## Currents

Supply currents at balance from the ota_bias bench (schematic, tt, 27 C).

| block | bias port | current | budget |
|---|---|---|---|
| int1 OTA | ib1 | 1.298 mA | 1.3 mA |
| int2 OTA | ib2 | 0.492 mA | 0.5 mA |
| int3 OTA | ib3 | 0.194 mA | 0.2 mA |

The whole modulator draws 2.56 mW at tt (modulator bench on int1's schematic, `signoff sim` on the merged tree of this amplifier), against the plan's 2.6 mW and the limit of 3 mW.

## Choice of the amplifier

int1_settling needs the first integrator to settle a full-scale step in 24 ns on its extraction. The folded cascode at 0.90 mA read 42 ns at ss_cold, 85 C, where its linear loop set the time. Two amplifiers were cut at int1's bias on the schematic and compared on the same figures: the folded cascode at up to 1.3 mA, and the recycling folded cascode (Assaad and Silva-Martinez, "The recycling folded cascode: a general enhancement of the folded cascode amplifier", IEEE JSSC, 2009) at up to the same current. Every figure below is a `signoff sim` run on the schematic.

| figure | bench, corner | aim | folded cascode | recycling folded cascode |
|---|---|---|---|---|
| int1 settling | int1_step, ss_cold, 85 C | at most 20 ns | 18.4 ns | 18.9 ns |
| outputs' common mode at 24 ns | int1_step, ss_cold, 85 C | printed | 1.8 mV | -12.7 mV |
| lowest p1 margin | ota_loop, ff_hot and ss_cold, -40 C | at least 60 deg | 85.7 and 88.1 deg (int1), 73.0 deg over all loops | 60.5 deg (int2, hand run of the p1 chains alone), no operating point with all four chains at ff_hot, -40 C |
| int1 OTA white noise and factor against an ideal pair of the same Gm | noise, ff_hot, 85 C | factor at most 5 | 43.2 uVrms, 5.83 | 50.6 uVrms, 4.75 |
| input noise | noise, ff_hot, 85 C | at most 60 uVrms | 58.2 uVrms | 66.4 uVrms |
| int1 amplifier current | ota_bias, tt, 27 C | lower wins | 1.298 mA | 1.106 mA |
| mirror ratio and pole | ota_dc, ss_cold | K = 3, pole four times the crossover | none | 2.94, 3.85 times |

Neither meets all four figures. The recycling amplifier draws less current and its noise factor is lower, but its input noise misses the specification's limit by 6 uVrms. With about 2.6 times the pair's Gm into an unloaded output, about 60 % of its white noise lies above 300 MHz, where the outputs see the switched network's resistance. A load on the outputs or wider top-plate switches lowered the noise but cost 3.5 ns of settling each. It also lost the operating point in three of the corner benches. The folded cascode misses only the factor of 5, by 0.8, and keeps every locked row on the schematic, so it is kept. Both cuts and their attempts are in doc/failures/lemcas_ota.md.

## Checks

ota_dc sweeps the int1 amplifier over +-0.4 V differential. ota_bias repeats the sweep at the int2 bias over +-0.5 V and at the int3 bias over +-0.35 V, which is each one's own swing plus 0.1 V. It prints the lowest gain at each bias, every output-stack device's Vds - Vdsat at both ends of the swing (names such as int2_plus_mnc1_margin_v), and at balance the model's saturation voltage (vdsat) and the effective overdrive 2 Id/gm (veff) of one device of each kind. Note that the kit's PSP model puts vdsat near 0.13 V at 85 C even in weak inversion, so the 0.09 V stack rule is read on veff. ota_bias also prints the supply current of each block.

The noise bench writes every device's own noise contributions, and benches/noise_post.py prints the kT/C, white and flicker terms of int1 and int2 beside the total (inband_uvrms), and the white-noise factor of each amplifier, its whole white noise over that of its input pair. On the schematic it also prints each device group's share of the amplifier's white noise (int1_white_boosters_pct and so on), which the own checks run at ff_hot, 85 C. The flat extraction has no device names, so the groups are read on the schematic.

| group | int1 share | int2 share |
|---|---|---|
| input pair | 17.2 % | 13.1 % |
| boosters, followers and fold reference | 27.6 % | 55.0 % |
| sinks | 17.6 % | 15.4 % |
| NMOS cascodes | 2.8 % | 0.7 % |
| PMOS cascodes | 13.5 % | 1.8 % |
| loads | 21.3 % | 14.0 % |

The table is from the noise bench on the schematic at ff_hot, 85 C (`signoff sim` of the own checks' configuration). The tail and the bias legs make no differential noise.

## Results

Figures are from the schematic with estimated wire loads, at -40 C and 85 C for each corner, from the runs of the first cut in doc/failures/lemcas_ota.md, except where a figure names the extraction.

| row or check | bench and figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| ota_gain | ota_dc, gain_min_db | 64.2, 58.7 | 63.9, 57.4 | 64.5, 59.7 | at least 55 dB |
| ota_stability | ota_loop, phase_margin_deg | 76.0, 76.0 | 76.8, 78.2 | 73.0, 74.4 | at least 60 deg |
| cmfb_stability | ota_loop, cm_phase_margin_deg | 57.7, 64.3 | 57.4, 59.8 | 59.8, 64.3 | at least 45 deg |
| int1_settling, schematic | int1_step, settle_ns | 12.8, 15.5 | 20.0, 18.4 | 9.7, 12.5 | at most 24 ns |
| int1_settling, merged extraction | int1_step, settle_ns | not run, 22.3 | 25.5, 28.0 | not run, 18.0 | at most 24 ns |
| input_noise, extraction | noise, inband_uvrms (85 C only) | | | 53.7 | at most 60 uVrms |
| int1 white-noise factor, extraction | noise, int1_noise_factor (85 C) | | | 5.87 | plan: at most 5 |

The settling at ss_cold, -40 C on the schematic (20.0 ns) is read with the bench holding each cmc at its vbcm for the operating point. The first cut's 22.3 ns there was read with a fixed cmc guess that left the outputs' common mode 40 mV from vcm at the step.

int1_settling is met on the schematic at every corner and missed on the extraction at ss_cold. The CI run named in the README gives the figures that sign-off judges.
