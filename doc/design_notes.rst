Design notes
============

The design follows the block structure of the kembias architecture. Its operating point differs from that document's table (section Operating point), and the failures met while it was built are listed after the table with their causes and fixes. Figures come from ``signoff sim`` runs of the named testbench on the schematic, unless a note names another run.

Operating point against the architecture
----------------------------------------

The values below are from ``signoff sim signoff/kembias.toml op --corner tt`` and the stability_release testbench on the schematic.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Architecture
     - Design
     - Reason
   * - M1 gate voltage
     - about 0.6 V
     - 0.784 V
     - 24.6 mS needs about 42 µA a finger (1.67 mA) at 0.24 V of drain voltage, which puts M1 near 0.78 V
   * - ird
     - about 0.95 V
     - 0.923 V
     - the composite native follower needs about 0.14 V of VGS at four times its fingers
   * - Reference branch, Iref·Rref
     - 5 to 10 µA, about 63 mV
     - 6.9 µA, 75 mV
     - strings of 28 fingers at 1.7 µA sit at M1's inversion level, about 1.4 µA a square
   * - Replica current
     - about 160 µA
     - 169 µA
     - four fingers at M1's 42 µA a finger, from 100 output fingers
   * - Follower currents
     - 10 and 60 µA
     - 14 and 83 µA
     - each includes its level-shift sink (3.4 and 22 µA)
   * - Cdec, Riso
     - 40 to 50 pF, about 35 Ω
     - 155 pF, 20 Ω
     - the impedance at and above 10 MHz at the slow corners (see below)
   * - Own current
     - about 257 µA
     - 298.6 µA
     - the replica 169 and the followers about 97, the rest in the reference, its cascode bias, vcas, start-up and power-down

Mismatch is not inside the architecture's 3σ budget (section Budgets) at every corner. The section on gm over mismatch below gives the model's σ(gm) and the attempts made.

Output follower had no loop gain
----------------------------------------

The first output FVF took its shunt device's gate straight from the X node, so the shunt device (W 1 µm, L 2 µm) had to run at a VGS of about 1 V to give the native follower any drain voltage. Its gm was 0.26 mS, and the native follower's early voltage at 0.22 V of VDS is under 1 V. The follower's output impedance was 250 Ω at low frequency and the zback testbench read 253 Ω at tt. The shunt device is now a short device at moderate inversion behind a level shift (a resistor from X to its gate, bypassed by a MIM capacitor and pulled by a current sink from the vcas generator's diode). The replica follower carries the same level shift at one sixth of the current, so both followers keep equal drain voltages.

Native follower's early voltage
-------------------------------

nfet_03v3_nvt at L = 0.9 µm, the longest length the kit models, has an output conductance of about 94 µS at 64 µA, so its intrinsic gain is near 14. Both followers are now composite devices of a wide top section over a narrow bottom section with a common gate, which cuts the output conductance to about 30 µS. A larger top-to-bottom ratio helps more but loads the X node, which sets the impedance at 10 MHz.

Heavy X node
------------

With every output cascode at the unit size, the junctions of 24 cascodes and the follower's drains held the FVF's X node near 0.9 pF, and the output impedance rose above 1 MHz into a peak of 174 Ω near 25 MHz against Cdec. The follower cascodes are now a quarter of their unit count and the shunt device is at L = 0.15 µm. The 10 MHz impedance was still 109 Ω at the slow corner, so Riso went from 35 to 20 Ω and Cdec from 45 to 81 pF. The larger Cdec also raised the follower's phase margin from about 45 to 52°.

Slow reference start-up
-----------------------

The start-up's sense device (W 2 µm, L 1 µm) overpowered the 0.3 µA pull-up once vn reached 0.58 V, about 0.2 V short of its running value, so the injector turned off early and the beta multiplier crawled up on its own. The start window closed before the replica loop had settled, vgf was left at 1.5 V, and the LNA current reached 7.8 mA before it decayed through Rg·Cg. The ramp testbench read 190 µs at tt. The sense device is now W 0.42 µm, L 4 µm, which only wins near the running vn, and the injector is W 4 µm, L 0.5 µm, enough to pull vp and the bypassed Cf down within a few µs.

Supply ripple through the cascode gate
--------------------------------------

The ripple row read 0.0995 % at the slow corner. The reference's cascode bias vpc carries its supply ripple, and the output mirror devices run close to the edge of saturation, so vpc moved the follower bias current. The output cascodes now take vpc through a 500 kΩ and 1.8 pF low-pass returned to vdd, which brought the slow corner to 0.064 %, and the larger PMOS unit to 0.052 %.

Transmission gates near 0.9 V
-----------------------------

pfet_01v8 has a threshold near 0.9 V, so a bypass transmission gate with its PMOS well on vdd has a dead band near 0.9 V at ss and 1.62 V, where it shows about 15 kΩ. The bypass PMOS wells are tied to their own signal node (vp and ird), which keeps them under 5 kΩ. The layout needs separate wells for them.

Minimum-length clamps leak
--------------------------

Minimum-length clamps leak about 20 pA/µm (NMOS) and 7 nA/µm (PMOS) at ff and 85 C, which would load the filter nodes. The clamps are at L = 0.3 µm.

Start window after a supply collapse
------------------------------------

After vdd collapses, the delay node keeps 0.3 to 0.6 V because nothing can pull it lower without a supply. On a 1 µs supply return the sense node followed vdd through gate capacitance, the hold signal never fired, and the Schmitt trigger powered up low with no window. A 0.2 pF capacitor on the sense node, a PMOS that lifts hold from the charge left on the delay node, and weak falling-side feedback in the Schmitt trigger fixed it.

The window on a 1 ms supply ramp ends partway up the ramp, at about 1.29 V at tt and 0.96 V at ff and 85 C, because the supply detector trips there. The slowramp testbench still meets the startup row at every corner, so this is left as it is.

Input match of the LNA fixture
------------------------------

The 40-finger M1 has only about 145 fF of gate capacitance, and the 22 nH choke resonates with it near 2.8 GHz. A match without added capacitance needs Ls near 0.3 nH and Lg of 25 to 37 nH, and the choke's loss then sits in a high-Q gate network. The fixture adds 0.6 pF from gate to source, which brings Ls to 1.1 nH and Lg to 5.2 nH and keeps the choke's share of the noise figure near 0.08 dB.

gm over mismatch
----------------

The locked rows hold every one of 30 fixed-seed samples within 19.125 to 30.625 mS. The rows at cold_fast (ff, 1.98 V, 0 C, resistors and capacitors low) and hot_slow (ss, 1.62 V, 85 C, high) are the hardest, because there the corner already moves gm furthest from the typical 24.6 mS.

The model (model/kembias.py, the model testbench) breaks each corner's nominal gm into the resistors and capacitors, the MOS models, the temperature and the supply, each moved alone from the typical corner on the extracted chain, and an interaction term that closes the product. Before the fourth attempt below, cold_fast sat at 29.33 mS, 1.194 times the typical, and the breakdown was +15.5 % from the passives, +0.5 % from the MOS models at 27 C, +0.4 % from 0 C at tt, +0.8 % from 1.98 V and +1.6 % of interaction, most of it ff and 0 C together. gm follows Rref to about the power −0.9, so the resistor explains +15.5 %, and the other 3.4 % came from the MOS corner, the temperature and the supply. The earlier reading, that the whole nominal followed 1/R, was wrong.

