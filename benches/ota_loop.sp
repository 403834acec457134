* LEMCAS loop stability of the three integrators in both phases

.include $ROOT/circuits/lemcas_tg.spice
.include $ROOT/circuits/lemcas_ota.spice
.include $ROOT/circuits/lemcas_cmfb.spice
.include $ROOT/circuits/lemcas_bias.spice
.include $ROOT/circuits/lemcas_latch.spice
.include $ROOT/circuits/lemcas_flash.spice
.include $ROOT/circuits/lemcas_int1.spice
.include $ROOT/circuits/lemcas_int2.spice
.include $ROOT/circuits/lemcas_int3.spice

* One amplifier loop opened at its inputs and at cmc. Both sides of each opening get their
* DC level through 1 Tohm, and the amplifier side takes the test signal through 1 F. The
* network side misses the amplifier's gate capacitance, which reads a slightly higher loop
* gain and so a slightly lower margin.
.subckt opened vdd vss sump sumn outp outn ib vcmi vcm p1 p1b p2 p2b
xota vdd vss gatep gaten outp outn ib cmcota vbcm lemcas_ota
xcmfb vdd vss outp outn vcm vbcm cmcnet p1 p1b p2 p2b lemcas_cmfb
rsump sump vcmi 1T noisy=0
rsumn sumn vcmi 1T noisy=0
rgatep gatep vcmi 1T noisy=0
rgaten gaten vcmi 1T noisy=0
rcmcnet cmcnet vbcm 1T noisy=0
rcmcota cmcota vbcm 1T noisy=0
cinjp gatep injp 1
cinjn gaten injn 1
cinjc cmcota injc 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac 0.5 180
vinjc injc 0 dc 0 ac 1
.ends opened

* The three integrators with their loads, phases held at one setting
.subckt chain vdd vss refp refn phase=1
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
xnet1 vdd vss inp inn v1p v1n refp refn vcmi vcm y1 y1b p1 p1b p1d p1db p2 p2b p2d p2db cal_en
+ sump1 sumn1 lemcas_int1_net
xloop1 vdd vss sump1 sumn1 v1p v1n ib1 vcmi vcm p1 p1b p2 p2b opened
xnet2 vdd vss v1p v1n v2p v2n refp refn vcmi vcm y1 y1b p1 p1b p1d p1db p2 p2b p2d p2db
+ sump2 sumn2 lemcas_int2_net
xloop2 vdd vss sump2 sumn2 v2p v2n ib2 vcmi vcm p1 p1b p2 p2b opened
xnet3 vdd vss v2p v2n v3p v3n refp refn vcmi vcm y1 y1b t6 t5 t4 t3 t2 t1 t0
+ p1 p1b p1d p1db p2 p2b p2d p2db sump3 sumn3 lemcas_int3_net
xloop3 vdd vss sump3 sumn3 v3p v3n ib3 vcmi vcm p1 p1b p2 p2b opened
xquant vdd vss v2p v2n tap7 tap7 strobe q1 q1b lemcas_latch
xflash vdd vss v3p v3n refp refn strobe f6 f5 f4 f3 f2 f1 f0 tap6 tap7 tap8 lemcas_flash
.ends chain

vvdd vdd 0 {vdd}
vrefp refp 0 {vdd/2+0.2}
vrefn refn 0 {vdd/2-0.2}
xsample vdd 0 refp refn chain phase=1
xintegrate vdd 0 refp refn chain phase=0

.ac dec 40 1k 10G

.control
run

* margin of each opened loop
foreach stage 1 2 3
  foreach phase sample integrate
    let loop = -(v(x$phase.sump$stage) - v(x$phase.sumn$stage)) / (v(x$phase.xloop$stage.gatep) - v(x$phase.xloop$stage.gaten))
    let gain_db = db(loop)
    let angle = cph(loop) * 180 / pi
    meas ac unity when gain_db=0 cross=1
    meas ac angle_unity find angle at=$&unity
    let margin_$phase$stage = 180 + angle_unity
    let cmloop = -v(x$phase.xloop$stage.cmcnet) / v(x$phase.xloop$stage.cmcota)
    let cm_db = db(cmloop)
    let cm_angle = cph(cmloop) * 180 / pi
    meas ac cm_unity when cm_db=0 cross=1
    meas ac cm_angle_unity find cm_angle at=$&cm_unity
    let cm_margin_$phase$stage = 180 + cm_angle_unity
    echo stage $stage $phase: unity $&unity Hz margin $&margin_$phase$stage deg, common mode unity $&cm_unity Hz margin $&cm_margin_$phase$stage deg
  end
end

* lowest of the six
let phase_margin_deg = margin_sample1
let cm_phase_margin_deg = cm_margin_sample1
foreach name sample2 sample3 integrate1 integrate2 integrate3
  let phase_margin_deg = (phase_margin_deg + margin_$name - abs(phase_margin_deg - margin_$name)) / 2
  let cm_phase_margin_deg = (cm_phase_margin_deg + cm_margin_$name - abs(cm_phase_margin_deg - cm_margin_$name)) / 2
end
print phase_margin_deg
print cm_phase_margin_deg
.endc
