* LEMCAS output noise of int1 and int2 in their integrating phase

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

* Amplifier in its loop. The switched circuit sets the summing nodes and cmc by charge, so
* bench-only DC servos reach them through 1e12 H chokes to give an operating point. Chokes and
* behavioural sources are noiseless and open at every frequency of the spectrum. The servo takes
* the integrator's replica voltage by its inner name, vbcm.
* The summing nodes are also held to vcmi through 1 Gohm without noise. A floating node turns
* gate leakage into a spectrum that rises as 1/f^2, and 1 Gohm stays far above the node's own
* impedance in band (about 10 Mohm at 1 kHz), so the loop is unchanged there.
.subckt closed vss sum1 sum2 cmc outp outn vbcm vcmi vcm
bservop servop vss v = v(vcmi) - (v(outp) - v(outn)) / 2
bservon servon vss v = v(vcmi) + (v(outp) - v(outn)) / 2
bservoc servoc vss v = v(vbcm) + (v(outp) + v(outn)) / 2 - v(vcm)
lchokep servop sum1 1e12
lchoken servon sum2 1e12
lchokec servoc cmc 1e12
rhold1 sum1 vcmi 1G noisy=0
rhold2 sum2 vcmi 1G noisy=0
.ends closed

* integrating phase
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vy1 y1 0 {vdd}
vy1b y1b 0 0
vthermo3 t3 0 {vdd}
vthermo2 t2 0 {vdd}
vthermo1 t1 0 {vdd}
vthermo0 t0 0 {vdd}
vthermo4 t4 0 0
vthermo5 t5 0 0
vthermo6 t6 0 0
vstrobe strobe 0 0
vcal cal_en 0 0

* supply, references and input through their source resistance
vvdd vsup 0 {vdd}
rsup vsup vdd 0.5
vrefp refps 0 dc {vdd/2+0.2} ac 1
rrefp refps refp 50
vrefn refns 0 {vdd/2-0.2}
rrefn refns refn 50
vinp inps 0 {vdd/2}
rinp inps inp 50
vinn inns 0 {vdd/2}
rinn inns inn 50

xbias vdd 0 ib1 ib2 ib3 vcmi vcm lemcas_bias
xint1 vdd 0 inp inn v1p v1n refp refn vcmi vcm ib1 y1 y1b p1 p1b p1d p1db p2 p2b p2d p2db cal_en
+ sump1 sumn1 sump1 sumn1 cmc1 cmc1 lemcas_int1
xloop1 0 sump1 sumn1 cmc1 v1p v1n xint1.vbcm vcmi vcm closed
xint2 vdd 0 v1p v1n v2p v2n refp refn vcmi vcm ib2 y1 y1b p1 p1b p1d p1db p2 p2b p2d p2db
+ sump2 sumn2 sump2 sumn2 cmc2 cmc2 lemcas_int2
xloop2 0 sump2 sumn2 cmc2 v2p v2n xint2.vbcm vcmi vcm closed
xint3 vdd 0 v2p v2n v3p v3n refp refn vcmi vcm ib3 y1 y1b t6 t5 t4 t3 t2 t1 t0
+ p1 p1b p1d p1db p2 p2b p2d p2db sump3 sumn3 sump3 sumn3 cmc3 cmc3 lemcas_int3
xloop3 0 sump3 sumn3 cmc3 v3p v3n xint3.vbcm vcmi vcm closed
xquant vdd 0 v2p v2n tap7 tap7 strobe q1 q1b lemcas_latch
xflash vdd 0 v3p v3n refp refn strobe f6 f5 f4 f3 f2 f1 f0 tap6 tap7 tap8 lemcas_flash

* guess the held states
.include $ROOT/benches/held_state.inc

.control
set filetype=ascii

* spectra at the differential outputs, with each device's own sources
noise v(v1p,v1n) vrefp dec 10 1 10G 1
setplot noise1
write noise_int1.raw
noise v(v2p,v2n) vrefp dec 10 1 10G 1
setplot noise3
write noise_int2.raw
.endc
