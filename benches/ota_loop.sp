* LEMCAS loop stability of the three integrators in both phases

.include $ROOT/circuits/lemcas_tg.spice
.include $ROOT/circuits/lemcas_bootsw.spice
.include $ROOT/circuits/lemcas_ota.spice
.include $ROOT/circuits/lemcas_cmfb.spice
.include $ROOT/circuits/lemcas_bias.spice
.include $ROOT/circuits/lemcas_latch.spice
.include $ROOT/circuits/lemcas_flash.spice
.include $ROOT/circuits/lemcas_int1.spice
.include $ROOT/circuits/lemcas_int2.spice
.include $ROOT/circuits/lemcas_int3.spice

* One amplifier loop opened between the integrator's summing nodes and its amplifier's gates,
* and between the two sides of cmc. Bench-only DC servos reach the amplifier side through 1 GH
* chokes and hold its outputs at balance and at vcm, so the operating point exists. The test
* signal reaches the amplifier side through 1 F. The network side gets its DC level through
* 10 Mohm, which is low enough that gate leakage of the idle copy below cannot move it and stall
* the operating point, and far above the network impedance near unity gain. Drive either the
* differential or the common-mode injection, never both in one copy. The int1 DAC branch sits at
* refp on one side and refn on the other, so its switches differ in resistance and turn a
* common-mode test signal into a differential one.
.subckt opened vdd vss sump sumn gatep gaten cmcfb cmcota outp outn ibload vcmi vcm dm=1 cm=0
bservop servop vss v = v(vcmi) - (v(outp) - v(outn)) / 2
bservon servon vss v = v(vcmi) + (v(outp) - v(outn)) / 2
bservoc servoc vss v = v(vbcmload) + (v(outp) + v(outn)) / 2 - v(vcm)
lchokep servop gatep 1e9
lchoken servon gaten 1e9
lchokec servoc cmcota 1e9
rsump sump vcmi 10Meg noisy=0
rsumn sumn vcmi 10Meg noisy=0
rcmcnet cmcfb vbcmload 10Meg noisy=0
* Load the network side with an idle copy of the amplifier, outputs held at vdd/2, so that
* the sum nodes and cmc keep the gate capacitance that the opening takes away. Without it the
* common-mode feedback factor reads about five times too high. The copy has its own bias
* block, because a controlled source on ib stalls the operating point. Its replica voltage
* vbcmload stands in for the integrator's own vbcm in the servo, which absorbs the difference.
xload vdd vss sump sumn loadp loadn ibload cmcfb vbcmload lemcas_ota
vloadp loadp vss {vdd/2}
vloadn loadn vss {vdd/2}
cinjp gatep injp 1
cinjn gaten injn 1
cinjc cmcota injc 1
vinjp injp vss dc 0 ac {0.5*dm}
vinjn injn vss dc 0 ac {0.5*dm} 180
vinjc injc vss dc 0 ac {cm}
* A first guess for Newton only, not a condition: the amplifier side near vcmi and the outputs
* at vdd/2. Without it the operating point of the extracted int1 at ss_cold, -40 C is not found,
* and the transient fallback cannot hold the gates through the 1 GH chokes.
.nodeset v(gatep)={vdd/4} v(gaten)={vdd/4} v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={vdd/4} v(sumn)={vdd/4}
.ends opened

* The three integrators with their loads, phases held at one setting
.subckt chain vdd vss refp refn phase=1 dm=1 cm=0
vp1 p1 vss {vdd*phase}
vp1b p1b vss {vdd*(1-phase)}
vp1d p1d vss {vdd*phase}
vp1db p1db vss {vdd*(1-phase)}
vp2 p2 vss {vdd*(1-phase)}
vp2b p2b vss {vdd*phase}
vp2d p2d vss {vdd*(1-phase)}
vp2db p2db vss {vdd*phase}
vy1 y1 vss {vdd}
vy1b y1b vss 0
vthermo3 t3 vss {vdd}
vthermo2 t2 vss {vdd}
vthermo1 t1 vss {vdd}
vthermo0 t0 vss {vdd}
vthermo4 t4 vss 0
vthermo5 t5 vss 0
vthermo6 t6 vss 0
vstrobe strobe vss 0
vinp inp vss {vdd/2}
vinn inn vss {vdd/2}
vcal cal_en vss 0

