Cancellation logic in ngspice through d_cosim

.param period=62.5n edge=0.2n

* Bench clock, high in the second half of each period
vclk clk_source 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 100

* Release reset after the first cycle
vreset rst_n_source 0 PWL(0 0 62.5n 0 62.7n {vdd})
rreset rst_n_source rst_n 100

* Ten strobed samples from the ideal loop at -6 dBFS, each changing 3 ns after a falling edge
vy1 y1_source 0 PWL(0 0 65.5n 0 65.7n 0 128n 0 128.2n 0 190.5n 0 190.7n {vdd} 253n {vdd} 253.2n 0
+ 315.5n 0 315.7n {vdd} 378n {vdd} 378.2n 0 440.5n 0 440.7n 0 503n 0 503.2n {vdd} 565.5n {vdd} 565.7n {vdd}
+ 628n {vdd} 628.2n 0)
vt0 t0_source 0 PWL(0 0 65.5n 0 65.7n {vdd} 628n {vdd} 628.2n 0)
vt1 t1_source 0 PWL(0 0 128n 0 128.2n {vdd} 628n {vdd} 628.2n 0)
vt2 t2_source 0 PWL(0 0 128n 0 128.2n {vdd} 253n {vdd} 253.2n 0 315.5n 0 315.7n {vdd} 378n {vdd} 378.2n 0
+ 440.5n 0 440.7n {vdd} 565.5n {vdd} 565.7n 0)
vt3 t3_source 0 PWL(0 0 128n 0 128.2n {vdd} 253n {vdd} 253.2n 0 315.5n 0 315.7n {vdd} 378n {vdd} 378.2n 0
+ 440.5n 0 440.7n {vdd} 565.5n {vdd} 565.7n 0)
vt4 t4_source 0 PWL(0 0 128n 0 128.2n {vdd} 253n {vdd} 253.2n 0 315.5n 0 315.7n {vdd} 378n {vdd} 378.2n 0
+ 440.5n 0 440.7n {vdd} 565.5n {vdd} 565.7n 0)
vt5 t5_source 0 PWL(0 0 190.5n 0 190.7n {vdd} 253n {vdd} 253.2n 0 315.5n 0 315.7n {vdd} 378n {vdd} 378.2n 0
+ 503n 0 503.2n {vdd} 565.5n {vdd} 565.7n 0)
vt6 t6_source 0 PWL(0 0 190.5n 0 190.7n {vdd} 253n {vdd} 253.2n 0 315.5n 0 315.7n {vdd} 378n {vdd} 378.2n 0
+ 503n 0 503.2n {vdd} 565.5n {vdd} 565.7n 0)
ry1 y1_source y1 100
rt0 t0_source t0 100
rt1 t1_source t1 100
rt2 t2_source t2 100
rt3 t3_source t3 100
rt4 t4_source t4 100
rt5 t5_source t5 100
rt6 t6_source t6 100

* Cancellation logic, code 0
.model cancel_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cancel_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model cancel_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lemcas_cancel.vvp"] delay=10p
acancel_in [clk rst_n y1 t0 t1 t2 t3 t4 t5 t6 0] [clk_d rst_n_d y1_d t0_d t1_d t2_d t3_d t4_d t5_d t6_d zero_d] cancel_in
acancel [clk_d rst_n_d y1_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d zero_d zero_d zero_d zero_d zero_d zero_d]
+ [count2 count1 count0 ybit17 ybit16 ybit15 ybit14 ybit13 ybit12 ybit11 ybit10 ybit9 ybit8 ybit7 ybit6 ybit5 ybit4 ybit3 ybit2 ybit1 ybit0] cancel_logic
acancel_out [ybit0 ybit1 ybit2 ybit3 ybit4 ybit5 ybit6 ybit7 ybit8 ybit9 ybit10 ybit11 ybit12 ybit13 ybit14 ybit15 ybit16 ybit17]
+ [yd0 yd1 yd2 yd3 yd4 yd5 yd6 yd7 yd8 yd9 yd10 yd11 yd12 yd13 yd14 yd15 yd16 yd17] cancel_out

* Read y back as a signed integer
byvalue yvalue 0 V = (v(yd0) + 2*v(yd1) + 4*v(yd2) + 8*v(yd3) + 16*v(yd4) + 32*v(yd5) + 64*v(yd6) + 128*v(yd7)
+ + 256*v(yd8) + 512*v(yd9) + 1024*v(yd10) + 2048*v(yd11) + 4096*v(yd12) + 8192*v(yd13) + 16384*v(yd14)
+ + 32768*v(yd15) + 65536*v(yd16) - 131072*v(yd17)) / {vdd}

.control
tran 0.1n 790n

* Compare y in each clock cycle after the output register with the reference
compose expected values (-28672) (18432) (5120) (-15360) (-7168) (5120) (-5120) (-3072) (3072) (-7168) (5120)
let worst = 0
let cycle = 0
repeat 11
  let first = (cycle + 1.5) * 62.5e-9 + 10e-9
  let last = (cycle + 2.5) * 62.5e-9 - 2e-9
  let inside = (time gt first) and (time lt last)
  let miss = vecmax(inside * abs(v(yvalue) - expected[cycle]))
  if miss gt worst
    let worst = miss
  end
  let cycle = cycle + 1
end
let cosim_ok = worst lt 0.5
print cosim_ok
.endc

.end
