* lemcas_modulator analog top

.subckt lemcas_modulator vdd vss inp inn refp refn vcm clk cal_en dither y1
+ t6 t5 t4 t3 t2 t1 t0

* bias and clocks
xbias vdd vss ib1 ib2 ib3 vcmi vcm lemcas_bias
xclock vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db strobe lemcas_clockgen

* first stage
* each integrator's summing nodes and cmc are joined here, by net name
xint1 vdd vss inp inn v1p v1n refp refn vcmi vcm ib1 y1 y1b
+ p1 p1b p1d p1db p2 p2b p2d p2db cal_en sum1p sum1n sum1p sum1n cmc1 cmc1 lemcas_int1
xint2 vdd vss v1p v1n v2p v2n refp refn vcmi vcm ib2 y1 y1b
+ p1 p1b p1d p1db p2 p2b p2d p2db sum2p sum2n sum2p sum2n cmc2 cmc2 lemcas_int2
xquant vdd vss v2p v2n thp thn strobe y1 y1b lemcas_latch

* threshold select
* tap 7 on both inputs in normal operation, taps 8/6 or 6/8 by dither during calibration
xcalinvp calb cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcalinvn calb cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xditinvp ditherb dither vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xditinvn ditherb dither vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xthpmid tap7 thp calb cal_en vdd vss lemcas_tg wn=1u wp=2u
xthpcal dithp thp cal_en calb vdd vss lemcas_tg wn=1u wp=2u
xthpup tap8 dithp dither ditherb vdd vss lemcas_tg wn=1u wp=2u
xthpdown tap6 dithp ditherb dither vdd vss lemcas_tg wn=1u wp=2u
xthnmid tap7 thn calb cal_en vdd vss lemcas_tg wn=1u wp=2u
xthncal dithn thn cal_en calb vdd vss lemcas_tg wn=1u wp=2u
xthnup tap6 dithn dither ditherb vdd vss lemcas_tg wn=1u wp=2u
xthndown tap8 dithn ditherb dither vdd vss lemcas_tg wn=1u wp=2u

* second stage
xint3 vdd vss v2p v2n v3p v3n refp refn vcmi vcm ib3 y1 y1b
+ t6 t5 t4 t3 t2 t1 t0 p1 p1b p1d p1db p2 p2b p2d p2db sum3p sum3n sum3p sum3n cmc3 cmc3
+ lemcas_int3
xflash vdd vss v3p v3n refp refn strobe t6 t5 t4 t3 t2 t1 t0 tap6 tap7 tap8 lemcas_flash

* wire estimates
cwy1 y1 vss 20f
cwy1b y1b vss 20f
cwv1p v1p vss 20f
cwv1n v1n vss 20f
cwv2p v2p vss 20f
cwv2n v2n vss 20f
.ends lemcas_modulator
