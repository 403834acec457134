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

## Checks

ota_dc sweeps the int1 amplifier over +-0.4 V differential. ota_bias repeats the sweep at the int2 bias over +-0.5 V and at the int3 bias over +-0.35 V, which is each one's own swing plus 0.1 V. It prints the lowest gain at each bias, every output-stack device's Vds - Vdsat at both ends of the swing (names such as int2_plus_mnc1_margin_v), and at balance the model's saturation voltage (vdsat) and the effective overdrive 2 Id/gm (veff) of one device of each kind. Note that the kit's PSP model puts vdsat near 0.13 V at 85 C even in weak inversion, so the 0.09 V stack rule is read on veff. ota_bias also prints the supply current of each block.

The noise bench writes every device's own noise contributions, and benches/noise_post.py prints the kT/C, white and flicker terms of int1 and int2 beside the total (inband_uvrms), and the white-noise factor of each amplifier, its whole white noise over that of its input pair.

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
