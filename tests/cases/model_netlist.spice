.subckt top vdd vss out
xa vdd vss mid inner
xr mid out
+ vss sky130_fd_pr__res_high_po w=0.69 l=10 mult=1 m=1
.ends top

.subckt inner vdd vss y
xm y g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=4 m=4
xc g vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2
xs y g n1 vss string
.ends inner

.subckt string d g s b
xf1 d g n b sky130_fd_pr__nfet_01v8 w=5 l=0.15
xf2 n g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends string