The model also expands gm to second order in every matched device's threshold offset and in each matched resistor's body and head, with the step response of each from the schematic chain and the kit's own mismatch figure for the device's size, and draws 120,000 samples a corner. Before the fifth attempt, the replica (xrep) against M1 carried 51 to 57 % of the variance at every corner, the pair strings 12 to 17 %, the reference PMOS 10 to 14 %, the followers and shunt devices 12 to 15 %, and M1 and M2 themselves 5 to 6 %. The estimate of σ from 30 samples has a standard error of about 13 % of itself, and the largest of 30 draws lies 2.04σ above the mean with a spread of 0.50σ. The model's σ and the 30-sample rows can therefore differ by a quarter before they disagree, and one 30-sample run places its largest sample anywhere within about ±0.5 mS of the model's expected largest.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - 1. The replica from three to four fingers (+41 µA, own current 241 to 286 µA), and the reference and output PMOS in pfet_01v8, which matches 1.9 times better than pfet_01v8_lvt
     - σ(gm) estimate from 4.35 to 3.85 % at tt. The 30-sample run gave 3.61 % at tt and 3.30 % at cold_fast, with the largest cold_fast sample at 31.54 mS. pfet_01v8 was then given up (see below), and with pfet_01v8_lvt the estimate is 3.97 %.
   * - 2. The pair's ratio and inversion level (K of 3 and 4, 8 to 16 strings), each with Rref set again for the typical gm
     - gm at cold_fast over gm at tt stays between 1.201 and 1.206, so the reference gives no lever on the cold_fast nominal
   * - 3. The replica at five fingers (own current 328 µA, beyond the 300 µA limit), to see whether current alone would do
     - 3.42 % at tt, and the largest cold_fast sample still at 31.33 mS
   * - 4. The 3.4 % of the cold_fast nominal that does not come from the resistor: the replica cascode from four to eight fingers, Rvc from 256 to 170 µm, the replica's output units from 48 to 50, and Rref from 95.6 to 95.2 µm to restore the typical gm
     - cold_fast 28.22 mS against 24.59 mS at tt on the extracted core (1.148 times the typical), own current 297.7 µA. The largest cold_fast sample is 30.90 mS (30.55 mS on the schematic, which meets the row), and the least hot_slow sample 20.40 mS. Missed by 0.28 mS.
   * - 5. Gate area where it costs no current: the pair as four and sixteen strings of 28 fingers, the PMOS mirror and output fingers at 16 µm by 8 µm with twice the count, and both followers at four times their fingers, each at its own current and current density. Rref from 95.2 to 95.1 µm holds the typical gm
     - own current 298.6 µA and gm 24.59 mS at tt, cold_fast 28.29 mS (1.150 times the typical) on the extracted core. The fixed-seed samples span 26.73 to 29.97 mS at cold_fast and 20.21 to 22.92 mS at hot_slow, so gm_mismatch_crossings is met. σ(gm) over 200 samples under seed 11 (``make yield``) is 2.70 % at cold_fast against 3.09 % before. The model's σ(gm) at cold_fast is 2.77 % against 3.35 %, and it expects the largest of 30 samples at 29.89 mS with a spread of 0.39 mS.

The fourth attempt measured the share of ff at 0 C with the op testbench on the schematic. The reference current times Rref, with M1's own gm/ID, moved gm by −1.2 % at ff and 0 C, and the rest came from M1's current against the replica's, which was 10.30 times at tt and 10.62 at ff and 0 C instead of 10. M2's VDS is near vdd and the replica cascode's about 0.65 V, so M2's DIBL put M1's drain 29 mV above the replica's drain at tt, 35 mV at ff and 0 C, and 63 mV at the fast corner. A replica cascode at half of M2's current density takes a lower VGS and lifts the replica's drain by about as much, and the ratio now stays within 9.88 to 9.96 over the five corners. The ff models also give M1 a gm/ID that rises with VDS (about 0.2 % for each 10 mV at cold_fast, almost none at tt), so a shorter Rvc lowers vcas by 0.14 V and M1's drain from 0.36 to 0.24 V at tt. M1 keeps 88 mV of saturation margin at the slow corner. The lower drain voltage costs about 3 % of gm at tt, which two more replica units and a 0.4 % shorter Rref give back for 8 µA of own current.

After the fourth attempt, the model's breakdown of cold_fast was +15.3 % from the passives, −3.3 % from the MOS models at 27 C, +0.2 % from 0 C, +0.9 % from 1.98 V and +1.8 % of interaction. Its σ(gm) at cold_fast was 3.35 %, and its expected largest of 30 samples 30.15 mS with a spread of 0.48 mS, against the fixed-seed run's 30.90 mS. The analysis then held the row out of reach, because it counted only the replica, which gives 2.4 % of the 3.35 %. It left out that the model's own variance table put 42 % of σ(gm)² at cold_fast in three groups that can grow in gate area at the same current and current density: the pair strings (15 %), the reference PMOS with its cascodes (12 %) and the followers with their shunt devices (15 %). Four times their area halves their σ.

The budget of the fifth attempt is written as follows. The largest of 30 samples lies at the nominal times (1 + 2.04σ) with a spread of 0.51σ, and holding it two spreads under 30.625 mS at a nominal of 28.22 mS needs σ(gm) at or under about 2.78 % at cold_fast. Every 0.1 mS added at tt adds about 0.125 mS at cold_fast, so Rref is set only to hold the typical gm at 24.59 mS. The groups were sized from the model's shares, and each keeps its own current and density: the pair's strings are twice as long and twice as many, the PMOS fingers twice as long with twice the count (the output array keeps the reference's finger), and the followers have four times their fingers at L = 0.9 µm, the longest that the native device's models allow, both followers by the same factor. The cascode bias and start-up sense strings stay at 14 fingers, so that xpc keeps its current and the mirrors their margin.

Three changes were tried on the way and not kept. Sixteen times the pair's area (eight and 32 strings of 56 fingers) gave σ(gm) of 2.54 and 2.87 % over 200 samples at cold_fast under seeds 11 and 12 on the schematic, against 2.88 and 3.01 % at four times, but its 2,240 fingers made an AC sweep of the extracted chain take about 57 s (three corners at once) against about 1 s before, so the model testbench would have run for about an hour a corner. A native cascode on side b of the pair had no room at 1.62 V (see Side b cascode without room). A replica cascode of ten or twelve fingers lowered the cold_fast ratio but needed more own current than the limit leaves (see Larger followers and the replica's drain).

After the fifth attempt the replica against M1 carries 74 to 77 % of the variance at every corner, M1 and M2 about 8 %, and the pair strings, the reference PMOS and the followers 4 to 7 % each (model testbench, ``signoff run signoff/kembias.toml``). The model's σ(gm) is 3.17 % at tt, 3.54 % at slow, 2.11 % at fast, 2.77 % at cold_fast and 3.04 % at hot_slow. At cold_fast it meets the 2.78 % of the budget, but the nominal rose from 28.22 to 28.29 mS (1.150 times the typical, partly through the larger followers), so the expected largest of 30 samples, 29.89 mS, is 1.9 spreads under 30.625 mS rather than two. The fixed-seed run meets gm_mismatch_crossings with 29.97 mS at cold_fast and 20.21 mS at hot_slow. ``make yield`` under seed 11 gives, on the extracted core, a mean of 28.25 mS, σ 2.70 %, a least sample of 26.61 and a largest of 30.38 mS at cold_fast, and a mean of 21.49 mS, σ 2.98 %, a least of 20.16 and a largest of 23.24 mS at hot_slow, with none of the 400 samples outside 19.125 to 30.625 mS. On the circuit of the fourth attempt the same command gave σ 3.09 % and one of 200 samples above the window at cold_fast.

The project's gm_sigma row (σ over mean at most 0.03 over 30 samples) is still missed at tt (0.034) and slow (0.038), and met at fast (0.023). The model gives 3.2 and 3.5 % there, and the replica against M1 alone gives about 2.8 and 3.1 %, so the row needs the replica's area, which is current, and it stays in signoff/pending with these figures.

The sinks' filter and the extractions of kembias_mirror and kembias_pd added devices to the chain, and each sample's draw changed with them. The same sample numbers gave other values (sample 1 at tt 25.41 mS with only the core extracted and 24.79 mS with all three blocks), and σ over mean at tt was 0.034 on the previous chain, 0.039 with the filter and only the core extracted and 0.042 with all three blocks, at 0.047 at slow and 0.027 at fast (``signoff run signoff/kembias.toml`` at commit 7147220). The model gives 3.17 % at tt before and after, because it takes σ from the devices' sensitivities. This draw lies 2.2 to 2.5 standard errors of a 30-sample estimate above the model. It still meets gm_mismatch and gm_mismatch_crossings, with its least sample at 19.20 mS at slow and its largest at 30.35 mS at cold_fast. ``make yield`` (seed 11, 200 samples a corner, extracted blocks) gives σ 2.83 % at cold_fast with a largest sample of 30.47 mS, and σ 3.11 % at hot_slow with a least of 19.17 mS, 3.5σ under its mean and 0.05 mS inside the window, and none of 400 outside. The model gives 2.77 and 3.04 % there.
Start window against the larger mirror gates
--------------------------------------------