xbias vdd vss ib1 ib2 ib3 vcmi vcm lemcas_bias
xbiasload vdd vss ibload1 ibload2 ibload3 vcmiload vcmload lemcas_bias
xint1 vdd vss inp inn v1p v1n refp refn vcmi vcm ib1 y1 y1b p1 p1b p1d p1db p2 p2b p2d p2db cal_en
+ sump1 sumn1 gatep1 gaten1 cmcfb1 cmcota1 lemcas_int1
xloop1 vdd vss sump1 sumn1 gatep1 gaten1 cmcfb1 cmcota1 v1p v1n ibload1 vcmi vcm opened dm={dm} cm={cm}
xint2 vdd vss v1p v1n v2p v2n refp refn vcmi vcm ib2 y1 y1b p1 p1b p1d p1db p2 p2b p2d p2db
+ sump2 sumn2 gatep2 gaten2 cmcfb2 cmcota2 lemcas_int2
xloop2 vdd vss sump2 sumn2 gatep2 gaten2 cmcfb2 cmcota2 v2p v2n ibload2 vcmi vcm opened dm={dm} cm={cm}
* int2 samples v1 through bootstrapped switches, whose gate is lifted by a charge that no
* operating point holds, so ngspice leaves it near 1 V and the switch almost open. Bench-only
* sources put the gate a supply above v1 while p1d is high and at ground otherwise, as the
* switch does in p1 and p2. Without them int1's sampling-phase loop lost int2's capacitor.
bboot2p xint2.xsigp.gate vss v = {phase} * (v(v1p) + v(vdd))
bboot2n xint2.xsign.gate vss v = {phase} * (v(v1n) + v(vdd))
xint3 vdd vss v2p v2n v3p v3n refp refn vcmi vcm ib3 y1 y1b t6 t5 t4 t3 t2 t1 t0
+ p1 p1b p1d p1db p2 p2b p2d p2db sump3 sumn3 gatep3 gaten3 cmcfb3 cmcota3 lemcas_int3
xloop3 vdd vss sump3 sumn3 gatep3 gaten3 cmcfb3 cmcota3 v3p v3n ibload3 vcmi vcm opened dm={dm} cm={cm}
xquant vdd vss v2p v2n tap7 tap7 strobe q1 q1b lemcas_latch
xflash vdd vss v3p v3n refp refn strobe f6 f5 f4 f3 f2 f1 f0 tap6 tap7 tap8 lemcas_flash

* guess the held states
.include $ROOT/benches/held_state.inc
.ends chain

vvdd vdd 0 {vdd}
vrefp refp 0 {vdd/2+0.2}
vrefn refn 0 {vdd/2-0.2}
xsample vdd 0 refp refn chain phase=1 dm=1 cm=0
xintegrate vdd 0 refp refn chain phase=0 dm=1 cm=0
xsamplecm vdd 0 refp refn chain phase=1 dm=0 cm=1
xintegratecm vdd 0 refp refn chain phase=0 dm=0 cm=1

.ac dec 40 1k 10G

* Twelve boosted amplifiers and their idle copies lose the operating point at ff, -40 C with
* the default iteration limit. More iterations and 1 Tohm from every node to ground find it.
.options itl1=500 rshunt=1e12

.control
run

* sample phase, integrator 1
let loop = -(v(xsample.sump1) - v(xsample.sumn1)) / (v(xsample.gatep1) - v(xsample.gaten1))
let loop_db = db(loop)
let loop_angle = cph(loop) * 180 / pi
meas ac unity_sample1 when loop_db=0 cross=1
meas ac angle_sample1 find loop_angle at=unity_sample1
let margin_sample1 = 180 + angle_sample1
let cmloop = -v(xsamplecm.cmcfb1) / v(xsamplecm.cmcota1)
let cm_db = db(cmloop)
let cm_angle = cph(cmloop) * 180 / pi
meas ac cm_unity_sample1 when cm_db=0 cross=1
meas ac cm_angle_sample1 find cm_angle at=cm_unity_sample1
let cm_margin_sample1 = 180 + cm_angle_sample1

* sample phase, integrator 2
let loop = -(v(xsample.sump2) - v(xsample.sumn2)) / (v(xsample.gatep2) - v(xsample.gaten2))
let loop_db = db(loop)
let loop_angle = cph(loop) * 180 / pi
meas ac unity_sample2 when loop_db=0 cross=1
meas ac angle_sample2 find loop_angle at=unity_sample2
let margin_sample2 = 180 + angle_sample2
let cmloop = -v(xsamplecm.cmcfb2) / v(xsamplecm.cmcota2)
let cm_db = db(cmloop)
let cm_angle = cph(cmloop) * 180 / pi
meas ac cm_unity_sample2 when cm_db=0 cross=1
meas ac cm_angle_sample2 find cm_angle at=cm_unity_sample2
let cm_margin_sample2 = 180 + cm_angle_sample2

* sample phase, integrator 3
let loop = -(v(xsample.sump3) - v(xsample.sumn3)) / (v(xsample.gatep3) - v(xsample.gaten3))
let loop_db = db(loop)
let loop_angle = cph(loop) * 180 / pi
meas ac unity_sample3 when loop_db=0 cross=1
meas ac angle_sample3 find loop_angle at=unity_sample3
let margin_sample3 = 180 + angle_sample3
let cmloop = -v(xsamplecm.cmcfb3) / v(xsamplecm.cmcota3)
let cm_db = db(cmloop)
let cm_angle = cph(cmloop) * 180 / pi
meas ac cm_unity_sample3 when cm_db=0 cross=1
meas ac cm_angle_sample3 find cm_angle at=cm_unity_sample3
let cm_margin_sample3 = 180 + cm_angle_sample3

