* LEMCAS sampling switches, settling at vcm and bootstrapped device voltages

.include $ROOT/circuits/lemcas_tg.spice
.include $ROOT/circuits/lemcas_bootsw.spice
.include $ROOT/circuits/lemcas_ota.spice
.include $ROOT/circuits/lemcas_cmfb.spice
.include $ROOT/circuits/lemcas_bias.spice
.include $ROOT/circuits/lemcas_clockgen.spice
.include $ROOT/circuits/lemcas_int1.spice
.include $ROOT/circuits/lemcas_int2.spice

.param period=62.5n
* The start state leaves vcmi up to 0.2 V above its level for several cycles at ss_cold, -40 C,
* and the top-plate gates pass it slowly while it stands high, so the errors are read from the
* eighth p1 on, after it has come back.
.param cycles=17
.param calstart={11*period-10n}
.param fullstart={14*period-10n}

* supply and references
vvdd vsup 0 {vdd}
rsup vsup vdd 0.5
vrefp vrefps 0 {vdd/2+0.2}
rrefp vrefps refp 50
vrefn vrefns 0 {vdd/2-0.2}
rrefn vrefns refn 50

* input at vdd/2, then at full scale for the last three cycles
vinp inps 0 pwl(0 {vdd/2} {fullstart} {vdd/2} {fullstart+0.3n} {vdd/2+0.2})
rinp inps inp 50
vinn inns 0 pwl(0 {vdd/2} {fullstart} {vdd/2} {fullstart+0.3n} {vdd/2-0.2})
rinn inns inn 50

* clock, high in the second half of each period
vclk clks 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclk clks clk 50

* y1 toggles after each strobe, so every p1 follows a reference phase of the other sign
vy1 y1s 0 pulse(0 {vdd} {period+3n} 0.3n 0.3n {period-0.3n} {2*period})
ry1 y1s y1 200
vy1b y1bs 0 pulse({vdd} 0 {period+3n} 0.3n 0.3n {period-0.3n} {2*period})
ry1b y1bs y1b 200

* calibration for three cycles
vcal cals 0 pwl(0 0 {calstart} 0 {calstart+0.3n} {vdd} {fullstart} {vdd} {fullstart+0.3n} 0)
rcal cals cal_en 200

* both integrators with their bias and clocks, int2 loads int1 as in the modulator
xbias vdd 0 ib1 ib2 ib3 vcmi vcm lemcas_bias
xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db strobe lemcas_clockgen
xint1 vdd 0 inp inn v1p v1n refp refn vcmi vcm ib1 y1 y1b
+ p1 p1b p1d p1db p2 p2b p2d p2db cal_en sum1p sum1n sum1p sum1n cmc1 cmc1 lemcas_int1
xint2 vdd 0 v1p v1n v2p v2n refp refn vcmi vcm ib2 y1 y1b
+ p1 p1b p1d p1db p2 p2b p2d p2db sum2p sum2n sum2p sum2n cmc2 cmc2 lemcas_int2
* strobe load of eight latches
cstrobe strobe 0 40f

.ic v(v1p)={vdd/2} v(v1n)={vdd/2} v(v2p)={vdd/2} v(v2n)={vdd/2}
+ v(sum1p)=0.3 v(sum1n)=0.3 v(sum2p)=0.3 v(sum2n)=0.3

.options num_threads=1
.tran 0.05n {cycles*period}

.control
run
let supply = v(vsup)[0]
let p1end = 0.9 * supply
echo "vdd_v = $&supply"

* sampled differential error at the end of p1
* The top plates open as p1 falls, so the charge on each capacitor is read just before.
let in1 = v(inps) - v(inns)
let err1 = v(xint1.botp) - v(xint1.botn) - v(xint1.topp) + v(xint1.topn) - in1
let err2sig = v(xint2.sigbotp) - v(xint2.sigbotn) - v(xint2.topp) + v(xint2.topn) - v(v1p) + v(v1n)
let err2dac = v(xint2.dacbotp) - v(xint2.dacbotn) - v(xint2.topp) + v(xint2.topn)

* worst of cycles 7 to 10 in operation, 11 to 13 in calibration
let int1_worst = 0
let int2_sig_worst = 0
let int2_dac_worst = 0
let cal_worst = 0
foreach edge 8 9 10 11 12 13 14
  meas tran t_end when v(p1)=$&p1end fall=$edge > /dev/null
  meas tran e1 find err1 at=t_end > /dev/null
  meas tran e2s find err2sig at=t_end > /dev/null
  meas tran e2d find err2dac at=t_end > /dev/null
  let e1 = abs(e1)
  let e2s = abs(e2s)
  let e2d = abs(e2d)
  if $edge lt 12
    let int1_worst = (int1_worst + e1 + abs(int1_worst - e1)) / 2
    let int2_sig_worst = (int2_sig_worst + e2s + abs(int2_sig_worst - e2s)) / 2
    let int2_dac_worst = (int2_dac_worst + e2d + abs(int2_dac_worst - e2d)) / 2
  else
    let cal_worst = (cal_worst + e1 + abs(cal_worst - e1)) / 2
  end
end
let int1_settle_mv = int1_worst * 1000
let int2_sig_settle_mv = int2_sig_worst * 1000
let int2_dac_settle_mv = int2_dac_worst * 1000
let int2_settle_mv = (int2_sig_settle_mv + int2_dac_settle_mv + abs(int2_sig_settle_mv - int2_dac_settle_mv)) / 2
let int1_cal_settle_mv = cal_worst * 1000
print int1_settle_mv int2_settle_mv int2_sig_settle_mv int2_dac_settle_mv int1_cal_settle_mv

