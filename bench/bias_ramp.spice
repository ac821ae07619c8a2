Begrise bias alone, start-up from a 100 ns supply ramp with one channel's loads
.include $ROOT/build/cells/bias.spice

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 100n {vdd})
xbias vdd 0 csa shaper lower upper bias

* BIAS ROUTES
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

.save i(vsupply) i(vcsa) i(vshaper) i(vlower) i(vupper)
.tran 2n 20u 0 10n

.control
set num_threads=1
run

* FINAL CURRENTS
meas tran csa_end find i(vcsa) at=20u
meas tran shaper_end find i(vshaper) at=20u
meas tran lower_end find i(vlower) at=20u
meas tran upper_end find i(vupper) at=20u
meas tran supply_end find i(vsupply) at=20u
let output_ua = csa_end*1e6
let supply_ua = -supply_end*1e6
echo "output_ua = $&output_ua"
echo "supply_ua = $&supply_ua"

* SETTLING
* The last time after the ramp that any output is more than 1% from its
* final value. A bias left in its zero state gives 999 us.
let outside = (abs(i(vcsa) - csa_end) gt 0.01*csa_end) + (abs(i(vshaper) - shaper_end) gt 0.01*shaper_end)
let outside = outside + (abs(i(vlower) - lower_end) gt 0.01*lower_end) + (abs(i(vupper) - upper_end) gt 0.01*upper_end)
let last_outside = vecmax(time*(outside gt 0))
let start_us = (last_outside - 100n)*1e6
if start_us lt 0
  let start_us = 0
end
if csa_end lt 2u
  let start_us = 999
end
echo "start_us = $&start_us"
.endc
.end
