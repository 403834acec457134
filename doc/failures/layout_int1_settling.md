# lemcas_int1 layout: settling after extraction

int1_settling must stay at most 24 ns on the extracted layout. Every figure below is from the int1_step bench at tt on the extraction of build/layout/lemcas_int1.gds, unless it says schematic.

## Wiring order and clock coupling

The first wiring put each channel's tracks in alphabetical order at a 0.7 um pitch. It read 30.1 ns at -40 C and 30.9 ns at 85 C, and v1 started the step 13 mV and 9.6 mV away from zero, where the schematic starts within 0.1 mV. The tracks of p1 and sump ran side by side (22.6 fF), so every p1 edge put charge on one summing node only. The differential halves of the outputs and summing nodes also ran side by side, 205 fF between outp and outn.

The tracks were then reordered so that the summing nodes keep off the clocks, with a 1.6 um pitch under the capacitor rows. The offset fell to 0.6 mV and the outputs to 395 fF each, and the row read 29.1 ns at -40 C and 29.9 ns at 85 C. With the trunks of the integrator's own nets moved next to the rows the outputs fell to 364 fF, and the row read 29.9 ns and 29.6 ns.

Settling to 0.1 % is not monotonic in the wiring here. At -40 C the output runs 0.49 V the wrong way at the start of p2, slews for about 15 ns, overshoots by 8 mV at 21 ns and then decays with a time constant near 3 ns. Deleting wiring capacitors from the extracted netlist gave 26.9 ns with none at all, 29.5 ns without those on the outputs, and 31.1 ns without those on the amplifier's inner nodes. The schematic with its wire estimates reads 25.4 ns at -40 C and 28.1 ns at 85 C on the same bench, so this amplifier misses the row before any layout.

## Current state

The drawn cell now follows the amplifier and switches that replace this one. The halves of each node that floats during a phase (summing nodes, top plates, bottom plates) run on adjacent tracks, so that a clock couples into both alike, and the rails separate them from the clocks and from each other.
