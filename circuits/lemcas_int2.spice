* lemcas_int2 second integrator

* switches and capacitors
* The amplifier sits outside this level so that the loop and noise benches can open its loop.
.subckt lemcas_int2_net vdd vss inp inn outp outn refp refn vcmi vcm y1 y1b p1 p1b p1d p1db p2 p2b
+ p2d p2db sump sumn

* v1 branch, g2 = 1
xsigp inp sigbotp p1d p1db vdd vss lemcas_tg wn=8u wp=16u
xsign inn sigbotn p1d p1db vdd vss lemcas_tg wn=8u wp=16u
xsigcmp vcm sigbotp p2d p2db vdd vss lemcas_tg wn=8u wp=16u
xsigcmn vcm sigbotn p2d p2db vdd vss lemcas_tg wn=8u wp=16u
xcsigp topp sigbotp cap_cmim w=23.04u l=23.04u
xcsign topn sigbotn cap_cmim w=23.04u l=23.04u

* y1 branch, g2' = 1/2
xdcmp vcm dacbotp p1d p1db vdd vss lemcas_tg wn=4u wp=8u
xdcmn vcm dacbotn p1d p1db vdd vss lemcas_tg wn=4u wp=8u
xrefap refp dacp y1 y1b vdd vss lemcas_tg wn=8u wp=16u
xrefbp refn dacp y1b y1 vdd vss lemcas_tg wn=8u wp=16u
xrefan refn dacn y1 y1b vdd vss lemcas_tg wn=8u wp=16u
xrefbn refp dacn y1b y1 vdd vss lemcas_tg wn=8u wp=16u
xdacp dacp dacbotp p2d p2db vdd vss lemcas_tg wn=8u wp=16u
xdacn dacn dacbotn p2d p2db vdd vss lemcas_tg wn=8u wp=16u
xcdacp topp dacbotp cap_cmim w=16.28u l=16.28u
xcdacn topn dacbotn cap_cmim w=16.28u l=16.28u

* top-plate switches
xtopp topp vcmi p1 p1b vdd vss lemcas_tg wn=6u wp=1u
xtopn topn vcmi p1 p1b vdd vss lemcas_tg wn=6u wp=1u
xsump topp sumn p2 p2b vdd vss lemcas_tg wn=6u wp=1u
xsumn topn sump p2 p2b vdd vss lemcas_tg wn=6u wp=1u

* feedback capacitors, Cf2 = Cs2 = 0.8 pF
xcfp sumn outp cap_cmim w=23.04u l=23.04u
xcfn sump outn cap_cmim w=23.04u l=23.04u

* wire estimates
cwbotp sigbotp vss 15f
cwbotn sigbotn vss 15f
cwtopp topp vss 10f
cwtopn topn vss 10f
cwsump sump vss 10f
cwsumn sumn vss 10f
cwoutp outp vss 30f
cwoutn outn vss 30f
.ends lemcas_int2_net

* whole integrator
.subckt lemcas_int2 vdd vss inp inn outp outn refp refn vcmi vcm ib y1 y1b p1 p1b p1d p1db p2 p2b
+ p2d p2db
xnet vdd vss inp inn outp outn refp refn vcmi vcm y1 y1b p1 p1b p1d p1db p2 p2b p2d p2db sump
+ sumn lemcas_int2_net
xota vdd vss sump sumn outp outn ib cmc vbcm lemcas_ota
xcmfb vdd vss outp outn vcm vbcm cmc p1 p1b p2 p2b lemcas_cmfb
.ends lemcas_int2
