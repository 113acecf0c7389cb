kembias datasheet
=================

kembias is the gate-bias generator for the common-source device M1 of a 2.4 GHz receive LNA in SKY130, for the radio of a wearable medical patch. It holds M1's transconductance (gm) within 25 % of its typical 24.6 mS over process, supply and temperature without trim, and the noise of its own devices adds under 2e-5 dB to the LNA's noise figure (extracted blocks, ``signoff run signoff/kembias.toml``). Over mismatch, the 30 fixed-seed samples at every corner stay within the window, and the project's own σ(gm) row is still missed at tt and slow (see Unmet rows and caveats).

The bias is active and has a low output impedance. A replica of M1, four of its 5 µm by 0.15 µm fingers under an eight-finger cascode, is held at a copy of the reference current by a small flipped-voltage follower (FVF) in a loop. The loop node is filtered by Rg and Cg and drives an output FVF, a scaled copy of the replica's follower, at the cold end of the LNA's bias choke through Riso, with Cdec to ground. The followers' level-shift sinks take their gate from the vcas generator's diode through a third filter, Rsf and Csf. The current comes from a self-biased constant-gm beta multiplier on res_high_po, so M1's gm follows the reference resistor, and it reaches the replica and the followers through a cascoded PMOS mirror whose gate line is filtered by Rf and Cf. A start window in the power-down block bypasses the filters during power-up and after every power-down that moves the chain, however short.

.. code-block:: text

    vdd ──┬───────────────────────────┬──────────────────────────────────┐
    ┌─────┴─────────────────────┐ vp  │ ┌──────────────────┐             │
    │ kembias_ref               ├─────┼►│ kembias_mirror   │             │
    │ beta multiplier, Rref,    │     │ │ Rf vp→vpf,       │             │
    │ start-up, cascoded PMOS   │◄────┼─┤ Cf vpf→vdd       │ vpf         │
    │ output array (gate vpf)   │     │ └──────────────────┘             │
    └───┬──────┬──────┬──────┬──┘     │                                  │  choke, Q 15
        │ird   │ifb   │ifr   │ivc ┌───┴──────────────────────────────┐   │
        ▼      ▼      ▼      ▼    │ kembias_buffer                   │vbias──┬──⌇⌇⌇──► LNA gate
    ┌─────────────────────────────┤ replica loop, Rg and Cg,         ├───────┘
    │ kembias_core = kembias_ref  │ output FVF, Riso and Cdec, vcas  ├─────────► LNA cascode gate (vcas)
    │ + kembias_buffer            └──────────────────────────────────┘
    ┌───────────────────────────────────────────────────────────────────────┐
    │ kembias_pd: pd buffer, start window, clamps, bypasses of Rf, Rg, Rsf  │◄── pd
    └───────────────────────────────────────────────────────────────────────┘

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V, shared with the LNA
   * - vss
     - ground
     - shared with the LNA
   * - pd
     - input
     - power-down, high is off, 1.8 V CMOS
   * - vbias
     - output
     - LNA gate bias, to the cold end of the choke, decoupled on chip by Cdec (155 pF)
   * - vcas
     - output
     - LNA cascode gate bias, DC only, decoupled at the LNA

Drawn blocks
------------

Every block is drawn in Magic by a script of its own (layout/), and ``make layout`` writes each block's layout and its abstract view (LEF) into build/layout/BLOCK/. The top level joins the three blocks by their pins, and the testbenches simulate it from the three extractions, with the wiring between blocks estimated in circuit/kembias.spice. The abstract view gives the size, each pin on its metal and the rest of each metal layer as obstruction, and ``signoff run signoff/BLOCK.toml`` checks it against the layout.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (µm)
     - Pins, in port order
     - Pin metal
   * - kembias_core
     - 464.85 by 521.50
     - vdd vss vp vpc vn vsu vpf ird ifb ifr ivc vgf vbias vcas nvd nvdf
     - metal3
   * - kembias_mirror
     - 221.35 by 131.82
     - vdd vss vp vpf
     - vdd and vpf on metal4, vss and vp on metal3
   * - kembias_pd
     - 201.47 by 148.88
     - vdd vss pd vp vpf vn vsu ird vgf ifb vbias vcas nvd nvdf
     - metal4, at the bottom edge

The core's pins lie inside the block, at the channel between its devices and its MIM array. The sizes are those of the LEF views.

.. image:: kembias_layout.png

