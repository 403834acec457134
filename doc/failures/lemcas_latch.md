# lemcas_latch design failures

## Decision followed the previous result

With 1 mV of input the first version returned the same decision every cycle, whatever the sign of the input. The set-reset latch was a pair of NAND gates driven straight from outx and outy, and the gate capacitance that each side saw depended on the stored state, so the held result loaded the two regenerating nodes unequally and acted as an offset of more than 1 mV. An inverter now buffers each of outx and outy, and a NOR latch follows them. Both inverters start every evaluation in the same state, and the decision alternates correctly with ±1 mV at tt, ss_cold and ff_hot.

## Kickback scaled the flash thresholds

In the flash the outer trip points came out about 25 % off their ideal values at typical (about 42 mV in place of 57.1 mV with 75 fF on each tap, and about 71 mV with 400 fF). The channel charge that the input devices draw when the tail switches on pulls each input node down by an amount set by how many inputs share it and how stiff it is. The signal node carries seven comparators and the bench source, while each tap carries two, so the two pairs of a comparator evaluated at different common modes and their transconductances no longer matched. Each input now has its own rppd and cap_cmim in front of the gate, so the kick dips all four gates alike. The values need balancing. With 10 kohm and 150 fF the trip points still sat 2 % outward at ss_cold, a larger cap or resistor moved them further out, and 5 kohm with 75 fF moved them 3 % inward. With 2.5 kohm and 150 fF the worst flash_trip error is 0.9 mV at tt, 0.6 mV at ss_cold and 2.1 mV at ff_hot, from the schematic.

## Offset above the stretch limit

With 1.75 um2 input devices and a 1 um by 0.13 um regenerative pair, flash_offset gave a sigma of 9.3 mV over 30 samples at tt against 8 mV. All four input devices add to the offset of a four-input latch, and the short regenerative pair added about as much again. The input devices are now 7 um by 0.4 um and the regenerative pair 3 um by 0.35 um, which gives 6.0 mV on the same bench, from the schematic. The decision time at 1 mV rose from 0.54 ns to 0.57 ns at tt.
