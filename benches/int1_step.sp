* LEMCAS int1 settling, 0.4 V differential input step against y1 low

.include $ROOT/circuits/lemcas_tg.spice
.include $ROOT/circuits/lemcas_bootsw.spice
.include $ROOT/circuits/lemcas_ota.spice
.include $ROOT/circuits/lemcas_cmfb.spice
.include $ROOT/circuits/lemcas_bias.spice
.include $ROOT/circuits/lemcas_clockgen.spice
.include $ROOT/circuits/lemcas_int1.spice
.include $ROOT/circuits/lemcas_int2.spice

.param period=62.5n
.param hold=400n
.param tstep={8*period}
.param tp2={8*period+period/2}

* supply and references
vvdd vsup 0 {vdd}
rsup vsup vdd 0.5
vrefp vrefps 0 {vdd/2+0.2}
rrefp vrefps refp 50
vrefn vrefns 0 {vdd/2-0.2}
rrefn vrefns refn 50

* input, zero until the step cycle, then full scale
vinp inps 0 pwl(0 {vdd/2} {tstep+1n} {vdd/2} {tstep+1.5n} {vdd/2+0.2})
rinp inps inp 50
vinn inns 0 pwl(0 {vdd/2} {tstep+1n} {vdd/2} {tstep+1.5n} {vdd/2-0.2})
rinn inns inn 50

* clock, ordinary cycles then one long p2
vclk clks 0 pwl(0 0
+ {0*period+period/2} 0 {0*period+period/2+0.2n} {vdd} {1*period} {vdd} {1*period+0.2n} 0
+ {1*period+period/2} 0 {1*period+period/2+0.2n} {vdd} {2*period} {vdd} {2*period+0.2n} 0
+ {2*period+period/2} 0 {2*period+period/2+0.2n} {vdd} {3*period} {vdd} {3*period+0.2n} 0
+ {3*period+period/2} 0 {3*period+period/2+0.2n} {vdd} {4*period} {vdd} {4*period+0.2n} 0
+ {4*period+period/2} 0 {4*period+period/2+0.2n} {vdd} {5*period} {vdd} {5*period+0.2n} 0
+ {5*period+period/2} 0 {5*period+period/2+0.2n} {vdd} {6*period} {vdd} {6*period+0.2n} 0
+ {6*period+period/2} 0 {6*period+period/2+0.2n} {vdd} {7*period} {vdd} {7*period+0.2n} 0
+ {7*period+period/2} 0 {7*period+period/2+0.2n} {vdd} {8*period} {vdd} {8*period+0.2n} 0
+ {tp2} 0 {tp2+0.2n} {vdd} {tp2+hold} {vdd} {tp2+hold+0.2n} 0)
rclk clks clk 50

* y1 toggles each cycle after the strobe, then stays low from the step cycle on
vy1 y1s 0 pwl(0 0 {1*period+3n} 0 {1*period+3.3n} {vdd} {2*period+3n} {vdd} {2*period+3.3n} 0
+ {3*period+3n} 0 {3*period+3.3n} {vdd} {4*period+3n} {vdd} {4*period+3.3n} 0
+ {5*period+3n} 0 {5*period+3.3n} {vdd} {6*period+3n} {vdd} {6*period+3.3n} 0
+ {7*period+3n} 0 {7*period+3.3n} {vdd} {8*period+3n} {vdd} {8*period+3.3n} 0)
ry1 y1s y1 200
vy1b y1bs 0 pwl(0 {vdd} {1*period+3n} {vdd} {1*period+3.3n} 0 {2*period+3n} 0 {2*period+3.3n} {vdd}
+ {3*period+3n} {vdd} {3*period+3.3n} 0 {4*period+3n} 0 {4*period+3.3n} {vdd}
+ {5*period+3n} {vdd} {5*period+3.3n} 0 {6*period+3n} 0 {6*period+3.3n} {vdd}
+ {7*period+3n} {vdd} {7*period+3.3n} 0 {8*period+3n} 0 {8*period+3.3n} {vdd})
ry1b y1bs y1b 200
vcal cal_en 0 0

* integrator with its bias, clocks and int2 as load
xbias vdd 0 ib1 ib2 ib3 vcmi vcm lemcas_bias
xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db strobe lemcas_clockgen
xint1 vdd 0 inp inn v1p v1n refp refn vcmi vcm ib1 y1 y1b
+ p1 p1b p1d p1db p2 p2b p2d p2db cal_en sum1p sum1n sum1p sum1n cmc1 cmc1 lemcas_int1
xint2 vdd 0 v1p v1n v2p v2n refp refn vcmi vcm ib2 y1 y1b
+ p1 p1b p1d p1db p2 p2b p2d p2db sum2p sum2n sum2p sum2n cmc2 cmc2 lemcas_int2
* strobe load of eight latches
cstrobe strobe 0 40f

.ic v(v1p)={vdd/2} v(v1n)={vdd/2} v(v2p)={vdd/2} v(v2n)={vdd/2}
+ v(sum1p)=0.3 v(sum1n)=0.3 v(sum2p)=0.3 v(sum2n)=0.3

* guess the held states
* int2's DAC plates start at the references that y1 low selects, and the clock generator with p1
* on as clk starts low. On int1's extraction the operating point was not found at tt and ss_cold,
* 85 C without them.
.nodeset v(xint2.dacp)={vdd/2-0.2} v(xint2.dacn)={vdd/2+0.2}
+ v(xclock.request1)={vdd} v(xclock.phase1)={vdd} v(xclock.late1)={vdd}
+ v(xclock.request2)=0 v(xclock.phase2)=0 v(xclock.late2)=0
+ v(p1)={vdd} v(p1b)=0 v(p1d)={vdd} v(p1db)=0 v(p2)=0 v(p2b)={vdd} v(p2d)=0 v(p2db)={vdd}

* common-mode loops at their target for the operating point
* The sense capacitors leave cmc without a DC path, and a fixed guess left the outputs 40 mV
* from vcm at the step at -40 C, still settling in the CMFB's slow loop. A bench switch holds cmc
* at vbcm for the operating point only and opens at 0.2 ns, as in the modulator deck.
vstart start 0 pwl(0 1 0.1n 1 0.2n 0)
.model start_switch sw vt=0.5 vh=0 ron=1k roff=1e15
sstart1 cmc1 xint1.vbcm start 0 start_switch
sstart2 cmc2 xint2.vbcm start 0 start_switch

* step limit
* Limit the step to 0.2 ns rather than the print step. It halves the Newton iterations and moves
* settle_ns by at most 0.012 ns (doc/run_time.md).
.tran 0.05n {tp2+hold} 0 0.2n

.control
save v1p v1n p2 vsup vcm
run

* find the p2 edge of the step cycle and the end value of the long p2
let half = v(vsup)[0] / 2
let v1d = v(v1p) - v(v1n)
meas tran t_p2 when v(p2)=$&half rise=9
let t_before = t_p2 - 1n
meas tran v_start find v1d at=$&t_before
let v_final = v1d[length(v1d) - 1]

* take the last exit from the 0.1 % band around it
let err = abs(v1d - v_final)
let band = abs(v_final - v_start) / 1000
meas tran t_settled when err=$&band cross=last
let settle_ns = (t_settled - t_p2) * 1e9
let step_v = v_final - v_start
print settle_ns
print step_v

* output common mode against vcm where the row's 24 ns end
let t_end = t_p2 + 24n
let cm = (v(v1p) + v(v1n)) / 2 - v(vcm)
meas tran cm_end find cm at=$&t_end
let out_cm_mv = cm_end * 1000
print out_cm_mv
.endc
