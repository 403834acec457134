* branch weights of int1 and int2 from their own capacitors

.include $ROOT/circuits/lemcas_tg.spice
.include $ROOT/circuits/lemcas_ota.spice
.include $ROOT/circuits/lemcas_cmfb.spice
.include $ROOT/circuits/lemcas_bias.spice
.include $ROOT/circuits/lemcas_int1.spice
.include $ROOT/circuits/lemcas_int2.spice

* The weights are read from each capacitor's value after mismatch, so the integrators only need
* an operating point. A shunt from every node to ground gives the floating plates one.
.options rshunt=1e9

vsup vdd 0 {vdd}
vref refp 0 {vdd/2+0.2}
vrefn refn 0 {vdd/2-0.2}
vin inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vlow low 0 0
vhigh high 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 vcmi vcm lemcas_bias
xint1 vdd 0 inp inn v1p v1n refp refn vcmi vcm ib1 high low high low high low low high low high
+ low sum1p sum1n sum1p sum1n cmc1 cmc1 lemcas_int1
xint2 vdd 0 v1p v1n v2p v2n refp refn vcmi vcm ib2 high low high low high low low high low high
+ sum2p sum2n sum2p sum2n cmc2 cmc2 lemcas_int2

.control
op

* int1, Cs1 of four units over Cf1 of sixteen, each side
let cs1p = @c.xint1.xcsp1.c1[capacitance]
let cs1p = cs1p + @c.xint1.xcsp2.c1[capacitance]
let cs1p = cs1p + @c.xint1.xcsp3.c1[capacitance]
let cs1p = cs1p + @c.xint1.xcsp4.c1[capacitance]
let cs1n = @c.xint1.xcsn1.c1[capacitance]
let cs1n = cs1n + @c.xint1.xcsn2.c1[capacitance]
let cs1n = cs1n + @c.xint1.xcsn3.c1[capacitance]
let cs1n = cs1n + @c.xint1.xcsn4.c1[capacitance]
let cf1p = @c.xint1.xcfp1.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp2.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp3.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp4.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp5.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp6.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp7.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp8.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp9.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp10.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp11.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp12.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp13.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp14.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp15.c1[capacitance]
let cf1p = cf1p + @c.xint1.xcfp16.c1[capacitance]
let cf1n = @c.xint1.xcfn1.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn2.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn3.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn4.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn5.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn6.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn7.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn8.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn9.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn10.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn11.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn12.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn13.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn14.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn15.c1[capacitance]
let cf1n = cf1n + @c.xint1.xcfn16.c1[capacitance]
let g1p = cs1p / cf1p
let g1n = cs1n / cf1n

* int2, the v1 and DAC branches over Cf2
let g2p = @c.xint2.xcsigp.c1[capacitance] / @c.xint2.xcfp.c1[capacitance]
let g2n = @c.xint2.xcsign.c1[capacitance] / @c.xint2.xcfn.c1[capacitance]
let g2dacp = @c.xint2.xcdacp.c1[capacitance] / @c.xint2.xcfp.c1[capacitance]
let g2dacn = @c.xint2.xcdacn.c1[capacitance] / @c.xint2.xcfn.c1[capacitance]

* errors in parts per million of the nominal weights
let g1_error_ppm = 1e6 * ((g1p + g1n) / 2 / 0.25 - 1)
let g2_error_ppm = 1e6 * ((g2p + g2n) / 2 - 1)
let g2dac_error_ppm = 1e6 * ((g2dacp + g2dacn) / 2 / 0.5 - 1)
print g1_error_ppm g2_error_ppm g2dac_error_ppm
.endc

.end
