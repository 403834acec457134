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

With the boosted amplifiers, the bootstrapped switches and the same settings, the whole run took 1828 s at tt (6.2 s a cycle) with int1 on its schematic (`signoff run signoff/lemcas.toml` on commit 0b48481). With int1 extracted, the modulator runs of a clean-clone CI run of commit 9b9bf2b had used 60, 56 and 55 minutes of CPU at tt, ss_cold and ff_hot without finishing when the run was stopped, over 11 s a cycle, because the flat extraction with its coupling capacitors is a denser matrix than the schematic. CI therefore simulates int1's schematic in the modulator, and the budget of 4 s a cycle is missed and listed in signoff/pending.

With the extracted int1 the operating point failed at ss_cold under KLU alone, at a node between the two gate-limit devices of a bootstrapped switch. A 1 Tohm shunt from every node to ground let it converge, but started the switched-capacitor nodes at ground, so the outputs ran to the supply for the first cycles. The deck keeps KLU alone, as it runs on int1's schematic.
