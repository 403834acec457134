* stage-1 latch input offset

.include $ROOT/circuits/lemcas_latch.spice
.include $ROOT/circuits/lemcas_flash.spice

.param vcm={vdd/2} period=62.5n level=0

* supply and references, 50 ohm a line
vsup vdd 0 {vdd}
vrefp refp_src 0 {vcm+0.2}
vrefn refn_src 0 {vcm-0.2}
rrefp refp_src refp 50
rrefn refn_src refn 50

* strobe, 1 ns after the falling clock edge as from the clock generator
vstb strobe_src 0 pulse(0 {vdd} {period/2+1n} 0.2n 0.2n {period/2} {period})
rstb strobe_src strobe 50

* second integrator output through 1 kohm and its feedback capacitance
esigp sigp_src 0 vol={vcm+level/2}
esign sign_src 0 vol={vcm-level/2}
rsigp sigp_src v2p 1k
rsign sign_src v2n 1k
cv2p v2p 0 1.2p
cv2n v2n 0 1.2p

* the latch on tap 7 of the flash ladder, as in the modulator with cal_en low
xquant vdd 0 v2p v2n tap7 tap7 strobe y1 y1b lemcas_latch
xflash vdd 0 v3p v3n refp refn strobe t6 t5 t4 t3 t2 t1 t0 tap6 tap7 tap8 lemcas_flash
vv3p v3p 0 {vcm}
vv3n v3n 0 {vcm}

* switch logic loads
cy1 y1 0 50f
cy1b y1b 0 50f
ct0 t0 0 50f
ct1 t1 0 50f
ct2 t2 0 50f
ct3 t3 0 50f
ct4 t4 0 50f
ct5 t5 0 50f
ct6 t6 0 50f

.control
save v(vdd) v(y1)
let low = -30m
let high = 30m

* bisect the level at which y1 turns high, read at the second strobe
repeat 9
  let middle = (low + high)/2
  alterparam level = $&middle
  reset
  tran 2n 110n
  let half = v(vdd)[0]/2
  let window = (time gt 104n) and (time lt 110n)
  let decision = mean(v(y1)*window)/mean(window)
  if decision gt half
    let high = middle
  else
    let low = middle
  end
end

let latch_offset_mv = 1e3*(low + high)/2
print latch_offset_mv
.endc

.end
