kembias pdpulse: settling after a short power-down pulse in normal operation

.include chain.spice
.include nodesets.spice

.param width=0.2u

* the chain starts from its operating point, where the start window's delay node is
* fully charged, as it is long after turn-on. the pulse's half-supply crossings are
* width apart
vsupply supply 0 {vdd}
vpower pdrive 0 pwl(0 0 10u 0 10.0005u {vdd} {10u + width} {vdd} {10.0005u + width} 0)

* gear and trtol as in the pdrelease testbench
.option method=gear trtol=1

.control
set filetype=ascii
save v.xlna.vsense#branch v(pd) v(vddbias) v(xdut.xpd.delay)
tran 0.1u 330u 0 1u
let half = v(vddbias)[0] / 2
meas tran released when v(pd)=$&half fall=1
meas tran delay_least min v(xdut.xpd.delay) from=10u to=12u
let lna_current = i(v.xlna.vsense)
let start = 0 * time + released
write pdpulse.raw lna_current start
.endc
.end