* integrate phase, integrator 1
let loop = -(v(xintegrate.sump1) - v(xintegrate.sumn1)) / (v(xintegrate.gatep1) - v(xintegrate.gaten1))
let loop_db = db(loop)
let loop_angle = cph(loop) * 180 / pi
meas ac unity_integrate1 when loop_db=0 cross=1
meas ac angle_integrate1 find loop_angle at=unity_integrate1
let margin_integrate1 = 180 + angle_integrate1
let cmloop = -v(xintegratecm.cmcfb1) / v(xintegratecm.cmcota1)
let cm_db = db(cmloop)
let cm_angle = cph(cmloop) * 180 / pi
meas ac cm_unity_integrate1 when cm_db=0 cross=1
meas ac cm_angle_integrate1 find cm_angle at=cm_unity_integrate1
let cm_margin_integrate1 = 180 + cm_angle_integrate1

* integrate phase, integrator 2
let loop = -(v(xintegrate.sump2) - v(xintegrate.sumn2)) / (v(xintegrate.gatep2) - v(xintegrate.gaten2))
let loop_db = db(loop)
let loop_angle = cph(loop) * 180 / pi
meas ac unity_integrate2 when loop_db=0 cross=1
meas ac angle_integrate2 find loop_angle at=unity_integrate2
let margin_integrate2 = 180 + angle_integrate2
let cmloop = -v(xintegratecm.cmcfb2) / v(xintegratecm.cmcota2)
let cm_db = db(cmloop)
let cm_angle = cph(cmloop) * 180 / pi
meas ac cm_unity_integrate2 when cm_db=0 cross=1
meas ac cm_angle_integrate2 find cm_angle at=cm_unity_integrate2
let cm_margin_integrate2 = 180 + cm_angle_integrate2

* integrate phase, integrator 3
let loop = -(v(xintegrate.sump3) - v(xintegrate.sumn3)) / (v(xintegrate.gatep3) - v(xintegrate.gaten3))
let loop_db = db(loop)
let loop_angle = cph(loop) * 180 / pi
meas ac unity_integrate3 when loop_db=0 cross=1
meas ac angle_integrate3 find loop_angle at=unity_integrate3
let margin_integrate3 = 180 + angle_integrate3
let cmloop = -v(xintegratecm.cmcfb3) / v(xintegratecm.cmcota3)
let cm_db = db(cmloop)
let cm_angle = cph(cmloop) * 180 / pi
meas ac cm_unity_integrate3 when cm_db=0 cross=1
meas ac cm_angle_integrate3 find cm_angle at=cm_unity_integrate3
let cm_margin_integrate3 = 180 + cm_angle_integrate3

* lowest of the six
let phase_margin_deg = margin_sample1
let cm_phase_margin_deg = cm_margin_sample1
let phase_margin_deg = (phase_margin_deg + margin_sample2 - abs(phase_margin_deg - margin_sample2)) / 2
let cm_phase_margin_deg = (cm_phase_margin_deg + cm_margin_sample2 - abs(cm_phase_margin_deg - cm_margin_sample2)) / 2
let phase_margin_deg = (phase_margin_deg + margin_sample3 - abs(phase_margin_deg - margin_sample3)) / 2
let cm_phase_margin_deg = (cm_phase_margin_deg + cm_margin_sample3 - abs(cm_phase_margin_deg - cm_margin_sample3)) / 2
let phase_margin_deg = (phase_margin_deg + margin_integrate1 - abs(phase_margin_deg - margin_integrate1)) / 2
let cm_phase_margin_deg = (cm_phase_margin_deg + cm_margin_integrate1 - abs(cm_phase_margin_deg - cm_margin_integrate1)) / 2
let phase_margin_deg = (phase_margin_deg + margin_integrate2 - abs(phase_margin_deg - margin_integrate2)) / 2
let cm_phase_margin_deg = (cm_phase_margin_deg + cm_margin_integrate2 - abs(cm_phase_margin_deg - cm_margin_integrate2)) / 2
let phase_margin_deg = (phase_margin_deg + margin_integrate3 - abs(phase_margin_deg - margin_integrate3)) / 2
let cm_phase_margin_deg = (cm_phase_margin_deg + cm_margin_integrate3 - abs(cm_phase_margin_deg - cm_margin_integrate3)) / 2
print margin_sample1 margin_sample2 margin_sample3 margin_integrate1 margin_integrate2 margin_integrate3
print cm_margin_sample1 cm_margin_sample2 cm_margin_sample3 cm_margin_integrate1 cm_margin_integrate2 cm_margin_integrate3
print phase_margin_deg
print cm_phase_margin_deg
.endc
