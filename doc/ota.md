# OTA, bias and common-mode feedback

lemcas_ota is a PMOS-input folded cascode that serves all three integrators with the same device sizes. Each integrator gets its own current from lemcas_bias, so int2 runs at half and int3 at about a fifth of the int1 current, and their devices sit at proportionally lower current densities. The folding sinks carry about 1.3 times the tail current, so no cascode cuts off when a full-scale step steers the whole tail to one side.

The NMOS cascodes are regulated. Each booster is an NMOS pair with a PMOS mirror that compares its fold node with vrefn, a replica that holds the fold nodes about 30 mV above the sinks' saturation voltage. The fold nodes sit near 0.15 V, below the input range of an NMOS pair, so matched PMOS followers lift the fold node and the reference by the same Vsg. The PMOS side has 1 um loads and plain cascodes whose gate (vbpc) comes from a triode replica of the load. vbcm is a scaled replica of one half, which the switched-capacitor CMFB compares with vcm.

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
| int1 OTA | ib1, 7.6 uA | 0.90 mA | 0.95 mA |
| int2 OTA | ib2, 3.8 uA | 0.48 mA | 0.5 mA |
| int3 OTA | ib3, 1.4 uA | 0.20 mA | 0.2 mA |
| lemcas_bias | | 0.06 mA | 0.1 mA |

## A faster amplifier for int1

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

Neither meets all four figures. The recycling amplifier draws less current and its noise factor is lower, but its input noise misses the specification's limit by 6 uVrms. With about 2.6 times the pair's Gm into an unloaded output, about 60 % of its white noise lies above 300 MHz, where the outputs see the switched network's resistance. A load on the outputs or wider top-plate switches lowered the noise but cost 3.5 ns of settling each. It also lost the operating point in three of the corner benches. The folded cascode misses only the factor of 5, by 0.8, and keeps every locked row on the schematic, so it is the candidate that was built out. Both cuts and their attempts are in doc/failures/lemcas_ota.md.

The 1.3 mA folded cascode is not in the design yet. Built out with int1 redrawn around it, it was run through the whole CI in a clean clone (commit 9a02a46) and failed three ways. The right column is from the clean-clone CI run of commit 2041bf4, except the settling, which comes from the clean-clone CI run of commit f4c7132 on the committed drawing.

| check | 1.3 mA folded cascode | committed amplifier |
|---|---|---|
| int1_settling on the merged extraction, ss_cold, -40 C and 85 C | 25.5 and 28.0 ns | 39.7 and 42.1 ns |
| cal_gain (model_cal, tt) | 5.54 dB, the search at code 16 against a best code of 19 | 6.34 dB |
| modulator at ss_cold on the merged extraction | no operating point | 63.1 dB |
| modulator CPU time at tt, merged extraction | 2028 s (6.9 s a cycle) | 1385 s (4.7 s a cycle) |
| sndr_corners at tt and ff_hot, power at tt | 67.6 and 71.4 dB, 2.57 mW | 67.8 and 71.7 dB, 2.08 mW |
| input_noise at ff_hot, 85 C, merged extraction | 53.7 uVrms | 55.5 uVrms |

int1 settles faster but still misses the row, because the drawing adds 9.6 ns at ss_cold, 85 C, mostly through the wiring of the booster outputs (doc/failures/layout_int1_settling.md). It also missed the model agreement goal, 3.12 dB against 3. The calibration row falls below its limit. The model's calibration case takes the amplifiers' gm, slew current and load from the same block runs, and the search, which already ended two to five codes below the best code, now leaves the gain 0.46 dB short. A row once met must not be lost, so the amplifier waits for a calibration with margin and for boosters that stay fast with their wiring. The modulator's operating point at ss_cold was found again with 1 Tohm from every node to ground, which moved v1 by 1.1 uV and v3 by 0.11 mV and changed no code in a 16-cycle run at tt, and the loop bench's at ss_cold, -40 C with 10 Gohm. Neither setting is in the committed benches, which the present amplifier does not need.

## Checks

ota_dc sweeps the int1 amplifier over +-0.4 V differential. ota_bias repeats the sweep at the int2 bias over +-0.5 V and at the int3 bias over +-0.35 V, which is each one's own swing plus 0.1 V. It prints the lowest gain at each bias, every output-stack device's Vds - Vdsat at both ends of the swing (names such as int2_plus_mnc1_margin_v), and at balance the model's saturation voltage (vdsat) and the effective overdrive 2 Id/gm (veff) of one device of each kind. Note that the kit's PSP model puts vdsat near 0.13 V at 85 C even in weak inversion, so the 0.09 V stack rule is read on veff. ota_bias also prints the supply current of each block.

The noise bench writes every device's own noise contributions, and benches/noise_post.py prints the kT/C, white and flicker terms of int1 and int2 beside the total (inband_uvrms), and the white-noise factor of each amplifier, its whole white noise over that of its input pair.

The noise bench on the schematic also prints each device group's share of each amplifier's white noise (int1_white_boosters_pct and so on), which the own checks run at ff_hot, 85 C. In the clean-clone CI run of commit f4c7132 int1's white noise came 46.8 % from the boosters, their followers and the fold reference, 17.8 % from the loads, 16.8 % from the sinks, 11.7 % from the input pair, 4.9 % from the PMOS cascodes and 2.0 % from the NMOS cascodes. The flat extraction has no device names, so the groups are read on the schematic.

## Results

Figures are from the schematic with estimated wire loads, at -40 C and 85 C for each corner.

| row or check | bench and figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| ota_gain | ota_dc, gain_min_db | 62.4, 58.2 | 61.7, 56.4 | 62.9, 59.5 | at least 55 dB |
| ota_stability | ota_loop, phase_margin_deg | 70.6, 75.1 | 61.2, 76.4 | 69.9, 72.9 | at least 60 deg |
| cmfb_stability | ota_loop, cm_phase_margin_deg | 76.0, 80.4 | 71.2, 77.0 | 78.5, 81.9 | at least 45 deg |
| int1_settling | int1_step, settle_ns | 24.6, 28.6 | 40.7, 43.4 | 16.6, 19.8 | at most 24 ns |
| input_noise | noise, inband_uvrms (85 C only) | 57.7 | 57.9 | 58.8 | at most 60 uVrms |
| bias_startup | bias_startup, start_us | 0, 0 | 0, 0 | 0, 0 | at most 5 us |
| int2 gain over +-0.5 V | ota_bias, int2_gain_min_db | 60.7 (27 C) | 61.9, 55.5 | 59.7 (85 C) | at least 55 dB |
| int3 gain over +-0.35 V | ota_bias, int3_gain_min_db | 61.2 (27 C) | 62.0, 57.0 | 59.7 (85 C) | at least 55 dB |
| int1 input pair gm | ota_bias, int1_gm_ms | 3.16 (27 C) | 2.95, 2.21 | 3.55 (85 C) | about 3.5 mS |

int1_settling is missed at tt and ss_cold, and the int1 gm at ss_cold is short of 3.5 mS. The design failure notes in doc/failures give the causes and the attempts.
