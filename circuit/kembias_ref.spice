* a 14-finger string of the lna device, for the cascode bias and the start-up sense
.subckt kembias_string d g s b
* each finger is m1's own 5 um x 0.15 um, so the string shares m1's model bin
xf1  d   g n1  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf2  n1  g n2  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf3  n2  g n3  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf4  n3  g n4  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf5  n4  g n5  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf6  n5  g n6  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf7  n6  g n7  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf8  n7  g n8  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf9  n8  g n9  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf10 n9  g n10 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf11 n10 g n11 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf12 n11 g n12 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf13 n12 g n13 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf14 n13 g s   b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
.ends kembias_string

* one string of the reference pair: 28 fingers of the lna device in series
.subckt kembias_pair_string d g s b
xf1  d   g n1  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf2  n1  g n2  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf3  n2  g n3  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf4  n3  g n4  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf5  n4  g n5  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf6  n5  g n6  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf7  n6  g n7  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf8  n7  g n8  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf9  n8  g n9  b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf10 n9  g n10 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf11 n10 g n11 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf12 n11 g n12 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf13 n12 g n13 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf14 n13 g n14 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf15 n14 g n15 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf16 n15 g n16 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf17 n16 g n17 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf18 n17 g n18 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf19 n18 g n19 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf20 n19 g n20 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf21 n20 g n21 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf22 n21 g n22 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf23 n22 g n23 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf24 n23 g n24 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf25 n24 g n25 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf26 n25 g n26 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf27 n26 g n27 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf28 n27 g s   b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
.ends kembias_pair_string

.subckt kembias_ref vdd vss vp vpc vn vsu vpf ird ifb ifr ivc

* pair, side a: four strings, diode connected
* 28 fingers in series at 1.7 ua put a string at m1's inversion level (about 1.4 ua a square)
xa1 vn vn vss vss kembias_pair_string
xa2 vn vn vss vss kembias_pair_string
xa3 vn vn vss vss kembias_pair_string
xa4 vn vn vss vss kembias_pair_string

* pair, side b: sixteen strings over rref (k = 4)
* 112 and 448 fingers hold the pair's offset near 0.65 mv, about 1 % of gm
xb1 vp vn ns vss kembias_pair_string
xb2 vp vn ns vss kembias_pair_string
xb3 vp vn ns vss kembias_pair_string
xb4 vp vn ns vss kembias_pair_string
xb5 vp vn ns vss kembias_pair_string
xb6 vp vn ns vss kembias_pair_string
xb7 vp vn ns vss kembias_pair_string
xb8 vp vn ns vss kembias_pair_string
xb9 vp vn ns vss kembias_pair_string
xb10 vp vn ns vss kembias_pair_string
xb11 vp vn ns vss kembias_pair_string
xb12 vp vn ns vss kembias_pair_string
xb13 vp vn ns vss kembias_pair_string
xb14 vp vn ns vss kembias_pair_string
xb15 vp vn ns vss kembias_pair_string
xb16 vp vn ns vss kembias_pair_string

* rref sets m1's gm, which scales as 1/r
xrref ns vss vss sky130_fd_pr__res_high_po w=2.85 l=95.1 mult=1 m=1

* pmos mirror, 1:1, lvt for headroom at 1.62 v
* finger is 16 um x 8 um at 1.7 ua, and four fingers a branch give 512 um^2 a side
xpa pa vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
xca vn vpc pa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xpb pb vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
* wide-swing diode, vp is taken from the cascode drain
xcb vp vpc pb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2

* cascode bias over a 14-finger string
* 2.5 um sets vpc so that the mirrors and their cascodes all keep 50 mv of margin
xpc vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1 m=1
xnc vpc vn vss vss kembias_string

* start-up, with no zero-current solution
* long pull-up keeps the idle current near 0.3 ua
xsup vsu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
* 14 fingers at vn, half a pair string, can sink about half of side a's current once the
* reference runs, many times the pull-up's, at every corner
xsense vsu vn vss vss kembias_string
* the injector pulls vp and the bypassed cf down to vn within a few us
xsinj vp vsu vn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* output cascode gate, filtered to vdd
* vpc carries the reference's supply ripple, and the output mirrors sit near the edge of
* saturation, so their cascodes take vpc through a 1 us low-pass referred to vdd
xrpc vpc vpcf vss sky130_fd_pr__res_high_po w=0.35 l=540 mult=1 m=1
xcpc vpcf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1

* output array from the filtered gate vpf, same finger as the mirror
* 100 fingers for the replica, 56 and 8 for the two followers (7:1), 2 for vcas
* the follower cascodes are full width. at a quarter of it their own vsg left the
* follower mirrors 12 to 40 mv of saturation margin
xprep prep vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=100 m=100
xcrep ird vpcf prep vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=50 m=50
xpfb pfb vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=56 m=56
xcfb ifb vpcf pfb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=28 m=28
xpfr pfr vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8 m=8
xcfr ifr vpcf pfr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
* the vcas branch has no cascode. vcas rises with the pair's overdrive and left none
* at ff, 85 c and 1.62 v, and vcas is dc only
xpvc ivc vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2

.ends kembias_ref
