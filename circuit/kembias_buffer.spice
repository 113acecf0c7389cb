.subckt kembias_buffer vdd vss ird ifb ifr ivc vgf vbias vcas fg sg

* replica of m1 under a copy of its cascode
* four of m1's fingers at m1's density, so the replica shares m1's bin and vt
xrc ird vcas nrd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
xrep nrd ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
* cd is the dominant pole of the replica loop
xcd ird vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=8 m=8

* replica follower
* gate stoppers also serve as the stability bench's injection points
xrgr ird fg vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
* native follower keeps ird low enough for the cascoded pmos output
* the native's early voltage is under 1 v, so it is a composite: a wide top over a narrow bottom
xfrt ifr fg nfr vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=21.8 ps=21.8 mult=4 m=4
xfrb nfr fg ng vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=21.8 ps=21.8 mult=2 m=2
* level shift puts x about 0.28 v above the shunt gate. the follower keeps 70 mv of
* saturation margin at ss and 0 c, and the x node leaves room for the pmos cascode at
* ff, 85 c and 1.62 v, where the shift grows with the pair's overdrive
xrlsr ifr slr vss sky130_fd_pr__res_high_po w=0.69 l=168 mult=1 m=1
xclsr ifr slr sky130_fd_pr__cap_mim_m3_1 w=13 l=13 mult=1 m=1
xnlsr slr nvd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* short shunt device for gm per gate capacitance
xsr ng slr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* gate filter, about 24 us
* rg and cg filter mrep's flicker noise and the mirror noise before the output follower
xrg ird vgf vss sky130_fd_pr__res_high_po w=0.69 l=1260 mult=1 m=1
xcg vgf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=22 m=22

* output follower, six times the replica follower at its density
xft ifb vgf nf vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=21.8 ps=21.8 mult=24 m=24
xfb nf vgf nout vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=21.8 ps=21.8 mult=12 m=12
* level shift and sink at six times the replica's current
xrls ifb sl vss sky130_fd_pr__res_high_po w=0.69 l=28 mult=1 m=1
xcls ifb sl sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1
xnls sl nvd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6
* gate stopper
xrgs sl sg vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
xs nout sg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6

* riso of 20 ohm damps the follower against cdec and keeps the 10 mhz impedance low
xriso nout vbias sky130_fd_pr__res_generic_po w=4 l=1.7 mult=1 m=1
* 119 pf shorts the choke's cold end at 2.4 ghz. against the follower's inductive output
* it holds the impedance peak seen from the lna gate under 100 ohm, and it moves the
* output pole down for phase margin
xcdec vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=66 m=66

* vcas generator, whose diode also biases the level-shift sinks
* 60 kohm over the diode puts m1's drain near 0.35 v
xrvc ivc nvd vss sky130_fd_pr__res_high_po w=0.69 l=128 mult=1 m=1
xdvc nvd nvd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xrvf ivc vcas vss sky130_fd_pr__res_high_po w=0.69 l=210 mult=1 m=1
xcvc vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=3 m=3

* start-up dump, off in operation because ird sits below vcas
* while vcas lags at power-up and release, the replica current that the cut-off
* replica cascode cannot take lifts vcas instead of railing ird onto vbias
xdump ird ird vcas vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
.ends kembias_buffer
