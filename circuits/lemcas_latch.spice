* lemcas_latch StrongARM comparator

.subckt lemcas_latch vdd vss inp inn thp thn clk q qb

* clocked tail
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input filters
* Every input gets its own 10 kohm and 150 fF, so the channel charge drawn at the strobe dips all four
* gates alike whatever drives them. Shared or unequal source impedances otherwise shift the
* common mode of one pair against the other and scale the threshold.
xrinp inp gate_inp vss rppd w=0.5u l=19u b=0
xrinn inn gate_inn vss rppd w=0.5u l=19u b=0
xrthp thp gate_thp vss rppd w=0.5u l=19u b=0
xrthn thn gate_thn vss rppd w=0.5u l=19u b=0
xcinp gate_inp vss cap_cmim w=10u l=10u
xcinn gate_inn vss cap_cmim w=10u l=10u
xcthp gate_thp vss cap_cmim w=10u l=10u
xcthn gate_thn vss cap_cmim w=10u l=10u

* input quad, x side takes inp and thn, y side inn and thp
* 1.75 um2 per device keeps the input-referred offset sigma near 6 mV
xinp x gate_inp tail vss sg13_lv_nmos w=5u l=0.35u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xthn x gate_thn tail vss sg13_lv_nmos w=5u l=0.35u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xinn y gate_inn tail vss sg13_lv_nmos w=5u l=0.35u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xthp y gate_thp tail vss sg13_lv_nmos w=5u l=0.35u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* regenerative pair
xnx outx outy x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xny outy outx y vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpx outx outy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpy outy outx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge while clk is low
xrox outx clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xroy outy clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* resetting x and y as well clears the charge left from the last decision
xrx x clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xry y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer both outputs so the set-reset state never loads them unequally
xbxn sx outx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbxp sx outx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbyn sy outy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbyp sy outy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nor set-reset latch, holds through precharge
xsn1 qbi sx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2 qbi qi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp1 sp sx vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp2 qbi qi sp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrn1 qi sy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn2 qi qbi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp1 rp sy vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrp2 qi qbi rp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* output drivers for about 50 fF of switch logic
xqn q qbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp q qbi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqbn qb qi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqbp qb qi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates
cwx x vss 1f
cwy y vss 1f
cwox outx vss 1.5f
cwoy outy vss 1.5f
cwsx sx vss 1f
cwsy sy vss 1f
cwqi qi vss 1f
cwqbi qbi vss 1f
cwq q vss 2f
cwqb qb vss 2f
.ends lemcas_latch
