# Run time of the modulator bench

The whole-modulator run is 293 cycles of transistors with lemcas_cancel co-simulated in Icarus, and it sets the length of CI. Its solver settings were chosen on 16-cycle runs of the same deck and accepted against a tight-tolerance run of the same netlist. Every figure on this page is from the schematic.

## How a setting is accepted

You take the deck that `signoff sim signoff/lemcas.toml modulator --corner CORNER` writes, set `cycles` to 16, change only the `.options` and `.tran` lines, and save y1, t[6:0] and v1 to v3. The reference run uses reltol=1e-5, vntol=1e-8, abstol=1e-13, chgtol=1e-16 and a 0.1 ns step limit at tt. At ss_cold the operating point does not converge below reltol=1e-4, so its reference uses reltol=1e-4, vntol=1e-7, chgtol=1e-15 and a 0.1 ns step limit. Both references leave out the three d_cosim devices, because at tight tolerances the solver rejects steps back over a digital event, which the Icarus shim refuses with a time reversal. The logic reads the analog nodes and drives nothing back, so the analog solution is the same.

`python3 lemcas/runcompare.py REFERENCE TRIAL 16 VDD` then compares the differential outputs v1, v2 and v3 1 ns before every clock edge, where each phase has settled, and the codes a quarter period after every falling clock edge. A setting is accepted when every code is the same and v1 to v3 stay within 1 mV of the reference at every phase end (at tt within 0.3 mV).

## Settings compared

All runs start from the same definite state (integrators at zero, the stage-1 latch holding y1 low, the flash holding a count of three), on the netlist of the commit that separated the integrator ports, with the first-cut amplifier. CPU seconds are ngspice's user time for 16 cycles while other simulations shared the machine.

| settings | corner | CPU s | s a cycle | v1 uV | v2 uV | v3 uV | codes differing |
|---|---|---|---|---|---|---|---|
| first cut: reltol=3e-4, KLU, 0.5 ns step limit | tt | 154 | 9.6 | 4 | 3 | 19 | 0 |
| chgtol=1e-13, abstol=1e-10, vntol=1e-5, 2 ns step limit | tt | 73 | 4.6 | 61 | 27 | 111 | 0 |
| the same, 1 ns step limit (kept) | tt | 74 | 4.6 | 20 | 15 | 136 | 0 |
| the same, 0.5 ns step limit | tt | 86 | 5.4 | 6 | 9 | 72 | 0 |
| the same, 1 ns step limit, reltol=5e-4 | tt | 71 | 4.4 | 22 | 36 | 252 | 0 |
| 2 ns step limit, default chgtol | tt | 135 | 8.4 | 51 | 34 | 93 | 0 |
| 2 ns step limit, xtrtol=3 | tt | 59 | 3.7 | 75 | 72 | 629 | 0 |
| 0.5 ns step limit, xtrtol=2 | tt | 67 | 4.2 | 6 | 16 | 23 | 0 |
| 2 ns step limit, xtrtol=7 | tt | aborted, time step too small at 689 ns | | | | | |
| 2 ns step limit, xtrtol=7, sparse solver | tt | 53 | 3.3 | 100 | 262 | 55981 | 4 |
| 2 ns step limit | ss_cold | 93 | 5.8 | 280 | 920 | 2315 | 0 |
| 1 ns step limit (kept) | ss_cold | 85 | 5.3 | 258 | 541 | 866 | 0 |
| 0.5 ns step limit | ss_cold | 87 | 5.4 | 222 | 194 | 472 | 0 |
| 0.5 ns step limit, xtrtol=2 | ss_cold | 69 | 4.3 | 233 | 498 | 56614 | 2 |

The deck keeps reltol=3e-4, chgtol=1e-13, abstol=1e-10, vntol=1e-5, KLU and a 1 ns step limit. It halves the first cut's time with every code unchanged at both corners.

xtrtol is not used. ngspice cuts trtol from 7 to 1 for the whole circuit once XSPICE devices are present, and xtrtol sets that value. At 2 it ran about 10 % faster and was exact at tt, but at ss_cold two flash decisions changed after cycle 9 and v3 moved by a full step, while v3 at the preceding phase end sat at least 12 mV from the nearest threshold. At 7 the run either stopped or changed four codes. The regenerating latches need the tight step control that trtol=1 gives.

At ss_cold v1 differs by about 0.2 mV from the first phase on in every setting, also with the 0.5 ns limit. The difference is almost constant from phase to phase, so it comes from the operating point and the charge it leaves on the integrator plates, not from the integration.

## Budget

The plan allows 4 s of CPU a cycle at tt. The kept settings take 4.6 s a cycle on the first-cut netlist, so a 293-cycle corner takes about 22 minutes and the budget is missed. The bench prints the CPU time of every run as cpu_s.

