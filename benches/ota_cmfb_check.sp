* ota_cmfb_check output common mode under the switched-capacitor CMFB

* Not a sign-off bench. Put a header with the corner models, .temp and the vdd
* parameter ahead of this deck and run it with plain ngspice.
.include circuits/lemcas_tg.spice
.include circuits/lemcas_bias.spice
.include circuits/lemcas_ota.spice
.include circuits/lemcas_cmfb.spice

* supply and bias
vsup vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 vcmi vcm lemcas_bias
xload2 ib2 ib2 0 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* 16 MHz phases with 1 ns gaps and 0.2 ns edges through 1 kohm
.param period=62.5n width=29.05n
vclk2 c2 0 pulse(0 {vdd} 1n 0.2n 0.2n {width} {period})
vclk2b c2b 0 pulse({vdd} 0 1n 0.2n 0.2n {width} {period})
vclk1 c1 0 pulse(0 {vdd} 32.25n 0.2n 0.2n {width} {period})
vclk1b c1b 0 pulse({vdd} 0 32.25n 0.2n 0.2n {width} {period})
rclk2 c2 p2 1k
rclk2b c2b p2b 1k
rclk1 c1 p1 1k
rclk1b c1b p1b 1k

* OTA with int1 feedback capacitors and a 2 pF load, held at vod = 0.3 V
xota vdd 0 inp inn outp outn ib1 cmc vbcm lemcas_ota
xcmfb vdd 0 outp outn vcm vbcm cmc p1 p1b p2 p2b lemcas_cmfb
cfbp outp inn 6.4p
cfbn outn inp 6.4p
cinp inp 0 1.6p
cinn inn 0 1.6p
cloadp outp 0 2p
cloadn outn 0 2p
bservop servop 0 v = v(vcmi) - (v(outp)-v(outn)-0.3)/2
bservon servon 0 v = v(vcmi) + (v(outp)-v(outn)-0.3)/2
rservop servop inp 10k
rservon servon inn 10k

* The CMFB capacitors start discharged, so the first microseconds show its recovery.
.control
save v(outp) v(outn) v(vcm) v(cmc) v(vbcm) vsup#branch
tran 0.1n 6u
let cm_error = ((v(outp) + v(outn))/2 - v(vcm))*1000
meas tran cm_error_mv avg cm_error from=5.5u to=6u
meas tran cm_ripple_mv pp cm_error from=5.5u to=6u
let control_offset = (v(cmc) - v(vbcm))*1000
meas tran cmc_minus_vbcm_mv avg control_offset from=5.5u to=6u
let supply = -vsup#branch*1000
meas tran supply_ma avg supply from=5.5u to=6u
.endc

.end
