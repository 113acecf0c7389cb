kembias stability_release: output follower loop gain at a quarter of its current, as just after power-down release

.include chain.spice
.include nodesets.spice

vsupply supply 0 {vdd}
vpower pdrive 0 0

* injection at both ends of the output follower's gate stopper
ifvfa 0 xdut.ifb dc 0 ac 0
ifvfb 0 xdut.xcore.sg dc 0 ac 0

* sink on the x node, set in the control section
isteal xdut.ifb 0 dc 0

* x node current split, closed only for the split operating points.
* with ifb and sg held at their running voltages the bias source and the level-shift sink
* keep their currents, and vbias held 0.1 v above ifb cuts the follower off, so the current
* out of ifb less the current into sg is the follower's current.
rsplitx xdut.ifb splitx 1e15
vsplitx splitx 0 dc 0
rsplitg xdut.xcore.sg splitg 1e15
vsplitg splitg 0 dc 0
rsplito vbias splito 1e15
vsplito splito 0 dc 0

.control
set filetype=ascii
alter vport ac = 0

* follower current at full bias
op
let x = v(xdut.ifb)
let gate = v(xdut.xcore.sg)
let out = x + 0.1
alter vsplitx dc = $&x
alter vsplitg dc = $&gate
alter vsplito dc = $&out
alter rsplitx = 1
alter rsplitg = 1
alter rsplito = 1
op
let full = i(vsplitx) + i(vsplitg)
set full = "$&full"
alter rsplitx = 1e15
alter rsplitg = 1e15
alter rsplito = 1e15

* sink three quarters of it, and split again to see what is left
let steal = 0.75 * $full
alter isteal dc = $&steal
op
let x = v(xdut.ifb)
let gate = v(xdut.xcore.sg)
let out = x + 0.1
alter vsplitx dc = $&x
alter vsplitg dc = $&gate
alter vsplito dc = $&out
alter rsplitx = 1
alter rsplitg = 1
alter rsplito = 1
op
let left = i(vsplitx) + i(vsplitg)
let follower_ua = $full * 1e6
let follower_release_ua = left * 1e6
let follower_share = left / $full
print follower_ua follower_release_ua follower_share
alter rsplitx = 1e15
alter rsplitg = 1e15
alter rsplito = 1e15

alter ifvfa ac = 1
ac dec 20 1 10e9
let va = v(xdut.ifb)
let vb = v(xdut.xcore.sg)
write stability_release_a.raw va vb
alter ifvfa ac = 0

alter ifvfb ac = 1
ac dec 20 1 10e9
let va = v(xdut.ifb)
let vb = v(xdut.xcore.sg)
write stability_release_b.raw va vb
.endc
.end
