# Behavioural model

The behavioural model is a real-number SystemVerilog version of both stages of the loop (model/lemcas_loop.sv), run in Verilator together with the logic (rtl/lemcas_logic.sv with its calibration and lemcas_cancel). Every figure on this page comes from the model, with parameters from block simulations at the named corner: the amplifiers and flash on their schematics, int1 from the extraction of its layout.

## The loop

One clock cycle is one rising edge of clk. On each edge the three integrators take their integrating phase, from the states of the cycle before, and then both quantizers strobe. y1 and t[6:0] therefore change on the rising edge, and the logic registers them on the next one, as in the transistor modulator. Values are in reference units, where 1.0 is 0.4 V differential and full scale (0 dBFS) is an amplitude of 1.0.

Each integrator follows the charge balance of a switched-capacitor integrator whose amplifier has a DC gain A. With the branch ratios r = Cs/Cf and their sum S,

    v[n] = ((1 + 1/A) v[n-1] + sum of r u) / (1 + (1 + S)/A)

so the pole is (1 + 1/A)/(1 + (1 + S)/A), which is 1 - S/A to first order. The branch inputs u are those of the coefficient table: x - y1 for int1, v1 and -y1 for int2, v2 - y1 and v2 - Y2 for int3.

The integrating phase then leaves part of each step unsettled. With the feedback factor beta, the load C_L (the output load plus Cf in series with the other capacitors on the summing node), gm and the slew current I of the amplifier, the output slews at 2 I / C_L until the remaining step is 2 I / (gm beta), and then settles linearly with tau = C_L / (gm beta) over the rest of the 24 ns phase. A smaller step settles linearly from the start.

Noise is referred to the input and added to x every cycle, white and flicker apart. Both come from one xorshift64* generator with Box-Muller, seeded from the parameter file or from +noise_seed. Flicker is the sum of nine first-order sections of equal variance with corners two a decade from 1 kHz, which gives a 1/f spectrum from about 1 kHz up to half the clock rate.

The stage-1 latch compares v2 with its offset, and while cal_en is high also with +1/7 (dither 1) or -1/7 (dither 0). The flash compares v3 with its seven thresholds, lowest on t[0]. With cal_en high the input x is ignored, as with int1's bottom plates shorted.

## Parameters

