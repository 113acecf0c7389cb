kembias noise_lf: lna drain-current noise from the bias chain, 10 khz to 1 mhz

.include chain.spice
.include nodesets.spice

vsupply supply 0 {vdd}
vpower pdrive 0 0

* drain current of m1 as a voltage, 1 v per a
hdrain drainsense 0 v.xlna.vsense 1

.control
set filetype=ascii
op
let lna_id = i(v.xlna.vsense)
write noise_lf_op.raw lna_id

noise v(drainsense) vport dec 20 1e3 1e7 1
setplot noise1
write noise_lf_drain.raw

noise v(xlna.g1) vport dec 20 1e4 1e6 1
setplot noise3
write noise_lf_gate.raw
.endc
.end
