* flash quantizer trip points

.include $ROOT/circuits/lemcas_latch.spice
.include $ROOT/circuits/lemcas_flash.spice

.param vcm={vdd/2} lsb=57.142857m period=62.5n
.param dm3=0 dm2=0 dm1=0 d0=0 dp1=0 dp2=0 dp3=0

* supply and references, 50 ohm a line
vsup vdd 0 {vdd}
vrefp refp_src 0 {vcm+0.2}
vrefn refn_src 0 {vcm-0.2}
rrefp refp_src refp 50
rrefn refn_src refn 50

* one level a cycle, cycle n near the threshold of comparator n-4
* Cycle 0 only starts the circuit up, because the first strobe after the operating point follows no kick.
vsig sig 0 pwl(0 0
+ {1*period+5n} 0 {1*period+6n} {-3*lsb+dm3}
+ {2*period+5n} {-3*lsb+dm3} {2*period+6n} {-2*lsb+dm2}
+ {3*period+5n} {-2*lsb+dm2} {3*period+6n} {-1*lsb+dm1}
+ {4*period+5n} {-1*lsb+dm1} {4*period+6n} {d0}
+ {5*period+5n} {d0} {5*period+6n} {1*lsb+dp1}
+ {6*period+5n} {1*lsb+dp1} {6*period+6n} {2*lsb+dp2}
+ {7*period+5n} {2*lsb+dp2} {7*period+6n} {3*lsb+dp3})
esigp sigp_src 0 vol={vcm+v(sig)/2}
esign sign_src 0 vol={vcm-v(sig)/2}

* third integrator output, 1 kohm and its feedback capacitance
rsigp sigp_src v3p 1k
rsign sign_src v3n 1k
cv3p v3p 0 0.5p
cv3n v3n 0 0.5p

* strobe, 1 ns after the falling clock edge as from the clock generator
vstb strobe_src 0 pulse(0 {vdd} {period/2+1n} 0.2n 0.2n {period/2} {period})
rstb strobe_src strobe 50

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
save v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
let lsb = 57.142857m
let low = vector(7)*0 - 20m
let high = vector(7)*0 + 20m
let decision = vector(7)*0

* bisect all seven thresholds at once, one cycle each a run
repeat 10
  let middle = (low + high)/2
  let value = middle[0]
  alterparam dm3 = $&value
  let value = middle[1]
  alterparam dm2 = $&value
  let value = middle[2]
  alterparam dm1 = $&value
  let value = middle[3]
  alterparam d0 = $&value
  let value = middle[4]
  alterparam dp1 = $&value
  let value = middle[5]
  alterparam dp2 = $&value
  let value = middle[6]
  alterparam dp3 = $&value
  reset
  tran 2n 502.5n
  let half = v(vdd)[0]/2

* average each output over the second half of its cycle
  let window = (time gt 102.5n) and (time lt 123.5n)
  let decision[0] = mean(v(t0)*window)/mean(window)
  let window = (time gt 165n) and (time lt 186n)
  let decision[1] = mean(v(t1)*window)/mean(window)
  let window = (time gt 227.5n) and (time lt 248.5n)
  let decision[2] = mean(v(t2)*window)/mean(window)
  let window = (time gt 290n) and (time lt 311n)
  let decision[3] = mean(v(t3)*window)/mean(window)
  let window = (time gt 352.5n) and (time lt 373.5n)
  let decision[4] = mean(v(t4)*window)/mean(window)
  let window = (time gt 415n) and (time lt 436n)
  let decision[5] = mean(v(t5)*window)/mean(window)
  let window = (time gt 477.5n) and (time lt 498.5n)
  let decision[6] = mean(v(t6)*window)/mean(window)

* a high output puts the trip point below the level tried
  let above = decision gt half
  let high = above*middle + (1 - above)*high
  let low = above*low + (1 - above)*middle
end

let offset = (low + high)/2
let trip = 1e3*((vector(7) - 3)*lsb + offset)
let trip_m3 = trip[0]
let trip_m2 = trip[1]
let trip_m1 = trip[2]
let trip_0 = trip[3]
let trip_p1 = trip[4]
let trip_p2 = trip[5]
let trip_p3 = trip[6]
let trip_error_mv = vecmax(abs(1e3*offset))
let trip_bracket_mv = 1e3*vecmax(high - low)
print trip_m3 trip_m2 trip_m1 trip_0 trip_p1 trip_p2 trip_p3 trip_error_mv trip_bracket_mv
.endc

.end