With the PMOS mirror and output units at 16 µm by 8 µm (four times their area, see gm over mismatch), vp and the bypassed vpf carry about 160 pF of gate and Cf. The injector can pull that node down only as fast as side a of the pair sinks the current that it passes, so the reference started about 20 µs later at the slow corner. The window closed at about 75 µs with the LNA current still 6 % low, and the rest decayed through Rf and about 160 pF with a time constant near 100 µs. The ramp testbench read 275 µs at the slow corner on the schematic. A four times wider injector changed it only to 210 µs, because the injector was not the limit. The window's delay capacitor was raised to six plates, and the ramp and pdrelease testbenches read 83 and 75 µs at the slow corner on the schematic. The window is a res_high_po and a MIM, so low passives shorten it by about 40 %, while the gates charge as slowly as the ss models make them. At ss, 0 C, 1.62 V with low passives the six-plate window closed 59 µs after the ramp with vpf 4 to 5 mV off, and settle_ramp read 182 µs (schematic, on an intermediate circuit whose pair had 56-finger strings). The delay capacitor is now nine plates, about 110 µs at tt.

Side b cascode without room
---------------------------

A native cascode (nfet_03v3_nvt, 10 µm by 0.5 µm) with its gate on vn was put on side b of the pair, to hold side b's drains off vp and so take vdd off the reference current. vp sits one PMOS VSG under vdd and vn one string VGS over vss, and at 1.62 V with ss models they are only 35 mV (slow) to 170 mV (hot_slow) apart, and 30 mV the wrong way round at ss, 0 C, 1.62 V with low passives. The cascode ran in triode there, and the headroom testbench read −11 mV of saturation margin at the slow corner. It was worth little where it did work: on the schematic of an intermediate circuit with 56-finger strings, it moved gm at cold_fast by 0.13 %, because the long strings' drains carry almost no supply. It was removed. The supply term that is left at cold_fast comes mostly from the LNA fixture, where M2's DIBL moves M1's drain with vdd while the replica's drain stays put. On the schematic at cold_fast, moving the LNA's supply alone from 1.8 to 1.98 V raised gm by 0.47 %.

Larger followers and the replica's drain
----------------------------------------

At four times their fingers and the same currents the native followers run at a lower VGS, and ird, which is the replica's gate plus the replica follower's VGS, fell by about 78 mV. The replica cascode xrc then has less VDS, its DIBL lowers the replica's drain by 3 to 4 mV against M1's, and the replica loop drives M1 a little harder. On the schematic this raised gm at cold_fast over gm at tt from 1.144 to 1.150. A replica cascode of ten or twelve fingers instead of eight brings the ratio back to 1.144 or 1.140, but it lowers gm by 0.9 to 1.5 % at tt. A shorter Rref that gives that back raises the own current by about 1.3 times the gm it restores, to 301 µA or more against the 300 µA limit. xrc stays at eight fingers.

Saturation margin of the output mirrors
---------------------------------------

The headroom testbench prints vds − vdsat of every device that must be saturated. On the first cut the follower mirrors (xpfb, xpfr) kept 12 to 40 mV, because their quarter-width cascodes ran at four times the unit's current density and took the extra VSG from the mirror below. The reference cascode xcb kept 16 mV at the fast corner, and at ff, 85 C and 1.62 V with low passives xcfb, xcfr and the vcas cascode were in triode, since the X nodes and vcas rise with the pair's overdrive there. The follower cascodes are now full width, the level shifts are 0.28 V instead of 0.38 V (the followers keep 70 mV at the slow corner), the vcas branch has no cascode, and xpc is 2.5 µm wide, which lifts vpc so that the mirrors and the cascodes both keep margin. The least margin is now 55 mV (xcb at the fast corner), and at least 57 mV at every crossing. The full-width cascodes load the X node again (see Heavy X node), which the larger Cdec below takes back.

Start-up sense at cold_fast
---------------------------

At cold_fast the running vn is lowest (0.79 V), and the W 0.42 µm, L 4 µm sense device lost to the pull-up there. vsu stayed at 1.35 V and the injector leaked about 5 nA into the reference. The sense device is now a string of the pair's own fingers, which carries half of side a's current once the reference runs, and vsu is under 20 mV at every corner and crossing. The headroom testbench prints the injector current, held under 1 nA.

pfet_01v8 in the mirror
-----------------------

The first attempt above moved the reference and output PMOS to pfet_01v8 for its matching. Its VSG at the unit's current is about 1.2 V at tt, so vp sat near 0.6 V, and at ss and 0 C the 1 ms supply ramp left the reference in a second state with vp = vn = 0.62 V and the injector on, where the mirror ran too little current to release the sense string. The slowramp testbench read 0.18 mS at the slow corner. An injector that lifted vn from vdd instead started the reference but let the output mirror run far over at release. The mirror is back in pfet_01v8_lvt.

Turn-on spike and the transient step
------------------------------------

With a 0.5 µs maximum step the transients under-resolved the turn-on, and at ss, 0 C and 1.62 V with low passives the step added a ringing that read as 58 µs of settling against 27.6 µs at 20 ns. The ramp and pdrelease testbenches then used a 50 ns step, within 1.2 % of the peak and 0.07 µs of the settling at 20 ns, and they print the overshoot. They now let the truncation error choose the step (see Run time of the testbenches). The overshoot was 52 % at tt and 108 % at cold_fast: vcas lags at turn-on, the replica cascode is off, ird rails to vdd, and the closed bypass carries it onto vgf and vbias. A diode-connected nfet_01v8_lvt from ird to vcas, off in operation because ird sits 0.17 V or more below vcas, now lets the replica current lift vcas instead, and the overshoot is under 0.2 % at every corner (doc/turnon.png).

Impedance peak above 10 MHz
---------------------------

Seen back from the gate, the output follower rings against Cdec, and the 10 MHz point of z_back sits on the flank of a peak of 103 Ω near 28 MHz at tt and 115 Ω near 21 MHz at hot_slow. Raising Riso to 30 Ω pushed the 10 MHz figure to 107 Ω, and a wider shunt device moved the peak by 2 to 3 Ω. Cdec from 81 to 119 pF lowers the peak by about 17 Ω and raises the follower's phase margin by about 7°. With the full-width cascodes the peak was 102 Ω at hot_slow. The follower as redesigned below holds it under 86 Ω on the extracted core, and the z_back_peak stretch row prints it.

Follower at a quarter of its current
------------------------------------

Just after release the output follower runs at about a quarter of its current. The stability_release testbench draws three quarters of the follower's own current, measured at each corner, off its X node. With 81 pF of Cdec the margin was 44.4° at cold_fast, and with 119 pF at least 54°. With the follower as redesigned below it is at least 72° on the extracted core.

Output follower against the extracted X node
--------------------------------------------

The first extraction of the drawn core put about 0.4 pF of wiring on the output follower's X node and 0.2 pF on its level-shift node, which are one node at high frequency through Cls. The follower's output is inductive, with an inductance near C_X/(gm_f·gm_s) of the follower and the shunt device, so that capacitance raised the impedance seen from the gate at 10 MHz to 116 Ω at tt and 145 Ω at hot_slow, and cut the follower's phase margin to 44° at cold_fast. With an estimate of what a compact layout leaves (150 fF on ifb, 80 fF on sl, 30 fF on sg, 60 fF each on nf and nout) added to the schematic, these were tried at hot_slow:

.. list-table::
   :header-rows: 1

   * - Change
     - z10meg (Ω)
     - pm_fvf (deg)
   * - none (61 µA in the follower, 119 pF)
     - 122
     - 49
   * - sinks halved, so 72 µA reaches the follower
     - 104
     - 51
   * - and the composite's top section halved
     - 105
     - 60
   * - and the replica at three fingers, its 41 µA given to the follower (114 µA)
     - 85
     - 64
   * - the replica kept at four fingers, 86 µA in the follower, Cdec 155 pF
     - 91
     - 68

The replica stays at four fingers, because its three-finger form raised σ(gm) from 4.0 to 4.4 %. The output follower branch has 28 units with a sink of 3, the replica follower 4 units with a sink of 3/7 of a unit (7:1), the composites' top sections are as wide as their bottom sections, the shunt device has 7 fingers, and Cdec is 155 pF. The vcas branch runs at one unit to pay for it, and the own current was then 288 µA at tt.

