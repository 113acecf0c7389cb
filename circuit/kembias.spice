.subckt kembias vdd vss pd vbias vcas
xcore vdd vss vp vpc vn vsu vpf ird ifb ifr ivc vgf vbias vcas nvd nvdf kembias_core
xmirror vdd vss vp vpf kembias_mirror
xpd vdd vss pd vp vpf vn vsu ird vgf ifb vbias vcas nvd nvdf kembias_pd

* wire estimates between blocks
cw_vp vp vss 30f
cw_vpf vpf vss 50f
cw_ird ird vss 50f
cw_vgf vgf vss 50f
cw_ifb ifb vss 20f
cw_ifr ifr vss 20f
cw_ivc ivc vss 20f
cw_vn vn vss 20f
cw_vsu vsu vss 10f
cw_nvd nvd vss 20f
cw_nvdf nvdf vss 20f
cw_vbias vbias vss 100f
cw_vcas vcas vss 100f
.ends kembias
