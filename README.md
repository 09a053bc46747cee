# witradix

witradix sizes a 10-bit differential current-steering DAC (`dac10`) on SKY130 and takes every sizing choice
through a drawn, extracted and signed-off layout. The current sources are binary-weighted with redundancy, so
their ratios follow a variable sub-binary radix, and mismatch is corrected by digital pre-correction after a
self-measurement of the source weights. The method is that of "Digital Pre-Correction Method for Mismatch in
DACs with Built-in Self-Measurement" (Harpe et al.).

Every cell is drawn with klayout.db from the project's own primitives (nfet_01v8 and pfet_01v8 with licon, li1,
mcon and met1 contacts, substrate and well taps, a closed p-tap guard ring). No kit cell or PCell is used.
Schematics for LVS are written apart from the layouts: xschem for the cells, Python for the arrays.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: installs the package, builds the lookup tables, sizes dac10, builds the views from the committed sizes, runs the layout check and the sign-off, compares the extracted block with the sizing, prints the open items |
| `make test` | installs the package with pytest, builds from source (lookup tables, sizes and views), runs the layout check and pytest, prints the behavioural yields, then makes one whole sign-off run on what it has just built, compares the extracted block with the sizing (`make second`), and prints the time of each step and the open items |
| `witradix lut --device nfet_01v8 --corners tt,ss,ff` | ngspice lookup tables of one device at every corner and at the temperatures of the limits file, written to build/lut with a CSV summary and plots, and the unit cell's figures at every point (doc/lut.rst) |
| `witradix size spec/dac10.toml` | every size of dac10 from the lookup tables and the redundancy solver, written to build/dac10/sizes.json with a summary first (doc/sizing.rst) |
| `witradix build design/dac10/sizes.json --out build` | every view that the committed sizes give: the xschem schematics filled with the sizes (build/xschem), their netlists and the array netlist (build/schematic), and the layouts (build/gds); a failed build leaves none behind (doc/layout.rst) |
| `witradix constraint design/dac10/sizes.json` | constraint (4) of the committed counts at every point, with the cell ratios and spreads of the sizing; `make check-layout` runs it, because `witradix build` draws counts that break it with only a printed line (doc/layout.rst) |
| `witradix check-layout GDS` | the project's layout check of an array: a closed p-tap guard ring, a dummy row or column beyond every side, and each source's centroid within 3 unit pitches of the array centre |
| `witradix strips design/dac10/sizes.json` | constraint (4) of the committed counts with each source shifted by the drop along the array's vss strips, at every point (doc/layout.rst) |
| `witradix second NETLIST...` | full scale and the corners of the gate-line and vcas filters at tt 27 C, and the unit drains and the cascode line at ss 125 C, of a dac10 netlist against the sizing; `make second` runs it on the extracted block (doc/block.rst) |
| `python3 -m witradix.bench.slice_step` | a step of one slice schematic over its source with the transient load: switch-gate edges, the dip of the cascode's drain, the unit drain's movement and the settling (doc/block.rst) |
| `python3 -m witradix.bench.linearity` | the linearity bench that the sign-off runs at every corner and mismatch sample: the weights of a dac10 netlist measured by Fig. 4 in one ngspice session (libngspice), INL and DNL of every code after pre-correction, and eight direct codes with the 250 ohm loads; it writes the run's weights file (doc/linearity.rst) |
| `python3 -m witradix.bench.linearity_report RUNS --run LABEL` | the weights table, the INL and DNL plots and the Monte Carlo histogram of a sign-off run's linearity folders (doc/linearity.rst) |
| `witradix currents NETLIST` | each source's current in a netlist of dac10_array (schematic or extracted) at tt 27 C, and the 8-unit cell ratio against the sizing's (doc/layout.rst) |
| `witradix signoff` | `signoff run signoff/dac10.toml` |
| `witradix radix --bits 12 --sigma 0.075 --lambda 4` | the alpha table of equation (8), with the fewest sources whose behavioural yield reaches 99 % over 20000 converters (seed 1) |
| `witradix conv --bits 12` | sigma_u/I_u of a conventional binary converter, equation (2) |
| `witradix correct WEIGHTS.json CODE` | the switch pattern of a code after pre-correction, most significant source first, and the residue |
| `witradix yields` | 20000 pre-corrected and 20000 conventional 12-bit converters beside the yields of the paper, for comparison only |

A weights file holds `bits` and `weights` (source 0 first, in units of source 0's weight), and may hold
`saturated` (the sources whose every smaller source was kept in the measurement) and `run` (where the weights
came from), for example `{"bits": 3, "weights": [1, 2, 3, 6], "run": "tt bench"}`. The linearity bench adds
`residues` (each source's current less its kept sum, in currents of source 0) and `currents` (each source alone
on outp, in A). The weights must give at least 2^bits - 1 steps of the smallest weight above zero.

Both make commands install what they use with `pip install ".[test]"` first, again whenever pyproject.toml
changes. `make test` does not call `make`, so the sign-off runs once.

spec/dac10.toml holds the design intent (bits, supply, reference current, full scale, loads, lambda, g, the
yield target, the cell types and the devices). Every limit is read from signoff/dac10.limits.toml.
design/dac10/sizes.json is the committed copy of the sizing's output, which the layout build reads. The
sign-off compares it with build/dac10/sizes.json, so after a change to the sizing, its spec or the tables, copy
the new file over and commit it.

## Cells

| cell | contents |
|---|---|
| dac10_array | the 13 sources of the committed sizes in common centroid about the array centre, the replica reference group in the middle, dummy rows and columns and the guard ring |
| dac10_unit | the unit current cell of the committed sizes, one nfet_01v8 of W = 7 um, L = 1 um |
| dac10_cell8 | the multi-unit cell, one nfet_01v8 of eight unit widths (W = 56 um), L = 1 um |
| dac10_slice0 to dac10_slice6 | the seven slice types: cascode, switch pair and two matched driver paths |
| dac10_bias | reference cascode, gate-line filter, cascode bias branch and vcas filter with its MOS capacitor |
| dac10_trial | the first eight first-cut sources (L = 0.5 um) with a replica reference group, drawn by the generator of dac10_array, a layout probe and the target of the layout faults |
| dac10 | the block: dac10_array, one slice a source and the bias, 1702 transistors (doc/block.rst) |

Every current-source device lies in the widest width bin of nfet_01v8 (W of 7 um or more), because narrower
cells did not track their units across corners.

## Sign-off

`signoff` is a needed tool. Only its last line, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that all that
failed is listed in signoff/pending, which holds every row, cell, fault and part of the specification not met or
not built yet. The limits in signoff/dac10.limits.toml are the specification's and are copied unchanged from
the locked file.

## Tools

| tool | used for |
|---|---|
| signoff | the sign-off (DRC, LVS, extraction, benches, faults) |
| ngspice | the lookup tables, the second simulations of the tests, and the benches that signoff runs |
| libngspice (ngspice's shared library) | the linearity bench, through ctypes |
| magic, netgen | extraction and LVS, run by signoff |
| klayout (Python module from PyPI) | drawing and the layout check |
| xschem | netlists of the cell schematics |
| SKY130 PDK at $PDK_ROOT | models, xschem symbols and rule decks |
| Python 3.11 with numpy, matplotlib and pytest | the tool, its plots and its tests |
