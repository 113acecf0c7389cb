kembias noise_rf: noise figure that the bias chain adds at 2.4 ghz

.include chain.spice
.include nodesets.spice

vsupply supply 0 {vdd}
vpower pdrive 0 0

.control
set filetype=ascii
noise v(rfout) vport lin 1 2.4e9 2.4e9 1
setplot noise1
write noise_rf.raw
.endc
.end
