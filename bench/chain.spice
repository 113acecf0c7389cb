* kembias with its lna load, shared by every testbench

* every block, so that a configuration that lists only some of them still finds the rest
.include ../circuit/kembias.spice
.include ../circuit/kembias_core.spice
.include ../circuit/kembias_ref.spice
.include ../circuit/kembias_buffer.spice
.include ../circuit/kembias_mirror.spice
.include ../circuit/kembias_pd.spice
.include lna.spice

* supply and power-down through their source impedance
rsupply supply vdd 0.5
vown vdd vddbias 0
rpower pdrive pd 1k

xdut vddbias 0 pd vbias vcas kembias
xlna rfin rfout vbias vcas vdd 0 lna

* 50 ohm port and load
vport portdrive 0 dc 0 ac 1
rport portdrive rfin 50
rload rfout 0 50
