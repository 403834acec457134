* lemcas_flash 3-bit flash quantizer

.subckt lemcas_flash vdd vss inp inn refp refn clk t6 t5 t4 t3 t2 t1 t0 tap6 tap7 tap8

* ladder, 14 equal rppd segments of about 1.42 kohm, 20 uA at typical
xseg0 tap1 refn vss rppd w=1u l=5.2u b=0
xseg1 tap2 tap1 vss rppd w=1u l=5.2u b=0
xseg2 tap3 tap2 vss rppd w=1u l=5.2u b=0
xseg3 tap4 tap3 vss rppd w=1u l=5.2u b=0
xseg4 tap5 tap4 vss rppd w=1u l=5.2u b=0
xseg5 tap6 tap5 vss rppd w=1u l=5.2u b=0
xseg6 tap7 tap6 vss rppd w=1u l=5.2u b=0
xseg7 tap8 tap7 vss rppd w=1u l=5.2u b=0
xseg8 tap9 tap8 vss rppd w=1u l=5.2u b=0
xseg9 tap10 tap9 vss rppd w=1u l=5.2u b=0
xseg10 tap11 tap10 vss rppd w=1u l=5.2u b=0
xseg11 tap12 tap11 vss rppd w=1u l=5.2u b=0
xseg12 tap13 tap12 vss rppd w=1u l=5.2u b=0
xseg13 refp tap13 vss rppd w=1u l=5.2u b=0

* comparators, t(k+3) on taps 7+k and 7-k
xcmp0 vdd vss inp inn tap4 tap10 clk t0 t0_bar lemcas_latch
xcmp1 vdd vss inp inn tap5 tap9 clk t1 t1_bar lemcas_latch
xcmp2 vdd vss inp inn tap6 tap8 clk t2 t2_bar lemcas_latch
xcmp3 vdd vss inp inn tap7 tap7 clk t3 t3_bar lemcas_latch
xcmp4 vdd vss inp inn tap8 tap6 clk t4 t4_bar lemcas_latch
xcmp5 vdd vss inp inn tap9 tap5 clk t5 t5_bar lemcas_latch
xcmp6 vdd vss inp inn tap10 tap4 clk t6 t6_bar lemcas_latch

* wire estimates
cw_tap1 tap1 vss 3f
cw_tap2 tap2 vss 3f
cw_tap3 tap3 vss 3f
cw_tap4 tap4 vss 3f
cw_tap5 tap5 vss 3f
cw_tap6 tap6 vss 3f
cw_tap7 tap7 vss 3f
cw_tap8 tap8 vss 3f
cw_tap9 tap9 vss 3f
cw_tap10 tap10 vss 3f
cw_tap11 tap11 vss 3f
cw_tap12 tap12 vss 3f
cw_tap13 tap13 vss 3f
cw_refp refp vss 5f
cw_refn refn vss 5f
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_clk clk vss 5f
.ends lemcas_flash
