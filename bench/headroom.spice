kembias headroom: saturation margin of every device that must be saturated, and the start-up injector

.include chain.spice
.include nodesets.spice

vsupply supply 0 {vdd}
vpower pdrive 0 0

.control
op
let sat_margin_mv = 1e6
set sat_margin_device = none

* strings are checked at their top finger, the only one that must be saturated
foreach device xdut.xcore.xbuf.xrep xdut.xcore.xbuf.xrc xdut.xcore.xbuf.xsr xdut.xcore.xbuf.xs xdut.xcore.xbuf.xnlsr xdut.xcore.xbuf.xnls xdut.xcore.xbuf.xdvc xdut.xcore.xref.xb1.xf1 xdut.xcore.xref.xb16.xf1 xdut.xcore.xref.xnc.xf1 xlna.xm1 xlna.xm2
  let margin = (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set sat_margin_device = $device
  end
end

foreach device xdut.xcore.xbuf.xfrt xdut.xcore.xbuf.xft
  let margin = (@m.{$device}.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.{$device}.msky130_fd_pr__nfet_03v3_nvt[vdsat]) * 1e3
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set sat_margin_device = $device
  end
end

foreach device xdut.xcore.xref.xpa xdut.xcore.xref.xca xdut.xcore.xref.xpb xdut.xcore.xref.xcb xdut.xcore.xref.xpc xdut.xcore.xref.xprep xdut.xcore.xref.xcrep xdut.xcore.xref.xpfb xdut.xcore.xref.xcfb xdut.xcore.xref.xpfr xdut.xcore.xref.xcfr xdut.xcore.xref.xpvc
  let margin = (@m.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set sat_margin_device = $device
  end
end

let injector_na = abs(@m.xdut.xcore.xref.xsinj.msky130_fd_pr__nfet_01v8[id]) * 1e9
let vsu_v = v(xdut.vsu)
print sat_margin_mv injector_na vsu_v
echo least margin in $sat_margin_device
.endc
.end
