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
     - 0.773 V
     - 24.5 mS needs about 41 µA a finger (1.65 mA) at 0.35 V of drain voltage, which puts M1 near 0.77 V
   * - ird
     - about 0.95 V
     - 0.961 V
     - the composite native follower needs about 0.18 V of VGS
   * - Reference branch, Iref·Rref
     - 5 to 10 µA, about 63 mV
     - 6.9 µA, 75 mV
     - strings of 14 fingers at 3.4 µA sit at M1's inversion level, about 1.4 µA a square
   * - Replica current
     - about 160 µA
     - 165 µA
     - four fingers at M1's 41 µA a finger
   * - Follower currents
     - 10 and 60 µA
     - 14 and 83 µA
     - each includes its level-shift sink (3.4 and 22 µA)
   * - Cdec, Riso
     - 40 to 50 pF, about 35 Ω
     - 119 pF, 20 Ω
     - the impedance at and above 10 MHz at the slow corners (see below)
   * - Own current
     - about 257 µA
     - 286 µA
     - reference 14, cascode bias 3.5, replica 165, followers 97, vcas 7, start-up and power-down 0.6

Mismatch is not inside the architecture's 3σ budget (section Budgets). The estimate from each device's gm sensitivity and its kit mismatch is σ(gm) = 4.0 % at tt against 3.0 %, and the section on gm over mismatch below gives the attempts made.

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

The locked rows hold every one of 30 fixed-seed samples within 19.125 to 30.625 mS. gm follows 1/R of res_high_po, so at cold_fast (ff, 0 C, resistors low) the nominal gm is 1.20 times the typical, 29.56 mS against 24.53 mS, and leaves 3.6 % for mismatch. The largest of 30 samples lies near 2σ above the mean, so gm_mismatch_crossings needs σ(gm) under about 1.8 % at cold_fast. The sensitivity of gm to each device's threshold, times the kit's mismatch for that device, gives σ(gm) = 4.0 % at tt. The replica against M1 is 60 % of that variance, because M1's gm moves 1.0 % for each mV of gate voltage and the replica's four fingers have σ(Vt) = 3.0 mV. The reference PMOS (10 %), the replica follower (8 %), M1 itself (6 %) and the pair's diode side (9 %) make most of the rest. Three attempts were made.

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

The replica alone needs at least ten fingers (410 µA) to bring σ(gm) to 1.8 %, so gm_mismatch_crossings is out of reach within the own-current limit. It stays in signoff/pending with its figure, and so does the project's gm_sigma row, whose 3 % budget the replica alone nearly uses at the slow corner. A netlist change also moves the fixed-seed draws between devices, so the worst sample moves by a few tenths of a mS from one netlist to the next.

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

With a 0.5 µs maximum step the transients under-resolved the turn-on, and at ss, 0 C and 1.62 V with low passives the step added a ringing that read as 58 µs of settling against 27.6 µs at 20 ns. The ramp and pdrelease testbenches now use 50 ns, within 1.2 % of the peak and 0.07 µs of the settling at 20 ns, and they print the overshoot. The overshoot was 52 % at tt and 108 % at cold_fast: vcas lags at turn-on, the replica cascode is off, ird rails to vdd, and the closed bypass carries it onto vgf and vbias. A diode-connected nfet_01v8_lvt from ird to vcas, off in operation because ird sits 0.17 V or more below vcas, now lets the replica current lift vcas instead, and the overshoot is under 0.2 % at every corner (doc/turnon.png).

Impedance peak above 10 MHz
---------------------------

Seen back from the gate, the output follower rings against Cdec, and the 10 MHz point of z_back sits on the flank of a peak of 103 Ω near 28 MHz at tt and 115 Ω near 21 MHz at hot_slow. Raising Riso to 30 Ω pushed the 10 MHz figure to 107 Ω, and a wider shunt device moved the peak by 2 to 3 Ω. Cdec from 81 to 119 pF lowers the peak by about 17 Ω and raises the follower's phase margin by about 7°. With the full-width cascodes the peak is 102 Ω at hot_slow, and the z_back_peak stretch row prints it.

Follower at a quarter of its current
------------------------------------

Just after release the output follower runs at about a quarter of its current. The stability_release testbench draws three quarters of the follower's own current, measured at each corner, off its X node. With 81 pF of Cdec the margin was 44.4° at cold_fast. With 119 pF it is at least 54°.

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

The replica stays at four fingers, because its three-finger form raised σ(gm) from 4.0 to 4.4 %. The output follower branch has 28 units with a sink of 3, the replica follower 4 units with a sink of 3/7 of a unit (7:1), the composites' top sections are as wide as their bottom sections, the shunt device has 7 fingers, and Cdec is 155 pF. The vcas branch runs at one unit to pay for it, and the own current is 288 µA at tt.

Drawn core
----------

