.subckt kembias_core vdd vss vp vpc vn vsu vpf ird ifb ifr ivc vgf vbias vcas
xref vdd vss vp vpc vn vsu vpf ird ifb ifr ivc kembias_ref
xbuf vdd vss ird ifb ifr ivc vgf vbias vcas kembias_buffer
.ends kembias_core
