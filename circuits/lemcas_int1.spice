* lemcas_int1 first integrator

* switches and capacitors
* The amplifier sits outside this level so that the loop and noise benches can open its loop.
.subckt lemcas_int1_net vdd vss inp inn outp outn refp refn vcmi vcm y1 y1b p1 p1b p1d p1db p2 p2b
+ p2d p2db cal_en sump sumn

* calibration select
* cal_en steers the sampled node between the input and vcm, so the clocked switch stays ungated
xcalinvp calb cal_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcalinvn calb cal_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input path, two 16u/32u gates in series stay under 0.8 ns with 1.6 pF at tt
xinselp inp selp calb cal_en vdd vss lemcas_tg wn=16u wp=32u
xinseln inn seln calb cal_en vdd vss lemcas_tg wn=16u wp=32u
xcalselp vcm selp cal_en calb vdd vss lemcas_tg wn=16u wp=32u
xcalseln vcm seln cal_en calb vdd vss lemcas_tg wn=16u wp=32u
xsampp selp botp p1d p1db vdd vss lemcas_tg wn=16u wp=32u
xsampn seln botn p1d p1db vdd vss lemcas_tg wn=16u wp=32u

* reference path
* y1 steers each side to its reference, the p2d switch connects it
xrefap refp dacp y1 y1b vdd vss lemcas_tg wn=16u wp=32u
xrefbp refn dacp y1b y1 vdd vss lemcas_tg wn=16u wp=32u
xrefan refn dacn y1 y1b vdd vss lemcas_tg wn=16u wp=32u
xrefbn refp dacn y1b y1 vdd vss lemcas_tg wn=16u wp=32u
xdacp dacp botp p2d p2db vdd vss lemcas_tg wn=16u wp=32u
xdacn dacn botn p2d p2db vdd vss lemcas_tg wn=16u wp=32u

* top-plate switches at 0.3 V, where the NMOS does the work
xtopp topp vcmi p1 p1b vdd vss lemcas_tg wn=8u wp=1u
xtopn topn vcmi p1 p1b vdd vss lemcas_tg wn=8u wp=1u
xsump topp sumn p2 p2b vdd vss lemcas_tg wn=8u wp=1u
xsumn topn sump p2 p2b vdd vss lemcas_tg wn=8u wp=1u

* sampling capacitors, Cs1 = 4 Cu1, Cu1 = 0.4 pF
xcsp1 topp botp cap_cmim w=16.28u l=16.28u
xcsp2 topp botp cap_cmim w=16.28u l=16.28u
xcsp3 topp botp cap_cmim w=16.28u l=16.28u
xcsp4 topp botp cap_cmim w=16.28u l=16.28u
xcsn1 topn botn cap_cmim w=16.28u l=16.28u
xcsn2 topn botn cap_cmim w=16.28u l=16.28u
xcsn3 topn botn cap_cmim w=16.28u l=16.28u
xcsn4 topn botn cap_cmim w=16.28u l=16.28u

* feedback capacitors, Cf1 = 16 Cu1 for g1 = 1/4
xcfp1 sumn outp cap_cmim w=16.28u l=16.28u
xcfp2 sumn outp cap_cmim w=16.28u l=16.28u
xcfp3 sumn outp cap_cmim w=16.28u l=16.28u
xcfp4 sumn outp cap_cmim w=16.28u l=16.28u
xcfp5 sumn outp cap_cmim w=16.28u l=16.28u
xcfp6 sumn outp cap_cmim w=16.28u l=16.28u
xcfp7 sumn outp cap_cmim w=16.28u l=16.28u
xcfp8 sumn outp cap_cmim w=16.28u l=16.28u
xcfp9 sumn outp cap_cmim w=16.28u l=16.28u
xcfp10 sumn outp cap_cmim w=16.28u l=16.28u
xcfp11 sumn outp cap_cmim w=16.28u l=16.28u
xcfp12 sumn outp cap_cmim w=16.28u l=16.28u
xcfp13 sumn outp cap_cmim w=16.28u l=16.28u
xcfp14 sumn outp cap_cmim w=16.28u l=16.28u
xcfp15 sumn outp cap_cmim w=16.28u l=16.28u
xcfp16 sumn outp cap_cmim w=16.28u l=16.28u
xcfn1 sump outn cap_cmim w=16.28u l=16.28u
xcfn2 sump outn cap_cmim w=16.28u l=16.28u
xcfn3 sump outn cap_cmim w=16.28u l=16.28u
xcfn4 sump outn cap_cmim w=16.28u l=16.28u
xcfn5 sump outn cap_cmim w=16.28u l=16.28u
xcfn6 sump outn cap_cmim w=16.28u l=16.28u
xcfn7 sump outn cap_cmim w=16.28u l=16.28u
xcfn8 sump outn cap_cmim w=16.28u l=16.28u
xcfn9 sump outn cap_cmim w=16.28u l=16.28u
xcfn10 sump outn cap_cmim w=16.28u l=16.28u
xcfn11 sump outn cap_cmim w=16.28u l=16.28u
xcfn12 sump outn cap_cmim w=16.28u l=16.28u
xcfn13 sump outn cap_cmim w=16.28u l=16.28u
xcfn14 sump outn cap_cmim w=16.28u l=16.28u
xcfn15 sump outn cap_cmim w=16.28u l=16.28u
xcfn16 sump outn cap_cmim w=16.28u l=16.28u

* wire estimates
cwbotp botp vss 30f
cwbotn botn vss 30f
cwtopp topp vss 10f
cwtopn topn vss 10f
cwsump sump vss 10f
cwsumn sumn vss 10f
cwoutp outp vss 30f
cwoutn outn vss 30f
.ends lemcas_int1_net

* whole integrator
.subckt lemcas_int1 vdd vss inp inn outp outn refp refn vcmi vcm ib y1 y1b p1 p1b p1d p1db p2 p2b
+ p2d p2db cal_en
xnet vdd vss inp inn outp outn refp refn vcmi vcm y1 y1b p1 p1b p1d p1db p2 p2b p2d p2db cal_en
+ sump sumn lemcas_int1_net
xota vdd vss sump sumn outp outn ib cmc vbcm lemcas_ota
xcmfb vdd vss outp outn vcm vbcm cmc p1 p1b p2 p2b lemcas_cmfb
.ends lemcas_int1
