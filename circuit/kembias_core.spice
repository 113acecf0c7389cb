.subckt kembias_core vdd vss vp vpc vn vsu vpf ird ifb ifr ivc vgf vbias vcas nvd nvdf
xref vdd vss vp vpc vn vsu vpf ird ifb ifr ivc kembias_ref
* the gate stoppers' far ends are core nets, so the stability testbench
* finds them by one name in the schematic and in the extraction
xbuf vdd vss ird ifb ifr ivc vgf vbias vcas fg sg nvd nvdf kembias_buffer
.ends kembias_core
