# kembias

kembias is the gate-bias generator for the common-source device of a 2.4 GHz receive LNA in SKY130, for the radio of a wearable medical patch. It holds the transconductance of the LNA device within 25 % of its typical value over process, supply (1.62 to 1.98 V), temperature (0 to 85 C) and mismatch without trim, and it adds almost nothing to the LNA's noise figure.

The bias is active and low-impedance. A replica of the LNA device, four of its own 5 µm by 0.15 µm fingers under a cascode of the same finger at half of M2's current density, is held at a copy of the reference current by a small replica flipped-voltage follower (FVF). The replica's loop node is filtered by Rg and Cg and drives an output FVF, a scaled copy of the replica follower, which feeds the cold end of the LNA's bias choke through Riso and a decoupling capacitor Cdec. The current comes from a self-biased constant-gm beta multiplier on res_high_po, so the LNA device's gm follows 1/R of one resistor. It reaches the replica and the followers through a cascoded PMOS mirror whose gate line is filtered by Rf (res_high_po) and Cf (cap_mim_m3_1, returned to vdd). The followers' level-shift sinks take their gate from the vcas generator's diode through a third filter, Rsf and Csf. A start window in the power-down block bypasses the filters during power-up and after power-down release.

```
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
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, shared with the LNA |
| vss | ground | shared with the LNA |
| pd | input | power-down, high is off, 1.8 V CMOS |
| vbias | output | LNA gate bias, to the cold end of the choke, decoupled on chip |
| vcas | output | LNA cascode gate bias, DC only, decoupled at the LNA |

## Results

Every block is drawn: kembias_core (layout/kembias_core.tcl, 464.9 µm by 521.5 µm, 0.242 mm²), kembias_mirror (221.4 µm by 131.8 µm) and kembias_pd (201.5 µm by 148.9 µm). Every figure of the specification's rows below comes from `signoff run signoff/kembias.toml`, which simulates the three extractions joined by the wire estimates of circuit/kembias.spice. The model row alone comes from the model (model/kembias.py), compared with the chain's .noise on the same extractions. Each drawn block is judged by its own configuration (signoff/kembias_core.toml, kembias_mirror.toml, kembias_pd.toml): zero DRC errors in KLayout and Magic, an LVS match, its LEF view against its layout, and a row on the block at every corner. The device margins come from `signoff run signoff/kembias_headroom.toml` on the schematic, because an extracted netlist renames every device. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, resistors and capacitors high), fast (ff, 1.98 V, 85 C, both low), cold_fast (ff, 1.98 V, 0 C, both low) and hot_slow (ss, 1.62 V, 85 C, both high). The datasheet, doc/datasheet.rst, gives every row with its minimum, typical and maximum, the model's figures, the curves and the caveats.

| Row | Limit | tt | slow | fast | cold_fast | hot_slow | Status |
|---|---|---|---|---|---|---|---|
| gm_typical (mS) | 24.5 to 25.5 | 24.59 | | | | | met |
| gm (mS) | 19.125 to 30.625 | 24.59 | 21.72 | 27.10 | 28.29 | 21.53 | met |
| gm_mismatch, 30 samples (mS) | 19.125 to 30.625 | 22.05 to 26.57 | 19.20 to 23.69 | 25.26 to 28.55 | | | met |
| gm_mismatch_crossings, 30 samples (mS) | 19.125 to 30.625 | | | | 25.79 to 30.35 | 19.40 to 23.17 | met |
| gm_stretch (mS) | 21.675 to 28.175 | 24.59 | 21.72 | 27.10 | 28.29 | 21.53 | stretch, missed at cold_fast and hot_slow |
| nf_added (dB) | at most 0.15 | 1.6e-5 | 1.6e-5 | 1.9e-5 | 1.7e-5 | 1.6e-5 | met, and the 0.08 dB stretch |
| nf_choke (dB) | reported | 0.083 | 0.077 | 0.086 | 0.090 | 0.076 | reported |
| drain_noise (%) | at most 0.05 | 0.0131 | 0.0131 | 0.0116 | 0.0153 | 0.0115 | met |
| z_back (ohm) | at most 100 | 74.8 | 81.7 | 66.1 | 67.5 | 81.1 | met |
| ripple (%) | under 0.1 | 0.026 | 0.016 | 0.049 | 0.052 | 0.010 | met |
| settle_ramp (µs) | at most 200 | 54.9 | 86.3 | 43.8 | 42.9 | 71.5 | met |
| settle_pd (µs) | at most 200 | 47.0 | 78.4 | 36.2 | 35.1 | 63.8 | met |
| current (µA) | at most 300 at tt | 298.6 | | | | | met |
| startup, gm after 1 ms ramp (mS) | 19.125 to 30.625 | 24.59 | 21.72 | 27.09 | 28.29 | 21.46 | met |
| stability_fvf (deg) | at least 45 | 71.8 | 73.7 | 70.7 | 69.7 | 72.7 | met |
| stability_replica (deg) | at least 45 | 88.5 | 88.5 | 89.3 | 88.7 | 88.6 | met |
| model, gate noise at 100 kHz against the chain (%) | at most 10 | 0.20 | 0.15 | 0.25 | 0.23 | 0.16 | met (model) |

The project's own rows:

| Row | Limit | tt | slow | fast | cold_fast | hot_slow | Status |
|---|---|---|---|---|---|---|---|
| gm_sigma, σ/mean over 30 samples | at most 0.03 | 0.042 | 0.047 | 0.027 | | | missed at tt and slow |
| gate_noise, density at the LNA gate at 100 kHz (nV/√Hz) | at most 15 | 9.30 | 8.67 | 10.55 | 10.06 | 9.15 | met |
| z_back_peak, 1 to 100 MHz (ohm) | at most 100 | 75.1 | 83.9 | 66.1 | 67.5 | 82.5 | stretch, met |
| stability_fvf_release, a quarter of the follower current (deg) | at least 45 | 73.4 | 79.9 | 62.9 | 65.2 | 73.7 | met |
| settle_pd_pulse, settling after a 0.2 µs pd pulse from the operating point (µs) | at most 200 | 46.9 | 78.2 | 36.2 | 35.1 | 63.7 | met |
| pd_current, own current with pd asserted (nA) | reported | 853 | 517 | 1548 | 1316 | 553 | reported |
| pd_lna_current, LNA current with pd asserted (nA) | reported | 0.029 | 0.0039 | 0.83 | 0.020 | 0.31 | reported |
| sat_margin, least vds − vdsat (mV), schematic | at least 50 | 92.0 | 77.7 | 62.9 | 97.5 | 83.0 | met |
| injector current once running (nA), schematic | at most 1 | under 1e-12 | under 1e-12 | under 1e-12 | under 1e-12 | under 1e-12 | met |
| mirror_filter, attenuation of vp at vpf at 100 kHz (dB), signoff/kembias_mirror.toml | at least 30 | 33.4 | 33.8 | 33.0 | 32.2 | 34.6 | met |
| window, start window after pd release (µs), signoff/kembias_pd.toml | 80 to 200 | 120.9 | 149.6 | 98.2 | 94.9 | 148.5 | met |

With the LNA fixture's 5 pF at M2's gate, the LNA's gain at 2.4 GHz is 0.140 to 0.150 dB under its gain with ideal bias sources at the same voltages, and its noise figure 0.005 to 0.009 dB over. With 50 pF at M2's gate the differences are at most 0.031 and 0.002 dB (`make cascode`, extracted blocks). The difference is the impedance at M2's gate, so the LNA must carry that decoupling beside M2 (datasheet, Application).

The ramp and pdrelease testbenches also print the overshoot of the LNA current at turn-on (doc/turnon.png). The model testbench prints, at each corner, the gate noise by named source, gm's breakdown into the corner's resistors and capacitors, MOS models, temperature and supply, σ(gm) over a population of 120,000 mismatch draws with the expected largest and smallest of 30 samples, and the noise figure that the chain adds at 2.4 GHz against Cdec and the choke's Q.

The pair strings, the PMOS mirror and output units and the followers have four times the gate area of the fourth attempt at the same currents, which brought σ(gm) at cold_fast from 3.09 to 2.70 % over 200 samples under seed 11 (`make yield`, extracted core), with the largest sample at 30.38 mS and none of 200 outside the window. At hot_slow the same run gives σ 2.98 % and a least sample of 20.16 mS. The model puts σ(gm) at cold_fast at 2.77 % (3.35 % on the fourth attempt) and expects the largest of 30 samples there at 29.89 mS with a spread of 0.39 mS, 1.9 spreads under the limit. The fixed-seed run's largest is 30.35 mS, about one spread over that expectation, and its σ(gm) is 3.6 % there. The sinks' filter and the extractions of kembias_mirror and kembias_pd added devices to the chain, and with them every sample's draw changed: the 30 samples at tt gave σ(gm) 3.4 % on the previous chain, 3.9 % with only the core extracted and 4.2 % now, while the model, which takes σ from the devices' sensitivities and not from a draw, gives 3.2 % for all three. The least sample at slow is 19.20 mS against the limit of 19.125 mS. `make yield` on the present chain (seed 11, 200 samples a corner, all three blocks extracted, at commit 781a7f3) gives σ(gm) 2.83 % at cold_fast, largest 30.47 mS, and 3.11 % at hot_slow, least 19.17 mS, with none of 400 outside the window, against the model's 2.77 and 3.04 %. The least sample at hot_slow lies 3.5σ under the mean and only 0.05 mS inside the limit. gm_sigma, the project's own row, is still missed at tt and slow, because what is left is mostly the replica against M1, which only more current would reduce. The five attempts and the analysis are in doc/design_notes.rst (gm over mismatch).

The crossings of the specification's ranges and the tracking of gm against the reference resistor are in doc/crossings.rst, written by `make crossings` outside CI for the circuit of the fourth attempt and not run again on this one. The start window's crossing that the review of this circuit found (ss, 0 C, 1.62 V with low passives) gives 72.4 µs of settle_ramp and 64.0 µs of settle_pd on the schematic. The two-tone runs of doc/linearity.rst also belong to the circuit of the fourth attempt.

The list of what is not met or not built yet is signoff/pending, which CI prints. Only a last line of SIGNOFF PASS from signoff means signed off, and this design is not signed off yet.

## Use

The project needs the `signoff` command, which judges every row of the specification over the corners and mismatch and prints SIGNOFF PASS, OPEN or FAIL as its last line, together with ngspice, Magic, KLayout, xschem (for the symbol's test) and the SKY130 PDK under $PDK_ROOT (and KLayout's Python module for the layout picture). Only SIGNOFF PASS is signed off.

Set up and run the whole chain at the typical corner, every testbench in one call on eight cores (2 min 28 s in a clone of ea1c421 on this machine):

    make setup typical

Run the tests and the sign-off of every configuration in signoff/, then print signoff/pending:

    make test

This is the test command that .ci/run calls after it installs what the project uses. `/usr/bin/time -v bash .ci/run` in a fresh clone of 5af5037 with an empty HOME took 12 min 20 s on this machine's eight cores, with 56.2 minutes of user and 4.4 minutes of system CPU time, 61 CPU-minutes against the 100 that a two-core machine would need to finish within 120 minutes at full use. It was not run on two cores. The same command at 7147220, without the pdpulse testbench, took 21 min 17 s and 104 CPU-minutes. That drop was not traced, since a single ripple run at tt still spends about 7 s in ngspice, as it did then. The model testbench takes 4 to 6 minutes a corner and the op testbench's 155 runs about 20 to 25 CPU-minutes (an estimate from single runs of 7.5 s, and 11 to 24 s where gmin stepping is needed), and every run of the extracted chain spends about 5 s of CPU time reading the kit's models for its 1,584 MOS devices. The design notes (Run time of the testbenches, and Run time with the drawn blocks) give where the time goes.

`make sim BENCH=ripple CORNER=slow` runs one testbench at one corner while designing. `make yield` runs the op testbench over 200 mismatch samples at cold_fast and at hot_slow under seed 11, another draw than the rows' own, and prints each population's mean, σ, least, largest and count outside the gm window (15 to 25 minutes a corner on two cores). `make crossings` runs the testbenches once at the crossings of the specification's ranges and writes doc/crossings.rst.

`make characteristics` writes doc/characteristics.rst, the datasheet's tables, and the model's two plots (doc/gate_noise.png and doc/gm_population.png) from the last `signoff run` of each configuration in build/signoff/. `make plots` runs the datasheet's sweeps (gm against temperature, the LNA device's size and an added source resistance, the impedance seen back from the gate, and the turn-on) and draws them into doc/ with their figures in doc/figures.rst. `make linearity` runs the two-tone testbenches at tt on the schematic and writes doc/linearity.rst. `make plots` and `make linearity` run outside CI on two cores.

`make layout` draws kembias_core, kembias_mirror and kembias_pd with Magic, each into build/layout/BLOCK/ (BLOCK.mag, BLOCK.gds and the abstract view BLOCK.lef), which every sign-off run and testbench needs. `make picture` renders doc/kembias_layout.png from the three GDS files. `make cascode` runs the LNA's gain and noise figure at 2.4 GHz with kembias and with ideal bias sources over the decoupling at M2's gate at the five corners (bench/cascode.spice through bench/application.toml, outside CI, about 4 minutes on two cores). `make pulses` runs the pdpulse testbench at slow and hot_slow for power-down pulses from 2 ns to 0.5 µs (outside CI, 4 min 53 s on eight cores).

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block: kembias_ref, kembias_mirror, kembias_buffer, kembias_pd, kembias_core, kembias |
| model/ | kembias.py, the model of the gate noise and of gm over corners and mismatch, which the model testbench runs at each corner |
| bench/ | ngspice testbenches, application.toml, which adds the cascode testbench to kembias's configuration for make cascode, the LNA fixture (bench/lna.spice), the shared chain netlist and its starting operating point (bench/nodesets.spice), measure.py, which computes the figures that need the raw files, crossings.py, which writes doc/crossings.rst, plot_turnon.py, which draws doc/turnon.png, datasheet.py, which draws the datasheet's plots, linearity.py, which writes doc/linearity.rst, characteristics.py, which writes doc/characteristics.rst, and yield.py, which runs make yield |
| layout/ | kembias_core.tcl, kembias_mirror.tcl and kembias_pd.tcl, the Magic scripts that draw the blocks from the kit's device generators, shapes.tcl, their shared drawing helpers, abstract.tcl, which writes each block's LEF view, and picture.py, which renders the layout picture in doc/ |
| xschem/ | the symbol of kembias, kembias.sym, and an xschemrc that adds its folder to xschem's library path |
| signoff/ | the sign-off configurations (kembias of the whole chain, kembias_core, kembias_mirror and kembias_pd of the drawn blocks, kembias_headroom of the device margins), the locked limits (copied unchanged from the lock) and the pending list |
| tests/ | pytest tests of measure.py, crossings.py, yield.py, the linearity figures, the model and the symbol's netlist, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | the datasheet with its generated tables, figures and plots, the linearity runs, design review table, design notes, the crossings table, and the layout picture |

The LNA fixture is part of every testbench and of no block. Its M1 is 40 fingers of nfet_01v8 at 5 µm by 0.15 µm with a 0.6 pF gate-source capacitor, an inductively degenerated input match (Lg 5.2 nH, Ls 1.1 nH), a 22 nH choke, an LC output match, and Q = 15 loss resistors on every inductor at every frequency.
