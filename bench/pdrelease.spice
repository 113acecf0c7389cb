kembias pdrelease: settling after power-down is released

.include chain.spice

vsupply supply 0 {vdd}
vpower pdrive 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)

.control
set filetype=ascii
save v.xlna.vsense#branch
* 50 ns steps resolve the lna current's turn-on, which lasts under a microsecond
tran 0.1u 420u 0 50n
let lna_current = i(v.xlna.vsense)
let start = 0 * time + 20e-6
write pdrelease.raw lna_current start
.endc
.end
