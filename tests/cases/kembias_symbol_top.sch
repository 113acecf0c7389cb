v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 0 -110 0 -80 {lab=supply}
N 0 80 0 110 {lab=ground}
N -150 0 -120 0 {lab=sleep}
N 120 -20 150 -20 {lab=gate}
N 120 20 150 20 {lab=cascode}
C {kembias.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} 0 -110 3 0 {name=p1 lab=supply}
C {devices/iopin.sym} 0 110 1 0 {name=p2 lab=ground}
C {devices/ipin.sym} -150 0 0 0 {name=p3 lab=sleep}
C {devices/opin.sym} 150 -20 0 0 {name=p4 lab=gate}
C {devices/opin.sym} 150 20 0 0 {name=p5 lab=cascode}
