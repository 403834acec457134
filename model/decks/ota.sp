* model_ota amplifier gain, gm and slew current at the bias of each integrator

.include @HEADER@
.include @NETLIST@

* supply and two bias blocks, one for the gain amplifiers and one for the held ones
vsup vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 vcmi vcm lemcas_bias
xbiash vdd 0 ibh1 ibh2 ibh3 vcmih vcmh lemcas_bias

* Gain amplifiers, each held at its own target vod by a DC servo through 1 GH chokes, with a
* 10 Hz test signal through 1 F, as in the ota_dc and ota_bias benches. The switched-capacitor
* CMFB is replaced by its DC equivalent, cmc at vbcm plus the output common-mode error.
.param vod1=0 vod2=0 vod3=0
xota1 vdd 0 inp1 inn1 outp1 outn1 ib1 cmc1 vbcm1 lemcas_ota
cloadp1 outp1 0 2p
cloadn1 outn1 0 2p
bcmfb1 cmc1 0 v = v(vbcm1) + (v(outp1) + v(outn1)) / 2 - v(vcm)
bservop1 servop1 0 v = v(vcmi) - (v(outp1) - v(outn1) - vod1) / 2
bservon1 servon1 0 v = v(vcmi) + (v(outp1) - v(outn1) - vod1) / 2
lchokep1 servop1 inp1 1e9
lchoken1 servon1 inn1 1e9
vtest1 test1 0 dc 0 ac 1
btestp1 testp1 0 v = v(test1) / 2
btestn1 testn1 0 v = -v(test1) / 2
ccouplep1 testp1 inp1 1
ccouplen1 testn1 inn1 1

xota2 vdd 0 inp2 inn2 outp2 outn2 ib2 cmc2 vbcm2 lemcas_ota
cloadp2 outp2 0 1.5p
cloadn2 outn2 0 1.5p
bcmfb2 cmc2 0 v = v(vbcm2) + (v(outp2) + v(outn2)) / 2 - v(vcm)
bservop2 servop2 0 v = v(vcmi) - (v(outp2) - v(outn2) - vod2) / 2
bservon2 servon2 0 v = v(vcmi) + (v(outp2) - v(outn2) - vod2) / 2
lchokep2 servop2 inp2 1e9
lchoken2 servon2 inn2 1e9
vtest2 test2 0 dc 0 ac 1
btestp2 testp2 0 v = v(test2) / 2
btestn2 testn2 0 v = -v(test2) / 2
ccouplep2 testp2 inp2 1
ccouplen2 testn2 inn2 1

xota3 vdd 0 inp3 inn3 outp3 outn3 ib3 cmc3 vbcm3 lemcas_ota
cloadp3 outp3 0 1p
cloadn3 outn3 0 1p
bcmfb3 cmc3 0 v = v(vbcm3) + (v(outp3) + v(outn3)) / 2 - v(vcm)
bservop3 servop3 0 v = v(vcmi) - (v(outp3) - v(outn3) - vod3) / 2
bservon3 servon3 0 v = v(vcmi) + (v(outp3) - v(outn3) - vod3) / 2
lchokep3 servop3 inp3 1e9
lchoken3 servon3 inn3 1e9
vtest3 test3 0 dc 0 ac 1
btestp3 testp3 0 v = v(test3) / 2
btestn3 testn3 0 v = -v(test3) / 2
ccouplep3 testp3 inp3 1
ccouplen3 testn3 inn3 1

* Held amplifiers: both outputs held at vcm through probes, so the output current is the
* short-circuit current. The input is vcmi plus half the drive on each side.
.param drive=0
vdrive drivein 0 dc {drive} ac 1
xotah1 vdd 0 inph1 innh1 outph1 outnh1 ibh1 cmch1 vbcmh1 lemcas_ota
bcmch1 cmch1 0 v = v(vbcmh1)
binph1 inph1 0 v = v(vcmih) + v(drivein) / 2
binnh1 innh1 0 v = v(vcmih) - v(drivein) / 2
vprobep1 outph1 heldp1 0
vproben1 outnh1 heldn1 0
eheldp1 heldp1 0 vcmh 0 1
eheldn1 heldn1 0 vcmh 0 1
xotah2 vdd 0 inph2 innh2 outph2 outnh2 ibh2 cmch2 vbcmh2 lemcas_ota
bcmch2 cmch2 0 v = v(vbcmh2)
binph2 inph2 0 v = v(vcmih) + v(drivein) / 2
binnh2 innh2 0 v = v(vcmih) - v(drivein) / 2
vprobep2 outph2 heldp2 0
vproben2 outnh2 heldn2 0
eheldp2 heldp2 0 vcmh 0 1
eheldn2 heldn2 0 vcmh 0 1
xotah3 vdd 0 inph3 innh3 outph3 outnh3 ibh3 cmch3 vbcmh3 lemcas_ota
bcmch3 cmch3 0 v = v(vbcmh3)
binph3 inph3 0 v = v(vcmih) + v(drivein) / 2
binnh3 innh3 0 v = v(vcmih) - v(drivein) / 2
vprobep3 outph3 heldp3 0
vproben3 outnh3 heldn3 0
eheldp3 heldp3 0 vcmh 0 1
eheldn3 heldn3 0 vcmh 0 1

* int1 spans +-0.4 V differential, int2 +-0.5 V and int3 +-0.35 V, nine points each
.control
let points = 0
foreach step -4 -3 -2 -1 0 1 2 3 4
  let target1 = $step * 0.1
  let target2 = $step * 0.125
  let target3 = $step * 0.0875
  alterparam vod1 = $&target1
  alterparam vod2 = $&target2
  alterparam vod3 = $&target3
  reset
  op
  let miss1 = abs(v(outp1) - v(outn1) - target1)
  let miss2 = abs(v(outp2) - v(outn2) - target2)
  let miss3 = abs(v(outp3) - v(outn3) - target3)
  if miss1 lt 0.01
    if miss2 lt 0.01
      if miss3 lt 0.01
        let points = points + 1
      end
    end
  end
  ac lin 1 10 10
  let gain1 = real(db(abs((v(outp1) - v(outn1)) / v(test1))))
  let gain2 = real(db(abs((v(outp2) - v(outn2)) / v(test2))))
  let gain3 = real(db(abs((v(outp3) - v(outn3)) / v(test3))))
  echo "gain int1 $&target1 $&gain1"
  echo "gain int2 $&target2 $&gain2"
  echo "gain int3 $&target3 $&gain3"
end
echo "gain points $&points"

* short-circuit transconductance at balance, at 100 kHz
alterparam drive = 0
reset
op
ac lin 1 100k 100k
let gm1 = abs(i(vprobep1) - i(vproben1))
let gm2 = abs(i(vprobep2) - i(vproben2))
let gm3 = abs(i(vprobep3) - i(vproben3))
echo "gm int1 $&gm1"
echo "gm int2 $&gm2"
echo "gm int3 $&gm3"

* output current with the input overdriven either way
foreach level -0.4 0.4
  alterparam drive = $level
  reset
  op
  let current1 = (i(vprobep1) - i(vproben1)) / 2
  let current2 = (i(vprobep2) - i(vproben2)) / 2
  let current3 = (i(vprobep3) - i(vproben3)) / 2
  echo "drive int1 $level $&current1"
  echo "drive int2 $level $&current2"
  echo "drive int3 $level $&current3"
end
.endc

.end
