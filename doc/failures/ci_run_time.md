# CI over its time budget

## Pooled modulator records

Four modulator records at tt, run side by side and pooled to lower the scatter of the SNDR reading, took the clean-clone CI run of commit 5e6f77c to 39 minutes. Every modulator run took about 1790 s of CPU against 1140 s alone, because the simulations share the machine's caches and memory, and the analog configuration's settling runs, at the lowest priority, were starved past signoff's 30-minute limit. With two records and the analog configuration at a higher priority, CI took 46 minutes (commit 4e67a6a) and each modulator run about 2200 s.

The fix was one record at each corner, with the analog configuration and then the own checks run one after the other beside the models configuration (.ci/run). CI then took 36.5 minutes (commit 4004860) and 40.7 minutes (commit 2228744). The model bench now runs its three block decks side by side, which took its fault reruns from 256 s to 208 s. CI is still over 30 minutes, and the miss stands in signoff/pending as ci_run_time.
