* clock generator timing check

.include $ROOT/circuits/lemcas_clockgen.spice

.param period=62.5n

vsup vdd 0 {vdd}

* bench clock, 0.2 ns edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_src clk 50

xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db strobe lemcas_clockgen

* switch gates and wire on every phase line, clock inputs of eight latches on strobe
cp1 p1 0 0.5p
cp1b p1b 0 0.5p
cp1d p1d 0 0.5p
cp1db p1db 0 0.5p
cp2 p2 0 0.5p
cp2b p2b 0 0.5p
cp2d p2d 0 0.5p
cp2db p2db 0 0.5p
cstrobe strobe 0 100f

.control
save v(vdd) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(strobe) i(vsup)
tran 10p 210n
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* p2 family off and p1 family on, after the falling clock edge at 113.5 ns
meas tran p2_off when v(p2)=$&half fall=1 td=100n
meas tran p2d_off when v(p2d)=$&half fall=1 td=100n
meas tran p2db_off when v(p2db)=$&half rise=1 td=100n
meas tran p1_on when v(p1)=$&half rise=1 td=100n
meas tran p1b_on when v(p1b)=$&half fall=1 td=100n
meas tran strobe_on when v(strobe)=$&half rise=1 td=100n

* p1 family off and p2 family on, after the rising clock edge at 145 ns
meas tran p1_off when v(p1)=$&half fall=1 td=140n
meas tran p1d_off when v(p1d)=$&half fall=1 td=140n
meas tran p1db_off when v(p1db)=$&half rise=1 td=140n
meas tran p2_on when v(p2)=$&half rise=1 td=140n
meas tran p2b_on when v(p2b)=$&half fall=1 td=140n
meas tran strobe_off when v(strobe)=$&half fall=1 td=140n

* slowest 10 to 90 % edge of the phase lines
meas tran rise_p1 trig v(p1) val=$&low rise=1 td=100n targ v(p1) val=$&high rise=1 td=100n
meas tran fall_p1 trig v(p1) val=$&high fall=1 td=140n targ v(p1) val=$&low fall=1 td=140n
meas tran rise_p1d trig v(p1d) val=$&low rise=1 td=100n targ v(p1d) val=$&high rise=1 td=100n
meas tran fall_p1d trig v(p1d) val=$&high fall=1 td=140n targ v(p1d) val=$&low fall=1 td=140n
meas tran rise_p1b trig v(p1b) val=$&low rise=1 td=140n targ v(p1b) val=$&high rise=1 td=140n
meas tran fall_p1b trig v(p1b) val=$&high fall=1 td=100n targ v(p1b) val=$&low fall=1 td=100n
meas tran rise_p2 trig v(p2) val=$&low rise=1 td=140n targ v(p2) val=$&high rise=1 td=140n
meas tran fall_p2 trig v(p2) val=$&high fall=1 td=100n targ v(p2) val=$&low fall=1 td=100n
meas tran rise_p2db trig v(p2db) val=$&low rise=1 td=100n targ v(p2db) val=$&high rise=1 td=100n
meas tran fall_p2db trig v(p2db) val=$&high fall=1 td=140n targ v(p2db) val=$&low fall=1 td=140n
meas tran supply avg i(vsup) from=82.5n to=207.5n

* the later of a line and its complement ends a phase, the earlier starts one
let p2_family_off = (p2d_off + p2db_off + abs(p2d_off - p2db_off))/2
let p1_family_off = (p1d_off + p1db_off + abs(p1d_off - p1db_off))/2
let p1_family_on = (p1_on + p1b_on - abs(p1_on - p1b_on))/2
let p2_family_on = (p2_on + p2b_on - abs(p2_on - p2b_on))/2

let gap_p2_p1_ns = 1e9*(p1_family_on - p2_family_off)
let gap_p1_p2_ns = 1e9*(p2_family_on - p1_family_off)
let delay_p1d_ns = 1e9*(p1d_off - p1_off)
let delay_p2d_ns = 1e9*(p2d_off - p2_off)
let strobe_after_p2d_ns = 1e9*(strobe_on - p2_family_off)
let strobe_before_p1_ns = 1e9*(p1_family_on - strobe_on)
let strobe_fall_after_p1_ns = 1e9*(strobe_off - p1_off)
let edges = vector(10)
let edges[0] = rise_p1
let edges[1] = fall_p1
let edges[2] = rise_p1d
let edges[3] = fall_p1d
let edges[4] = rise_p1b
let edges[5] = fall_p1b
let edges[6] = rise_p2
let edges[7] = fall_p2
let edges[8] = rise_p2db
let edges[9] = fall_p2db
let edge_max_ns = 1e9*vecmax(edges)
let supply_ua = -1e6*supply
print gap_p2_p1_ns gap_p1_p2_ns delay_p1d_ns delay_p2d_ns strobe_after_p2d_ns strobe_before_p1_ns strobe_fall_after_p1_ns edge_max_ns supply_ua
.endc

.end
