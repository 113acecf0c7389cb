* threshold and resistor mismatch in the kit's form, with round constants

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b mult=1
.param l = 1 w = 1
msky130_fd_pr__pfet_01v8_lvt d g s b pshort_model l = {l} w = {w}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8_lvt*2+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
rhead r0 rb rhead_model w = 1 l = 1
rbody rb r1 rbody_model w = {w} l = {l}
.model rhead_model r
+ rsh = {300*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
.model rbody_model r
+ rsh = {sw_sky130_fd_pr__res_high_po_rs*(1+sw_mm_sky130_fd_pr__res_high_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
.ends sky130_fd_pr__res_high_po
