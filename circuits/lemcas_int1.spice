* lemcas_int1 first integrator

* The network-side summing nodes, the amplifier's gates and both sides of cmc are separate
* ports, which the level above joins in pairs (sump-gatep, sumn-gaten, cmcfb-cmcota), so that
* the loop and noise benches can open the loop on the schematic and on the extraction alike.
.subckt lemcas_int1 vdd vss inp inn outp outn refp refn vcmi vcm ib y1 y1b p1 p1b p1d p1db p2 p2b
+ p2d p2db cal_en sump sumn gatep gaten cmcfb cmcota

* sampling clocks
* cal_en picks which bootstrapped switch p1d closes: the input pair in normal operation, the
* short across the bottom plates in calibration.
xcalinvp calb cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcalinvn calb cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinnandpa inclkb p1d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinnandpb inclkb calb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinnandna inclkb p1d innand vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked pair as strong as the inverter
xinnandnb innand calb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xininvp inclk inclkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xininvn inclk inclkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcalnandpa calclkb p1d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcalnandpb calclkb cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcalnandna calclkb p1d calnand vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcalnandnb calnand cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcalinvclkp calclk calclkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcalinvclkn calclk calclkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input sampling
xinputp vdd vss inp botp inclk inclkb lemcas_bootsw w=6u ; 0.5 ns with Cs1 at ss -40 C
xinputn vdd vss inn botn inclk inclkb lemcas_bootsw w=6u

* calibration short
* The short joins the two bottom plates instead of taking each to vcm. A bootstrapped switch
* draws its gate charge from its signal side every cycle, and two of them on vcm pulled the
* bias block's 50 kohm divider down by 30 mV, which would move every common mode during the
* calibration. The plates leave p2 at refp and refn, so the short settles at their mean, vdd/2.
xcalshort vdd vss botp botn calclk calclkb lemcas_bootsw w=6u

* reference path
* y1 steers each side to its reference, the p2d switch connects it
* Eight 4u/8u gates a switch leave the 3.2 pF plates 1.8 mV short at 24 ns at ss_cold, -40 C,
* where four left 5.5 mV.
xrefap refp dacp y1 y1b vdd vss lemcas_tg wn=4u wp=8u mult=8
xrefbp refn dacp y1b y1 vdd vss lemcas_tg wn=4u wp=8u mult=8
xrefan refn dacn y1 y1b vdd vss lemcas_tg wn=4u wp=8u mult=8
xrefbn refp dacn y1b y1 vdd vss lemcas_tg wn=4u wp=8u mult=8
xdacp dacp botp p2d p2db vdd vss lemcas_tg wn=4u wp=8u mult=8
xdacn dacn botn p2d p2db vdd vss lemcas_tg wn=4u wp=8u mult=8

* top-plate switches at 0.3 V, where the NMOS does the work
xtopp topp vcmi p1 p1b vdd vss lemcas_tg wn=8u wp=1u
xtopn topn vcmi p1 p1b vdd vss lemcas_tg wn=8u wp=1u
xsump topp sumn p2 p2b vdd vss lemcas_tg wn=8u wp=1u
xsumn topn sump p2 p2b vdd vss lemcas_tg wn=8u wp=1u

* sampling capacitors, Cs1 = 4 Cu1, Cu1 = 0.8 pF for kT/C
xcsp1 topp botp cap_cmim w=23.04u l=23.04u
xcsp2 topp botp cap_cmim w=23.04u l=23.04u
xcsp3 topp botp cap_cmim w=23.04u l=23.04u
xcsp4 topp botp cap_cmim w=23.04u l=23.04u
xcsn1 topn botn cap_cmim w=23.04u l=23.04u
xcsn2 topn botn cap_cmim w=23.04u l=23.04u
xcsn3 topn botn cap_cmim w=23.04u l=23.04u
xcsn4 topn botn cap_cmim w=23.04u l=23.04u

* feedback capacitors, Cf1 = 16 Cu1 for g1 = 1/4
xcfp1 sumn outp cap_cmim w=23.04u l=23.04u
xcfp2 sumn outp cap_cmim w=23.04u l=23.04u
xcfp3 sumn outp cap_cmim w=23.04u l=23.04u
xcfp4 sumn outp cap_cmim w=23.04u l=23.04u
xcfp5 sumn outp cap_cmim w=23.04u l=23.04u
xcfp6 sumn outp cap_cmim w=23.04u l=23.04u
xcfp7 sumn outp cap_cmim w=23.04u l=23.04u
xcfp8 sumn outp cap_cmim w=23.04u l=23.04u
xcfp9 sumn outp cap_cmim w=23.04u l=23.04u
xcfp10 sumn outp cap_cmim w=23.04u l=23.04u
xcfp11 sumn outp cap_cmim w=23.04u l=23.04u
xcfp12 sumn outp cap_cmim w=23.04u l=23.04u
xcfp13 sumn outp cap_cmim w=23.04u l=23.04u
xcfp14 sumn outp cap_cmim w=23.04u l=23.04u
xcfp15 sumn outp cap_cmim w=23.04u l=23.04u
xcfp16 sumn outp cap_cmim w=23.04u l=23.04u
xcfn1 sump outn cap_cmim w=23.04u l=23.04u
xcfn2 sump outn cap_cmim w=23.04u l=23.04u
xcfn3 sump outn cap_cmim w=23.04u l=23.04u
xcfn4 sump outn cap_cmim w=23.04u l=23.04u
xcfn5 sump outn cap_cmim w=23.04u l=23.04u
xcfn6 sump outn cap_cmim w=23.04u l=23.04u
xcfn7 sump outn cap_cmim w=23.04u l=23.04u
xcfn8 sump outn cap_cmim w=23.04u l=23.04u
xcfn9 sump outn cap_cmim w=23.04u l=23.04u
xcfn10 sump outn cap_cmim w=23.04u l=23.04u
xcfn11 sump outn cap_cmim w=23.04u l=23.04u
xcfn12 sump outn cap_cmim w=23.04u l=23.04u
xcfn13 sump outn cap_cmim w=23.04u l=23.04u
xcfn14 sump outn cap_cmim w=23.04u l=23.04u
xcfn15 sump outn cap_cmim w=23.04u l=23.04u
xcfn16 sump outn cap_cmim w=23.04u l=23.04u

* output load
* 1.2 pF a side was chosen to lower the sampling-phase loop bandwidth, where the feedback factor
* is near 1, for 60 degrees at ss_cold, -40 C. The loop bench that holds int2's switches in their
* phase state later read the same 74.8 degrees with 0.3 pF, and 0.3 pF settles 3 ns sooner but
* still misses int1_settling (doc/failures/lemcas_ota.md, attempt 7); the drawn int1 keeps 1.2 pF.
xcloadp outp vss cap_cmim w=28.2u l=28.2u
xcloadn outn vss cap_cmim w=28.2u l=28.2u

* wire estimates
cwbotp botp vss 30f
cwbotn botn vss 30f
cwtopp topp vss 10f
cwtopn topn vss 10f
cwsump sump vss 10f
cwsumn sumn vss 10f
cwoutp outp vss 30f
cwoutn outn vss 30f

* amplifier and common-mode feedback
xota vdd vss gatep gaten outp outn ib cmcota vbcm lemcas_ota
xcmfb vdd vss outp outn vcm vbcm cmcfb p1 p1b p2 p2b lemcas_cmfb
.ends lemcas_int1
