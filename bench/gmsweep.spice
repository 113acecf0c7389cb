kembias gmsweep: lna device gm against its size and a resistance added in its source

.include chain.spice

vsupply supply 0 {vdd}
vpower pdrive 0 0

.control
* the fixture's own values go in the constant plot, which every later plot can read
setplot const
let fixture_fingers = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[m]
let source_loss = @r.xlna.rsource[resistance]

* m1 and its cascode m2 are resized together, as the fixture keeps them equal
foreach fingers 32 36 40 44 48 52 56
  alter @m.xlna.xm1.msky130_fd_pr__nfet_01v8[m] = $fingers
  alter @m.xlna.xm2.msky130_fd_pr__nfet_01v8[m] = $fingers
  op
  let gm_f{$fingers}_ms = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
  let id_f{$fingers}_ma = i(v.xlna.vsense) * 1e3
  print gm_f{$fingers}_ms id_f{$fingers}_ma
end
alter @m.xlna.xm1.msky130_fd_pr__nfet_01v8[m] = $&fixture_fingers
alter @m.xlna.xm2.msky130_fd_pr__nfet_01v8[m] = $&fixture_fingers

* the added resistance sits in series with the loss of the source inductor
foreach added 0 2 4 6 8 10
  let resistance = source_loss + $added
  alter @r.xlna.rsource[resistance] = $&resistance
  op
  let gm_r{$added}_ms = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
  let id_r{$added}_ma = i(v.xlna.vsense) * 1e3
  print gm_r{$added}_ms id_r{$added}_ma
end
.endc
.end
