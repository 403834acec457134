# lemcas_int1

## Loop bench read a false instability

The ota_loop bench read -34.8 degrees for the int1 differential loop in p2 (schematic, tt, -40 C). Each opened copy drove its differential and common-mode test signals at once. In p2 the int1 DAC branch sits at refp on one side and refn on the other, so its switches differ in resistance and turn the common-mode signal into a differential one, which the differential reading then picked up. Each copy now drives only one of the two signals. The same loop reads 88 degrees (schematic, tt, -40 C, before the circuit changes below).

The network side of the opening also lacked the amplifier's gate capacitance. The sink gates put about 0.85 pF on cmc against 0.2 pF of CMFB capacitors, so the common-mode feedback factor read about five times too high and the common-mode margin read 26.8 degrees (schematic, ss_cold, -40 C). An idle copy of lemcas_ota with its own bias block now loads the sum nodes and cmc. Its gate leakage through the old 1 Gohm DC paths stalled the operating point, so those paths are 10 Mohm.

As a second method, a 4 mV differential input step with both references at vcm (int1_step deck, schematic, tt, -40 C) settles with no overshoot, which fits a margin well above 60 degrees and not the old reading.

## Wide PMOS fingers

The kit's PMOS model loses current on single fingers wider than about 12 um. At tt and -40 C a 32 um finger at 0.8 V reads 784 ohm, against 273 ohm for four 8 um fingers, and at ss and -40 C a 20 um finger conducts less than a 16 um one. The 16u/32u transmission gates of int1 were single fingers, so the refp side of the DAC and input paths was three times slower than sized, and widening them made it worse. Each of them is now four 4u/8u gates in parallel. Keep PMOS fingers at 12 um or less in every block.

## Booster lock-up after a full-scale step

At the start of p2 a full-scale step kicks the sum nodes 0.36 V apart, so the input pair switches fully and lifts one fold node. Its booster then pulled the cascode gate to ground, and the 5 uA booster load recharged it at about 30 mV/ns. The cascode stayed off for about 15 ns, one output ran to 1.18 V and the step overshot to +0.83 V for a 0.2 V step (int1_step, schematic, tt, -40 C). A diode between each booster and its cascode gate now stops the gate near 0.35 V, and the booster load is doubled to 11 uA.

## Sampling-phase margin

The faster boosters cut the int1 sampling-phase margin (feedback factor near 1, light load) to 51.6 degrees (ota_loop, schematic, ss_cold, -40 C). A 0.8 pF load on each int1 output restores it to 64.1 degrees.

## Results

Figures are from the schematic.

| bench | corner | -40 C | 85 C | limit |
|---|---|---|---|---|
| int1_step, settle_ns | tt | 19.7 | 15.3 | at most 24 |
| int1_step, settle_ns | ss_cold | 29.6 | 22.4 | at most 24 |
| int1_step, settle_ns | ff_hot | 14.6 | 11.0 | at most 24 |
| ota_loop, phase_margin_deg | tt | 74.2 | 73.3 | at least 60 |
| ota_loop, phase_margin_deg | ss_cold | 64.1 | 76.3 | at least 60 |
| ota_loop, phase_margin_deg | ff_hot | 66.1 | 62.1 | at least 60 |
| ota_loop, cm_phase_margin_deg | tt | 56.5 | 59.5 | at least 45 |
| ota_loop, cm_phase_margin_deg | ss_cold | 74.5 | 63.0 | at least 45 |
| ota_loop, cm_phase_margin_deg | ff_hot | 53.5 | 57.0 | at least 45 |
| ota_dc, gain_min_db | tt | 64.3 | 58.9 | at least 55 |
| ota_dc, gain_min_db | ss_cold | 56.3 | 55.7 | at least 55 |
| ota_dc, gain_min_db | ff_hot | 65.3 | 58.2 | at least 55 |

int1 settling still misses at ss_cold and -40 C. The booster gate there recovers from the diode level at about 24 mV/ns, which takes about 14 ns. A larger booster load would recover faster, but it costs gain at ss_cold and 85 C, already 0.7 dB above its limit, and the OTA draws 0.584 mA of its 0.6 mA budget at tt and 27 C (operating point).
