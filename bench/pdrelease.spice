kembias pdrelease: settling after power-down is released

.include chain.spice

vsupply supply 0 {vdd}
vpower pdrive 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)

* the step follows the truncation error, which is fine at the turn-on and the window's
* close and coarse in the slow tail. gear keeps the trapezoidal method's point-to-point
* ringing off the switch edges, where it read as overshoot
.option method=gear trtol=1

.control
set filetype=ascii
save v.xlna.vsense#branch
tran 0.1u 420u 0 1u
let lna_current = i(v.xlna.vsense)
let start = 0 * time + 20e-6
write pdrelease.raw lna_current start
.endc
.end
