kembias ripple: lna current moved by 10 mv of supply ripple at 1 mhz

.include chain.spice
.include nodesets.spice

vsupply supply 0 dc {vdd} ac 0.01
vpower pdrive 0 0

.control
op
let idc = i(v.xlna.vsense)
alter vport ac = 0
ac lin 1 1e6 1e6
let ripple_pct = mag(i(v.xlna.vsense)) / op1.idc * 100
print ripple_pct
.endc
.end
