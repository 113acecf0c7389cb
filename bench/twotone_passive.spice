kembias twotone_passive: two tones near 2.4 ghz into the lna, with its gate fed from an ideal source through 5 kohm

* the blocks and the supply as in chain.spice, with kembias biasing vcas alone
.include ../circuit/kembias.spice
.include ../circuit/kembias_core.spice
.include ../circuit/kembias_ref.spice
.include ../circuit/kembias_buffer.spice
.include ../circuit/kembias_mirror.spice
.include ../circuit/kembias_pd.spice
.include lna.spice

rsupply supply vdd 0.5
vown vdd vddbias 0
rpower pdrive pd 1k
vsupply supply 0 {vdd}
vpower pdrive 0 0

* kembias's vbias keeps its own cdec on a node of its own
xdut vddbias 0 pd ownbias vcas kembias
xlna rfin rfout feed vcas vdd 0 lna

* passive feed at kembias's vbias, into a copy of its cdec
vfeed feedsource 0 dc 0
rfeed feedsource feed 5k
xcfeed feed 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=86 m=86

vport portdrive 0 dc 0 ac 1
rport portdrive rfin 50
rload rfout 0 50

* the second tone enters as the norton source of its own 50 ohm port, in parallel with vport's
itone 0 rfin dc 0

.control
set filetype=ascii

* the default reltol of 1e-3 moves the product at -36 dbm by about 1 db against 1e-4,
* because its tolerance on the biased internal nodes is larger than the product itself
option reltol=1e-4

* 32 points a period of the low tone, and a window of one beat period, put every
* tone and product on whole periods of an evenly stepped record
let step = 1 / (32 * 2.4e9)
let settle = 0.25e-6
let begin = settle / 2

* the feed sits at kembias's own vbias, taken before save narrows what is kept
op
let feed_bias = v(ownbias)
alter vfeed dc = $&feed_bias
print feed_bias

save rfout xlna.g1

foreach spacing 2e6 10e6
  foreach level -36 -33 -30
    let amplitude = sqrt(8 * 50 * 1e-3 * 10 ^ ($level / 10))
    let current = amplitude / 50
    let upper = 2.4e9 + $spacing
    let stop = settle + 1.5 / $spacing
    alter @vport[sin] = [ 0 $&amplitude 2.4e9 ]
    alter @itone[sin] = [ 0 $&current $&upper ]
    tran $&step $&stop $&begin $&step

    let low = 0 * time + 2.4e9
    let high = 0 * time + 2.4e9 + $spacing
    let power = 0 * time + $level
    let window = 0 * time + 1 / $spacing
    write twotone_{$spacing}_{$level}.raw v(rfout) v(xlna.g1) low high power window
  end
end
.endc
.end