An xschem symbol of kembias (xschem/kembias.sym, with xschem/xschemrc adding its folder to the library path) has the pins of the ports table in the subcircuit's order, vdd on top, vss at the bottom, pd on the left and vbias and vcas on the right. It netlists as an instance of the subcircuit kembias, which circuit/kembias.spice and the block files define, so a schematic that places it must include those files. tests/test_symbol.py netlists a schematic that places it with xschem in batch mode and checks the order of the instance's nets.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS models
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - slow
     - ss
     - 1.62
     - 0
     - high
   * - fast
     - ff
     - 1.98
     - 85
     - low
   * - cold_fast
     - ff
     - 1.98
     - 0
     - low
   * - hot_slow
     - ss
     - 1.62
     - 85
     - high

The load is the LNA fixture of every testbench (bench/lna.spice): M1 is 40 fingers of nfet_01v8 at 5 µm by 0.15 µm with 0.6 pF added from gate to source, M2 is its cascode at the same size with its gate on vcas, and the input match (Lg 5.2 nH, Ls 1.1 nH), the 22 nH choke and the output match carry a Q of 15 at every frequency.

Each figure below names the run that made it and says whether it comes from the schematic, the extraction (kembias_core, kembias_mirror and kembias_pd extracted) or the model. The tables of doc/characteristics.rst are generated from the last ``signoff run`` of each configuration, the plots and sweeps of doc/figures.rst by ``make plots``, and doc/linearity.rst by ``make linearity``.

.. include:: characteristics.rst

Supply current and power-down
-----------------------------

The own current, the LNA excluded, is 298.6 µA at tt on the extracted blocks (current row, ramp testbench, averaged over the last 20 µs of a 400 µs transient). With pd asserted from power-up, the pdcurrent testbench averages the own and the LNA current over 200 to 300 µs of a transient at each corner. Both are reported in the pd_current and pd_lna_current rows above. The clamps hold vp to vdd and vn, vsu, ird, ifb, vbias and vcas to vss, so the LNA carries under 1 nA. kembias itself draws 0.52 to 1.55 µA with pd asserted. On the schematic at tt, about 0.55 µA of its 0.86 µA is the start-up pull-up feeding the clamped vsu and about 0.30 µA the supply detector of the start window. The areas of the drawn blocks are given under the electrical characteristics.

pd drives the reset of the start window's delay node directly, and the clamps through a buffer whose long pull-down slows pdbar's fall. The delay node is therefore emptied before any clamp acts, and every pd pulse that moves the chain restarts the start window, so the filters are bypassed while the chain recovers. The settle_pd_pulse row takes the LNA current's settling after a 0.2 µs pulse from the operating point (pdpulse testbench, extracted blocks, table above). ``make pulses`` runs the same testbench on the extracted blocks at slow and hot_slow for pulses from 2 ns to 0.5 µs. Pulses of up to 12 ns leave the LNA current within 1 % at both corners, and the longest settling is 78.3 µs at slow after a 0.3 µs pulse, the same as after a long power-down.

Noise path
----------

At 100 kHz the choke is a short, so the LNA gate sees the cold end's noise directly. The model splits the bias chain's density there, 8.7 to 10.6 nV/√Hz over the corners, into named sources (model testbench of ``signoff run signoff/kembias.toml``, extracted blocks, table above). Rg gives 24 to 41 % of the power, the level-shift sinks' own noise 21 to 35 %, the output follower 15 to 23 %, the replica loop 7 to 20 %, the mirror 2 to 5 %, Rsf 2 to 3 %, the reference 1 to 2 % and the vcas diode under 0.6 %. The replica's own flicker noise, which alone would exceed the drain-noise limit, and the reference's are filtered by Rg·Cg and Rf·Cf, whose corners lie between 4 and 7 kHz, and the vcas diode's by Rsf·Csf, whose corner is near 10 kHz, so what remains at the gate is the output stage's own noise and Rg's.

Headroom at 1.8 V sets that output stage. At 1.62 V the replica node must stay 0.3 V under vdd for the cascoded PMOS output, so the followers are native devices whose VGS stacks on the replica's, the filters are passive, and the shunt devices need level shifts pulled by long-channel sinks. The sinks take their gate from the vcas diode through Rsf and Csf, which keeps the diode's noise, 35 to 45 % of the density without the filter, off their gates. The drain-noise row, integrated from 10 kHz to 1 MHz, is at most 0.0153 % against 0.05 % (extracted blocks), and was 0.018 % without the filter. In that band the replica's flicker noise and Rg's noise dominate, because the band's lower end lies close to the corner of Rg and Cg (design notes, Sinks' gate filter). The gate_noise row of the project's own holds the density at 100 kHz at most 15 nV/√Hz.

