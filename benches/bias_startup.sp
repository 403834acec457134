* bias_startup bias start-up after a supply ramp

.include circuits/lemcas_bias.spice

* 10 us supply ramp through 10 ohm
vramp ramp 0 pwl(0 0 10u {vdd})
rsource ramp vdd 10

* bias with OTA-like diode loads
xbias vdd 0 out1 ib2 ib3 vcmi vcm lemcas_bias
vsense1 out1 ib1 0
xload1 ib1 ib1 0 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* The design current is ib1 at 30 us. The start time counts from the end of the
* ramp and is zero when ib1 is already within 5 % as the ramp ends.
.control
save vsense1#branch
tran 20n 30u
let current = vsense1#branch
let settled = current[length(current)-1]
let below = current lt 0.95*settled
let reached = vecmax(time*below)
if settled lt 1u
  echo "ib1 never started"
else
  let start = (reached - 10u)*1e6
  if start lt 0
    let start = 0
  end
  echo "start_us = $&start"
end
.endc

.end