Drawn core
----------

kembias_core is drawn by layout/kembias_core.tcl, which calls the kit's Magic device generators and places and wires the cells they make. ``make layout`` writes kembias_core.mag, kembias_core.gds and the abstract view kembias_core.lef into build/layout/kembias_core/, and ``make picture`` renders doc/kembias_layout.png from the three blocks' GDS files. The picture shows drawn geometry only. Every count, unit size and MIM column is set in the tables at the top of the script, and the length of xrref, the width of xsinj and the finger count of xrc are one entry each there. Rref can grow by about 3 µm before its block meets the pair, and the device row has at least 5 µm to spare for a wider xsinj or more xrc fingers.

The core is 464.9 µm wide and 521.5 µm high, 0.2424 mm² (the figure kembias_core.area_um2 of ``signoff run signoff/kembias_core.toml``), against 0.475 mm² for the previous drawing. The MIM capacitors fill the upper 336 µm as one array. The devices stand below it in blocks, each wired inside by its own rails and straps, and a channel of metal2 tracks between the blocks and the array joins them. The script is about 1,000 lines, against a plan of under 600. Most of it is the blocks' own rails and dummies, the MIM plate bars and the channel table, and it is not yet shortened.

.. list-table::
   :header-rows: 1

   * - Block
     - Place and size
     - Contents
   * - MIM array
     - top, 465 by 336 µm
     - 14 columns of 10 unit sites, each column listed from its foot in the script's mim_plan
   * - Reference
     - bottom right, 250 by 172 µm
     - the PMOS mirror and output array, with the cascodes xca, xcb and xcrep in a row over it
   * - Followers
     - top left of the band, 92 by 77 µm, under Cls and Clsr
     - the follower cascodes, the three rows of native followers, the level shifts, and a row of the sinks, the shunt devices, the gate stoppers and Riso
   * - Resistors
     - between the vcas resistors and the reference, 56 by 102 µm
     - Rref, Rg and Rpc
   * - vcas resistors
     - beside the followers, 18 by 92 µm
     - Rvc and Rvf
   * - Pair
     - bottom left, 89 by 41 µm
     - the pair strings with xnc and xsense
   * - Devices
     - right of the pair, 48 by 8 µm
     - xrep, xrc, xdump, xsinj, xpc and xsup in one row

The matched devices are arranged as follows.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - xpa, xpb and the output units xprep, xpfb, xpfr, xpvc
     - 87 units of two 16 µm by 8 µm fingers on a shared drain, in 7 rows of 13, common centroid. xpvc, the only group of odd unit count, takes the centre site, and the four sites left over hold dummy units. A row of dummy units lies above and below, and a dummy finger ends every row.
   * - Pair strings xa1 to xa4 and xb1 to xb16
     - 4 rows of 5 strings of 28 fingers, common centroid, with a row of dummy strings above and below. A 14-finger string ends every row. Two of them are xnc and xsense, at the right ends of the middle rows, and the others are dummies.
   * - xrep and xrc
     - side by side in one row, the replica's drain node nrd joined between them
   * - Native followers xft, xfb, xfrt, xfrb
     - three rows, output, replica and output. Each row is one device of composite fingers around shared drains (nout, nf, ifb, nf, nout for the output follower), 56 fingers in each output row and 16 in the replica row, with a dummy finger at both ends. The replica row is centred on the output rows, so both followers share one centroid.
   * - Level shifts xrlsr and xrls
     - seven 56.5 µm segments of xrlsr around one of xrls, with a dummy segment at both ends
   * - Other resistors
     - straight segments with a dummy segment at both ends of each resistor: Rref one segment of 94.9 µm, Rg 14 of 90 µm, Rpc 6 of 90 µm, Rvc 2 of 85 µm, Rvf 3 of 70 µm and Rsf 6 of 85 µm
   * - MIM capacitors
     - Cls and Clsr at the foot of the first two columns, Cdec next to them, then Csf in two columns, Cg in three columns, and Cd, Cpc and Cvc at the feet of their own columns. Cdec fills the columns above the small capacitors, the top of Csf's second column and four columns of its own.

Each row of devices has horizontal metal2 rails at fixed heights, one a net, over the diffusion for sources and drains and over the gate contacts for gates, and every terminal takes a via straight up to its rail. Vertical metal3 straps join a net's rails and rise to the block's top edge. The channel has 14 tracks at 0.9 µm pitch, each holding one or more nets in ranges that do not overlap (the script's channel table), with metal3 drops from the blocks and from the array's pins. The pair and the device row lie under the other blocks, so their nets run on metal4 just above the pair and rise to the channel between the resistors and the reference block. Before it writes the cell, the script checks every rail, strap and via against the others for touching nets and for spacing.

The MIM plates join along a column. Each capacitor's top plates leave at the foot of its first column through a metal4 bar under the array, and Cdec's pieces above the small capacitors join through a metal4 bar over the array. The bottom plates leave through 0.3 µm metal3 strips on the outer edge of each column to a bar of their net under the array, and the vss plates also meet in a bar over it.

Guard rings are the generators' own. They abut within the PMOS array, the cascode rows, the pair and the resistor rows, and the native rows and the other devices keep rings of their own. A unit whose source is on the body net is tied to its ring in local interconnect, and the cascode rows' n-wells are tapped through the ring's own metal1 on the left. Dummy fingers at the ends of a device have all terminals on the net of the column beside them. Dummy strings have all their columns shorted and tied to vss, and dummy resistor segments have both heads on their ring, so every dummy drops out of the match. The generator limits a MIM to 30 µm a side without an error, so the script raises the limit for the 32 µm Cls.

The sinks' gate filter (section Sinks' gate filter) fills the room that this floorplan kept for it. Rsf stands in the vcas resistor block beside Rvf, and Csf takes the fourth and fifth MIM columns over that block. Its output nvdf runs on a fourteenth channel track, for which the MIM array was raised by 0.9 µm. Room is still kept for one later change. xprep can be split into two common-centroid halves with a switch each. The mirror array's table takes the two halves as two entries with drains of their own, and a spare rail height is free in every array row. The switches go in the cascode row right of xcrep, where about 190 µm is free.

Two halves of 50 fingers are 25 units each, an odd count, and only one group can take the centre site, so such a split needs halves of even unit count or units of one finger.

Extraction against the schematic
--------------------------------

LVS merges series segments by length, but the res_high_po model gives every segment its own head resistance and 0.247 µm of extra length. A resistor drawn in n segments therefore simulates n − 1 heads above its single schematic device. Rref is drawn whole for this reason. The extracted xrlsr is about 2.4 % above its schematic value while xrls, in one segment, is exact. With the core extracted, gm at tt is 24.59 mS against 24.62 mS on the schematic (``signoff run signoff/kembias_core.toml`` and ``signoff sim signoff/kembias.toml op --corner tt --schematic``).

The output follower's X node (ifb), its level-shift node sl and the shunt gate sg are one node at the follower's crossover, through Cls, so their capacitances to other nets add. The table gives the wiring capacitance of the followers' nodes and of the two filtered gates, the sum of the Cw elements on each net in the netlist that ``signoff extract signoff/kembias_core.toml kembias_core`` writes. The previous drawing is the 0.475 mm² core of the previous circuit, whose followers had a quarter of the fingers.

.. list-table::
   :header-rows: 1

   * - Net
     - Previous drawing (fF)
     - This drawing (fF)
   * - ifb
     - 177
     - 171
   * - xbuf_sl
     - 128
     - 127
   * - sg
     - 9
     - 5
   * - xbuf_nf
     - 87
     - 85
   * - xbuf_nout
     - 80
     - 66
   * - ifr
     - 75
     - 40
   * - fg
     - 46
     - 30
   * - vpf
     - 567
     - 1372
   * - xref_vpcf
     - 288
     - 216

About 91 fF of ifb's wiring is to sl, between the plates of Cls inside its own cell and in parallel with Cls, as before. Most of the rest is to vgf (26 fF), nf (18 fF) and pfb (10 fF), the nets beside the 28 drain columns of the output follower's top section and the 14 of its cascode. The straps and tracks of ifb, sl and sg are each under 75 µm long. On the previous drawing each 50 fF on ifb, sl or sg was worth about 4 to 5 Ω of z10meg at the slow corners.

