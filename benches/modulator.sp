* LEMCAS modulator at -6 dBFS, 187.5 kHz, 32 + 256 cycles

.include $ROOT/circuits/lemcas_tg.spice
.include $ROOT/circuits/lemcas_bootsw.spice
.include $ROOT/circuits/lemcas_ota.spice
.include $ROOT/circuits/lemcas_cmfb.spice
.include $ROOT/circuits/lemcas_bias.spice
.include $ROOT/circuits/lemcas_latch.spice
.include $ROOT/circuits/lemcas_clockgen.spice
.include $ROOT/circuits/lemcas_int1.spice
.include $ROOT/circuits/lemcas_int2.spice
.include $ROOT/circuits/lemcas_int3.spice
.include $ROOT/circuits/lemcas_flash.spice
.include $ROOT/circuits/lemcas_modulator.spice

.param period=62.5n
.param cycles=293
.param amp=0.1
.param fin=187.5k
* fixed stimulus phase, the one that lemcas.ideal.source_phase_degrees gives
.param phase=147.890625
* start state of each integrator, differential, in units of the 0.4 V reference
.param v1_start=0 v2_start=0 v3_start=0

* supply through its source resistance
vvdd vsup 0 {vdd}
rsup vsup vdd 0.5

* references and input centred on vdd/2, 50 ohm a line
vrefp vrefps 0 {vdd/2+0.2}
rrefp vrefps refp 50
vrefn vrefns 0 {vdd/2-0.2}
rrefn vrefns refn 50
vinp inps 0 sin({vdd/2} {amp} {fin} 0 0 {phase})
rinp inps inp 50
vinn inns 0 sin({vdd/2} {-amp} {fin} 0 0 {phase})
rinn inns inn 50

* clock, high in the second half of each period
vclk clks 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclk clks clk 50

* calibration off
vcal cal_en 0 0
vdither dither 0 0

xdut vdd 0 inp inn refp refn vcm clk cal_en dither y1 t6 t5 t4 t3 t2 t1 t0 lemcas_modulator

* logic input loads
cly1 y1 0 5f
clt0 t0 0 5f
clt1 t1 0 5f
clt2 t2 0 5f
clt3 t3 0 5f
clt4 t4 0 5f
clt5 t5 0 5f
clt6 t6 0 5f

* cancellation logic through d_cosim, nominal code 0, reset released after the first cycle
* The logic clock rises 10 ns after clk, still half a period clear of the strobe. ngspice's Icarus
* shim reports a time reversal when a rejected step backs over a digital event, and the clk edge
* itself is where the analog solver rejects most steps. Its pulse and the bridge outputs have 2 ns
* edges with no flat top, because the solver restarts with small steps at every source corner and
* the logic reads only the crossing of vdd/2.
vclklogic clklogic 0 pulse(0 {vdd} {period/2+10n} 2n 2n 0 {period})
vreset rst_n 0 pwl(0 0 62.5n 0 62.7n {vdd})
.model cancel_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cancel_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model cancel_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lemcas_cancel.vvp"] delay=10p
* ivlng maps each vector port MSB first, so t and y are listed reversed
acancel_in [clklogic rst_n y1 t0 t1 t2 t3 t4 t5 t6 0] [clk_d rst_n_d y1_d t0_d t1_d t2_d t3_d t4_d t5_d t6_d zero_d] cancel_in
acancel [clk_d rst_n_d y1_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d zero_d zero_d zero_d zero_d zero_d zero_d]
+ [count2 count1 count0 ybit17 ybit16 ybit15 ybit14 ybit13 ybit12 ybit11 ybit10 ybit9 ybit8 ybit7 ybit6 ybit5 ybit4 ybit3 ybit2 ybit1 ybit0] cancel_logic
acancel_out [ybit0 ybit1 ybit2 ybit3 ybit4 ybit5 ybit6 ybit7 ybit8 ybit9 ybit10 ybit11 ybit12 ybit13 ybit14 ybit15 ybit16 ybit17]
+ [yd0 yd1 yd2 yd3 yd4 yd5 yd6 yd7 yd8 yd9 yd10 yd11 yd12 yd13 yd14 yd15 yd16 yd17] cancel_out

