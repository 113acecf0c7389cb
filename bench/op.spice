kembias op: lna device gm at the operating point

.include chain.spice
.include nodesets.spice

vsupply supply 0 {vdd}
vpower pdrive 0 0

.control
op
let gm_ms = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
let id_ma = i(v.xlna.vsense) * 1e3
let vbias_v = v(vbias)
let vcas_v = v(vcas)
let ibias_ua = i(vown) * 1e6
print gm_ms id_ma vbias_v vcas_v ibias_ua
.endc
.end
