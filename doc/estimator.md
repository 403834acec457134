# SNDR estimator and pooled records

Every in-band SNDR of the project, transistor or model, comes from lemcas/sndr.py. One record is 32 start-up cycles and 256 measured cycles at -6 dBFS and 187.5 kHz, so the tone falls exactly on bin 3 and the band holds eight bins. The measured cycles get a periodic Hann window. The tone takes bins 2 to 4 and DC bins 0 and 1, which leaves about three and a half bins of in-band noise. Harmonics in band count as noise.

A single record therefore scatters. The modulator bench can run several records side by side at typical, each its own one-thread ngspice run, and pool them: the signal and in-band noise powers of their windows are summed before the ratio is taken (`pooled_sndr_db`). RECORD_COUNT in lemcas/records.py sets how many, and the model runs exactly the same records for the comparison with the transistors. The CI budget allows one record at typical, as at the other corners, for the reasons below.

## Records

| record | stimulus phase at cycle 0 | bench source phase | start state v1, v2, v3 |
|---|---|---|---|
| record0 | 5π/6 | 147.89 deg | 0 |

With RECORD_COUNT = K the phases are 5π/6 + 2πk/K for k = 0 to K - 1, so two records add 5π/6 + π (327.89 deg) and four add the quarter turns as well.

lemcas/records.py defines them. Record 0 is the stimulus of the single-record corners.

## Spread

The figures below come from the ideal difference-equation loop (lemcas/ideal.py), printed by `python3 -m lemcas.spread`. They are model figures, not transistor figures.

| reading | median | standard deviation |
|---|---|---|
| long record, 65536 cycles, Hann | 69.2 dB | |
| one record, 64 start states 0.1 mV apart, Hann | 69.6 dB | 3.08 dB |
| one record, causal 33-tap lowpass and sine fit | 54.3 dB | 1.27 dB |
| one record, causal 17-tap lowpass and sine fit | 39.5 dB | 0.86 dB |

A lowpass and sine fit over all in-band bins would use every noise bin, but the filter can only be warmed up on the 32 start-up cycles. A lowpass that short passes the third-order shaped noise of its transition band, which is tens of dB above the in-band noise, so its reading sits 15 to 30 dB below the true figure. Its lower spread measures that transition-band noise, not the in-band noise. The Hann window is kept, and the spread is reduced by pooling instead. A sine fit weighted by the Hann window was also tried and gave 2.90 dB against 3.08 dB, which does not pay for a second estimator.

Two faithful readings of the same records, such as the model and the transistors, part within a few cycles, as two runs of one loop do whose start states differ by a fraction of 0.1 mV. The share of 200 trials in which two such readings of K pooled records differ by more than 3 dB is:

| pooled records | readings more than 3 dB apart |
|---|---|
| 1 | 48.0 % |
| 2 | 32.5 % |
| 3 | 23.5 % |
| 4 | 18.5 % |
| 6 | 9.5 % |
| 8 | 3.0 % |
| 10 | 5.0 % |

The plan asks for at most 2 % false failure of the 3 dB agreement, which needs about ten records. Each record costs 20 to 40 minutes of one core at typical, depending on what runs beside it, and CI has 30 minutes on 8 cores for everything. Pooled records did not fit:

| records at tt | clean-clone CI run | elapsed time of one modulator record | CI |
|---|---|---|---|
| 4 | commit 5e6f77c | 1772 to 1795 s | 39 minutes, the analog configuration's settling runs timed out |
| 2 | commit 4e67a6a | 2185 to 2225 s | 46 minutes |
| 1 | commit 4004860 | 1630 to 1676 s | 36.5 minutes |
| 1, records at raised priority | commit 2041bf4 | 1424 to 1456 s | 27.2 minutes |

Every extra record slowed all the others, because every bench ran at about the same priority and the modulator runs waited for cores, and the modulator runs set the length of CI (doc/run_time.md). With the records at a raised priority one record took CI to 27.2 minutes. More records were not tried at that priority. Each adds about 1400 s of CPU on a core of its own, which the other benches of CI need. So the bench runs one record at typical, and two faithful readings of it part by over 3 dB in 48 % of trials. The modulator bench prints that share as `agreement_false_failure_pct`, and the shortfall stands in signoff/pending.

The four records of the run of commit 5e6f77c read 67.8, 72.7, 70.3 and 64.7 dB alone and 67.9 dB pooled. The first and third, the two-record set, pooled to 68.9 dB in the run of commit 4e67a6a, where the model read 69.6 dB on the same two records without noise. In the run of commit 4004860 the one record read 67.8 dB and the model 68.3 dB on it, 0.5 dB apart.