vpf and vpcf are held to vdd by Cf (22 MIM units in kembias_mirror) and Cpc, so their wiring to any other net lets supply ripple in. vpf carries 993 fF to vdd and 143, 97, 40 and 32 fF to prep, pfb, vp and pfr, almost all of it between the gate poly and the drain columns of the array's 174 fingers of 8 µm, against 87 fingers of 4 µm before. Its rails run on the gate contacts, away from the drain rails, with a vdd rail between. vpcf carries 120 fF to vdd, 34 fF to vss and 17, 16 and 8 fF to ird, prep and pfb. Its channel track lies between the vss and vdd tracks.

These figures come from the extracted core in the project's testbenches:

.. list-table::
   :header-rows: 1

   * - Figure
     - Previous drawing and circuit
     - This drawing
     - Command
   * - z10meg_ohm, hot_slow
     - 80.5 Ω
     - 81.4 Ω
     - ``signoff sim signoff/kembias.toml zback --corner hot_slow``
   * - zpeak_ohm, hot_slow
     - 85.0 Ω
     - 82.8 Ω, at 5.3 MHz
     - the same run
   * - pm_fvf_deg, cold_fast
     - 76.3°
     - 70.1°
     - ``signoff sim signoff/kembias.toml stability --corner cold_fast``
   * - pm_replica_deg, cold_fast
     - 89.5°
     - 88.7°
     - the same run

The previous figures are from the README's results table of the previous circuit and drawing, so the differences are not the drawing's alone. The figures of this drawing come from ``signoff sim`` runs of the compact core while it was drawn, and the final ``signoff run signoff/kembias.toml`` gives the same values (81.4 Ω, 82.8 Ω, 70.1° and 88.7°). ``signoff run signoff/kembias_core.toml`` passes on this drawing: zero DRC errors in KLayout and Magic, an LVS match, gm on the extraction at every corner (24.59, 21.72, 27.10, 28.29 and 21.53 mS at tt, slow, fast, cold_fast and hot_slow) and the planted layout fault failing LVS.

Run times on this machine, shared with other work: ``make layout`` about 5 s, ``signoff extract signoff/kembias_core.toml kembias_core`` about 25 s, ``signoff run signoff/kembias_core.toml -j 2`` about 5 minutes (DRC in KLayout and Magic 151 s, LVS 57 s, the op testbench at five corners 238 s and the planted fault 44 s), and ``bash .ci/run`` on a fresh clone about 26 minutes on eight cores at the time, most of it ``signoff run signoff/kembias.toml``, whose model testbench took about 7 minutes a corner on the extracted chain there. The section Run time of the testbenches gives the present times.

Traps met in the compact drawing
--------------------------------

Metal1 down the diffusion columns
   The generator draws metal1 over every source and drain column. With four times the follower fingers, the first extraction of this drawing put 225 fF of wiring on ifb, 155 fF on nf and 107 fF on nout, most of it between neighbouring columns and from the columns to the gates. The followers, their cascodes, the PMOS array and the single devices are now drawn without it (viasrc and viadrn 0), and each rail takes a contact and a via only where it crosses its column. ifb fell to 170 fF, nf to 84 fF and nout to 66 fF, and vpf's wiring to the drain nets by about a quarter.

MIM bottom plates and the capm spacing
   Metal3 strips from the bottom plates to the bars under and over the array stood within 1.34 µm of the capm and gave over a hundred capm.11 errors in Magic. The strips now run on the outer 0.3 µm of each column's plate.

MIM cell extent
   The generator's metal4 reaches 0.6 µm past the metal3 plate at the ends of a column, so strips drawn from the cell's extent missed the plate. Every bottom plate floated and LVS counted 19 capacitors against 7. The strips now overlap the plate by 1 µm.

Cls taller than the pitch
   The 32 µm Cls unit is 0.8 µm taller than the 31.6 µm site, and the Cdec segment above it came within 1.2 µm of its bottom plate (capm.2b). A column now advances by the taller of the sites and the cell.

Rails of one net too close
   The gate stopper's head rail stood closer than 0.14 µm to the shunt devices' gate rail of the same net sg, and sl's rail as close to nvd's once its via was counted (met2.2 in KLayout and Magic). The small resistors' heads now take their vias on the outer level. The script's own check of rails and straps now includes the vias and the spacing between shapes of one net.

Straps of separate blocks
   A riser of the follower block and a drop of the channel, drawn in different cells, stood 5 nm apart (met3.2). The script now checks the shapes of all blocks together, in the top cell's coordinates.

Floating wells in the device row
   xpc and xsup sat in wells of their own that nothing tied to vdd (LVS: port vdd lacks a pfet body). A device whose source is on its body now joins its ring in local interconnect.

sl over the previous figure
   sl first read 134 fF, above the previous drawing's 128 fF, because its strap to Cls ran up through the follower rows and along the channel. Cls moved to the first column, over the level shifts, and the strap now rises over the level-shift segments from the xrls head, which gives 127 fF.

Run time of the testbenches
---------------------------

CI must finish within 120 minutes on a machine of two cores. At the fifth attempt ``bash .ci/run`` on a fresh clone took 42 min 43 s on eight cores and 222 minutes of user CPU time, about 110 minutes of it in simulations on two cores. Summed over corners and samples, the model testbench took 81.5 CPU-minutes, the op testbench with its mismatch samples 38.6, pdrelease 37.9, ramp 37.1 and the other nine testbenches 24.

The time went to four things, measured with ngspice's rusage on single runs at tt and slow.

- Every run of the extracted chain spends about 5 s of CPU time reading its netlist before any analysis. ngspice expands the kit's model subcircuit, about 5,300 lines with its bins, once for each of the extraction's 1,520 MOS devices, which takes about 1 GB. The drawn core's 420 dummies take over a second of it. No testbench setting changes this, so the 155 runs of the op testbench cost about 13 CPU-minutes however fast their operating points converge.
- ramp and pdrelease capped the step at 50 ns, which forced about 8,000 steps of the whole extracted chain at about 43 ms a step, 6 to 7 minutes a corner.
- Every operating point fell back to gmin stepping. Newton's iteration from ngspice's own starting point failed after its 100 iterations, and gmin stepping took about 100 more, about 5 s of an op run at tt and 2 s on the schematic. The model's nodesets, taken from the schematic, name no inner node of the drawn strings, so its extracted chain still fell back at slow, where each nodeset made the iterations dearer and an analysis took about 20 s.
- The model solved 64 operating points of the extracted chain a corner (the operating point, the compared noise analysis, and 31 injected nodes at two frequencies each) and 182 of the schematic for its mismatch steps, and spent 12 s reading the kit's 2 MB model file again for each matched device.

These changes were made.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Change
     - CPU time a corner, before and after
   * - model
     - The transfers of the noise devices come from a test resistor of 1e12 Ω across each device's terminals in the chain's noise analyses, one over the sweep and two at 2.4 GHz, in place of 62 AC analyses. Four injections remain for the complex transfers of the vcas diode's paths and for the cold end's impedance. The noise-figure budget needs no per-device transfer at the cold end, because every device reaches the gate from there through the same network, so their ratio cancels. The extracted chain's operating point is solved once (chain_op.sp), and every later analysis starts from it with a nodeset on each of its 702 nodes and converges in about eight iterations. The mismatch steps start from the schematic's named nets. The kit's model files are read once a run.
     - 11.4 to about 3 minutes at tt, 21.6 to 4 to 5 at slow
   * - op, noise_rf, noise_lf, zback, ripple, stability, stability_release, headroom
     - bench/nodesets.spice gives starting values for the chain's named nets from the typical corner, with the nets that hang from the supply written against vdd. Newton's iteration then converges directly at tt, fast, cold_fast and hot_slow, and in about half of the mismatch samples at slow.
     - an op run from about 11 to 6 s at tt, about the same at slow
   * - ramp, pdrelease
     - The step follows the truncation error (trtol 1) with a cap of 1 µs, and the integration is gear, 620 to 690 points at tt and slow against 8,000 to 8,400.
     - 7 to 8 minutes to about 1
   * - slowramp
     - The step cap is 10 µs instead of 2 µs, about 200 points instead of about 730. Its figure is the operating point at 1.4 ms.
     - 55 to 35 s

