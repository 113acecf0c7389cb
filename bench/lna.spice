.subckt lna rfin rfout vbias vcas vdd vss
* input dc block, about -7 ohm at 2.4 ghz
cblock rfin gatefeed 10p
* cancels the gate reactance at 2.4 ghz with the choke in place
lgate gatefeed lgatemid 5.2n
* loss of lgate, q of 15 at 2.4 ghz
rgate lgatemid g1 5.23

* bias feed from the cold end, the 22 nh the bias ip expects
lchoke vbias lchokemid 22n
* loss of lchoke, q of 15 at 2.4 ghz and kept at all frequencies
rchoke lchokemid g1 22.12

* testbench current probe
vsense drain1 sense1 0

* 40 fingers of 5 um give 24.6 ms at about 1.7 ma
xm1 sense1 g1 source1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=40 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
* added to the 145 ff cgs to keep lsource and lgate in the usual range
cextra g1 source1 0.6p
* sets re zin to 50 ohm through gm*ls/(cgs+cextra)
lsource source1 lsourcemid 1.1n
* loss of lsource, q of 15 at 2.4 ghz
rsource lsourcemid vss 1.106

* same size as xm1 to isolate the input from the output
xm2 drain2 vcas drain1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=40 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
* grounds the cascode gate at rf, 50 um by 50 um is about 5 pf
xccascode vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* shunt part of the output match, tunes the drain near 2.4 ghz
ldrain vdd ldrainmid 13.3n
* loss of ldrain, q of 15 at 2.4 ghz
rdrain ldrainmid drain2 13.37
* series part of the output match to 50 ohm and the output dc block
coutput drain2 rfout 0.2p
.ends lna
