* lemcas_int1 first integrator

* switches and capacitors
* The amplifier sits outside this level so that the loop and noise benches can open its loop.
.subckt lemcas_int1_net vdd vss inp inn outp outn refp refn vcmi vcm y1 y1b p1 p1b p1d p1db p2 p2b
+ p2d p2db cal_en sump sumn

* calibration select
* cal_en steers the sampled node between the input and vcm, so the clocked switch stays ungated
xcalinvp calb cal_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcalinvn calb cal_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Each wide gate is four 4u/8u gates in parallel. The kit's PMOS model loses current on
* single fingers wider than about 12 um (at ss, -40 C a 24 um finger conducts less than an
* 8 um one), so a single 16u/32u gate read 700 ohm at refp where 270 ohm was meant.

* input path, two 16u/32u gates in series stay under 0.8 ns with 1.6 pF at tt
xinselpa inp selp calb cal_en vdd vss lemcas_tg wn=4u wp=8u
xinselpb inp selp calb cal_en vdd vss lemcas_tg wn=4u wp=8u
xinselpc inp selp calb cal_en vdd vss lemcas_tg wn=4u wp=8u
xinselpd inp selp calb cal_en vdd vss lemcas_tg wn=4u wp=8u
xinselna inn seln calb cal_en vdd vss lemcas_tg wn=4u wp=8u
xinselnb inn seln calb cal_en vdd vss lemcas_tg wn=4u wp=8u
xinselnc inn seln calb cal_en vdd vss lemcas_tg wn=4u wp=8u
xinselnd inn seln calb cal_en vdd vss lemcas_tg wn=4u wp=8u
xcalselpa vcm selp cal_en calb vdd vss lemcas_tg wn=4u wp=8u
xcalselpb vcm selp cal_en calb vdd vss lemcas_tg wn=4u wp=8u
xcalselpc vcm selp cal_en calb vdd vss lemcas_tg wn=4u wp=8u
xcalselpd vcm selp cal_en calb vdd vss lemcas_tg wn=4u wp=8u
xcalselna vcm seln cal_en calb vdd vss lemcas_tg wn=4u wp=8u
xcalselnb vcm seln cal_en calb vdd vss lemcas_tg wn=4u wp=8u
xcalselnc vcm seln cal_en calb vdd vss lemcas_tg wn=4u wp=8u
xcalselnd vcm seln cal_en calb vdd vss lemcas_tg wn=4u wp=8u
xsamppa selp botp p1d p1db vdd vss lemcas_tg wn=4u wp=8u
xsamppb selp botp p1d p1db vdd vss lemcas_tg wn=4u wp=8u
xsamppc selp botp p1d p1db vdd vss lemcas_tg wn=4u wp=8u
xsamppd selp botp p1d p1db vdd vss lemcas_tg wn=4u wp=8u
xsampna seln botn p1d p1db vdd vss lemcas_tg wn=4u wp=8u
xsampnb seln botn p1d p1db vdd vss lemcas_tg wn=4u wp=8u
xsampnc seln botn p1d p1db vdd vss lemcas_tg wn=4u wp=8u
xsampnd seln botn p1d p1db vdd vss lemcas_tg wn=4u wp=8u

* reference path
* y1 steers each side to its reference, the p2d switch connects it
xrefapa refp dacp y1 y1b vdd vss lemcas_tg wn=4u wp=8u
xrefapb refp dacp y1 y1b vdd vss lemcas_tg wn=4u wp=8u
xrefapc refp dacp y1 y1b vdd vss lemcas_tg wn=4u wp=8u
xrefapd refp dacp y1 y1b vdd vss lemcas_tg wn=4u wp=8u
xrefbpa refn dacp y1b y1 vdd vss lemcas_tg wn=4u wp=8u
xrefbpb refn dacp y1b y1 vdd vss lemcas_tg wn=4u wp=8u
xrefbpc refn dacp y1b y1 vdd vss lemcas_tg wn=4u wp=8u
xrefbpd refn dacp y1b y1 vdd vss lemcas_tg wn=4u wp=8u
xrefana refn dacn y1 y1b vdd vss lemcas_tg wn=4u wp=8u
xrefanb refn dacn y1 y1b vdd vss lemcas_tg wn=4u wp=8u
xrefanc refn dacn y1 y1b vdd vss lemcas_tg wn=4u wp=8u
xrefand refn dacn y1 y1b vdd vss lemcas_tg wn=4u wp=8u
xrefbna refp dacn y1b y1 vdd vss lemcas_tg wn=4u wp=8u
xrefbnb refp dacn y1b y1 vdd vss lemcas_tg wn=4u wp=8u
xrefbnc refp dacn y1b y1 vdd vss lemcas_tg wn=4u wp=8u
xrefbnd refp dacn y1b y1 vdd vss lemcas_tg wn=4u wp=8u
xdacpa dacp botp p2d p2db vdd vss lemcas_tg wn=4u wp=8u
xdacpb dacp botp p2d p2db vdd vss lemcas_tg wn=4u wp=8u
xdacpc dacp botp p2d p2db vdd vss lemcas_tg wn=4u wp=8u
xdacpd dacp botp p2d p2db vdd vss lemcas_tg wn=4u wp=8u
xdacna dacn botn p2d p2db vdd vss lemcas_tg wn=4u wp=8u
xdacnb dacn botn p2d p2db vdd vss lemcas_tg wn=4u wp=8u
xdacnc dacn botn p2d p2db vdd vss lemcas_tg wn=4u wp=8u
xdacnd dacn botn p2d p2db vdd vss lemcas_tg wn=4u wp=8u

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

* output load
* 0.8 pF a side lowers the sampling-phase loop bandwidth, where the feedback factor is near 1
* and the load is light, to hold 60 degrees at ss_cold and ff_hot.
xcloadp outp vss cap_cmim w=23.04u l=23.04u
xcloadn outn vss cap_cmim w=23.04u l=23.04u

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
