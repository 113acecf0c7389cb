.subckt kembias_buffer vdd vss ird ifb ifr ivc vgf vbias vcas fg sg nvd nvdf

* replica of m1 under a copy of its cascode
* four of m1's fingers at m1's density, so the replica shares m1's bin and vt
* the cascode runs at half of m2's density. m2's vds is near vdd, and its dibl put m1's drain
* 15 to 60 mv above the replica's under a four-finger cascode, which moved m1 by 3 % at ff
xrc ird vcas nrd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8
xrep nrd ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
* cd is the dominant pole of the replica loop
xcd ird vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=8 m=8

* replica follower
* gate stoppers also serve as the stability bench's injection points
xrgr ird fg vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
* native follower keeps ird low enough for the cascoded pmos output
* the native's early voltage is under 1 v, so it is a composite of a top and a bottom section
* with a common gate. a top as small as the bottom keeps the output follower's x node light
xfrt ifr fg nfr vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=21.8 ps=21.8 mult=8 m=8
xfrb nfr fg ng vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=21.8 ps=21.8 mult=8 m=8
* level shift puts x about 0.3 v above the shunt gate. the follower keeps 60 mv of
* saturation margin at ss and 0 c, and the x node leaves room for the pmos cascode at
* ff, 85 c and 1.62 v, where the shift grows with the pair's overdrive
xrlsr ifr slr vss sky130_fd_pr__res_high_po w=0.69 l=395.5 mult=1 m=1
xclsr ifr slr sky130_fd_pr__cap_mim_m3_1 w=13 l=13 mult=1 m=1
* 1.71 um holds the replica sink at a seventh of the output sink
xnlsr slr nvdf vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=4 ad=0.5 as=0.5 pd=4 ps=4 mult=1 m=1
* short shunt device for gm per gate capacitance
xsr ng slr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* gate filter, about 24 us
* rg and cg filter mrep's flicker noise and the mirror noise before the output follower
xrg ird vgf vss sky130_fd_pr__res_high_po w=0.69 l=1260 mult=1 m=1
xcg vgf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=22 m=22

* output follower, seven times the replica follower at its density
* its current sets the loop's bandwidth, which holds the impedance seen from the
* lna gate against the wiring on the x node
xft ifb vgf nf vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=21.8 ps=21.8 mult=56 m=56
xfb nf vgf nout vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=21.8 ps=21.8 mult=56 m=56
* level shift and sink at seven times the replica's current
* a sink of about a tenth of the branch leaves the rest to the follower
xrls ifb sl vss sky130_fd_pr__res_high_po w=0.69 l=56.5 mult=1 m=1
xcls ifb sl sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1
xnls sl nvdf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3
* gate stopper
xrgs sl sg vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
xs nout sg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=7 m=7

* riso of 20 ohm damps the follower against cdec and keeps the 10 mhz impedance low
xriso nout vbias sky130_fd_pr__res_generic_po w=4 l=1.7 mult=1 m=1
* 155 pf shorts the choke's cold end at 2.4 ghz. against the follower's inductive output
* it holds the impedance seen from the lna gate under 100 ohm with the x node's wiring,
* and it moves the output pole down for phase margin
xcdec vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=86 m=86

* vcas generator, whose diode also biases the level-shift sinks
* 80 kohm at one unit's current over the diode puts m1's drain near 0.24 v. the ff models'
* gm/id rises with vds, so a low drain voltage holds gm down at cold_fast
xrvc ivc nvd vss sky130_fd_pr__res_high_po w=0.69 l=170 mult=1 m=1
xdvc nvd nvd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xrvf ivc vcas vss sky130_fd_pr__res_high_po w=0.69 l=210 mult=1 m=1
xcvc vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=3 m=3

* sinks' gate filter
* the diode's noise reached the lna gate through the output sink. the filter takes it
* off the sinks' gates, and the start window bypasses it
xrsf nvd nvdf vss sky130_fd_pr__res_high_po w=0.35 l=510 mult=1 m=1
xcsf nvdf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=18 m=18

* start-up dump, off in operation because ird sits below vcas
* while vcas lags at power-up and release, the replica current that the cut-off
* replica cascode cannot take lifts vcas instead of railing ird onto vbias
xdump ird ird vcas vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
.ends kembias_buffer