* integrators at their start state, latches in a definite state
* A decision taken at the operating point with the set-reset latches balanced would follow
* the solver's rounding, so y1 starts low and the flash holds a count of three.
.ic v(xdut.v1p)={vdd/2+0.2*v1_start} v(xdut.v1n)={vdd/2-0.2*v1_start}
+ v(xdut.v2p)={vdd/2+0.2*v2_start} v(xdut.v2n)={vdd/2-0.2*v2_start}
+ v(xdut.v3p)={vdd/2+0.2*v3_start} v(xdut.v3n)={vdd/2-0.2*v3_start}
+ v(xdut.sum1p)=0.3 v(xdut.sum1n)=0.3 v(xdut.sum2p)=0.3 v(xdut.sum2n)=0.3
+ v(xdut.sum3p)=0.3 v(xdut.sum3n)=0.3
.ic v(xdut.xquant.q_latch)=0 v(xdut.xquant.qb_latch)={vdd}
.ic v(xdut.xflash.xcmp0.q_latch)={vdd} v(xdut.xflash.xcmp0.qb_latch)=0
.ic v(xdut.xflash.xcmp1.q_latch)={vdd} v(xdut.xflash.xcmp1.qb_latch)=0
.ic v(xdut.xflash.xcmp2.q_latch)={vdd} v(xdut.xflash.xcmp2.qb_latch)=0
.ic v(xdut.xflash.xcmp3.q_latch)=0 v(xdut.xflash.xcmp3.qb_latch)={vdd}
.ic v(xdut.xflash.xcmp4.q_latch)=0 v(xdut.xflash.xcmp4.qb_latch)={vdd}
.ic v(xdut.xflash.xcmp5.q_latch)=0 v(xdut.xflash.xcmp5.qb_latch)={vdd}
.ic v(xdut.xflash.xcmp6.q_latch)=0 v(xdut.xflash.xcmp6.qb_latch)={vdd}
* A first guess for the clock generator's held state: with clk low at the start, the p1 family
* is on and the p2 family off. Without it the operating point with the wider line drivers was
* not found at tt.
.nodeset v(xdut.xclock.request1)={vdd} v(xdut.xclock.phase1)={vdd} v(xdut.xclock.late1)={vdd}
+ v(xdut.xclock.request2)=0 v(xdut.xclock.phase2)=0 v(xdut.xclock.late2)=0
+ v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1d)={vdd} v(xdut.p1db)=0
+ v(xdut.p2)=0 v(xdut.p2b)={vdd} v(xdut.p2d)=0 v(xdut.p2db)={vdd}

* common-mode loops at their target for the operating point
* The sense capacitors leave each loop's control node without a DC path, so the operating point
* left it undefined, and every output ran into vdd within 10 ns and took eight cycles to come back.
* A bench switch holds cmc at vbcm for the operating point only and opens at 0.2 ns.
vstart start 0 pwl(0 1 0.1n 1 0.2n 0)
.model start_switch sw vt=0.5 vh=0 ron=1k roff=1e15
sstart1 xdut.cmc1 xdut.xint1.vbcm start 0 start_switch
sstart2 xdut.cmc2 xdut.xint2.vbcm start 0 start_switch
sstart3 xdut.cmc3 xdut.xint3.vbcm start 0 start_switch

* solver settings
* Each setting was accepted against a tight-tolerance run of 16 cycles at tt and ss_cold
* (doc/run_time.md). The trapezoidal rule takes a quarter fewer steps than gear and stays nearer
* the tight run; a 2 ns step limit cost more rejected steps than it saved.
.options reltol=3e-4 chgtol=1e-13 abstol=1e-10 vntol=1e-5 klu method=trap
.tran 0.5n {cycles*period} 0 1n

.control
save vcm y1 t0 t1 t2 t3 t4 t5 t6 yd0 yd1 yd2 yd3 yd4 yd5 yd6 yd7 yd8 yd9 yd10 yd11 yd12 yd13 yd14 yd15 yd16 yd17 xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.v3p xdut.v3n vsup vrefps vrefns vvdd#branch vrefp#branch vrefn#branch
run
rusage all
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let v2p = v(xdut.v2p)
let v2n = v(xdut.v2n)
let v3p = v(xdut.v3p)
let v3n = v(xdut.v3n)
let ivdd = -i(vvdd)
let irefp = -i(vrefp)
let irefn = -i(vrefn)
let vrefp = v(vrefps)
let vrefn = v(vrefns)

* output common mode of each integrator against vcm over the measured cycles
let cm1 = (v1p + v1n) / 2 - v(vcm)
let cm2 = (v2p + v2n) / 2 - v(vcm)
let cm3 = (v3p + v3n) / 2 - v(vcm)
meas tran cm1_avg avg cm1 from=2u to=18u
meas tran cm2_avg avg cm2 from=2u to=18u
meas tran cm3_avg avg cm3 from=2u to=18u
let int1_cm_error_mv = cm1_avg * 1000
let int2_cm_error_mv = cm2_avg * 1000
let int3_cm_error_mv = cm3_avg * 1000
print int1_cm_error_mv int2_cm_error_mv int3_cm_error_mv
set wr_singlescale
set wr_vecnames
wrdata modulator.txt y1 t0 t1 t2 t3 t4 t5 t6 yd0 yd1 yd2 yd3 yd4 yd5 yd6 yd7 yd8 yd9 yd10 yd11 yd12 yd13 yd14 yd15 yd16 yd17 v1p v1n v2p v2n v3p v3n ivdd irefp irefn vsup vrefp vrefn
.endc
