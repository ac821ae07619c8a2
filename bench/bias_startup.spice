* bias start-up from a slow supply ramp
.include $ROOT/build/cells/bias.spice

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vcore vdd vdd_core 0
xbias vdd_core 0 csa shaper lower upper bias
* bias routes, the fixture's estimates
.include $ROOT/bench/bias_routes.spice
xroutes csa shaper lower upper 0 bias_routes

* RECEIVING DIODES
vcsa vdd csa_diode 0
vshaper vdd shaper_diode 0
vlower vdd lower_diode 0
vupper vdd upper_diode 0
xload1 csa csa csa_diode csa_diode sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload2 shaper shaper shaper_diode shaper_diode sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload3 lower lower lower_diode lower_diode sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload4 upper upper upper_diode upper_diode sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.save i(vcore) i(vcsa) i(vshaper) i(vlower) i(vupper) v(vdd) v(csa)
.tran 5n 30u 0 20n

.control
set num_threads=1
run

* FINAL VALUES
meas tran core_end find i(vcore) at=30u
meas tran csa_end find i(vcsa) at=30u
meas tran lower_end find i(vlower) at=30u
let bias_core_ua = core_end*1e6
let reference_ua = csa_end*2e6
let lower_ua = lower_end*1e6
let vcsa_pin = v(csa)[length(v(csa))-1]
print bias_core_ua reference_ua lower_ua vcsa_pin

* SETTLING
* Take the last time any output sits outside 5% of its final value. A bias that never
* starts has a final value near zero, so it is reported as 999 us instead.
let outside = abs(i(vcsa) - csa_end) gt 0.05*abs(csa_end)
let outside = outside + (abs(i(vshaper) - i(vshaper)[length(time)-1]) gt 0.05*abs(csa_end))
let outside = outside + (abs(i(vlower) - lower_end) gt 0.05*abs(csa_end))
let outside = outside + (abs(i(vupper) - i(vupper)[length(time)-1]) gt 0.05*abs(csa_end))
let last_outside = vecmax(time*(outside gt 0))
let settle_us = (last_outside - 10u)*1e6
if csa_end lt 5u
  let settle_us = 999
end
if settle_us lt 0
  let settle_us = 0
end
print settle_us
.endc
.end
