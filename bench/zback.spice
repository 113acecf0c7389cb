kembias zback: impedance seen back from the lna gate at 10 mhz

.include chain.spice

vsupply supply 0 {vdd}
vpower pdrive 0 0
igate 0 xlna.g1 dc 0 ac 1

.control
alter vport ac = 0
ac lin 1 10e6 10e6
let z10meg_ohm = mag(v(xlna.g1) / i(l.xlna.lchoke))
print z10meg_ohm
.endc
.end
