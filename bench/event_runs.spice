* Runs of the event decks: the 100 fC peak with the reset disabled, then the deck's event with the reset at each arrival phase
.param qa=100f ta=20n qb=0 tb=1u width=0
.csparam first_arrival={ta}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(step) v(xdut.shaper) v(vdd) v(xdut.cmp_lower) v(cmp_upper) v(hit_lower) v(hit_upper) v(mask) i(vinject)

tran 50p 150n 0 100p
wrdata peak.dat v(step) v(xdut.shaper)

* ARRIVAL PHASES
* Recovery moves in whole clock periods with the edge that first sees
* cmp_upper, so each phase shifts the charge against the 200 MHz clock. The
* vectors are kept in the const plot because every tran opens a new plot, and
* the first arrival is copied because reset evaluates .csparam again.
alterparam qa=$&event_charge
alterparam width=$&reset_cycles
setplot const
let start = first_arrival
let phase = 1
while phase <= phases
  let arrival = start + (phase - 1)*phase_step
  alterparam ta=$&arrival
  reset
  tran 50p 400n 0 100p
  wrdata event_{$&phase}.dat v(step) v(xdut.shaper) v(vdd) v(xdut.cmp_lower) v(cmp_upper) v(hit_lower) v(hit_upper) v(mask)
  meas tran charge integ i(vinject) from=19n to=45n
  let charge_fc = charge*1e15
  print charge_fc
  setplot const
  let phase = phase + 1
end
.endc
