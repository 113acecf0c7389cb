# kembias

kembias is the gate-bias generator for the common-source device of a 2.4 GHz receive LNA in SKY130, for the radio of a wearable medical patch. It holds the transconductance of the LNA device within 25 % of its typical value over process, supply (1.62 to 1.98 V), temperature (0 to 85 C) and mismatch without trim, and it adds almost nothing to the LNA's noise figure.

The bias is active and low-impedance. A replica of the LNA device, three of its own 5 µm by 0.15 µm fingers under a copy of its cascode, is held at a copy of the reference current by a small replica flipped-voltage follower (FVF). The replica's loop node is filtered by Rg and Cg and drives an output FVF, a scaled copy of the replica follower, which feeds the cold end of the LNA's bias choke through Riso and a decoupling capacitor Cdec. The current comes from a self-biased constant-gm beta multiplier on res_high_po, so the LNA device's gm follows 1/R of one resistor. It reaches the replica and the followers through a cascoded PMOS mirror whose gate line is filtered by Rf (res_high_po) and Cf (cap_mim_m3_1, returned to vdd). A start window in the power-down block bypasses both filters during power-up and after power-down release.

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
 │ kembias_pd: pd buffer, start window, clamps, bypasses of Rf and Rg    │◄── pd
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

Every figure below comes from `signoff run signoff/kembias.toml` on the schematic netlists, run before the core was drawn (kembias_core, kembias_mirror and kembias_pd as written, with estimated wire capacitances). No figure comes from a model. kembias_core is now drawn, and signoff/kembias.toml simulates its extraction, so the table is due to be run again. The slow corner is ss, 1.62 V, 0 C with resistors and capacitors high, and the fast corner is ff, 1.98 V, 85 C with both low.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| gm_typical (mS) | 24.5 to 25.5 | 24.56 | | | met |
| gm (mS) | 19.125 to 30.625 | 24.56 | 21.77 | 28.37 | met |
| gm_mismatch, 30 samples (mS) | 19.125 to 30.625 | 22.20 to 25.89 | 19.23 to 23.17 | 26.55 to 29.46 | met, 0.5 % to spare |
| gm_stretch (mS) | 21.675 to 28.175 | 24.56 | 21.77 | 28.37 | stretch, missed at fast |
| nf_added (dB) | at most 0.15 | 1.3e-5 | 9.9e-6 | 2.0e-5 | met |
| nf_choke (dB) | reported | 0.084 | 0.078 | 0.090 | reported |
| drain_noise (%) | at most 0.05 | 0.020 | 0.022 | 0.017 | met |
| z_back (ohm) | at most 100 | 78.6 | 93.2 | 67.1 | met |
| ripple (%) | under 0.1 | 0.015 | 0.052 | 0.019 | met |
| settle_ramp (µs) | at most 200 | 25.0 | 45.5 | 19.1 | met |
| settle_pd (µs) | at most 200 | 17.0 | 38.3 | 10.9 | met |
| current (µA) | at most 300 at tt | 241.4 | | | met |
| startup, gm after 1 ms ramp (mS) | 19.125 to 30.625 | 24.56 | 21.77 | 28.37 | met |
| stability_fvf (deg) | at least 45 | 52.3 | 54.0 | 52.2 | met |
| stability_replica (deg) | at least 45 | 90.0 | 90.0 | 90.7 | met |
| model (%) | at most 10 | | | | not built |
| gm_sigma, σ/mean over 30 samples (project row) | at most 0.03 | 0.040 | 0.048 | 0.026 | missed at tt and slow |

The list of what is not met or not built yet is signoff/pending, which CI prints. Only a last line of SIGNOFF PASS from signoff means signed off, and this design is not signed off yet.

## Use

The project needs the `signoff` command, which judges every row of the specification over the corners and mismatch and prints SIGNOFF PASS, OPEN or FAIL as its last line, together with ngspice, Magic and the SKY130 PDK under $PDK_ROOT (and KLayout's Python module for the layout picture). Only SIGNOFF PASS is signed off.

Set up and run the whole chain at the typical corner, one testbench after another:

    make setup typical

Run the tests and the sign-off of every configuration in signoff/, then print signoff/pending:

    make test

`make sim BENCH=ripple CORNER=slow` runs one testbench at one corner while designing.

`make layout` draws kembias_core with Magic into build/layout/ (kembias_core.mag and kembias_core.gds), which every sign-off run and testbench of the core needs. `make picture` renders doc/kembias_core_layout.png from that GDS.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block: kembias_ref, kembias_mirror, kembias_buffer, kembias_pd, kembias_core, kembias |
| bench/ | ngspice testbenches, the LNA fixture (bench/lna.spice), the shared chain netlist and measure.py, which computes the figures that need the raw files |
| layout/ | kembias_core.tcl, the Magic script that draws the core from the kit's device generators, and picture.py, which renders the layout picture in doc/ |
| signoff/ | the sign-off configuration, the locked limits (copied unchanged from the lock) and the pending list |
| tests/ | pytest tests of measure.py, with their inputs in tests/cases |
| doc/ | design review table and design notes |

The LNA fixture is part of every testbench and of no block. Its M1 is 40 fingers of nfet_01v8 at 5 µm by 0.15 µm with a 0.6 pF gate-source capacitor, an inductively degenerated input match (Lg 5.2 nH, Ls 1.1 nH), a 22 nH choke, an LC output match, and Q = 15 loss resistors on every inductor at every frequency.
