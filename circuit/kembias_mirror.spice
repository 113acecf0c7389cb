.subckt kembias_mirror vdd vss vp vpf

* rf and cf, about 24 us, and near 90 us with the gates of the output array
* cf returns to vdd so that supply ripple is common to the pmos gates and sources
xrf vp vpf vss sky130_fd_pr__res_high_po w=0.69 l=1260 mult=1 m=1
xcf vpf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=22 m=22
.ends kembias_mirror
