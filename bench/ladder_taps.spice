Begrise ladder alone, tap distances from vbl at a 0.80 V reference
vreference vref 0 0.8
xdut vref 0 vbl vtl vth ladder

.control
set num_threads=1
op
let lower_tap_mv = (v(vbl) - v(vtl))*1000
let upper_tap_mv = (v(vbl) - v(vth))*1000
let tap_ratio = upper_tap_mv/lower_tap_mv
let ladder_ua = -i(vreference)*1e6
print lower_tap_mv upper_tap_mv tap_ratio ladder_ua
.endc
.end
