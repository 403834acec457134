* ota_bias OTA gain and stack headroom at the int2 and int3 bias

.include circuits/lemcas_bias.spice
.include circuits/lemcas_ota.spice

* supply and bias, each block on its own current probe
vsup vdd 0 {vdd}
vprobeb vdd vddb 0
vprobe1 vdd vdd1 0
vprobe2 vdd vdd2 0
vprobe3 vdd vdd3 0
xbias vddb 0 ib1 ib2 ib3 vcmi vcm lemcas_bias

* int1 amplifier at balance, for its supply current and input pair gm
xota1 vdd1 0 inp1 inn1 outp1 outn1 ib1 cmc1 vbcm1 lemcas_ota
bcmfb1 cmc1 0 v = v(vbcm1) + (v(outp1) + v(outn1)) / 2 - v(vcm)
bservop1 servop1 0 v = v(vcmi) - (v(outp1) - v(outn1)) / 2
bservon1 servon1 0 v = v(vcmi) + (v(outp1) - v(outn1)) / 2
lchokep1 servop1 inp1 1e9
lchoken1 servon1 inn1 1e9

* One amplifier on each bias, each held at its own target vod by a DC servo through 1 GH
* chokes, with a 10 Hz test signal through 1 F as in ota_dc. The switched-capacitor CMFB is
* replaced by its DC equivalent, cmc at vbcm plus the output common-mode error.
.param vod2=0 vod3=0
xota2 vdd2 0 inp2 inn2 outp2 outn2 ib2 cmc2 vbcm2 lemcas_ota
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

xota3 vdd3 0 inp3 inn3 outp3 outn3 ib3 cmc3 vbcm3 lemcas_ota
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

* int2 spans +-0.5 V differential (the full reference plus 0.1 V), int3 +-0.35 V (0.6 of the
* reference plus 0.1 V). Nine points each, stepped together.
.control
set wr_vecnames
let int2_gain_min_db = 1e9
let int3_gain_min_db = 1e9
let points = 0
let index = 0
foreach step -4 -3 -2 -1 0 1 2 3 4
  let target2 = $step * 0.125
  let target3 = $step * 0.0875
  alterparam vod2 = $&target2
  alterparam vod3 = $&target3
  reset
  op
  let miss2 = abs(v(outp2) - v(outn2) - target2)
  let miss3 = abs(v(outp3) - v(outn3) - target3)
  if miss2 lt 0.01
    if miss3 lt 0.01
      let points = points + 1
    end
  end

  * headroom of the output stacks at both ends of each swing
  if abs($step) = 4
    if $step lt 0
      set end = minus
    else
      set end = plus
    end
    foreach amplifier 2 3
      foreach device mn1 mn2 mnc1 mnc2
        let margin = @n.xota{$amplifier}.x{$device}.nsg13_lv_nmos[vds] - @n.xota{$amplifier}.x{$device}.nsg13_lv_nmos[vdss]
        echo "int{$amplifier}_{$end}_{$device}_margin_v = $&margin"
      end
      foreach device mpc1 mpc2 mpl1 mpl2
        let margin = @n.xota{$amplifier}.x{$device}.nsg13_lv_pmos[vds] - @n.xota{$amplifier}.x{$device}.nsg13_lv_pmos[vdss]
        echo "int{$amplifier}_{$end}_{$device}_margin_v = $&margin"
      end
    end
  end

  * saturation voltage and effective overdrive at balance, and the supply currents
  if $step = 0
    let bias_ma = vprobeb#branch * 1e3
    let int1_ota_ma = vprobe1#branch * 1e3
    let int2_ota_ma = vprobe2#branch * 1e3
    let int3_ota_ma = vprobe3#branch * 1e3
    echo "bias_ma = $&bias_ma"
    echo "int1_ota_ma = $&int1_ota_ma"
    echo "int2_ota_ma = $&int2_ota_ma"
    echo "int3_ota_ma = $&int3_ota_ma"
    let int1_gm_ms = @n.xota1.xmp1.nsg13_lv_pmos[gm] * 1e3
    echo "int1_gm_ms = $&int1_gm_ms"
    foreach amplifier 2 3
      foreach device mn1 mnc1
        let vdsat = @n.xota{$amplifier}.x{$device}.nsg13_lv_nmos[vdss]
        let veff = 2 * @n.xota{$amplifier}.x{$device}.nsg13_lv_nmos[ids] / @n.xota{$amplifier}.x{$device}.nsg13_lv_nmos[gm]
        echo "int{$amplifier}_{$device}_vdsat_v = $&vdsat"
        echo "int{$amplifier}_{$device}_veff_v = $&veff"
      end
      foreach device mpc1 mpl1
        let vdsat = @n.xota{$amplifier}.x{$device}.nsg13_lv_pmos[vdss]
        let veff = 2 * abs(@n.xota{$amplifier}.x{$device}.nsg13_lv_pmos[ids]) / @n.xota{$amplifier}.x{$device}.nsg13_lv_pmos[gm]
        echo "int{$amplifier}_{$device}_vdsat_v = $&vdsat"
        echo "int{$amplifier}_{$device}_veff_v = $&veff"
      end
    end
  end

  ac lin 1 10 10
  let gain2 = real(db(abs((v(outp2) - v(outn2)) / v(test2))))
  let gain3 = real(db(abs((v(outp3) - v(outn3)) / v(test3))))
  echo "at step $step int2 gain $&gain2 dB, int3 gain $&gain3 dB"
  if gain2 lt int2_gain_min_db
    let int2_gain_min_db = gain2
  end
  if gain3 lt int3_gain_min_db
    let int3_gain_min_db = gain3
  end
end

* report the gains only when every point reached its target
if points = 9
  echo "int2_gain_min_db = $&int2_gain_min_db"
  echo "int3_gain_min_db = $&int3_gain_min_db"
else
  echo "operating points missed their targets"
end
.endc

.end
