kembias slowramp: lna device gm after a 1 ms supply ramp

.include chain.spice

vsupply supply 0 pwl(0 0 1m {vdd})
vpower pdrive 0 0

.control
save v.xlna.vsense#branch
tran 1u 1.4m 0 10u uic
let gm_ms = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
print gm_ms
.endc
.end