The model reads its parameters at time 0 from the file named by +params ("name value" lines, # starts a comment). A missing, unknown, repeated or garbled entry stops the run with $fatal. Without +params it runs the ideal loop of the coefficient table, which matches lemcas/ideal.py bit for bit on y1 and the flash count. The start state comes from +v1_start, +v2_start and +v3_start.

| parameter | meaning | source at the corner |
|---|---|---|
| intN_gain_db | amplifier DC gain, lowest over the integrator's swing (int1 ±0.4 V, int2 ±0.5 V, int3 ±0.35 V) | model deck ota.sp, the ota_dc and ota_bias circuits at each integrator's bias |
| intN_gm | short-circuit transconductance at balance, 100 kHz | ota.sp, outputs held at vcm |
| intN_slew_current | output current a side with ±0.4 V at the input, the smaller of the two | ota.sp, outputs held at vcm |
| int1_ratio | Cs1/Cf1 | extraction of the drawn int1 in $SIGNOFF_NETLIST |
| int2_ratio, int2_dac_ratio | Cs2/Cf2 and Cdac2/Cf2 | lemcas_int2 schematic, kit MIM model at the corner |
| int3_ratio_y1, int3_ratio_flash | y1 branch and seven units over Cf3 | lemcas_int3 schematic, kit MIM model at the corner |
| intN_feedback, intN_load | feedback factor and load in the integrating phase | the same capacitors, plus 0.55 pF on each summing node and the CMFB sense capacitors |
| phase_time | settling time of the integrating phase | 24 ns |
| latch_offset | stage-1 latch offset | fixed-seed draw from a sigma of 7.31 mV (own check latch_offset, tt, 30 samples, schematic) |
| flash_threshold_0 to 6 | flash thresholds | the flash_trip bench deck on the corner's netlist, plus fixed-seed draws from 6.0 mV (row flash_offset) |
| noise_white_rms, noise_flicker_rms | per-sample input noise | the noise bench deck on the corner's netlist, through lemcas/noise.py at the corner's temperature |

The white terms (int1 and int2 kT/C and amplifier white noise) fold evenly up to half the clock rate, so a sample carries 16 times their in-band power. The flicker terms are scaled so that the flicker process puts their in-band power between 1 kHz and 500 kHz.

## Running it

`make model` builds build/model/lemcas_model. The model bench runs the blocks and the model at one corner:

    signoff sim signoff/lemcas.toml model --corner tt
    signoff sim signoff/lemcas.toml model_cal --corner tt

Each bench writes its parameter files (model_params.txt and the like) into its run folder, so you can rerun a case by hand:

    build/model/lemcas_model +params=FILE +cycles=288 +calibrate +dump=out.txt

Each dump row holds y1, the flash count, y, code and v1 to v3 of one sample. The stimulus starts once the code is final. Other plusargs are +amplitude, +frequency, +phase (radians, as in lemcas/ideal.py), +shorted and +noise_seed.

## Figures of the model bench

| figure | definition |
|---|---|
| sndr_cal_db | with noise, -6 dBFS at 187.5 kHz, calibrated by the logic first; 64 records of 32 plus 256 cycles at phases spread over a period, each with its own noise seed and its own calibration, pooled in band |
| sndr_nonoise_db | no noise, code 0, the K stimuli and start states of the transistor records at tt, pooled in band |
| sndr_nonoise_median_db | no noise, code 0, the fixed phase, median over 32 start states drawn within ±1e-3 |
| dr_db | with noise after calibration, 64 pooled records at each level from -80 to -6 dBFS; the median, over the levels up to -40 dBFS with a positive reading, of the reading less the level |

Every SNDR uses the estimator of lemcas/sndr.py: each record's first 32 cycles are start-up, and pooled figures sum signal and in-band noise powers over the records. Single records are read under the periodic Hann window (doc/estimator.md).

These figures come from the model bench in the clean-clone CI run of commit 4004860, with one transistor record at tt:

| corner | sndr_cal_db | sndr_nonoise_db | sndr_nonoise_median_db | dr_db | CPU |
|---|---|---|---|---|---|
| tt | 67.4 dB | 68.3 dB | 68.7 dB | 73.4 dB | 212 s |
| ss_cold | 67.0 dB | 65.8 dB | 71.0 dB | 73.7 dB | 140 s |
| ff_hot | 66.8 dB | 70.7 dB | 68.9 dB | 73.6 dB | 140 s |

model_sndr (at least 63 dB) and model_dr (stretch, at least 72 dB) are met at every corner. At tt the transistor record read 67.8 dB, so model_agreement_db is 0.5 dB. The block runs take most of the CPU time, the flash trip search (about 80 s at tt) and the noise deck (about 70 s) most of that, and they run side by side. The block figures behind them:

| corner | int1 gain | int1 gm | int1 slew current | int1 Cs1/Cf1 | in-band noise |
|---|---|---|---|---|---|
| tt | 60.5 dB | 3.15 mS | 153 uA | 0.2505 | 48.9 uVrms |
| ss_cold | 61.7 dB | 2.94 mS | 107 uA | 0.2504 | 41.7 uVrms |
| ff_hot | 59.5 dB | 3.53 mS | 213 uA | 0.2505 | 55.5 uVrms |

## Calibration case

model_cal holds the case of the specification at tt: the gain of int1 and int2 set to 40 dB and int3's two branch ratios 1 % high. It prints the pooled SNDR after calibration less that at code 0 (gain_db), over the same 64 records as sndr_cal_db, and the same with the noise halved and doubled. best_code is the code of the highest pooled SNDR when the code-0 records' decisions are cancelled again with each of the 64 codes, exactly as lemcas_cancel would.

| noise | code 0 | after calibration | gain | codes found | cal_code | best_code |
|---|---|---|---|---|---|---|
| as estimated | 58.9 dB | 65.2 dB | 6.34 dB | 13 to 17 | 16 | 18 |
| halved | 58.9 dB | 65.4 dB | 6.47 dB | 13 to 16 | 15 | |
| doubled | 58.6 dB | 63.4 dB | 4.87 dB | 13 to 16 | 16 | |

In the clean-clone CI run of commit 4004860 the bench took 195 s of CPU. cal_gain (at least 6 dB) is met, with only 0.34 dB of margin. The search ends two to five codes below the sine-driven best code (median 15 against 18), and with doubled noise the gain falls below 6 dB. Cancelled again, the code-0 records read 65.6 dB at code 16 against 65.9 dB at code 18, so the offset itself costs little. Most of the shortfall from the 65.9 dB of the best code comes from the records after calibration, which start from the state that the calibration leaves. The figure also moves with the offset draws of the quantizers: another fixed seed for the draws gave 6.98 dB with the search at 16 and the best code at 20.

## Planted circuit fault

tests/faults/int3_y1_branch_six_units.patch draws int3's y1 branch capacitors at the size of six Cu3 units instead of seven, so g3' falls from 1/2 to 3/7 while the cancellation keeps d1 = 1. The stage-1 error then reaches the output in a form that the calibrated coefficient does not match: the search stays at code 0. In a copy of the tree with the patch applied, the model bench at tt read sndr_cal_db 61.9 dB against 63 dB (sndr_nonoise_db 61.4 dB, dr_db 70.2 dB), so model_sndr fails.

## Long sweeps

`make model-sweeps` runs the model bench at tt and ss_cold, then lemcas/model_sweeps.py on each corner's parameters: the SNDR after calibration from -90 to 0 dBFS in 5 dB steps (16 pooled records a level), one record of 65536 cycles at -6 dBFS, and the calibration case with 16 noise seeds, each read on one record of 4096 cycles. Its output stays in build/model/sweep_CORNER.txt, and `python3 doc/plots/model_sweeps.py --run NAME` draws doc/plots/model_sndr_level.png and doc/plots/model_cal_codes.png from it. The figures below come from one `make model-sweeps` after commit 4004860, whose model benches read the same parameters and figures as that commit's CI run.

| figure | tt | ss_cold |
|---|---|---|
| peak SNDR, at -5 dBFS | 69.6 dB | 68.9 dB |
| SNDR at -10 dBFS | 62.9 dB | 63.0 dB |
| SNDR at 0 dBFS | 22.1 dB | 23.7 dB |
| level of 0 dB SNDR | about -75 dBFS | about -75 dBFS |
| 65536 cycles at -6 dBFS | 66.2 dB | 66.8 dB |
| largest in-band bin of that record | -87.7 dBc | -88.4 dBc |
| codes of the search, 16 seeds | 13 to 16, median 15 | 13 to 16, median 15 |
| sine-driven best codes | 16 to 20, median 18 | 17 to 20, median 19 |
| gain of the calibration, one record a seed | 3.2 to 9.0 dB | 3.8 to 8.4 dB |

The model overloads at full scale. At 0 dBFS v2 reaches 4.5 times the reference, the flash count sits at 0 or 7 in most cycles and the SNDR collapses to about 22 dB, while -5 dBFS still converts cleanly. This agrees with the overload from about -3 dBFS that the coefficient table predicts. Note that the model does not clip the integrator outputs, so its readings beyond the overload do not predict the circuit. The calibration search ended below the sine-driven best code for 15 of the 16 seeds at tt and for every seed at ss_cold. With one 4096-cycle record a seed, the gain read below 6 dB for 8 of the 16 seeds at tt and for 5 at ss_cold, so the 6 dB of the cal_gain row depends on the pooled reading of the model_cal bench.