After these changes ``time bash .ci/run`` on a fresh clone with an empty HOME took 15 min 44 s on this machine's eight cores, with 72.5 minutes of user and 4.9 minutes of system CPU time. In that run the model testbench took 192 s at tt to 302 s at slow, ramp and pdrelease 42 to 56 s a corner, and the op testbench's 155 runs about 22 CPU-minutes. The planted faults took 91 s and the drawn core's configuration, with DRC, LVS and its fault, about 5 minutes.

Three failures were met on the way.

Nodesets and the default tolerance
   From the nodesets, Newton's iteration stops once its last update is within the default reltol of 1e-3, and gm came out up to 0.19 % from the point that gmin stepping reaches (the second of the 30 samples at tt read 23.418 against 23.373 mS). bench/nodesets.spice sets reltol to 1e-5, with which every sample at tt and slow gives the same gm within 3e-5 of itself.

Mismatch curvatures from nodesets
   The curvature of gm in a step of 1 mV is about 1e-8 of gm, under the default tolerance. Started from nodesets, the steps stopped earlier than gmin stepping does, the curvatures changed by up to 13 times and some changed sign (the replica's from −6.9 to 92.5 per V², relative to gm), and the model's expected extremes of 30 samples moved by 0.14 % and their spreads by 5 %. The schematic and mismatch decks now converge to reltol 1e-7, vntol 1e-12 and abstol 1e-16, and the curvatures agree with those of gmin stepping within 0.3 %.

Overshoot and trapezoidal ringing
   With the step chosen by the truncation error, the trapezoidal method rang where the start window closes and the bypass switches open, and pdrelease's overshoot at tt read 0.008 to 0.027 % for step caps from 20 ns to 1 µs, against 0.018 % with the fixed 50 ns step. Gear integration at trtol 1 with a 1 µs cap reads 0.0178 % there.

The figures that the testbenches print, before (previous commit) and after, from ``signoff sim signoff/kembias.toml BENCH --corner tt,slow`` on the extracted core (the op testbench with its 30 samples) and ``signoff sim signoff/kembias_headroom.toml headroom --corner tt,slow`` on the schematic. A figure with a limit may move by a tenth of its margin, and one without by 1 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt before
     - tt after
     - slow before
     - slow after
   * - op.gm_ms (mS)
     - 19.125 to 30.625, at tt 24.5 to 25.5
     - 24.5880
     - 24.5881
     - 21.7168
     - 21.7168
   * - op.gm_ms over 30 samples, least and largest (mS)
     - 19.125 to 30.625
     - 23.024, 26.265
     - 23.024, 26.265
     - 20.117, 23.337
     - 20.117, 23.337
   * - op.gm_ms over 30 samples, σ over mean
     - at most 0.03
     - 0.03423
     - 0.03423
     - 0.03842
     - 0.03842
   * - noise_rf.nf_added_db
     - at most 0.15
     - 1.617e-5
     - 1.618e-5
     - 1.560e-5
     - 1.560e-5
   * - noise_rf.nf_choke_db
     - reported
     - 0.08281
     - 0.08281
     - 0.07724
     - 0.07724
   * - noise_lf.idnoise_pct
     - at most 0.05
     - 0.01610
     - 0.01610
     - 0.01682
     - 0.01682
   * - noise_lf.vn100k_nv
     - reported
     - 12.291
     - 12.291
     - 11.891
     - 11.891
   * - zback.z10meg_ohm
     - at most 100
     - 75.189
     - 75.189
     - 82.035
     - 82.035
   * - zback.zpeak_ohm
     - at most 100 (stretch)
     - 75.444
     - 75.444
     - 84.234
     - 84.234
   * - ripple.ripple_pct
     - under 0.1
     - 0.031232
     - 0.031231
     - 0.022688
     - 0.022688
   * - ramp.settle_us
     - at most 200
     - 54.27
     - 54.10
     - 85.11
     - 84.94
   * - ramp.overshoot_pct
     - reported
     - 0.01798
     - 0.01791
     - 0.02882
     - 0.02875
   * - ramp.ibias_ua
     - at most 300 at tt
     - 298.566
     - 298.565
     - 236.207
     - 236.208
   * - pdrelease.settle_us
     - at most 200
     - 46.35
     - 46.17
     - 77.18
     - 76.95
   * - pdrelease.overshoot_pct
     - reported
     - 0.01796
     - 0.01784
     - 0.02898
     - 0.02892
   * - slowramp.gm_ms (mS)
     - 19.125 to 30.625
     - 24.5879
     - 24.5879
     - 21.7168
     - 21.7168
   * - stability.pm_fvf_deg
     - at least 45
     - 72.10
     - 72.10
     - 73.91
     - 73.91
   * - stability.pm_replica_deg
     - at least 45
     - 88.49
     - 88.49
     - 88.54
     - 88.54
   * - stability_release.pm_release_deg
     - at least 45
     - 73.11
     - 73.11
     - 79.65
     - 79.65
   * - pdcurrent.pd_own_na
     - reported
     - 855.21
     - 855.21
     - 519.05
     - 519.05
   * - pdcurrent.pd_lna_na
     - reported
     - 0.029009
     - 0.029009
     - 0.0038822
     - 0.0038822
   * - headroom.sat_margin_mv (schematic)
     - at least 50
     - 92.03
     - 92.03
     - 77.68
     - 77.62
   * - model.error_pct
     - at most 10
     - 0.1065
     - 0.1065
     - 0.07818
     - 0.07821
   * - model.vn100k_model_nv
     - reported
     - 12.304
     - 12.304
     - 11.900
     - 11.900
   * - model.nf_added_db
     - reported
     - 5.926e-6
     - 5.926e-6
     - 4.176e-6
     - 4.176e-6
   * - model.gm_sigma_pct
     - reported
     - 3.1737
     - 3.1736
     - 3.5411
     - 3.5409
   * - model.gm_largest30_ms, its spread (mS)
     - reported
     - 26.181, 0.3872
     - 26.182, 0.3872
     - 23.273, 0.3767
     - 23.274, 0.3767
   * - model.gm_smallest30_ms (mS)
     - reported
     - 22.993
     - 22.994
     - 20.132
     - 20.134

Every other figure that these runs print moved by less than 0.04 % of itself, the model's breakdown, source shares and mismatch shares among them. The injector current of the headroom testbench is 5e-17 nA at tt either way. Outside CI, at the crossing that the start window is shortest (ss, 0 C, 1.62 V, low passives, extracted core), settle_ramp went from 73.31 to 73.10 µs and settle_pd from 65.30 to 65.02 µs. The ramp's overshoot there went from 0.0305 to 0.0292 %, 4 % of itself, a figure that the step choice moves as much as described above.

Run time with the drawn blocks
------------------------------

The drawn mirror and power-down blocks, their configurations, the sinks' filter and the planted faults that now rebuild the layouts made the whole run longer. ``time bash .ci/run`` on a fresh clone with an empty HOME took 24 min 30 s on eight cores and 120 CPU-minutes (114.1 user, 5.9 system) at commit 555f6e5, over the budget of 100 CPU-minutes for two cores.

Two causes were found. Every run of the extracted chain costs about 15 % more with the three extractions in it (the ripple testbench at tt, 6.6 s against 7.6 s of CPU time on a single run), because the mirror, the power-down block and the sinks' filter add 101 resistor segments, 47 MIM units and 32 MOS devices to the extracted netlist. The larger part was the slow corner. There Newton's iteration from bench/nodesets.spice fails, because the inner nodes of the pair strings, which no nodeset names, start far from their point at ss and 0 C, and dynamic gmin stepping then took about 40 s of an analysis (ripple at slow 58 s against 8 s at tt, an op sample 26 s against 7.5 s). Nodesets on every named net at their slow values still fell back, and nodesets on the strings' inner nodes would name the extraction's anonymous nets, which change with every drawing.

bench/nodesets.spice now sets gminsteps to 2, two fixed gmin steps and then source stepping. ripple at slow takes 18 s and an op sample at slow 11 to 24 s, and gm and the ripple figure agree with dynamic stepping within 1e-9 of themselves. The six op-based testbenches of the chain at slow took 4.8 CPU-minutes against 8.7 (``signoff sim signoff/kembias.toml ripple stability stability_release zback noise_lf noise_rf --corner slow``). The planted Rg bypass, which ran against two rows, runs against the gate-noise row alone. At commit 7147220 the run took 21 min 17 s on eight cores and 104 CPU-minutes (98.3 user, 5.7 system). On two cores (``taskset -c 0,1 bash .ci/run``, nproc 2, on a fresh clone of ea1c421, which adds a comment) it took 58 min 50 s and 112 CPU-minutes (106.3 user, 5.4 system), while ``make plots`` and ``make cascode`` ran on other cores of the machine. Both exceed 100 CPU-minutes by 4 and 12 %. The run on two cores finished within half of the 120 minutes, so the excess is in the CPU budget and not in the time. No further saving was found that changes no figure: the op testbench's 155 runs take about 20 to 25 CPU-minutes (an estimate from single runs), of which 5 s a run is the kit's model expansion for 1,584 MOS devices, 420 of them the core's dummies, and the model testbench 4 to 6 minutes a corner, about 100 s of it in the mismatch steps on the schematic.

At commit 5af5037, with the pdpulse testbench added at five corners, ``/usr/bin/time -v bash .ci/run`` on a fresh clone took 12 min 20 s on eight cores and 61 CPU-minutes (56.2 user, 4.4 system). The drop against the run at 7147220 was not traced. A single ripple run at tt spends about 7 s in ngspice, as it did at that commit.

Supply ripple at cold_fast
--------------------------

The ripple row read 0.030 % at cold_fast on the fourth attempt and 0.056 % on the fifth (extracted core). An AC run with 10 mV on the supply at 1 MHz that splits M1's current into gm·vgs and gds·vds shows the path. On the schematic at cold_fast:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Fourth attempt
     - Fifth attempt
   * - LNA current ripple (%)
     - 0.0436
     - 0.0552
   * - through M1's drain, gds·vds (%), in phase with the supply
     - 0.0622
     - 0.0618
   * - through M1's gate, gm·vgs (%), against the supply
     - 0.0190
     - 0.0064
   * - M1's drain (µV)
     - 279
     - 274
   * - M1's gate (µV)
     - 11.9
     - 3.4
   * - vcas (µV)
     - 60.5
     - 62.2
   * - M1's gds (mS)
     - 4.25
     - 4.31

The supply reaches the LNA current through the LNA's own cascode. M2's drain is the supply through Ld, and M2's drain conductance and its gate-drain capacitance into vcas move M1's drain by about 275 µV for 10 mV. M1 at 0.24 V of drain voltage has a gm over gds of about 6.6 at cold_fast, so that path alone gives 0.062 %. The chain's own ripple at the gate arrives in opposite phase and cancelled part of it. The larger followers cut the gate's ripple from 11.9 to 3.4 µV, so less is cancelled, and the bias chain itself carries less ripple than before. The only repair inside kembias is more capacitance on vcas. Cvc of 9 units instead of 3 gives 0.049 % and 30 units 0.045 % at cold_fast on the schematic, because M2's drain conductance stays. It is not made, since it would fill the MIM columns that are kept for the sinks' filter, and the row keeps 0.044 % of margin.

Follower margin at a quarter of its current
-------------------------------------------

The stability_fvf_release row read 76.0° at fast on the fourth attempt and 62.8° on the fifth (extracted core). On the schematic at fast the stability_release testbench gives 78.5° at 7.4 MHz for the fourth attempt and 61.1° at 7.8 MHz for the fifth, and this loop gain:

.. list-table::
   :header-rows: 1

   * - Frequency
     - Fourth attempt
     - Fifth attempt
   * - 100 kHz
     - 67.4, −62°
     - 84.3, −65°
   * - 1 MHz
     - 7.74, −89°
     - 9.45, −92°
   * - 4 MHz
     - 1.92, −96°
     - 2.25, −106°
   * - 7 MHz
     - 1.05, −101°
     - 1.14, −117°
   * - 20 MHz
     - 0.303, −114°
     - 0.248, −136°

Beyond the dominant pole the phase now falls 45° under −90° near 20 MHz, against about 45 MHz before. The pole that moved is at nf, the node between the two sections of the output follower's composite device. At a quarter of its current the native devices run in weak inversion, where gm does not grow with width, and the top section's fourfold fingers load nf with about four times the capacitance. With the top section back at 14 fingers and the bottom kept at 56, the margin at fast is 78.8° and stability_fvf 89.4° on the schematic. With the bottom section at 14 instead, it is 39.2°. The repair costs no current but is not made. The follower rows draw top and bottom fingers alternately on shared diffusion, so a smaller top section needs the rows redrawn, and the replica follower's top section must shrink with it to keep both followers at one current density, which would raise σ(gm) by about 3 % of itself (the model's shares of xfrt and xft grow from 2.0 to 7.9 % of the variance at tt). The row keeps 17.8° over its limit at fast.

