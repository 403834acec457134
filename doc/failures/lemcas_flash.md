# lemcas_flash design failures

## Tap capacitors made the threshold error worse

Decoupling capacitors on the ladder taps were first used to hold the strobe kick down. Once every latch input had its own filter, the tap capacitors only made the taps respond differently from the signal inputs, and removing them lowered the worst trip error at ss_cold from 3.0 mV to 2.1 mV. The ladder therefore has no tap capacitors.

## Time step too small on refp

At ss_cold one of the flash_trip runs stopped with a time step too small on node refp. The reference pins had no capacitance apart from that of the rppd model, behind 50 ohm from the bench. A 5 fF wire estimate on refp and refn removed the failure.

## First strobe after the operating point

In flash_trip the comparator tested in the first cycle read 1.5 to 2 mV away from its mirror image. The first strobe after the operating point follows no earlier kick, so its conditions differ from every later cycle. The testbench now spends its first cycle on start-up and tests the comparators in cycles 1 to 7, and the trip points are symmetric to within the bisection step.
