kembias pdrelease: settling after power-down is released

.include chain.spice

vsupply supply 0 {vdd}
vpower pdrive 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)

.control
set filetype=ascii
save v.xlna.vsense#branch
tran 0.1u 420u 0 0.5u
let lna_current = i(v.xlna.vsense)
let start = 0 * time + 20e-6
write pdrelease.raw lna_current start
.endc
.end
