Design review
=============

The kembias architecture was reviewed before design work by reviewers who had only the specification and that document. They worked concrete cases by hand against the kit's model files and ran no simulation. A second reading of the architecture added the last two rows. Each row below gives the failing case, its severity, the fix taken, and the run that covers it. All covering rows run in ``signoff run signoff/kembias.toml`` at tt, slow and fast on the schematic netlists.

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
     - Cdec is 81 pF and Riso 20 Ω. The larger Cdec moves the follower's output pole down and gives 52 to 54° of margin.
     - stability_fvf row (loop broken at the shunt device's gate stopper by double current injection). The run at a quarter of the follower current is not yet a testbench and stands in signoff/pending as fvf_release_stability.
   * - The 10 MHz impedance budget left out the choke's 22 Ω series resistance.
     - likely misses z_back
     - The budget carries the choke. The output FVF has a level shift so that its shunt device runs at moderate inversion, and a composite native follower, which raise its loop gain.
     - z_back row
   * - The gm mismatch budget counted only Mrep, at 2.1σ.
     - likely misses gm_mismatch at fast
     - Every gate-setting device is budgeted at 3σ. The reference PMOS unit was raised to 16 µm by 4 µm. The measured σ(gm) is still above the 3 % budget, and the gm_sigma row of the project configuration stands in signoff/pending.
     - gm_mismatch row, 30 samples at each corner
   * - The constant-gm tracking to M1 was assumed, and the reference's operating point was inconsistent (5 µA through 20 kΩ puts the pair far from M1's inversion level).
     - risk to gm at slow and fast
     - The pair is built from M1's own finger in strings of 14 in series, at about 1.4 µA a square against M1's 1.3, so it shares M1's bin. Iref·Rref is about 77 mV.
     - gm row at each corner (21.77 and 28.37 mS against 24.56 at tt)
   * - Reference-pair mismatch: strings of 7 fingers against 4 strings give about 2.3 mV of offset, 3.7 % of gm, which a 30-sample run can hide.
     - risk to gm_mismatch
     - The pair is 28 fingers against 112 (two and eight strings of 14), about 1.3 mV or 2 % of gm. The total σ(gm) is still above the budget and is listed.
     - gm_mismatch row, and the gm_sigma row (σ over mean at most 0.03), which stands in signoff/pending
   * - The output current mirror was left out of the drawn core, so the 16:1 to 32:1 ratios could not be laid out in common centroid with the reference PMOS.
     - risk to gm after layout
     - The cascoded PMOS outputs are in kembias_ref, inside kembias_core, as one array with the reference PMOS. kembias_mirror keeps only Rf and Cf, and vpf is a port of the core.
     - drawn_core in signoff/pending (LVS and the extracted gm row, once drawn)
