kembias pdcurrent: own and lna current with power-down asserted

.include chain.spice

vsupply supply 0 pwl(0 0 10u {vdd})
vpower pdrive 0 pwl(0 0 10u {vdd})

.control
save vown#branch v.xlna.vsense#branch
tran 0.5u 300u 0 2u uic
meas tran own_current avg i(vown) from=200u to=300u
meas tran lna_current avg i(v.xlna.vsense) from=200u to=300u
let pd_own_na = own_current * 1e9
let pd_lna_na = lna_current * 1e9
print pd_own_na pd_lna_na
.endc
.end
