* lemcas_latch StrongARM comparator

.subckt lemcas_latch vdd vss inp inn thp thn clk q qb

* clocked tail
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input filters
* Each input has its own 2.5 kohm and 150 fF, so the channel charge drawn at the strobe dips all four
* gates alike, whatever drives them and however many latches share the net. A larger cap or resistor
* moves the flash trip points outward, a smaller cap moves them inward.
xrinp inp gate_inp vss rppd w=0.5u l=4.6u b=0
xrinn inn gate_inn vss rppd w=0.5u l=4.6u b=0
xrthp thp gate_thp vss rppd w=0.5u l=4.6u b=0
xrthn thn gate_thn vss rppd w=0.5u l=4.6u b=0
xcinp gate_inp vss cap_cmim w=10u l=10u
xcinn gate_inn vss cap_cmim w=10u l=10u
xcthp gate_thp vss cap_cmim w=10u l=10u
xcthn gate_thn vss cap_cmim w=10u l=10u

* input quad, x side takes inp and thn, y side inn and thp
* 2.8 um2 a device, the four add up in the offset
xinp x gate_inp tail vss sg13_lv_nmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xthn x gate_thn tail vss sg13_lv_nmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xinn y gate_inn tail vss sg13_lv_nmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xthp y gate_thp tail vss sg13_lv_nmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

* regenerative pair, long enough that its mismatch adds little offset
xnx outx outy x vss sg13_lv_nmos w=3u l=0.35u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xny outy outx y vss sg13_lv_nmos w=3u l=0.35u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpx outx outy vdd vdd sg13_lv_pmos w=3u l=0.35u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpy outy outx vdd vdd sg13_lv_pmos w=3u l=0.35u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* precharge while clk is low, x and y included so that no charge is left from the last decision
xrox outx clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xroy outy clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrx x clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xry y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer both outputs so the set-reset state never loads them unequally
xbxn set outx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbxp set outx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyn reset outy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbyp reset outy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nor set-reset latch, holds through precharge
xsn1 qb_latch set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2 qb_latch q_latch vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp1 set_stack set vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp2 qb_latch q_latch set_stack vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrn1 q_latch reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn2 q_latch qb_latch vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp1 reset_stack reset vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrp2 q_latch qb_latch reset_stack vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* output drivers for about 50 fF of switch logic
xqn q qb_latch vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp q qb_latch vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqbn qb q_latch vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqbp qb q_latch vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates
cwtail tail vss 1f
cwx x vss 1f
cwy y vss 1f
cwox outx vss 1.5f
cwoy outy vss 1.5f
cwset set vss 1f
cwreset reset vss 1f
cwql q_latch vss 1f
cwqbl qb_latch vss 1f
cwgip gate_inp vss 1f
cwgin gate_inn vss 1f
cwgtp gate_thp vss 1f
cwgtn gate_thn vss 1f
cwq q vss 2f
cwqb qb vss 2f
.ends lemcas_latch
