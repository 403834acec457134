* ota_dc OTA DC gain over the output swing

.include circuits/lemcas_bias.spice
.include circuits/lemcas_ota.spice

* supply and bias
vsup vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 vcmi vcm lemcas_bias
xload2 ib2 ib2 0 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* device under test with the int1 load
xota vdd 0 inp inn outp outn ib1 cmc vbcm lemcas_ota
cloadp outp 0 2p
cloadn outn 0 2p

* The switched-capacitor CMFB settles where the sense capacitors hold vcm - vbcm,
* so its DC equivalent puts cmc at vbcm plus the output common-mode error.
bcmfb cmc 0 v = v(vbcm) + (v(outp)+v(outn))/2 - v(vcm)

* DC servo through 1 GH chokes holds the output at the target vod,
* while the 1 F capacitors let the 10 Hz test signal reach the inputs open loop.
.param vod_target=0
bservop servop 0 v = v(vcmi) - (v(outp)-v(outn)-vod_target)/2
bservon servon 0 v = v(vcmi) + (v(outp)-v(outn)-vod_target)/2
lchokep servop inp 1e9
lchoken servon inn 1e9
vtest test 0 dc 0 ac 1
btestp testp 0 v = v(test)/2
btestn testn 0 v = -v(test)/2
ccouplep testp inp 1
ccouplen testn inn 1

* Gain is |vod/vid| at 10 Hz from .ac at nine operating points across -0.4 V to +0.4 V.
.control
let gain_min = 1e9
let points = 0
foreach target -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
  alterparam vod_target = $target
  reset
  op
  let vod = v(outp) - v(outn)
  if abs(vod - $target) lt 0.01
    let points = points + 1
  end
  ac lin 1 10 10
  let gain_db = real(db(abs((v(outp) - v(outn))/v(test))))
  echo "at vod $target V the gain is $&gain_db dB"
  if gain_db lt gain_min
    let gain_min = gain_db
  end
end

* report only when every point reached its target
if points = 9
  echo "gain_min_db = $&gain_min"
else
  echo "operating points missed their targets"
end
.endc

.end
