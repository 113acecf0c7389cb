.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03 ;  nmos vt
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.000e-02 ;  pmos lvt vt
+ sw_mm_sky130_fd_pr__res_high_po = 2.000e-02 ;  poly resistor
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.000e-02 ;  poly resistor head
