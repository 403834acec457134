* lemcas_ota folded-cascode OTA

.subckt lemcas_ota vdd vss inp inn outp outn ib cmc vbcm

* bias legs from ib
xmbn ib ib vss vss sg13_lv_nmos w=22u l=2u ng=4 as=5.335p ad=3.19p ps=23.94u pd=1.16u ; long, so every leg copies ib at 8.6 uA whatever its drain voltage
xmbp vbp ib vss vss sg13_lv_nmos w=25u l=2u ng=5 as=4.6p ad=4.6p ps=11.84u pd=11.84u ; leg of the tail bias
xmpd vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one tail finger, 300 uA tail at int1
xmbl vbpl ib vss vss sg13_lv_nmos w=25u l=2u ng=5 as=4.6p ad=4.6p ps=11.84u pd=11.84u ; leg of the load bias
xmpdl vbpl vbpl vdd vdd sg13_lv_pmos w=24u l=1u ng=3 as=5.04p ad=5.04p ps=17.26u pd=17.26u ; load bias, same length as the loads
xmbc vbpc ib vss vss sg13_lv_nmos w=25u l=2u ng=5 as=4.6p ad=4.6p ps=11.84u pd=11.84u ; leg of the pmos cascode bias
xmpct xc vbpc vdd vdd sg13_lv_pmos w=3.5u l=1u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u ; triode, its drop sets the load drain about 30 mV above the load Vdsat
xmpcc vbpc vbpc xc vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=5.44p ad=2.32p ps=33.36u pd=0.58u ; cascode finger at the cascode density

* input pair
xmpt tail vbp vdd vdd sg13_lv_pmos w=224u l=0.5u ng=28 as=35.6p ad=32.48p ps=40.9u pd=8.12u ; 300 uA at int1, 0.3 V of headroom at ss_cold
xmp1 foldn inp tail tail sg13_lv_pmos w=320u l=0.3u ng=40 as=49.52p ad=46.4p ps=44.38u pd=11.6u ; 0.47 uA/um, gm/Id near 26 at ss_cold for 3.5 mS at int1, bulk on source for tail headroom
xmp2 foldp inn tail tail sg13_lv_pmos w=320u l=0.3u ng=40 as=49.52p ad=46.4p ps=44.38u pd=11.6u ; matches mp1

* folding sinks steered by cmc
xmn1 foldn cmc vss vss sg13_lv_nmos w=600u l=0.5u ng=75 as=88.56p ad=88.56p ps=38.14u pd=38.14u ; about 1.3 times the tail, 0.65 uA/um at int1 for a low Vdsat
xmn2 foldp cmc vss vss sg13_lv_nmos w=600u l=0.5u ng=75 as=88.56p ad=88.56p ps=38.14u pd=38.14u ; matches mn1

* nmos cascodes, gates driven by the boosters
xmnc1 outn gn foldn vss sg13_lv_nmos w=80u l=0.2u ng=10 as=14.72p ad=11.6p ps=35.68u pd=2.9u ; short and dense, a small gate for the booster to drive
xmnc2 outp gp foldp vss sg13_lv_nmos w=80u l=0.2u ng=10 as=14.72p ad=11.6p ps=35.68u pd=2.9u ; matches mnc1

* fold-node reference
xmrs vrefg vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one tail finger
xmrt vrefg vrefg vrefn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode above the triode device, sets its gate
xmrb vrefn vrefg vss vss sg13_lv_nmos w=1.3u l=1u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u ; triode below the diode, holds the fold nodes about 30 mV above the sink Vdsat

