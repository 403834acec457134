# CI over its time budget

## Pooled modulator records

Four modulator records at tt, run side by side and pooled to lower the scatter of the SNDR reading, took the clean-clone CI run of commit 5e6f77c to 39 minutes. Every modulator run took about 1790 s against 1140 s alone, and the analog configuration's settling runs, at the lowest priority, were starved past signoff's 30-minute limit. With two records and the analog configuration at a higher priority, CI took 46 minutes (commit 4e67a6a) and each modulator run about 2200 s.

The fix was one record at each corner, with the analog configuration and then the own checks run one after the other beside the models configuration (.ci/run). CI then took 36.5 minutes (commit 4004860) and 40.7 minutes (commit 2228744). The model bench now runs its three block decks side by side, which took its fault reruns from 256 s to 208 s. CI is still over 30 minutes, and the miss stands in signoff/pending as ci_run_time.

## Starved modulator runs

The times above came from ngspice's analysis-time line, which counts elapsed time. A 24-cycle copy of the tt deck beside twelve other simulations of equal priority took 350 s with only 161 s of CPU, against 144 s alone, and 178 s when it ran five nice steps higher. The modulator runs did not cost more CPU in CI. They waited for cores held by the other benches, which signoff and the two other jobs of CI started at the same or nearly the same priority.

The modulator bench now raises its records' priority by five steps where that is permitted and reads their CPU time from the kernel. CI runs the models configuration at nice 5 with twelve jobs, so that every modulator run starts at once, and the analog configuration and the own checks beside it at nice 10. int1_step, the longest bench after the modulator, now limits its step to 0.2 ns, which halves its iterations (doc/run_time.md).

The clean-clone CI run of commit 2041bf4 took 27.2 minutes. Every modulator run started within a minute of the sign-off and ran at nice 0 beside a load of up to 21, with 1360 to 1395 s of CPU and 1424 to 1456 s elapsed. The analog configuration ended after 17 minutes and the own checks before the models configuration, whose fault reruns took 133 s.

## CPU time on two cores

CI may be given a machine of two cores, where its 120 minutes hold about 2.5 hours of CPU. A clean-clone run of commit 34653bb took 12,196 s of CPU, and a quarter of it was int1_step in the analog configuration on Magic's extraction, where every finger of a transistor is a device of its own (394 s a run at ss_cold, 85 C against 56 s on the merged netlist). The analog configuration now names the merged netlist as its extraction, which signoff accepts because it matches the schematic and holds all of Magic's capacitance. make extract then could no longer make Magic's netlist through the sign-off configuration, whose extraction it had become, and failed on the stale merged file. It now runs Magic from a configuration of its own (layout/extract.toml). .ci/run prints its total CPU time at the end (ci_cpu_s).
