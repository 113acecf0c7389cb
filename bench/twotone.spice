kembias twotone: two tones near 2.4 ghz into the lna, with kembias feeding its gate

.include chain.spice

vsupply supply 0 {vdd}
vpower pdrive 0 0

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