Drawn mirror and power-down blocks
----------------------------------

kembias_mirror (layout/kembias_mirror.tcl) is 221.35 µm by 131.82 µm. Rf is ten straight 126 µm segments of 0.69 µm res_high_po with abutting rings and a dummy segment at both ends, as tall as four MIM rows, and Cf is six columns of 4, 4, 4, 4, 4 and 2 units of 30 µm beside it. The bottom plates leave through the generator's own outer metal4 strip on each column to a metal4 vdd bar under the array, and the top plates rise to a metal4 vpf bar over it, both 0.6 µm clear of the generator's metal4 at the column ends. No metal3 comes near the capm, so the capm.11 errors of the core did not arise.

kembias_pd (layout/kembias_pd.tcl) is 201.47 µm by 148.88 µm. The delay and detector resistors stand in a top band as rows of 100 µm segments of 0.35 µm res_high_po with a dummy at both ends (50 for xdelayres and 30 for xsenseres), joined head to head in metal1, beside the 10 µm sense MIM and the 3 by 3 array of 35 µm delay MIM units. The devices stand in one row under the band, with the clamps at the right end, where their pins leave the bottom edge. The bypass PMOS devices with their wells on vp and on ird each have a well of their own. Each 20 µm bypass PMOS is drawn as two single-finger 10 µm devices, which LVS merges.

Each block has its own configuration of kind analog, with one row of the project's own at the five corners, from a testbench of the block extracted in the whole chain on schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason for the limit
   * - mirror_filter (signoff/kembias_mirror.toml), attenuation of vp at vpf at 100 kHz, AC current injected into vp
     - at least 30 dB
     - the model's reference share, 0.8 to 2.0 % of the 100 kHz gate density at the present 32.2 to 34.6 dB, would stay under 6 % at every corner at 30 dB. The low passives of the fast corners leave the least margin.
   * - window (signoff/kembias_pd.toml), start window from pd's falling edge to the window's close
     - 80 to 200 µs
     - with ss models the mirror's gates and the LNA current settle within 1 % 62 µs (hot_slow) to 76 µs (slow) after release on the schematic, and Rf must come in after them. The close moves the LNA current by under 0.07 %, so it may come as late as the 200 µs of settle_pd.

On the schematics the window is 111.8, 137.7, 92.0, 88.0 and 139.6 µs at tt, slow, fast, cold_fast and hot_slow. At ss, 0 C, 1.62 V with low passives it is 82.5 µs against a settling time of 63.8 µs. The extracted window is 6 to 9 % longer, because Magic puts 1.01 pF of wiring on the delay node, mostly metal4 over metal3 across the MIM plates in addition to the MIM device (4.6 % of 22 pF), and the 50 segments give 5.023 MΩ against 4.976 MΩ for one 5000 µm device (0.95 %). The rest, 1 to 3 %, is not traced. The mirror's attenuation on the extraction is about 0.2 dB above the schematic's, mostly from 1.78 pF of wiring between vpf and vdd in parallel with Cf.

Traps met in drawing them:

Pin pads under metal3's minimum area
   The first vp and vss pin pads of the mirror, 0.4 µm squares of metal3, broke met3.6 in KLayout and Magic. Each is now a 0.4 µm wide metal3 strip up to the top of the resistor's ring.

Cell names with a dot
   Magic took generator cell names such as p_10_0.15_2 for file names. Dots in unit names are now written as p.

