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

* one string of the reference pair: 56 fingers of the lna device in series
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
xf28 n27 g n28 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf29 n28 g n29 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf30 n29 g n30 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf31 n30 g n31 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf32 n31 g n32 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf33 n32 g n33 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf34 n33 g n34 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf35 n34 g n35 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf36 n35 g n36 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf37 n36 g n37 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf38 n37 g n38 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf39 n38 g n39 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf40 n39 g n40 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf41 n40 g n41 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf42 n41 g n42 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf43 n42 g n43 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf44 n43 g n44 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf45 n44 g n45 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf46 n45 g n46 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf47 n46 g n47 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf48 n47 g n48 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf49 n48 g n49 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf50 n49 g n50 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf51 n50 g n51 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf52 n51 g n52 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf53 n52 g n53 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf54 n53 g n54 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf55 n54 g n55 b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xf56 n55 g s   b sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
.ends kembias_pair_string

.subckt kembias_ref vdd vss vp vpc vn vsu vpf ird ifb ifr ivc

* pair, side a: eight strings, diode connected
* 56 fingers in series at 0.86 ua put a string at m1's inversion level (about 1.4 ua a square)
xa1 vn vn vss vss kembias_pair_string
xa2 vn vn vss vss kembias_pair_string
xa3 vn vn vss vss kembias_pair_string
xa4 vn vn vss vss kembias_pair_string
xa5 vn vn vss vss kembias_pair_string
xa6 vn vn vss vss kembias_pair_string
xa7 vn vn vss vss kembias_pair_string
xa8 vn vn vss vss kembias_pair_string

* pair, side b: 32 strings over rref (k = 4)
* 448 and 1792 fingers hold the pair's offset near 0.3 mv, about 0.5 % of gm
xb1 nb vn ns vss kembias_pair_string
xb2 nb vn ns vss kembias_pair_string
xb3 nb vn ns vss kembias_pair_string
xb4 nb vn ns vss kembias_pair_string
xb5 nb vn ns vss kembias_pair_string
xb6 nb vn ns vss kembias_pair_string
xb7 nb vn ns vss kembias_pair_string
xb8 nb vn ns vss kembias_pair_string
xb9 nb vn ns vss kembias_pair_string
xb10 nb vn ns vss kembias_pair_string
xb11 nb vn ns vss kembias_pair_string
xb12 nb vn ns vss kembias_pair_string
xb13 nb vn ns vss kembias_pair_string
xb14 nb vn ns vss kembias_pair_string
xb15 nb vn ns vss kembias_pair_string
xb16 nb vn ns vss kembias_pair_string
xb17 nb vn ns vss kembias_pair_string
xb18 nb vn ns vss kembias_pair_string
xb19 nb vn ns vss kembias_pair_string
xb20 nb vn ns vss kembias_pair_string
xb21 nb vn ns vss kembias_pair_string
xb22 nb vn ns vss kembias_pair_string
xb23 nb vn ns vss kembias_pair_string
xb24 nb vn ns vss kembias_pair_string
xb25 nb vn ns vss kembias_pair_string
xb26 nb vn ns vss kembias_pair_string
xb27 nb vn ns vss kembias_pair_string
xb28 nb vn ns vss kembias_pair_string
xb29 nb vn ns vss kembias_pair_string
xb30 nb vn ns vss kembias_pair_string
xb31 nb vn ns vss kembias_pair_string
xb32 nb vn ns vss kembias_pair_string

* native cascode holds side b's drains near vn, so vdd no longer reaches the pair
xbc vp vn nb vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.8 ps=21.8 mult=1 m=1

* rref sets m1's gm, which scales as 1/r
xrref ns vss vss sky130_fd_pr__res_high_po w=2.85 l=95.2 mult=1 m=1

* pmos mirror, 1:1, lvt for headroom at 1.62 v
* unit is 16 um x 4 um at 3.4 ua, and two units a branch give 128 um^2 a side
xpa pa vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
xca vn vpc pa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xpb pb vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
* wide-swing diode, vp is taken from the cascode drain
xcb vp vpc pb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2

* cascode bias over one string of the pair
* 2.5 um sets vpc so that the mirrors and their cascodes all keep 50 mv of margin
xpc vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1 m=1
xnc vpc vn vss vss kembias_string

* start-up, with no zero-current solution
* long pull-up keeps the idle current near 0.3 ua
xsup vsu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
* a string like the pair's own carries half of side a's current when running,
* many times the pull-up's, at every corner
xsense vsu vn vss vss kembias_string
* the injector pulls vp and the bypassed cf down to vn within a few us
xsinj vp vsu vn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* output cascode gate, filtered to vdd
* vpc carries the reference's supply ripple, and the output mirrors sit near the edge of
* saturation, so their cascodes take vpc through a 1 us low-pass referred to vdd
xrpc vpc vpcf vss sky130_fd_pr__res_high_po w=0.35 l=540 mult=1 m=1
xcpc vpcf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1

* output array from the filtered gate vpf, same unit as the mirror
* 50 units for the replica, 28 and 4 for the two followers (7:1), 1 for vcas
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
