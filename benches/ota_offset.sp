* OTA input offset at int1's bias

.include $ROOT/circuits/lemcas_bias.spice
.include $ROOT/circuits/lemcas_ota.spice

* supply and bias
vsup vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 vcmi vcm lemcas_bias
xload2 ib2 ib2 0 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* amplifier with the int1 load
xota vdd 0 inp inn outp outn ib1 cmc vbcm lemcas_ota
cloadp outp 0 2p
cloadn outn 0 2p

* DC equivalent of the switched-capacitor CMFB
bcmfb cmc 0 v = v(vbcm) + (v(outp)+v(outn))/2 - v(vcm)

* Unity DC feedback from the outputs to the inputs around vcmi. At the operating point the
* differential input is minus the offset, within one part in the open-loop gain.
bfbp inp 0 v = v(vcmi) - (v(outp)-v(outn))/2
bfbn inn 0 v = v(vcmi) + (v(outp)-v(outn))/2

.control
op
let ota_offset_mv = -1e3*(v(inp)-v(inn))
print ota_offset_mv
.endc

.end