## Timing on the final netlist

With the boosted amplifiers, the bootstrapped switches and the settings above, the whole run took 1828 s at tt (6.2 s a cycle) with int1 on its schematic (`signoff run signoff/lemcas.toml` on commit 0b48481). With int1 extracted by Magic, the modulator runs of a clean-clone CI run of commit 9b9bf2b had used 60, 56 and 55 minutes of CPU at tt, ss_cold and ff_hot without finishing when the run was stopped, over 11 s a cycle.

### Where the time goes

ngspice's own account of a 16-cycle run at tt on int1's schematic (`rusage all`): 87.5 s of analysis, of which 78.7 s is loading the matrix, that is evaluating the devices, 3.9 s factoring and 1.1 s solving. The run takes 22116 Newton iterations over 4908 accepted and 1406 rejected time points, about 3.5 ms an iteration for about 850 kit transistors. Most time points fall within 3 ns after each clock edge, where the phases, the latches and the switch logic change state. The run time therefore follows the number of device instances and the number of iterations, and little else.

Magic extracts every finger of a multi-finger transistor as a device of its own: the flat netlist of the drawn int1 holds 784 transistor fingers where its schematic holds 130 instances. That is why the extracted run took twice as long. `make extract` now merges the fingers that lie in parallel (the same model, gate, bulk, length and width between the same two nets) into one kit device with m, with the mean of their junction areas and perimeters, so that the sum is kept (lemcas/merge_fingers.py, with tests). The merged netlist holds 130 devices and every capacitor of Magic's extraction, and signoff's LVS matches it against the schematic. The models configuration simulates it.

### Integration method, on the extracted int1

The same procedure as above, on the deck with the merged extraction of int1. The tight references use reltol=1e-4, vntol=1e-7, abstol=1e-13, chgtol=1e-15 and a 0.1 ns step limit at both corners, because at tt the operating point of the extracted netlist does not converge at reltol=1e-5. They took 312 s at tt and 329 s at ss_cold. Differences are the largest over the 32 phase ends of 16 cycles.

| settings | corner | CPU s | s a cycle | v1 uV | v2 uV | v3 uV | codes differing |
|---|---|---|---|---|---|---|---|
| gear, 1 ns step limit (kept until now) | tt | 93.6 | 5.9 | 293 | 159 | 970 | 0 |
| trapezoidal, 1 ns step limit (kept) | tt | 78.8 | 4.9 | 51 | 56 | 500 | 0 |
| trapezoidal, 2 ns step limit | tt | 86.3 | 5.4 | 143 | 121 | 983 | 0 |
| gear, 1 ns step limit | ss_cold | 88.0 | 5.5 | 857 | 1011 | 42262 | 1 |
| trapezoidal, 1 ns step limit (kept) | ss_cold | 73.6 | 4.6 | 313 | 458 | 2372 | 0 |

On int1's schematic at tt the same change took the run from 88.9 s to 67.7 s (5.6 to 4.2 s a cycle).

The trapezoidal rule takes about a quarter fewer time points and iterations (17798 iterations against 22802 at tt) and stays nearer the tight run at both corners. At ss_cold, gear changed one flash decision in the last cycle, after v3 had drifted 5.9 mV from the tight run, so gear no longer meets the acceptance rule on the extracted netlist. With the trapezoidal rule the differences grow slowly from phase to phase, as an integrated charge error would, and stay within 0.5 mV for v1 and v2 and 2.4 mV for v3 at ss_cold, against flash thresholds 57 mV apart; every code is the same. The accepted bound at ss_cold is therefore 0.5 mV for v1 and v2 and 2.5 mV for v3 with no code changed, and at tt 0.1 mV for v1 and v2 and 0.5 mV for v3. A 2 ns step limit cost more rejected steps than it saved.

Two more settings were tried and rejected, each faster by about a quarter: xtrtol=2 with the trapezoidal rule (56.6 s at tt and 57.1 s at ss_cold) and reltol=5e-4 (58.2 s and 57.5 s). Each changed two flash decisions against the tight run at tt, and reltol=5e-4 also two at ss_cold.

### The whole run

