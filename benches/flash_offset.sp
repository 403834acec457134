* flash comparator input offset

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

* differential level held for two strobes, the second is read
esigp sigp_src 0 vol={vcm+level/2}
esign sign_src 0 vol={vcm-level/2}

* third integrator output, 1 kohm and its feedback capacitance
rsigp sigp_src v3p 1k
rsign sign_src v3n 1k
cv3p v3p 0 0.5p
cv3n v3n 0 0.5p

* flash and the first-stage latch on tap 7
xflash vdd 0 v3p v3n refp refn strobe t6 t5 t4 t3 t2 t1 t0 tap6 tap7 tap8 lemcas_flash
vv2p v2p 0 {vcm}
vv2n v2n 0 {vcm}
xquant vdd 0 v2p v2n tap7 tap7 strobe y1 y1b lemcas_latch

* switch logic loads
ct0 t0 0 50f
ct1 t1 0 50f
ct2 t2 0 50f
ct3 t3 0 50f
ct4 t4 0 50f
ct5 t5 0 50f
ct6 t6 0 50f
cy1 y1 0 50f
cy1b y1b 0 50f

.control
save v(vdd) v(t3)
let low = -30m
let high = 30m

* bisect the trip point of t3, the comparator on tap 7 and tap 7
repeat 9
  let middle = (low + high)/2
  alterparam level = $&middle
  reset
  tran 2n 110n
  let half = v(vdd)[0]/2
  let window = (time gt 104n) and (time lt 110n)
  let decision = mean(v(t3)*window)/mean(window)
  if decision gt half
    let high = middle
  else
    let low = middle
  end
end

let offset_mv = 1e3*(low + high)/2
print offset_mv
.endc

.end
