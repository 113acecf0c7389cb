kembias ramp: settling and own current after a 10 us supply ramp

.include chain.spice

vsupply supply 0 pwl(0 0 10u {vdd})
vpower pdrive 0 0

* the step follows the truncation error, which is fine at the turn-on and the window's
* close and coarse in the slow tail. gear keeps the trapezoidal method's point-to-point
* ringing off the switch edges, where it read as overshoot
.option method=gear trtol=1

.control
set filetype=ascii
save v.xlna.vsense#branch vown#branch
tran 0.1u 400u 0 1u uic
let lna_current = i(v.xlna.vsense)
let own_current = i(vown)
let start = 0 * time
write ramp.raw lna_current own_current start
.endc
.end
