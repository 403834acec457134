# lemcas_modulator design failures

## Run time over the plan's budget

The plan allows 2 s of CPU a cycle for the whole modulator, so that the 292-cycle run takes under 10 minutes at one corner. A 16-cycle run of benches/modulator.sp at tt by hand, with ngspice's sparse solver, reltol 1e-4 and a 0.5 ns print step, took 432 s, which is 27 s a cycle. With KLU and reltol 3e-4 in the deck, a 24-cycle run at tt took 222 s (9.2 s a cycle) while a second run shared the machine. Gear integration at reltol 1e-3 stopped with a time step too small, so 3e-4 is the loosest setting that runs.

The cause is the circuit itself. It holds about 660 PSP devices, and a run takes about 1000 time points a cycle, most of them in the 3 ns after each clock edge where the latches regenerate and the switches move, with about three Newton iterations a point at 3.3 ms each. The full run at one corner therefore takes about 45 minutes. The corners run in parallel in CI, which stays within its time limit, and the budget miss is listed in signoff/pending. Fewer devices in the latches and the clock generator are the next step.

## Time reversal in the co-simulation

With KLU and the relaxed reltol, ngspice printed "time reversal ... in Icarus Shim VPI" at most rising edges of clk. The solver rejects many steps at that edge, and a rejected step that backs over a digital event cannot be taken back by the Icarus shim. The logic clock in the deck now rises 10 ns after clk, still well before the next strobe, and a 24-cycle run showed no time reversal.

## Slow common-mode start

The integrators start at zero through .ic, but their switched-capacitor CMFB starts from an unsettled cmc. The output common mode of int1 started near 0.85 V at tt and needed about 15 cycles to come within 5 mV of vcm. With the revised amplifiers it was worse: every output ran into vdd within 10 ns and took about eight cycles to come back, and a tight-tolerance reference, whose operating point came out differently, no longer followed the same path, so solver settings could not be compared on 16 cycles.

The cause is that the sense capacitors leave cmc without a DC path, so the operating point sets it by leakage alone. The deck now holds each cmc at its amplifier's vbcm through a bench switch that is closed for the operating point and opens at 0.2 ns. The outputs start at vcm with their common mode within 15 mV of it, and the tight reference agrees within a few microvolts (doc/run_time.md).
