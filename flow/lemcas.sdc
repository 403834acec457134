# LEMCAS logic constraints

# Clock, 16 MHz
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5 % early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Count the port delays from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The quantizers strobe half a period after the launching edge, 31.25 ns before the capturing
# edge. Their outputs change no earlier than the strobe (earliest arrival 31.25 ns before the
# capturing edge) and settle within 10 ns of it, clock generator and latch decision included
# (latest arrival 21.25 ns before the capturing edge).
set strobe [expr {$clk_period / 2}]
set quantizers [get_ports {y1 t[*]}]
set_input_delay {*}$outside -max [expr {$strobe + 10.0}] $quantizers
set_input_delay {*}$outside -min $strobe $quantizers

# Reset and calibration request change once, at start-up, so they are bounded for setup
# within half a period and have no hold or removal check.
set static [get_ports {rst_n cal_request}]
set_input_delay {*}$outside -max $strobe $static
set_input_delay {*}$outside -min 0.0 $static
set_false_path -hold -from $static

# Every output must settle within 26.25 ns of the launching edge (output delay 36.25 ns),
# 5 ns ahead of the strobe at which the stage-1 latch reads dither
set_output_delay {*}$outside -max [expr {$clk_period - $strobe + 5.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
