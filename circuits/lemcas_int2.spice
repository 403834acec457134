* lemcas_int2 second integrator

* Summing nodes, amplifier gates and both sides of cmc are separate ports, joined by the level
* above, as in lemcas_int1.
.subckt lemcas_int2 vdd vss inp inn outp outn refp refn vcmi vcm ib y1 y1b p1 p1b p1d p1db p2 p2b
+ p2d p2db sump sumn gatep gaten cmcfb cmcota

* v1 branch, g2 = 1
* v1 spans 0.29 to 0.79 V, so it is sampled through bootstrapped switches. The return to vcm
* stays on wide gates, because a bootstrapped switch would draw its gate charge from the bias
* block's high-impedance vcm every cycle.
xsigp vdd vss inp sigbotp p1d p1db lemcas_bootsw w=2u ; 0.5 kohm, 0.6 ns with Cs2 at ss -40 C
xsign vdd vss inn sigbotn p1d p1db lemcas_bootsw w=2u
xsigcmp vcm sigbotp p2d p2db vdd vss lemcas_tg wn=4u wp=8u mult=8 ; 2.2 kohm at vcm, ss -40 C
xsigcmn vcm sigbotn p2d p2db vdd vss lemcas_tg wn=4u wp=8u mult=8
xcsigp topp sigbotp cap_cmim w=28.22u l=28.22u ; Cs2 = 1.2 pF for kT/C
xcsign topn sigbotn cap_cmim w=28.22u l=28.22u

* y1 branch, g2' = 1/2
xdcmp vcm dacbotp p1d p1db vdd vss lemcas_tg wn=4u wp=8u mult=4 ; 4.5 kohm at vcm, 2.7 ns with 0.6 pF
xdcmn vcm dacbotn p1d p1db vdd vss lemcas_tg wn=4u wp=8u mult=4
* Pass refp through a PMOS alone and refn through an NMOS alone, on one gate, so that every DAC
* plate is the output of an inverter between the references. The device that a full gate would add
* at each level has the least overdrive there.
xrefap dacp y1b refp vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrefbp dacp y1b refn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefan dacn y1 refn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefbn dacn y1 refp vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdacp dacp dacbotp p2d p2db vdd vss lemcas_tg wn=4u wp=8u mult=2
xdacn dacn dacbotn p2d p2db vdd vss lemcas_tg wn=4u wp=8u mult=2
xcdacp topp dacbotp cap_cmim w=19.94u l=19.94u ; 0.6 pF
xcdacn topn dacbotn cap_cmim w=19.94u l=19.94u

* top-plate switches
xtopp topp vcmi p1 p1b vdd vss lemcas_tg wn=6u wp=1u
xtopn topn vcmi p1 p1b vdd vss lemcas_tg wn=6u wp=1u
xsump topp sumn p2 p2b vdd vss lemcas_tg wn=6u wp=1u
xsumn topn sump p2 p2b vdd vss lemcas_tg wn=6u wp=1u

* feedback capacitors, Cf2 = Cs2 = 1.2 pF
xcfp sumn outp cap_cmim w=28.22u l=28.22u
xcfn sump outn cap_cmim w=28.22u l=28.22u

* output load
* 1.5 pF a side narrows the band of the amplifier noise that int2 holds at the end of p2, where
* only the latch and switch drains load it.
xcloadp outp vss cap_cmim w=31.5u l=31.5u
xcloadn outn vss cap_cmim w=31.5u l=31.5u

* wire estimates
cwbotp sigbotp vss 15f
cwbotn sigbotn vss 15f
cwtopp topp vss 10f
cwtopn topn vss 10f
cwsump sump vss 10f
cwsumn sumn vss 10f
cwoutp outp vss 30f
cwoutn outn vss 30f

* amplifier and common-mode feedback
xota vdd vss gatep gaten outp outn ib cmcota vbcm lemcas_ota
xcmfb vdd vss outp outn vcm vbcm cmcfb p1 p1b p2 p2b lemcas_cmfb
.ends lemcas_int2
