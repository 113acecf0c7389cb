kembias pd_window: start window after power-down is released

.include chain.spice
.include nodesets.spice

vsupply supply 0 {vdd}
vpower pdrive 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)

* gear and trtol as in the pdrelease testbench; the window's close is a fast edge at
* the end of a slow ramp, which the truncation error resolves
.option method=gear trtol=1

.control
save v(pd) v(xdut.xpd.window) v(vddbias)
tran 0.1u 320u 0 1u
let half = v(vddbias)[0] / 2
meas tran released when v(pd)=$&half fall=1
meas tran closed when v(xdut.xpd.window)=$&half fall=1
let window_us = (closed - released) * 1e6
print window_us
.endc
.end
