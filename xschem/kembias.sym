v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* kembias is defined in circuit/kembias.spice"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -120 0 -100 0 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -122.5 -2.5 -117.5 2.5 {name=pd dir=in sim_pinnumber=3}
B 5 117.5 -22.5 122.5 -17.5 {name=vbias dir=out sim_pinnumber=4}
B 5 117.5 17.5 122.5 22.5 {name=vcas dir=out sim_pinnumber=5}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 60 -80 0 0 0.2 0.2 {}
T {vdd} -10 -56 0 0 0.2 0.2 {}
T {vss} -10 44 0 0 0.2 0.2 {}
T {pd} -94 -6 0 0 0.2 0.2 {}
T {vbias} 94 -26 0 1 0.2 0.2 {}
T {vcas} 94 14 0 1 0.2 0.2 {}