* level shift of the fold nodes and the reference
* The fold nodes sit near 0.15 V, below the input range of an NMOS pair, and a PMOS pair there
* leaves its drains in triode at 1.08 V. Matched PMOS followers lift both booster inputs by the
* same Vsg, so the reference comparison holds. The reference follower is shared, so its noise
* is common to both sides.
xmfr sfr vrefn vss sfr sg13_lv_pmos w=32u l=0.5u ng=4 as=7.76p ad=4.64p ps=33.94u pd=1.16u ; wide for a low Vsg, bulk on source
xmfrs sfr vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=4.85p ad=2.9p ps=21.94u pd=1.16u ; about 5 uA, long for a low noise current
xmfn sfn foldn vss sfn sg13_lv_pmos w=32u l=0.5u ng=4 as=7.76p ad=4.64p ps=33.94u pd=1.16u ; matches mfr
xmfns sfn vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=4.85p ad=2.9p ps=21.94u pd=1.16u ; matches mfrs
xmfp sfp foldp vss sfp sg13_lv_pmos w=32u l=0.5u ng=4 as=7.76p ad=4.64p ps=33.94u pd=1.16u ; matches mfr
xmfps sfp vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=4.85p ad=2.9p ps=21.94u pd=1.16u ; matches mfrs

* booster of the foldn cascode
xmb1t bt1 ib vss vss sg13_lv_nmos w=60u l=2u ng=12 as=10.65p ad=8.7p ps=24.26u pd=3.48u ; 20 uA
xmb1a bm1 sfr bt1 vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=2.32p ps=33.36u pd=0.58u ; 10 uA a side, gain near 20
xmb1b gn sfn bt1 vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=2.32p ps=33.36u pd=0.58u ; matches mb1a
xmb1m bm1 bm1 vdd vdd sg13_lv_pmos w=4u l=1.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; Vsg small enough to keep the pair in saturation at ss_cold
xmb1o gn bm1 vdd vdd sg13_lv_pmos w=4u l=1.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches mb1m

* booster of the foldp cascode
xmb2t bt2 ib vss vss sg13_lv_nmos w=60u l=2u ng=12 as=10.65p ad=8.7p ps=24.26u pd=3.48u ; matches mb1t
xmb2a bm2 sfr bt2 vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=2.32p ps=33.36u pd=0.58u ; matches mb1a
xmb2b gp sfp bt2 vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=2.32p ps=33.36u pd=0.58u ; matches mb1a
xmb2m bm2 bm2 vdd vdd sg13_lv_pmos w=4u l=1.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches mb1m
xmb2o gp bm2 vdd vdd sg13_lv_pmos w=4u l=1.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches mb1m

* pmos cascodes and long loads
xmpc1 outn vbpc ldn vdd sg13_lv_pmos w=400u l=0.3u ng=50 as=61.12p ad=58p ps=47.28u pd=14.5u ; 0.6 uA/um for a low Vdsat at the top of the swing
xmpc2 outp vbpc ldp vdd sg13_lv_pmos w=400u l=0.3u ng=50 as=61.12p ad=58p ps=47.28u pd=14.5u ; matches mpc1
xmpl1 ldn vbpl vdd vdd sg13_lv_pmos w=544u l=1u ng=68 as=82p ad=78.88p ps=52.5u pd=19.72u ; 240 uA at int1, 1 um long for output resistance in place of a pmos booster
xmpl2 ldp vbpl vdd vdd sg13_lv_pmos w=544u l=1u ng=68 as=82p ad=78.88p ps=52.5u pd=19.72u ; matches mpl1

* vbcm replica of one half
xmrht vbcm vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half the tail, scaled by 1/28
xmrhl vbcm vbpl vdd vdd sg13_lv_pmos w=24u l=1u ng=3 as=5.04p ad=5.04p ps=17.26u pd=17.26u ; one load, scaled by 1/23
xmrn vbcm vbcm vss vss sg13_lv_nmos w=25.2u l=0.5u ng=4 as=6.111p ad=3.654p ps=27.14u pd=1.16u ; sink copy, width trimmed so the output common mode sits within 10 mV of vcm

* wire estimates
cw1 foldn vss 5f
cw2 foldp vss 5f
cw3 outp vss 5f
cw4 outn vss 5f
cw5 cmc vss 3f
cw6 tail vss 5f
cw7 gn vss 2f
cw8 gp vss 2f
.ends lemcas_ota