* gate rise of the int1 input switch, 10 to 90 % of its swing in cycle 6
meas tran t_open when v(p1)=$&p1end fall=6 > /dev/null
meas tran gate_high find v(xint1.xinputp.gate) at=t_open > /dev/null
let gate_low = 0.1 * gate_high
let gate_near = 0.9 * gate_high
meas tran rise trig v(xint1.xinputp.gate) val=$&gate_low rise=6 targ v(xint1.xinputp.gate) val=$&gate_near rise=6 > /dev/null
let boot_rise_ns = rise * 1e9
print boot_rise_ns

* peak terminal voltages of every device in the bootstrapped switches, after start-up
let late = time gt 125e-9
set inst = ( xint1.xinputp xint1.xinputn xint1.xcalshort xint2.xsigp xint2.xsign )
set side_a = ( inp inn xint1.botp v1p v1n )
set side_b = ( xint1.botp xint1.botn xint1.botn xint2.sigbotp xint2.sigbotn )
set clock = ( xint1.inclk xint1.inclk xint1.calclk p1d p1d )
set clockb = ( xint1.inclkb xint1.inclkb xint1.calclkb p1db p1db )
let gs = vector(50) * 0
let gd = vector(50) * 0
let ds = vector(50) * 0
let switch_gs = 0
let switch_gd = 0
let switch_ds = 0
let base = 0
foreach k 1 2 3 4 5
  set i = $inst[$k]
  set a = $side_a[$k]
  set b = $side_b[$k]
  set c = $clock[$k]
  set cb = $clockb[$k]

  * signal switch
  let gs[base] = vecmax(abs(v({$i}.gate) - v($b)) * late)
  let gd[base] = vecmax(abs(v({$i}.gate) - v($a)) * late)
  let ds[base] = vecmax(abs(v($a) - v($b)) * late)
  * bottom plate reset
  let gs[base+1] = vecmax(abs(v($cb)) * late)
  let gd[base+1] = vecmax(abs(v($cb) - v({$i}.bottom)) * late)
  let ds[base+1] = vecmax(abs(v({$i}.bottom)) * late)
  * top plate charge
  let gs[base+2] = vecmax(abs(v({$i}.gate) - v(vdd)) * late)
  let gd[base+2] = vecmax(abs(v({$i}.gate) - v({$i}.top)) * late)
  let ds[base+2] = vecmax(abs(v({$i}.top) - v(vdd)) * late)
  * bottom plate track
  let gs[base+3] = vecmax(abs(v({$i}.gate) - v({$i}.bottom)) * late)
  let gd[base+3] = vecmax(abs(v({$i}.gate) - v($a)) * late)
  let ds[base+3] = vecmax(abs(v($a) - v({$i}.bottom)) * late)
  * gate pass
  let gs[base+4] = vecmax(abs(v({$i}.control) - v({$i}.top)) * late)
  let gd[base+4] = vecmax(abs(v({$i}.control) - v({$i}.gate)) * late)
  let ds[base+4] = vecmax(abs(v({$i}.gate) - v({$i}.top)) * late)
  * pass control start, hold and release
  let gs[base+5] = vecmax(abs(v($c) - v({$i}.bottom)) * late)
  let gd[base+5] = vecmax(abs(v($c) - v({$i}.control)) * late)
  let ds[base+5] = vecmax(abs(v({$i}.control) - v({$i}.bottom)) * late)
  let gs[base+6] = vecmax(abs(v({$i}.gate) - v({$i}.bottom)) * late)
  let gd[base+6] = vecmax(abs(v({$i}.gate) - v({$i}.control)) * late)
  let ds[base+6] = ds[base+5]
  let gs[base+7] = vecmax(abs(v($c) - v(vdd)) * late)
  let gd[base+7] = vecmax(abs(v($c) - v({$i}.control)) * late)
  let ds[base+7] = vecmax(abs(v({$i}.control) - v(vdd)) * late)
  * gate clamp and reset
  let gs[base+8] = vecmax(abs(v(vdd) - v({$i}.clamp)) * late)
  let gd[base+8] = vecmax(abs(v(vdd) - v({$i}.gate)) * late)
  let ds[base+8] = vecmax(abs(v({$i}.gate) - v({$i}.clamp)) * late)
  let gs[base+9] = vecmax(abs(v($cb)) * late)
  let gd[base+9] = vecmax(abs(v($cb) - v({$i}.clamp)) * late)
  let ds[base+9] = vecmax(abs(v({$i}.clamp)) * late)

  let switch_gs = (switch_gs + gs[base] + abs(switch_gs - gs[base])) / 2
  let switch_gd = (switch_gd + gd[base] + abs(switch_gd - gd[base])) / 2
  let switch_ds = (switch_ds + ds[base] + abs(switch_ds - ds[base])) / 2
  let base = base + 10
end
let boot_vgs_max_v = vecmax(gs)
let boot_vgd_max_v = vecmax(gd)
let boot_vds_max_v = vecmax(ds)
let boot_switch_vgs_max_v = switch_gs
let boot_switch_vgd_max_v = switch_gd
let boot_switch_vds_max_v = switch_ds
print boot_vgs_max_v boot_vgd_max_v boot_vds_max_v
print boot_switch_vgs_max_v boot_switch_vgd_max_v boot_switch_vds_max_v
.endc
