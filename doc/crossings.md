# Crossing corners

CI judges every row at tt, ss_cold and ff_hot. The specification's ranges also allow slow and fast transistors at the low supply and the hot end with passives of the other extreme, and slow transistors at the high supply when cold. Each block's shortest bench was run once at these crossings, outside CI, with `make crossings`, which runs benches/crossings.sh on the corners of benches/crossings.toml and keeps every run's figures in build/crossings.

| crossing | transistors | vdd | temperature | passives |
|---|---|---|---|---|
| ss_low_hot_bcs | ss | 1.08 V | 85 C | bcs |
| ff_low_hot_bcs | ff | 1.08 V | 85 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |
| ss_high_cold | ss | 1.32 V | -40 C | wcs |

## Figures

Every figure is from `make crossings` on commit 4db7184, with int1 from its merged extraction and the other blocks from their schematics with estimated wire loads, except the switch bench. That bench was run on int1's schematic on commit c1c2f4d, whose switches are unchanged since, and one rerun at ss_low_hot_bcs on the later commit read the same figures. Run on the extraction, where its bootstrapped-gate probes do not apply, it reads int1's sampling error as 0.286, 0.005, 0.244, 0.005 and 0.006 mV at the five crossings, so the drawn int1 misses the switch check's 0.1 mV at the two slow corners at 1.08 V. A figure that misses its limit is in bold.

| bench and figure | limit | ss_low_hot_bcs | ff_low_hot_bcs | ss_cold_bcs | ff_hot_wcs | ss_high_cold |
|---|---|---|---|---|---|---|
| ota_dc, gain_min_db (int1 bias, +-0.4 V) | at least 55 | **54.3** | **54.0** | 60.6 | 60.1 | 64.2 |
| ota_bias, int2_gain_min_db (+-0.5 V) | at least 55 (own check) | **54.3** | **54.1** | 61.3 | 59.9 | 65.0 |
| ota_bias, int3_gain_min_db (+-0.35 V) | at least 55 (own check) | 57.4 | 57.0 | 62.7 | 58.4 | 65.2 |
| ota_bias, int1_gm_ms | about 3.5 (plan) | 2.86 | 3.16 | 3.81 | 2.79 | 3.52 |
| ota_loop, phase_margin_deg | at least 60 | 74.2 | 74.5 | 72.2 | 76.3 | 74.1 |
| ota_loop, cm_phase_margin_deg | at least 45 | 76.7 | 81.8 | 72.0 | 81.8 | 74.7 |
| int1_step, settle_ns (extraction) | at most 24 | **28.8** | 23.8 | **25.7** | **30.0** | **27.9** |
| switch, int1_settle_mv (schematic) | at most 0.1 (own check) | 0.0004 | 0.0005 | 0.0019 | 0.0002 | 0.0008 |
| switch, int1_settle_mv (extraction) | at most 0.1 (own check) | **0.286** | 0.005 | **0.244** | 0.005 | 0.006 |
| switch, int2_settle_mv (schematic) | | 0.0019 | 0.0015 | 0.0062 | 0.0004 | 0.0023 |
| switch, boot_vgs_max_v (schematic) | vdd | **1.16** | **1.13** | **1.20** | **1.37** | **1.41** |
| switch, boot_vgd_max_v (schematic) | vdd | **1.15** | **1.12** | **1.19** | **1.37** | **1.42** |
| switch, boot_vds_max_v (schematic) | vdd | **1.19** | **1.22** | **1.60** | **1.36** | **1.87** |
| switch, vdd_v | | 1.08 | 1.08 | 1.08 | 1.32 | 1.32 |
| bias_startup, start_us | at most 5 | 0 | 0 | 0 | 0 | 0 |
| flash_trip, trip_error_mv | | 3.85 | 2.64 | 4.90 | 1.54 | 0.96 |
| clockgen_check, gap_p2_p1_ns | at least 0.5 (plan) | 1.54 | 1.09 | 1.37 | 0.81 | 0.88 |
| clockgen_check, gap_p1_p2_ns | at least 0.5 (plan) | 1.49 | 1.06 | 1.33 | 0.79 | 0.85 |

## What fails, and what is done about it

- The amplifier loses gain at the low supply and 85 C with bcs passives: 54.3 dB at ss and 54.0 dB at ff, at int1's bias and at int2's. bcs passives lower the bias block's rsil resistance, so the currents and with them the saturation voltages rise, and at 1.08 V the stack runs out of headroom. It is listed in signoff/pending as crossing_ota_gain. The mend is a bias that follows the supply headroom, which touches every integrator and was not made.
- int1 misses its settling time at four of the five crossings, as it does at tt and ss_cold. At ff, 1.08 V, 85 C it meets it by 0.2 ns. It is the same miss as the locked row and is listed as crossing_int1_settling.
- At ss, 1.08 V, -40 C with bcs passives, int1's sampling error first read 0.163 mV against the switch check's 0.1 mV. It came from the bench's own start (doc/failures/switch_bench_start.md); with the errors read from the eighth p1 on it reads 0.0019 mV on the schematic. On the extraction it reads 0.24 mV there and 0.29 mV at ss, 1.08 V, 85 C with bcs passives, and 0.305 mV at ss_cold in CI's own corner. On the extraction the input switch's boosted gate rises over about 20 ns instead of 2.5 ns, because the drawing loads its pass control with about 75 fF of channel wiring (doc/failures/lemcas_bootsw.md). The miss is listed as switch_int1_extracted. The bootstrapped switches' helper devices see more than the supply: up to 1.60 V drain to source there and 1.87 V at ss, 1.32 V, -40 C. That is listed as crossing_switch.
- Every other block holds its rows at every crossing.
