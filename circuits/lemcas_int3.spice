* lemcas_int3 last-stage integrator

* Summing nodes, amplifier gates and both sides of cmc are separate ports, joined by the level
* above, as in lemcas_int1.
.subckt lemcas_int3 vdd vss inp inn outp outn refp refn vcmi vcm ib y1 y1b t6 t5 t4 t3 t2 t1 t0 p1
+ p1b p1d p1db p2 p2b p2d p2db sump sumn gatep gaten cmcfb cmcota

* Pass refp through a PMOS alone and refn through an NMOS alone, on one gate, so that every DAC
* plate is the output of an inverter between the references. The device that a full gate would add
* at each level has the least overdrive there.

* y1 branch, 7 Cu3 for g3' = 1/2
xyinp inp ybotp p1d p1db vdd vss lemcas_tg wn=4u wp=8u
xyinn inn ybotn p1d p1db vdd vss lemcas_tg wn=4u wp=8u
xyrefap ydacp y1b refp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xyrefbp ydacp y1b refn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xyrefan ydacn y1 refn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xyrefbn ydacn y1 refp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xydacp ydacp ybotp p2d p2db vdd vss lemcas_tg wn=4u wp=8u
xydacn ydacn ybotn p2d p2db vdd vss lemcas_tg wn=4u wp=8u
xcyp topp ybotp cap_cmim w=15.22u l=15.22u
xcyn topn ybotn cap_cmim w=15.22u l=15.22u

* thermometer branches, one Cu3 = 50 fF unit a bit, 1u/2u gates settle it in well under 1 ns
xtinv0p t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtinv0n t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinp0 inp botp0 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xinn0 inn botn0 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xrefap0 dacp0 t0b refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefbp0 dacp0 t0b refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefan0 dacn0 t0 refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefbn0 dacn0 t0 refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdacp0 dacp0 botp0 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xdacn0 dacn0 botn0 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xcup0 topp botp0 cap_cmim w=5.72u l=5.72u
xcun0 topn botn0 cap_cmim w=5.72u l=5.72u

xtinv1p t1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtinv1n t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinp1 inp botp1 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xinn1 inn botn1 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xrefap1 dacp1 t1b refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefbp1 dacp1 t1b refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefan1 dacn1 t1 refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefbn1 dacn1 t1 refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdacp1 dacp1 botp1 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xdacn1 dacn1 botn1 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xcup1 topp botp1 cap_cmim w=5.72u l=5.72u
xcun1 topn botn1 cap_cmim w=5.72u l=5.72u

xtinv2p t2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtinv2n t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinp2 inp botp2 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xinn2 inn botn2 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xrefap2 dacp2 t2b refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefbp2 dacp2 t2b refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefan2 dacn2 t2 refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefbn2 dacn2 t2 refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdacp2 dacp2 botp2 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xdacn2 dacn2 botn2 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xcup2 topp botp2 cap_cmim w=5.72u l=5.72u
xcun2 topn botn2 cap_cmim w=5.72u l=5.72u

xtinv3p t3b t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtinv3n t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinp3 inp botp3 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xinn3 inn botn3 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xrefap3 dacp3 t3b refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefbp3 dacp3 t3b refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefan3 dacn3 t3 refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefbn3 dacn3 t3 refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdacp3 dacp3 botp3 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xdacn3 dacn3 botn3 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xcup3 topp botp3 cap_cmim w=5.72u l=5.72u
xcun3 topn botn3 cap_cmim w=5.72u l=5.72u

xtinv4p t4b t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtinv4n t4b t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinp4 inp botp4 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xinn4 inn botn4 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xrefap4 dacp4 t4b refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefbp4 dacp4 t4b refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefan4 dacn4 t4 refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefbn4 dacn4 t4 refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdacp4 dacp4 botp4 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xdacn4 dacn4 botn4 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xcup4 topp botp4 cap_cmim w=5.72u l=5.72u
xcun4 topn botn4 cap_cmim w=5.72u l=5.72u

xtinv5p t5b t5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtinv5n t5b t5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinp5 inp botp5 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xinn5 inn botn5 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xrefap5 dacp5 t5b refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefbp5 dacp5 t5b refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefan5 dacn5 t5 refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefbn5 dacn5 t5 refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdacp5 dacp5 botp5 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xdacn5 dacn5 botn5 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xcup5 topp botp5 cap_cmim w=5.72u l=5.72u
xcun5 topn botn5 cap_cmim w=5.72u l=5.72u

xtinv6p t6b t6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtinv6n t6b t6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinp6 inp botp6 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xinn6 inn botn6 p1d p1db vdd vss lemcas_tg wn=1u wp=2u
xrefap6 dacp6 t6b refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefbp6 dacp6 t6b refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefan6 dacn6 t6 refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefbn6 dacn6 t6 refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdacp6 dacp6 botp6 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xdacn6 dacn6 botn6 p2d p2db vdd vss lemcas_tg wn=1u wp=2u
xcup6 topp botp6 cap_cmim w=5.72u l=5.72u
xcun6 topn botn6 cap_cmim w=5.72u l=5.72u

* top-plate switches
xtopp topp vcmi p1 p1b vdd vss lemcas_tg wn=4u wp=1u
xtopn topn vcmi p1 p1b vdd vss lemcas_tg wn=4u wp=1u
xsump topp sumn p2 p2b vdd vss lemcas_tg wn=4u wp=1u
xsumn topn sump p2 p2b vdd vss lemcas_tg wn=4u wp=1u

* feedback capacitors, Cf3 = 14 Cu3
xcfp sumn outp cap_cmim w=21.55u l=21.55u
xcfn sump outn cap_cmim w=21.55u l=21.55u

* wire estimates
cwtopp topp vss 15f
cwtopn topn vss 15f
cwsump sump vss 10f
cwsumn sumn vss 10f
cwoutp outp vss 30f
cwoutn outn vss 30f

* amplifier and common-mode feedback
xota vdd vss gatep gaten outp outn ib cmcota vbcm lemcas_ota
xcmfb vdd vss outp outn vcm vbcm cmcfb p1 p1b p2 p2b lemcas_cmfb
.ends lemcas_int3
