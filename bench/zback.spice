kembias zback: impedance seen back from the lna gate at 10 mhz, and its peak up to 100 mhz

.include chain.spice
.include nodesets.spice

vsupply supply 0 {vdd}
vpower pdrive 0 0
igate 0 xlna.g1 dc 0 ac 1

.control
set filetype=ascii
alter vport ac = 0
ac lin 1 10e6 10e6
let z10meg_ohm = mag(v(xlna.g1) / i(l.xlna.lchoke))
print z10meg_ohm

* 100 points a decade, 2.3 % apart, for the follower's resonance against cdec
ac dec 100 1e6 100e6
let z = v(xlna.g1) / i(l.xlna.lchoke)
write zback.raw z
.endc
.end