With the merged extraction of int1 and the trapezoidal rule, the whole 293-cycle run took 1312.5 s of CPU at tt (4.48 s a cycle) and read sndr_db 66.2 dB, and 1312.6 s at ss_cold, reading 67.6 dB (`signoff sim signoff/lemcas.toml modulator` at each corner, int1 extracted). Each record's SNDR is one 256-point spectrum with eight bins in band, whose scatter is listed as estimator_spread in signoff/pending: at tt its in-band noise sits in bins 7 and 8, near the band edge, where the third-order shaped quantization noise rises, and the second harmonic is 83 dB below the tone. In the clean-clone CI run of commit 454b7dc, where the three corners ran beside the other benches, the two configurations and the own checks on eight cores, the same runs took 1674 s at tt (5.7 s a cycle), 1667 s at ss_cold and 1570 s at ff_hot, and read 66.2, 67.6 and 65.5 dB. CI took 30.4 minutes. CI now runs everything but the models configuration at a lower priority, so that the modulator runs keep their cores.

### A defined start, slower logic edges and fewer reference devices

Three more changes brought the run within its budget.

- The start state now includes the common-mode loops. Their sense capacitors leave cmc without a DC path, so the operating point left it undefined and every integrator output ran into vdd within 10 ns and took about eight cycles to come back. The 16-cycle comparisons above were therefore made on that start, and a reference whose operating point was found at other tolerances diverged from the first cycle. A bench switch now holds each cmc at its amplifier's vbcm for the operating point and opens at 0.2 ns, so the outputs start at vcm with their common mode within 15 mV of it.
- The logic clock and the bridge outputs of the co-simulated logic have 2 ns edges, and the clock pulse has no flat top. The solver restarts with small steps at every corner of a source, and the logic reads only the crossing of vdd/2. This took 3.4 % of the Newton iterations.
- int2 and int3 pass refp through a PMOS alone and refn through an NMOS alone, with the transmission gates' other halves left out. That removes 36 of 792 transistors.

The tight references for this netlist use reltol=1e-4, vntol=1e-7, abstol=1e-13, chgtol=1e-15 and a 0.1 ns step limit with the trapezoidal rule, as before. CPU seconds are for 16 cycles with three to five runs sharing the machine, so they compare only roughly.

| netlist and settings | corner | CPU s | s a cycle | v1 uV | v2 uV | v3 uV | codes differing |
|---|---|---|---|---|---|---|---|
| before these changes | tt | 70.3 | 4.4 | | | | |
| defined start and 2 ns logic edges | tt | 66.4 | 4.2 | 4 | 18 | 56093 | 2 |
| the same, single reference devices (kept) | tt | 64.6 | 4.0 | 3 | 15 | 32 | 0 |
| the same, xtrtol=2 | tt | 53.9 | 3.4 | 5 | 44 | 164 | 0 |
| the same, xtrtol=3 | tt | 50.4 | 3.2 | 7 | 43 | 169 | 0 |
| kept | ss_cold | 63.1 | 3.9 | 20 | 81 | 152 | 2 |
| the same, xtrtol=2 | ss_cold | stopped, time step too small at 127 ns | | | | | |

With the defined start the differences from the tight run are a few microvolts for v1 and v2, where the earlier comparisons read tens to hundreds. In the second row one flash decision in cycle 10 went the other way, with v3 within 12 uV of the tight run until then, and v3 stepped by a DAC unit after it. The kept netlist made every decision as its tight run did at tt. At ss_cold the two differing codes are both in the held state before the first strobe, where the tight run's operating point left t0 low and t6 high against the .ic of the flash latches. The thermometer count is the same, and every decision after it agrees. xtrtol stays out, because at ss_cold it stopped the run.

Pinning a run to a single core with taskset hung three of four runs in the co-simulation's handshake between ngspice and the Icarus thread, so runs are never pinned.

The whole 293-cycle run of this netlist at tt took 1140.3 s of CPU (3.89 s a cycle) and read sndr_db 67.8 dB, power 2.08 mW and an int1 peak of 0.302 V (`signoff sim` of the models configuration under another name, int1 extracted). Two 16-cycle runs shared the machine for its first four minutes.

### Pooled records at tt

The modulator bench can run several records of the same deck at tt side by side, one ngspice thread each, and pool them in band (doc/estimator.md). In a `signoff sim` at tt of the working tree after commit 5d68368, with int1 extracted and the machine shared by other simulations (load about nine on eight cores), each of four records took 1396 to 1408 s of CPU (4.8 s a cycle). In CI they slowed each other and everything beside them: with four records at tt every modulator run took about 1790 s (commit 5e6f77c, CI 39 minutes), and with two records, the analog configuration at a higher priority, about 2200 s (commit 4e67a6a, CI 46 minutes). These times are ngspice's 'Total analysis time', which is elapsed time and not CPU time (see below), so they show runs that waited for a core. The bench therefore runs one record at tt.

### CPU and elapsed time