At 2.4 GHz the choke is about 330 Ω and Cdec shorts its cold end (0.43 Ω at 155 pF), so the chain's noise current into the gate is the cold end's noise voltage divided by the choke, and Cdec sets that voltage. The model's budget (table above) gives 5.9e-6 dB through the gate at the design's Cdec and 5.1e-4 dB at 10 pF at tt, both far under the 0.15 dB limit. The choke's own loss dominates the added noise figure (nf_choke, 0.076 to 0.090 dB at Q 15, extracted blocks), and the LNA's noise figure with a noiseless bias moves from about 2.7 dB at Q 5 to 2.3 dB at Q 30. The noise_rf testbench's 1.6e-5 to 1.9e-5 dB on the extracted blocks also counts the path through vcas and M2's gate. The model gives 4.2e-6 to 9.2e-6 dB through the gate and 1.4e-5 to 1.8e-5 dB on every path (nf_added_db and nf_added_output_db), so the path through vcas carries 43 to 72 % of the little that the chain adds.

Note that the kit's poly resistors carry no flicker noise, so the noise rows and the model leave out any 1/f noise of Rg, Rf, Rvc and the level-shift resistors.

gm over corners and mismatch
----------------------------

The model's breakdown (table above, model testbench) moves one factor at a time from tt on the extracted chain. The resistors and capacitors dominate, −11.1 % at the high corners and +15.4 % at the low ones, because gm follows Rref to about the power −0.9. The MOS models, the temperature and the supply each move gm by 0.2 to 2.8 %, and at the ff corners the MOS models pull it down by 2.8 % against the resistors. The interaction of the four is under 2 %. gm against temperature at tt, ss and ff with typical passives is in doc/figures.rst, and stays within 3 % of its 27 C value from 0 to 85 C.

Over mismatch the replica against M1 is 74 to 77 % of the variance at every corner, and M1 and M2 about 8 %. The pair strings, the reference PMOS and the followers, which have four times the gate area of the previous circuit at the same currents, give 4 to 7 % each. The model's σ(gm) is 3.2 % at tt, 3.5 % at slow, 2.1 % at fast, 2.8 % at cold_fast and 3.0 % at hot_slow. The 30 fixed-seed samples of ``signoff run signoff/kembias.toml`` give 4.2, 4.7 and 2.7 % at tt, slow and fast. An estimate of σ from 30 samples has a standard error of about 13 % of itself, so this draw lies 2.2 to 2.5 standard errors above the model. The sinks' filter and the extracted mirror and power-down blocks added devices to the chain and changed every sample's draw. The same 30 samples at tt gave 3.4 % on the previous chain and 3.9 % with only the core extracted, while the model gives 3.2 % for each. The largest of 30 draws lies about 2.04σ above the mean with a spread of about 0.5σ, and the model's expected largest at cold_fast is 29.89 mS with a spread of 0.39 mS, against the fixed-seed run's 30.35 mS and the limit of 30.625 mS (doc/gm_population.png). The least fixed-seed sample is 19.20 mS at slow against 19.125 mS. Over 200 samples under another seed (``make yield``, seed 11, extracted blocks, outside CI) σ(gm) is 2.83 % at cold_fast and 3.11 % at hot_slow, and no sample leaves the window (largest 30.47 mS at cold_fast, least 19.17 mS at hot_slow, 3.5σ under its mean and 0.05 mS inside the limit). On the previous chain, with the core alone extracted, the same command gave 2.70 and 2.98 %, largest 30.38 mS and least 20.16 mS.

.. image:: gm_population.png

Application
-----------

M1's gm scales with its finger count at a fixed current density, because the replica sets M1's gate voltage and not its current. With M1 and M2 resized together from 32 to 56 fingers, gm at tt runs from 0.80 to 1.39 times its 40-finger value (extracted blocks, ``make plots``, doc/figures.rst). A resistance in M1's source that the replica does not copy degenerates M1 and lowers its current, by 3.8 % of gm for the first 2 Ω and 15.7 % for 10 Ω at tt (extracted blocks, ``make plots``). Source wiring and the loss of Ls must therefore be included in the LNA's design, or copied into the replica's source.

.. image:: gm_size.png

vcas is a DC bias. At 2.4 GHz the node that kembias presents to M2's gate is Cvc (about 5.4 pF) behind Rvf, so M2's gate is held at RF mainly by the decoupling that the LNA places there. The cascode testbench (bench/cascode.spice, ``make cascode``, extracted blocks, at commit ea1c421) compares the LNA's gain and noise figure at 2.4 GHz with kembias feeding vbias and vcas against the same LNA fed by ideal sources at kembias's voltages on the same 0.5 Ω supply, with M1's current equal within 1e-5. The table gives the least and greatest difference over the five corners against the total decoupling at M2's gate, the fixture's 5 pF included.