Vias on the gate contacts
   With botc 0 the generator moves the device down inside its ring, so vias placed at the ring's centre line met the gate contacts (42 m1.2, 14 m2.2 and 5 li.3 in KLayout). Each via and body tie now sits at its own column's centre.

Alternating gate contacts
   At l = 0.15 µm the generator puts the gate contacts of alternate fingers at the top and the bottom whatever botc says, so a two-finger bypass PMOS left its second gate floating (LVS: 17 PMOS against 15). Each is now two single-finger devices.

MIM array plates
   The generator's 3 by 3 MIM array joins plates only within a column. A metal4 bar under the array joins the top plates and one over it the bottom plates, each 0.3 µm clear of the other plate's stubs.

Wire estimates in the schematic
   LVS refuses ideal elements, so the ``cw_`` capacitors of kembias_pd.spice failed the match. The drawn block's extraction replaces them, and they are removed.

Faults that patch a drawn block's schematic alone
   Once kembias.toml simulated the extracted power-down block, rg_bypass_on.patch, which changed only circuit/kembias_pd.spice, left the drawn block unchanged. Its extraction no longer matched the patched schematic, so it kept Magic's own net names, every ``.nodeset`` on the block's nets failed in ngspice, and the fault runs gave no value at any corner. The patches of the drawn blocks (rg_bypass_on and cf_to_vss) now change the layout script with the schematic, and their faults rebuild the copy with ``make layout``.

Sinks' gate filter
------------------

The vcas diode xdvc also biases the level-shift sinks xnls and xnlsr. Its noise voltage on nvd became a current in the output sink, which the output follower turned into gate voltage, and the model put 35 to 45 % of the 100 kHz gate density there. Rsf (res_high_po, 0.35 µm by 510 µm, about 460 kΩ) and Csf (18 MIM units, about 33 pF) now filter the sinks' gate line nvdf, with a corner near 10 kHz. Because nvdf draws no current, Rsf moves no operating point, and gm at tt, slow and cold_fast is unchanged to the last printed digit on the schematic. A 2 µm nfet in kembias_pd shorts Rsf while the start window is open, as the bypasses do Rf and Rg, so the sinks' gates follow the diode at turn-on. nvd stays under 0.8 V, so an nfet alone is on at 1.62 V, and both ends of Rsf sit at one voltage when it opens.

The table gives the noise_lf testbench on the schematic before and after the filter (``signoff sim signoff/kembias.toml noise_lf --corner CORNER --schematic``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - cold_fast
     - hot_slow
   * - drain noise before (%)
     - 0.0164
     - 0.0170
     - 0.0140
     - 0.0182
     - 0.0149
   * - drain noise after (%)
     - 0.0135
     - 0.0134
     - 0.0120
     - 0.0158
     - 0.0117
   * - gate density at 100 kHz before (nV/√Hz)
     - 12.42
     - 11.95
     - 13.50
     - 12.87
     - 12.51
   * - gate density at 100 kHz after (nV/√Hz)
     - 9.52
     - 8.79
     - 10.92
     - 10.42
     - 9.29

The worst corner stays at 0.0158 %, above the 0.012 to 0.013 % that removing both shares was expected to leave. In the band from 10 kHz to 1 MHz the replica's flicker noise (32 % of the power at tt and 42 % at cold_fast) and Rg's thermal noise (26 and 22 %) still dominate, because the lower end of the band lies only 1.5 to 5 times above the corner of Rg and Cg. The output sink's own noise is 16 % at tt and 9 % at cold_fast, the diode's, which still reaches vcas, 4 and 6 %, and Rsf's own 1.5 and 1.1 % (device contributions of the same noise_lf runs).

The sinks were also tried at twice their length with the same W/L (xnls 8 µm by 8 µm, xnlsr 3.42 µm by 8 µm), which cuts their flicker noise by four. Drain noise fell only from 0.0135 to 0.0131 % at tt and from 0.0158 to 0.0155 % at cold_fast, because 56 to 62 % of the output sink's noise in the band is thermal, and gm at tt fell from 24.62 to 24.58 mS because the longer sinks no longer copy the diode exactly. The sinks keep their size. With the diode at twice its length as well, gm at tt fell to 24.51 mS against gm_typical's lower bound of 24.5 mS. Halving Rg with Cg doubled, and a quieter output follower, would each take more of the remaining density, but every MIM site of the core is now used, so neither is taken.

The planted fault rg_bypass_on.patch moves drain noise to 0.0487, 0.0524, 0.0372, 0.0508 and 0.0459 % at the five corners on the schematic with the filter in place, so it fails drain_noise at slow and cold_fast by 5 and 1.5 % only. The gate density at 100 kHz, which it moves from about 10 to 51 to 58 nV/√Hz, is the gate_noise row of the project's own (at most 15 nV/√Hz), and the fault is aimed at that row.

Short power-down pulses
-----------------------

A pd pulse of 0.2 µs from the operating point left the LNA current outside 1 % for 204.1 µs at slow (pdpulse testbench, extracted blocks), against the 200 µs of settle_pd. A minimum nfet driven from pddrive reset the start window's delay node, and at ss it needed 0.25 to 0.3 µs to take 22 pF under the Schmitt trigger's falling trip, while the clamps emptied vn, vsu, ird, vbias and vcas within a few nanoseconds. The chain then recovered through Rf, Rg and Rsf without their bypasses. Pulses of 5 ns to 0.2 µs settled in 164.7 to 204.1 µs at slow and 149.6 to 202.5 µs at hot_slow, and pulses of 0.3 µs or more restarted the window.

A wider reset alone moved the band of failing pulse widths without closing it. At 4 µm with its gate on pd, a 20 ns pulse at slow still set the chain back without a restart (181.9 µs), and at 10 µm on pddrive or on pd a 5 ns pulse did (164.6 and 164.7 µs). xreset is now 10 µm with its gate on pd, ahead of the buffer, and xinputn is 0.5 µm by 3 µm, so pdbar falls slowly and the clamps act only after the delay node is empty. With xinputn at 0.6 and 1 µm, pulses of 5 and 8 ns at slow still moved the chain without a restart (110.2 and 134.0 µs). At 2 µm none did at slow, but with under 4 ns between the two thresholds. At 3 µm, over pulses of 4 ns to 0.2 µs at the five corners (``signoff sim signoff/kembias.toml pdpulse --corner tt,slow,fast,cold_fast,hot_slow --at width=...``, extracted blocks), every pulse that moved the LNA current by more than 1 % had first taken the delay node to 0.18 V or less. In a DC sweep of the buffer alone at 27 C its threshold moved from about 0.5 to 0.53 to 0.61 of vdd. Only the sizes of two devices changed, so the mismatch samples draw the same numbers as before.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that ``signoff run`` applies to a copy of the project, and each must fail the row or check named beside it in the configuration. A fault in a drawn block changes its layout script as well as its schematic, and the copy is rebuilt with ``make layout``, because the testbenches simulate the block's extraction.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - What it moves
     - Caught by
   * - cf_to_vss.patch
     - Cf returned to vss instead of vdd, in kembias_mirror's schematic and layout
     - supply ripple reaches the PMOS sources but not their gates
     - ripple row, 0.83 to 2.27 % against 0.1 %
   * - layout_centroid.patch
     - one unit of the PMOS common-centroid array wired to the wrong output
     - the drawn core no longer matches its schematic
     - lvs of signoff/kembias_core.toml
   * - rg_bypass_on.patch
     - the PMOS half of the bypass across Rg takes window instead of windowbar, in kembias_pd's schematic and layout, so it turns on when the start window closes and shorts Rg for good
     - the gate noise density at 100 kHz from 8.7 to 10.6 nV/√Hz to 50.8 to 57.8 nV/√Hz, five to six times
     - gate_noise row, against 15 nV/√Hz

The figures come from the fault runs of ``signoff run signoff/kembias.toml`` at commit 7147220 (extracted blocks with the patch applied). With rg_bypass_on.patch applied, ``signoff sim signoff/kembias.toml noise_lf --corner slow,cold_fast`` on the extracted blocks reads drain_noise at 0.0524 and 0.0508 % against 0.05 %, and the schematic run of the section Sinks' gate filter holds the row at the other corners (0.0487 % at tt), so that row alone would catch it by 1.5 to 5 %. The quieter chain of the sinks' filter left too little margin there, so the fault is aimed at the gate-noise row of the project's own.
