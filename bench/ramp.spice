kembias ramp: settling and own current after a 10 us supply ramp

.include chain.spice

vsupply supply 0 pwl(0 0 10u {vdd})
vpower pdrive 0 0

.control
set filetype=ascii
save v.xlna.vsense#branch vown#branch
* 50 ns steps resolve the lna current's turn-on, which lasts under a microsecond
tran 0.1u 400u 0 50n uic
let lna_current = i(v.xlna.vsense)
let own_current = i(vown)
let start = 0 * time
write ramp.raw lna_current own_current start
.endc
.end