kembias_core is drawn by layout/kembias_core.tcl, which calls the kit's Magic device generators and places and wires the cells they make. ``make layout`` writes build/layout/kembias_core.mag and kembias_core.gds, and ``make picture`` renders doc/kembias_core_layout.png from that GDS. The picture shows drawn geometry only. Every count and unit size is set in the tables at the top of the script, and the arrays are laid out from those counts, so a resize is an edit of the tables.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - xpa, xpb and the output units xprep, xpfb, xpfr, xpvc
     - 70 units of 16 µm by 4 µm in 5 rows of 14, common centroid, with a ring of dummy units
   * - Cascodes xca, xcb, xcrep, xcfb, xcfr, xcvc
     - 49 units of 8 µm by 0.5 µm in 3 rows of 17, common centroid with xcfr at the centre, dummy ring
   * - Reference pair xa1, xa2, xb1 to xb8 and xnc
     - 11 strings of 14 fingers (5 µm by 0.15 µm) in one row, b b a b b nc b b a b b, with dummy strings around
   * - Native followers xfrt, xfrb, xft, xfb
     - 42 units of 10 µm by 0.9 µm in 3 rows of 14, common centroid, dummy ring
   * - xpc, xsup and the single NMOS devices
     - one row each, every device in its own guard ring
   * - Resistors
     - straight res_high_po segments with a dummy segment at each end of a block. Rref is one segment of 93.5 µm, Rg 14 of 90 µm, Rpc 6 of 90 µm. The level shifts are interdigitated, six 38.8 µm segments of xrlsr around one 38 µm segment of xrls.
   * - MIM capacitors
     - columns of at most 19 units, one capacitor a column, beside the devices. Cpc and Rpc form their own row next to the cascodes.

Each device terminal rises on metal2 to a horizontal metal3 track in a channel beside its row. A net that leaves its channel, and every port, runs on a vertical metal2 spine between the devices and the capacitors, and the ports are labelled on their spines. The capacitor plates leave their columns in metal4 to metal3 tracks below the array. The PMOS gates leave below their rows and the drains above. Tracks are 1.2 µm apart and spines 3 µm apart, wider than the rules need, because wiring on the followers' X nodes and on vpf and vpcf degrades the output follower and the supply rejection (see below).

Guard rings are the generators' own, abutted within an array. A unit whose source is on the body net is tied to its ring in local interconnect. The native units keep separate rings because abutted ones leave their tip implants 0.66 µm apart, under hvntm.2. Segments of the two level-shift resistors keep separate rings too, since rings of unequal length put their contacts out of line (licon.2). The generator limits a MIM to 30 µm a side without an error, so the script raises its limit for the 32 µm xcls.

The schematics lost their estimated wire capacitors, which LVS cannot match. Nothing else in circuit/ was changed for the layout.

Extraction against the schematic
--------------------------------

LVS merges series segments by length, but the res_high_po model gives every segment its own head resistance and 0.247 µm of extra length. A resistor drawn in n segments therefore simulates n − 1 heads above its single schematic device. Rref is drawn whole for this reason. The extracted xrlsr is about 2.4 % above its schematic value while xrls, in one segment, is exact. With the core extracted, gm at tt is 24.51 mS against 24.56 mS on the schematic (``signoff sim signoff/kembias_core.toml op --corner tt``, with and without ``--schematic``).

The extraction carries far more capacitance than the estimates did. The output follower's X node (ifb) has about 0.22 pF to ground and to other nets besides its share of Cls, sl about 0.11 pF, and sg about 65 fF. Added one at a time to the schematic at tt, 220 fF on ifb raised z_back from 78 to 88 Ω, 120 fF on sl to 85 Ω, and 80 fF on sg to 82 Ω, and 100 fF on ifb alone cut the follower's phase margin from 53 to 47°. vpcf and vpf are held to vdd by Cpc and Cf, so their wiring to any other net lets supply ripple into the cascode and mirror gates. 150 fF from vpcf to vss alone raised the ripple at tt from 0.012 to 0.047 %. Bringing the PMOS gates out below their rows, moving Cpc and Rpc beside the cascodes, and spreading the tracks and spines brought vpcf to about 0.1 pF of wiring to nets other than vdd.

The extracted core's figures are in the table below, from ``signoff run signoff/kembias_core.toml`` (gm) and ``signoff sim signoff/kembias.toml BENCH --corner CORNER --samples 0`` for the other rows, with kembias_mirror and kembias_pd on their schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - cold_fast
     - hot_slow
     - Status
   * - gm (mS)
     - 19.125 to 30.625
     - 24.51
     - 21.73
     - 28.34
     - 29.48
     - 21.44
     - met
   * - z_back (Ω)
     - at most 100
     - 103.3
     - 134.6
     - 80.7
     - 81.0
     - 139.5
     - missed at tt, slow and hot_slow
   * - stability_fvf (deg)
     - at least 45
     - 40.8
     - 42.4
     - 40.4
     - 39.1
     - 44.1
     - missed at every corner
   * - stability_replica (deg)
     - at least 45
     - 89.4
     - 89.4
     - 90.0
     - 89.6
     - 89.4
     - met
   * - ripple (%)
     - under 0.1
     - 0.044
     - 0.090
     - 0.0053
     - 0.010
     - 0.106
     - missed at hot_slow

At tt alone, nf_added is 1.4e-5 dB, drain_noise 0.020 %, settle_ramp 25.2 µs, settle_pd 19.7 µs, startup 24.51 mS and the current 241.3 µA, all inside their limits. The output follower and the supply rejection need more margin against wiring than the first cut's schematic had. The misses above are open against the circuit, not the layout's checks, which pass.

Run times on this machine, with two cores: ``make layout`` 3 s, ``signoff extract signoff/kembias_core.toml kembias_core`` 27 s, and ``signoff run signoff/kembias_core.toml -j 2`` about 2 to 3 minutes, of which DRC (KLayout and Magic) takes 80 to 120 s, LVS 25 to 35 s, extraction 22 to 34 s, the op testbench at five corners about 90 s and the layout fault about 25 s.
