kembias mirror_filter: attenuation of the reference node vp at vpf, at 10 khz and 100 khz

.include chain.spice
.include nodesets.spice

vsupply supply 0 {vdd}
vpower pdrive 0 0
iinj 0 xdut.vp dc 0 ac 1

.control
alter vport ac = 0
ac lin 1 10e3 10e3
let attenuation_10k_db = db(v(xdut.vp) / v(xdut.vpf))
print attenuation_10k_db

ac lin 1 100e3 100e3
let attenuation_db = db(v(xdut.vp) / v(xdut.vpf))
print attenuation_db
.endc
.end
