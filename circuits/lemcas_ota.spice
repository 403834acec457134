* lemcas_ota folded-cascode OTA

.subckt lemcas_ota vdd vss inp inn outp outn ib cmc vbcm

* bias mirrors
xmbn ib ib vss vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; ib diode at sink current density
xmbp vbp ib vss vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpd pd vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; drain held by its cascode like the loads
xmpdc vbp vbpc pd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmbl vbpl ib vss vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpdl pdl vbpl vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; loads at half the tail density for headroom
xmpdlc vbpl vbpc pdl vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* cascode gate from a triode replica of the load
xmbpc vbpc ib vss vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpct xc vbpc vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; triode, sets the load drain voltage
xmpcc vbpc vbpc xc vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; at cascode density

* input pair
xmpt tail vbp vdd vdd sg13_lv_pmos w=216u l=0.5u ng=18 as=44.64p ad=41.04p ps=247.4u pd=222.8u ; 270 uA tail
xmp1 foldn inp tail tail sg13_lv_pmos w=96u l=0.2u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u ; gm 2.3 mS at 137 uA, bulk on source for tail headroom
xmp2 foldp inn tail tail sg13_lv_pmos w=96u l=0.2u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* folding sinks steered by cmc
xmn1 foldn cmc vss vss sg13_lv_nmos w=120u l=0.5u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u ; 250 uA each, cmc sets them
xmn2 foldp cmc vss vss sg13_lv_nmos w=120u l=0.5u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u

* regulated nmos cascodes
xmnc1 outn gn foldn vss sg13_lv_nmos w=48u l=0.25u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; short for a high fold pole
xmnc2 outp gp foldp vss sg13_lv_nmos w=48u l=0.25u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xmnb1 shiftn foldn vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; long and weak, so the fold node sits low
xmnb2 shiftp foldp vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xmpb1 gn vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 11 uA booster load, sets how fast gn recovers
xmpb2 gp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* booster level shift
* A slewing input pair lifts one fold node and its booster then drives the cascode gate to
* ground, which left the cascode off for over 10 ns after a full-scale int1 step. The diode keeps
* gn and gp above about 0.35 V, near the cascode threshold, without moving their working point.
xmnd1 gn gn shiftn vss sg13_lv_nmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; near the cascode density, so the booster drain sits near the fold node
xmnd2 gp gp shiftp vss sg13_lv_nmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* slow the boosters below the fold pole
xcgn gn vss cap_cmim w=8.2u l=8.2u ; 0.1 pF, removes booster peaking at ff_hot
xcgp gp vss cap_cmim w=8.2u l=8.2u

* pmos loads
xmpc1 outn vbpc ldn vdd sg13_lv_pmos w=120u l=0.5u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u
xmpc2 outp vbpc ldp vdd sg13_lv_pmos w=120u l=0.5u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u
xmpl1 ldn vbpl vdd vdd sg13_lv_pmos w=192u l=0.5u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u ; 110 uA per output branch
xmpl2 ldp vbpl vdd vdd sg13_lv_pmos w=192u l=0.5u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u

* vbcm replica of one half at a tenth
xmrt rtail vbp vdd vdd sg13_lv_pmos w=10.8u l=0.5u ng=1 as=3.672p ad=3.672p ps=22.28u pd=22.28u
xmra vbcm inp rtail rtail sg13_lv_pmos w=4.8u l=0.2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; split across both inputs to keep them balanced
xmrb vbcm inn rtail rtail sg13_lv_pmos w=4.8u l=0.2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xmrn vbcm vbcm vss vss sg13_lv_nmos w=11u l=0.5u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u ; diode-connected because a regulated copy oscillated with the cmfb, width trimmed to null the common-mode offset
xmrpc vbcm vbpc rld vdd sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmrpl rld vbpl vdd vdd sg13_lv_pmos w=19.2u l=0.5u ng=2 as=6.528p ad=3.648p ps=39.76u pd=19.96u

* hold vbcm against the cmfb charge kicks
xcvb vbcm vss cap_cmim w=11.5u l=11.5u ; 0.2 pF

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
