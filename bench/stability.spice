kembias stability: loop gain of the output follower and the replica loop

.include chain.spice
.include nodesets.spice

vsupply supply 0 {vdd}
vpower pdrive 0 0

* injection at both ends of each loop's gate stopper
ifvfa 0 xdut.ifb dc 0 ac 0
ifvfb 0 xdut.xcore.sg dc 0 ac 0
ireplicaa 0 xdut.ird dc 0 ac 0
ireplicab 0 xdut.xcore.fg dc 0 ac 0

.control
set filetype=ascii
alter vport ac = 0

alter ifvfa ac = 1
ac dec 20 1 10e9
let va = v(xdut.ifb)
let vb = v(xdut.xcore.sg)
write stability_fvf_a.raw va vb
alter ifvfa ac = 0

alter ifvfb ac = 1
ac dec 20 1 10e9
let va = v(xdut.ifb)
let vb = v(xdut.xcore.sg)
write stability_fvf_b.raw va vb
alter ifvfb ac = 0

alter ireplicaa ac = 1
ac dec 20 1 10e9
let va = v(xdut.ird)
let vb = v(xdut.xcore.fg)
write stability_replica_a.raw va vb
alter ireplicaa ac = 0

alter ireplicab ac = 1
ac dec 20 1 10e9
let va = v(xdut.ird)
let vb = v(xdut.xcore.fg)
write stability_replica_b.raw va vb
.endc
.end
