# ota_loop bench design failures

## Operating point lost with the loops opened

The first version gave both sides of each opening their DC level through 1 Tohm and the amplifier's gates no DC feedback, so the amplifiers ran open loop. ngspice fell back to its transient operating point, the 1 F injection capacitors held the gates near 0 V, and every loop gain read about -300 dB. Bench-only DC servos now reach the amplifier side through 1 GH chokes and hold the outputs at balance and at vcm.

## False instability from mixed test signals

The next version drove the differential and the common-mode test signals in the same copy, and read -34.8 degrees for int1 in p2 (schematic, tt, -40 C). In p2 the int1 DAC branch sits at refp on one side and refn on the other, so its switches differ in resistance and turn the common-mode test signal into a differential one. Each copy now drives only one of the two signals. The network side of the opening also lacked the amplifier's gate capacitance, which made the common-mode feedback factor read about five times too high. An idle copy of lemcas_ota with its own bias block now loads the sum nodes and cmc, and the network-side DC paths are 10 Mohm so that its gate leakage cannot stall the operating point. The same int1 loop then read 82.0 degrees (ota_loop, schematic, tt, on the OTA before its booster change).

## Operating point lost at ff, -40 C

With the boosted amplifiers, twelve of them and their idle copies, the operating point failed at ff_hot, -40 C. Gmin and source stepping gave up and the transient operating point ran for more than 10 minutes before it was stopped. The deck now sets itl1=500 and rshunt=1e12, and the operating point converges in about 80 s. 1 Tohm to ground is negligible beside the 10 Mohm DC paths of the opening.

## Bootstrapped switches open at the operating point

Once int2 sampled v1 through lemcas_bootsw, the int1 sampling-phase margin fell from 70.6 to 56.8 degrees at tt, -40 C, and to 55.1 degrees at ff_hot, -40 C (ota_loop, schematic). The bootstrapped gate is lifted by charge on its boost capacitor, which an operating point does not hold, so ngspice left it at 1.03 V with the signal at 0.60 V and the switch almost open. int1's output then lost int2's 1.2 pF sampling capacitor at the loop crossover. Widening the int2 switch from 2 to 6 um changed nothing (56.9 degrees), which confirmed that the gate and not the size was the cause. Bench-only sources now hold int2's bootstrapped gates a supply above v1 in the sampling phase and at ground in the integrating phase, as the switch does in the transient. The int1 sampling-phase margin then reads 75.1 degrees at tt, -40 C, and 70.6 degrees at ff_hot, -40 C (ota_loop, schematic).

## Operating points lost after the reference devices changed

When int2 and int3 came to pass each reference through one device, the loop bench found no operating point at tt, -40 C, and the noise bench none at ff, 85 C, in a clean-clone CI run. ngspice fell back to its transient search, which left the loop bench without loop gain, so its measures found nothing. The benches hold four copies of the whole chain with every latch in precharge, where each set-reset latch could hold either state, and the DAC plates started from 0 V. Guessing the plates at the references that y1 and t select fixed tt, -40 C but not ff, -40 C. Both benches now also guess every set-reset latch of the quantizers in a fixed state, and every corner and temperature of both benches converges, with the same margins and noise as before the change.

The same change cost the int1 step bench its operating point on Magic's extraction of int1 at tt and ss_cold, 85 C, so the analog configuration read no settling time there. That bench now guesses int2's DAC plates, the clock generator's start state with p1 on, and each cmc near its target. tt, 85 C then converges directly, and ss_cold, 85 C through ngspice's transient search, as it did before the change (43.0 ns). Every other point reads as before.