.. list-table::
   :header-rows: 1

   * - Decoupling at M2's gate (pF)
     - Gain under the ideal bias's (dB)
     - Noise figure over the ideal bias's (dB)
   * - 5
     - 0.140 to 0.150
     - 0.0047 to 0.0091
   * - 10
     - 0.096 to 0.104
     - 0.0031 to 0.0064
   * - 20
     - 0.058 to 0.066
     - 0.0018 to 0.0040
   * - 50
     - 0.027 to 0.031
     - 0.0008 to 0.0018
   * - 100
     - 0.015 to 0.017
     - 0.0004 to 0.0009

An LNA should give M2's gate at least 50 pF of its own, which keeps the gain within 0.03 dB and the noise figure within 0.002 dB of an ideal bias at every corner. The difference falls about as the inverse of the decoupling, so it comes from the impedance at M2's gate and not from the bias chain's noise. The capacitor belongs beside M2, returned to the LNA's ground, and not in kembias: at 2.4 GHz every nanohenry of the vcas wire between the blocks is about 15 Ω in series, so a capacitor behind that wire could not bring M2's gate under that, while 50 pF beside M2 is 1.3 Ω. kembias carries only Cvc.

Linearity
---------

The third-order intercept of the LNA fixture at 2.4 GHz, from two-tone transients at 2 and 10 MHz spacing at tt on the schematic of the previous circuit (not run again on this one), is −9.06 dBm at 2 MHz and −9.04 dBm at 10 MHz, the same within 0.01 dB with kembias feeding the gate and with a passive feed of 5 kΩ into the same Cdec (doc/linearity.rst). At these input levels the bias feed's impedance at the tone spacing has no measurable effect on this LNA's intercept, so the runs give no evidence that the low-impedance buffer improves its linearity.

Curves
------

.. list-table::
   :header-rows: 1

   * - Plot
     - Content
     - Source
   * - gm_temperature.png
     - gm against temperature at tt, ss and ff, 1.8 V, typical passives
     - extracted blocks, ``make plots``
   * - gate_noise.png
     - bias-chain noise density at the LNA gate from 1 kHz to 10 MHz, chain .noise and model, at tt, slow and fast
     - extracted blocks and model, ``signoff run signoff/kembias.toml``
   * - zback.png
     - impedance seen back from the LNA gate from 1 to 100 MHz at the five corners
     - extracted blocks, ``make plots``
   * - turnon.png
     - LNA current after a 10 µs supply ramp and after pd release, at tt and slow
     - extracted blocks, ``make plots``
   * - gm_population.png
     - the model's gm population at cold_fast and hot_slow, with the 30 samples and the window
     - model, and the extracted blocks' samples from ``signoff run signoff/kembias.toml``
   * - gm_size.png
     - gm against M1's finger count and an added source resistance at the five corners
     - extracted blocks, ``make plots``
   * - kembias_layout.png
     - the three drawn blocks, core, mirror and power-down, at one scale
     - ``make picture``

.. image:: gate_noise.png

.. image:: gm_temperature.png

.. image:: zback.png

.. image:: turnon.png

Unmet rows and caveats
----------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Reason
   * - gm_sigma (the project's own)
     - 0.042 at tt, 0.047 at slow, 0.027 at fast against at most 0.03 (extracted blocks, 30 samples)
     - the model gives 3.2, 3.5 and 2.1 %, and the replica against M1 alone 2.8, 3.1 and 1.8 %. The other groups already have four times their gate area at the same currents, and the replica's share needs its area, which is current beyond the 300 µA limit (design notes, gm over mismatch)
   * - gm_stretch (stretch)
     - 21.53 mS at hot_slow and 28.29 mS at cold_fast against 21.675 to 28.175 mS
     - stretch rows gate nothing. The passives' corners alone take gm 11 to 15 % from typical

Caveats:

- 30 samples reach about 2σ, so a row met by 30 samples is not met at 3σ. The model's 3σ range is given for every corner.
- The device margins (sat_margin, injector) are judged on the schematic, because an extraction renames every device. The model's mismatch sensitivities come from the schematic for the same reason, and the rest of the model from the extracted chain. The wiring between the three blocks is estimated in circuit/kembias.spice, because the top level is not drawn.
- The kit's poly resistors have no flicker noise model.
- The model's noise agrees with the chain's .noise within 0.15 % (model testbench) because its densities and transfers are taken from runs of the same extracted chain, the transfers from test resistors across each device in the chain's own noise analyses. The comparison shows that no source is left out and that each device alone makes the noise it makes in the chain, not that an independent calculation agrees.
- The linearity runs simulate the schematic at tt only, and were made on the previous circuit. The crossings of doc/crossings.rst were also run on the previous circuit.
