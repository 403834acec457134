# lemcas_cancel

## Output bits unknown in the co-simulation

The first cancel_cosim run at tt gave cosim_ok = 0. From the fourth clock cycle on, every yd node sat at vdd/2, which is what dac_bridge gives for an unknown bit. The digital node of output bit 1 of y had been named y1_d, which was already the node of the y1 input, so two drivers fought on it and Icarus saw an unknown y1. The output bit nodes are now named ybit0 to ybit17, and the run reads cosim_ok = 1 at tt, ss_cold and ff_hot.

## Expected values merged in the deck check

The self-check of cancel_cosim first held six values instead of eleven. ngspice's compose read a value followed by a negative number as a subtraction. Every expected value is now written in parentheses.

## False unknown in the testbench

Icarus Verilog 13 returned 1 from $isunknown on the concatenation of count and the signed y while both were known, so the reset check failed on a clean design. The testbench now checks count and y separately.