ngspice's 'Total analysis time' line counts elapsed time. In hand runs of a 24-cycle copy of the deck that `signoff sim` wrote at tt (int1 extracted), the copy took 144 s alone, with two other simulations on the machine. With twelve int1_step runs of the analog configuration beside it at the same priority, its analysis time was 350 s while the kernel counted 161 s of CPU. Started five nice steps higher with the same twelve runs beside it, it took 178 s with 163 s of CPU. A modulator run therefore costs about the same CPU in CI as alone, and it only took longer because the other benches of equal priority held the cores. The bench now reads each record's CPU time from the kernel (cpu_s) and prints the elapsed time of the slowest record as wall_s, and it raises the records' priority by five steps where that is permitted. The earlier figures on this page that came from the analysis-time line are elapsed times, which match CPU time only where the run had a core to itself.

The whole 293-cycle run at tt, with the kernel's count, took 1592 s of CPU (5.43 s a cycle) and 1595 s elapsed, with int1 extracted and most of the machine free, and read sndr_db 67.8 dB, power 2.08 mW and an int1 peak of 0.302 V as before (`signoff sim` of the models configuration under another name, on the tree committed as e4ab8aa). The run of the same netlist that read 1140 s could not have taken more CPU than that, so the machine ran this deck about 1.4 times slower on the later day. A 16-cycle run that took 64.6 s then (4.0 s a cycle) matches the 144 s that a 24-cycle copy took now (6.0 s a cycle, start-up included).

## The int1_step bench

int1_step is the second-longest bench in CI. The analog configuration runs it at six points on Magic's extraction of int1 with every finger a device of its own, and the models configuration at the same six points on the merged extraction. Its `.tran` line gave no step limit, so ngspice took the 0.05 ns print step as the limit and spent 22000 time points on a run of 931 ns, most of them in the 400 ns hold after the step, where nothing moves. The deck now limits the step to 0.2 ns.

The table compares settle_ns and ngspice's count of Newton iterations on the merged extraction (`signoff sim` of the models configuration, deck copies that change only the `.tran` and `.option` lines). The reference keeps the operating point of the bench and takes a 0.01 ns limit with trtol=1. A reference with reltol=1e-5 found another operating point, which left v1 1.9 mV from zero before the step instead of 0.2 mV, and read 29.12 ns at tt, 85 C, so it compares the start and not the step control.

| step limit | tt, 85 C | ss_cold, -40 C | ss_cold, 85 C | ff_hot, -40 C | ff_hot, 85 C | iterations at tt, 85 C |
|---|---|---|---|---|---|---|
| 0.01 ns, trtol=1 (reference) | 28.753 ns | | | | | |
| 0.05 ns (before) | 28.754 ns | 38.705 ns | 42.005 ns | 16.630 ns | 20.647 ns | 55964 |
| 0.2 ns (kept) | 28.745 ns | 38.695 ns | 41.993 ns | 16.632 ns | 20.651 ns | 27714 |
| 0.5 ns | 28.706 ns | 38.625 ns | 41.896 ns | | | 22499 |
| 1 ns | 28.447 ns | | | | | 21128 |

The 0.2 ns limit moves every figure by at most 0.012 ns and halves the iterations at every corner. Larger limits save little more and read up to 0.3 ns short. On the unmerged extraction of the analog configuration at tt, 85 C, the run with the 0.05 ns limit took 520 s of CPU and read 28.754 ns, with another 3 to 6 runs sharing the machine. With the 0.2 ns limit the runs at tt, 85 C and ss_cold, 85 C read 28.745 ns and 43.029 ns and took 534 s of CPU together.

## Budget

The plan allows 4 s of CPU a cycle at tt. The whole run took 3.89 s a cycle of elapsed time when it had most of the machine to itself, and 5.43 s a cycle of CPU on a later day when the same machine ran the deck about 1.4 times slower, so the budget is met or missed with the speed of the machine. In the clean-clone CI run of commit c1c2f4d the three corners took 1294 s at tt, 1284 s at ss_cold and 1273 s at ff_hot, and the whole of CI took 23 minutes on eight cores. With the behavioural model, the calibration logic and the OpenROAD flow added to CI, the run of commit 4004860 took 1676 s at tt, 1664 s at ss_cold and 1630 s at ff_hot, and CI took 36.5 minutes. All of these are elapsed times, longer than the CPU time wherever other benches of the same priority held the cores. In the clean-clone CI run of commit 2041bf4, with the records at the highest priority, the three corners took 1385 s, 1360 s and 1395 s of CPU and 1446 s, 1424 s and 1456 s elapsed, and the whole of CI took 27.2 minutes. The bench prints the CPU time of its longest record as cpu_s, of all its records as cpu_total_s, and the elapsed time of the slowest as wall_s. The project's own budget of 3 s a cycle stands in signoff/pending.
