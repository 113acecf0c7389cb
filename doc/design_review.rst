Design review
=============

The kembias architecture was reviewed before design work by reviewers who had only the specification and that document. They worked concrete cases by hand against the kit's model files and ran no simulation. A second reading of the architecture added the last two rows. Each row below gives the failing case, its severity, the fix taken, and the run that covers it. The covering rows run in ``signoff run signoff/kembias.toml`` at tt, slow, fast, cold_fast and hot_slow, and the device margins in ``signoff run signoff/kembias_headroom.toml``. The review of the first cut added the next five rows, the review of the drawn core with the model the next three, the review of the work on gm over mismatch the next five, the review of the drawn chain the next two, and a testbench of short pd pulses the last row.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Settling after pd release and after the 10 µs ramp was budgeted as 1 % of the filter voltage. At the slow corner 1 % of current needs about 6.5 Rf·Cf, about 205 µs.
     - blocks settle_ramp and settle_pd
     - kembias_pd closes bypass switches across Rf and Rg during power-down and for a start window of about 50 µs (res_high_po and MIM delay with a Schmitt trigger, reset by pd and by low vdd). The reference's start-up injector was made strong enough to pull vp and the bypassed Cf down within a few µs.
     - settle_ramp and settle_pd rows
   * - Mrep's flicker noise alone exceeds the drain-noise limit (0.046 to 0.062 % unfiltered).
     - blocks drain_noise
     - The replica loop closes around a small replica FVF, and Rg and Cg (about 24 µs) filter the loop node before the output FVF.
     - drain_noise row, with each block's share printed by the noise_lf testbench
   * - Riso of 30 Ω cannot damp the output FVF against 10 pF of Cdec.
     - likely misses stability_fvf
     - Cdec is 155 pF and Riso 20 Ω, with 86 µA in the output follower. On the extracted core the margin is 76 to 81°.
     - stability_fvf row (loop broken at the shunt device's gate stopper by double current injection). The run at a quarter of the follower current is the stability_fvf_release row.
   * - The 10 MHz impedance budget left out the choke's 22 Ω series resistance.
     - likely misses z_back
     - The budget carries the choke. The output FVF has a level shift so that its shunt device runs at moderate inversion, and a composite native follower, which raise its loop gain.
     - z_back row
   * - The gm mismatch budget counted only Mrep, at 2.1σ.
     - likely misses gm_mismatch at fast
     - Every gate-setting device is budgeted at 3σ. The reference PMOS unit was raised to 16 µm by 4 µm and the replica to four fingers. σ(gm) is still above the 3 % budget, and the gm_sigma and gm_mismatch_crossings rows stand in signoff/pending with the attempts in the design notes.
     - gm_mismatch row, 30 samples at each corner
   * - The constant-gm tracking to M1 was assumed, and the reference's operating point was inconsistent (5 µA through 20 kΩ puts the pair far from M1's inversion level).
     - risk to gm at slow and fast
     - The pair is built from M1's own finger in strings of 14 in series, at about 1.4 µA a square against M1's 1.3, so it shares M1's bin. Iref·Rref is about 75 mV.
     - gm row at each corner (21.46 to 29.56 mS against 24.53 at tt), and the tracking sweep in doc/crossings.rst
   * - Reference-pair mismatch: strings of 7 fingers against 4 strings give about 2.3 mV of offset, 3.7 % of gm, which a 30-sample run can hide.
     - risk to gm_mismatch
     - The pair is 28 fingers against 112 (two and eight strings of 14), about 1.3 mV or 2 % of gm. The total σ(gm) is still above the budget and is listed.
     - gm_mismatch row, and the gm_sigma row (σ over mean at most 0.03), which stands in signoff/pending
   * - The output current mirror was left out of the drawn core, so the 16:1 to 32:1 ratios could not be laid out in common centroid with the reference PMOS.
     - risk to gm after layout
     - The cascoded PMOS outputs are in kembias_ref, inside kembias_core, as one array with the reference PMOS. kembias_mirror keeps only Rf and Cf, and vpf is a port of the core.
     - drawn_core in signoff/pending (LVS and the extracted gm row, once drawn)
   * - Output mirror headroom. The follower mirrors xpfb and xpfr keep 12 to 40 mV of vds − vdsat at every corner, and at ff, 85 C, 1.62 V with low passives they, xcfb, xcfr and the vcas cascode are in triode and the ripple reads 0.092 %.
     - risk to ripple and to gm at the crossings
     - Full-width follower cascodes, level shifts of 0.28 V, no cascode on the vcas branch, and xpc at 2.5 µm. The least margin is 55 mV at the five corners and 57 mV at the crossings.
     - sat_margin row (at least 50 mV) of signoff/kembias_headroom.toml, and the crossing table in doc/crossings.rst
   * - Start-up at cold_fast. vsu stays at 1.33 V because the sense device loses to the pull-up where vn is lowest, so the injector is never released and leaks 4.5 nA into the reference.
     - risk to gm and start-up
     - The sense device is a string of the pair's own fingers. vsu is under 20 mV at every corner and crossing.
     - injector row (at most 1 nA) of signoff/kembias_headroom.toml, startup row
   * - Transient time step. The 0.5 µs step under-resolves the turn-on, where the LNA current spikes by 53 % at tt, and adds a false ringing to settle_pd at ss, 0 C, 1.62 V with low passives.
     - false settling figures, and an unseen spike
     - 50 ns maximum step, and overshoot_pct printed. A diode-connected lvt device from ird to vcas takes the replica current while vcas lags, which brings the spike under 0.2 %.
     - settle_ramp and settle_pd rows, overshoot_pct of the ramp and pdrelease testbenches
   * - Impedance above 10 MHz. Seen back from the gate the impedance peaks at 103 Ω near 29 MHz at tt and 114 Ω near 22 MHz at slow, and 10 MHz sits on the flank (97 Ω at hot_slow).
     - risk to z_back after extraction
     - Cdec from 81 to 155 pF and 86 µA in the output follower, which also holds the extracted X node's wiring. The peak is printed from 1 to 100 MHz. On the extracted core z_back is at most 80 Ω and the peak at most 86 Ω.
     - z_back row, and the z_back_peak stretch row
   * - Follower stability after release. The output follower runs at about a quarter of its current just after release, and no testbench shows its margin.
     - risk of ringing at release
     - The stability_release testbench draws three quarters of each corner's own follower current off the X node. On the extracted core the margin is at least 72°.
     - stability_fvf_release row (at least 45°)
   * - The cold_fast nominal was read as gm following 1/R. On the extracted core it was 29.33 mS, 1.194 times the typical, and the resistor gave +15.5 % of it. The MOS corner, 0 C and 1.98 V gave the other 3.4 %, at which none of the first three attempts at gm over mismatch aimed.
     - misread analysis, risk to gm_mismatch_crossings
     - The model breaks every corner's nominal into passives, MOS models, temperature, supply and their interaction. The fourth attempt matched the replica's drain voltage to M1's and lowered vcas, and cold_fast is now 28.22 mS, 1.148 times the typical. The fixed-seed run still misses the row by 0.28 mS, so it stays in signoff/pending with the analysis in the design notes.
     - gm_*_pct figures of the model testbench at every corner, gm and gm_mismatch_crossings rows
   * - The replica cascode was a copy of M2, so that M1 and the replica see one drain voltage. M2's drain sits near vdd, and its DIBL put M1's drain 29 to 63 mV above the replica's, so M1 carried 10.30 to 10.62 times the replica's current instead of 10.
     - gm error at the ff corners
     - The replica cascode has eight fingers, half of M2's current density, and M1's current is 9.88 to 9.96 times the replica's at the five corners. vcas is 0.14 V lower, and M1 keeps 88 mV of saturation margin at the slow corner.
     - gm rows, sat_margin row of signoff/kembias_headroom.toml
   * - The vcas generator's diode xdvc, which also biases the level-shift sinks, and the output follower's sink xnls give 39 % and 15 % of the 14.2 nV/√Hz at the LNA gate at 100 kHz (tt, schematic).
     - noise margin only
     - None taken. The model's source shares show that 97 to 99 % of the diode's gate noise takes the path through the output sink, whose current noise the output follower turns into gate voltage. The replica sink's path is filtered by Rg and Cg, and the path through vcas is under 3 %. An RC on the sinks' gate line would remove both shares, and is the repair to take if a noise row needs it. drain_noise is at most 0.020 % against 0.05 %, and the added noise figure at most 2e-5 dB.
     - share_vcas_diode_pct, share_level_shift_sinks_pct and diode_output_sink_pct of the model testbench, drain_noise row
   * - The out-of-reach analysis of gm over mismatch counted only the replica. It said that σ(gm) at cold_fast could reach about 2.8 % only with a replica of about ten fingers (+250 µA), while the model's own variance table put 42 % of σ(gm)² in the pair strings, the reference PMOS and the followers, which can grow in gate area at the same current and current density.
     - misread analysis, a row wrongly held out of reach
     - The pair strings, the PMOS mirror and output units and both followers have four times their gate area at the same currents (attempt 5 in the design notes), and the row is not held out of reach.
     - gm_sigma_pct and mismatch_*_pct of the model testbench, ``make yield`` (200 samples at cold_fast and hot_slow under another seed), gm_mismatch_crossings row
   * - Typical gm raised for margin. The largest of 30 samples lies at the nominal times (1 + 2.04σ) with a spread of 0.51σ, and every 0.1 mS added at tt adds about 0.125 mS at cold_fast, so a typical gm raised from 24.59 toward 24.70 mS moves the cold_fast test by about as much as the area gains.
     - risk to gm_mismatch_crossings
     - Rref is set only to hold the typical gm at 24.59 mS, and the cold_fast ratio is not traded for gm_typical margin.
     - gm_typical and gm_mismatch_crossings rows
   * - The cascode bias string xnc and the start-up sense string xsense are instances of the pair's string. At 28 fingers a string and the same density xnc would carry 1.7 µA instead of 3.4, xpc's VSG would drop by 65 to 90 mV, and the mirrors would fall under 50 mV of saturation margin.
     - risk to ripple and to the mirror margins
     - The pair uses a 28-finger string of its own, and xnc and xsense stay on the 14-finger string. The least saturation margin is 59 mV on the schematic.
     - sat_margin and injector rows of signoff/kembias_headroom.toml, ripple row
   * - A native cascode on side b of the pair (nfet_03v3_nvt, 10 µm by 0.5 µm, gate on vn) was added to take vdd off the pair's drains. At 1.62 V with ss models vp sits only 35 mV (slow) to 170 mV (hot_slow) above vn, and at ss, 0 C, 1.62 V with low passives 30 mV below it, so the cascode ran in triode and the saturation margin read −11.8 mV at slow and 6.2 mV at hot_slow. With the longer strings the pair's drains carry almost no supply, and on an intermediate circuit with 56-finger strings the cascode moved gm at cold_fast by only 0.13 % (schematic).
     - blocks sat_margin, and no gain on gm
     - The cascode was removed, and side b's drains are on vp again. The supply term that is left at cold_fast comes from M2's DIBL in the LNA fixture, which moves M1's drain voltage while the replica's stays put, and from the vcas branch.
     - sat_margin row of signoff/kembias_headroom.toml, gm_supply_pct of the model testbench
   * - The start window is set by a res_high_po and a MIM, and it is 41 % shorter at low passives than at the slow corner, while the time that the larger mirror gates take to charge is set by the transistors. At ss, 0 C, 1.62 V with low passives the six-plate window closed 59 µs after the ramp with vpf still 4 to 5 mV off, and settle_ramp read 182 µs against 200 µs (schematic of the same intermediate circuit).
     - risk to settle_ramp and settle_pd at a crossing
     - The delay capacitor is nine plates, about 1.5 times the six-plate window.
     - settle_ramp and settle_pd rows, and the crossing runs of doc/crossings.rst
   * - A filter on the sinks' gate line takes only the vcas diode's share, the path through the output sink, out of the 100 kHz gate density. The replica's flicker noise, Rg, the sinks' own noise and the output follower stay, so drain noise falls from 0.0182 to 0.0158 % at cold_fast (schematic) and not under the 0.012 % that removing the diode's and the sinks' shares was expected to give.
     - noise margin only
     - Rsf and Csf (about 460 kΩ and 33 pF) filter nvdf, bypassed by the start window. Longer sinks at the same W/L took only 3 % more and moved gm at tt toward gm_typical's lower bound, so the sinks keep their size. Halving Rg with twice Cg needs 40 pF of MIM that the core has no room for. The figures before and after are in the design notes (Sinks' gate filter).
     - drain_noise row, gate_noise row, share_vcas_diode_pct and share_sinks_filter_pct of the model testbench
   * - Each later change to the circuit redraws the core. A core script that is not changed with it fails LVS against the new schematic, and a LEF view written once goes stale against the block it describes.
     - blocks the sign-off of the drawn core
     - ``make layout`` draws every block from its script and writes its LEF view from the drawn cell in the same step, and nothing built is committed. The sinks' filter was drawn into the core with its schematic, and the core's configuration checks DRC, LVS and the LEF view on every run.
     - signoff/kembias_core.toml (drc, lvs, lef) in every CI run, and the same checks in signoff/kembias_mirror.toml and signoff/kembias_pd.toml
   * - A pd pulse under 0.25 µs clamps the chain without restarting the start window, so it recovers through unbypassed filters in 204 µs at slow.
     - misses settle_pd
     - xreset on pd at 10 µm, pdbar slowed
     - settle_pd_pulse row, ``make pulses``
