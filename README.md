# lizprim

lizprim is a Python library of layout primitives for the IHP SG13G2 1.2 V CMOS process. Each primitive is drawn with klayout.db from our own device code and writes its GDS, its SPICE subcircuit and its LEF from one parameter set. The first blocks built from it are a clock-feedthrough-compensated switched-current memory cell and its basic reference cell, drawn as xschem schematics and as layouts from the primitives, and signed off on the netlists that our own extraction takes from the layouts. A 4:1 transmission-gate analog mux brings the cells' outputs to a test pin in the test top `si_top`. What is not built or not met yet is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make signoff` | the main job: draws every point of the sweep into `build/` and signs it off with `signoff run signoff/primitives.toml` |
| `make test` | the test command of CI: draws the sweep, writes the blocks' netlists, layouts, extracted netlists and hand-over views, runs pytest, `make check-rings`, `make check-cell-rings`, `make lvs-klayout`, the three sign-offs whole and `make model-check` |
| `make netlists` | writes the parameter include `blocks/sicell/sizing_params.spice` from `sizing.toml`, and the xschem netlists of both cells, the testbench, amux4 and si_top into `build/xschem/` |
| `make layouts` | draws both memory cells from the primitives at the sizes of `sizing.toml`, amux4 and si_top into `build/gds/` and `build/lef/` |
| `make pex` | extracts both memory cells and amux4 with `lizprim/pex.py` into `build/pex/`, the netlists that `make memory` and `make mux` sign off |
| `python -m lizprim.pex compare OURS THEIRS` | each net's total capacitance in two flat netlists, with the least and greatest ratio and the nets outside a factor of 1.5 (`--bound`) |
| `make views`, `make update-views` | writes the hand-over LEF and SPICE views of both memory cells, amux4 and si_top into `build/views/`, which signoff's rebuilt check holds equal to the committed ones under `views/`; `make update-views` copies them there for a commit |
| `make memory` | signs off both memory cells with `signoff run signoff/si_memory.toml`, and writes the run's commit (`source.txt`) and the summary of its offset samples into the run folder |
| `make mux` | signs off amux4 and si_top with `signoff run signoff/amux4.toml` |
| `make models`, `make model-check` | compiles `models/sicell.va` with OpenVAF into `build/osdi/`, and compares the model with the transistor-level cell of the last sign-off run at tt in the fft and offset benches (`benches/model.py`; `--param NAME=VALUE` runs another parameter set, `--fit` prints the fitted one) |
| `make datasheet` | writes `doc/datasheet.rst` with `blocks/sicell/datasheet.py` from the sign-off run and the runs of `make crossings`, `make fft512`, `make fft-mc` and `make mc500`, and fails on a missing or garbled run file |
| `make fft512`, `make fft-mc`, `make mc500`, `make crossings` | outside CI: the 512-sample fft at five corners, the fft over the 40 mismatch samples, 500 offset samples (sigma and worst sample with its seed), and the benches at ss, -40 C, 1.08 V and at ff, 125 C, 1.08 V. `JOBS=n` limits the cores |
| `make noise-check` | outside CI: the noise bench's sources on the tracking cell of our extraction at tt, whose rms over 495 samples must lie within the fourth root of 2 of the `.noise` integral of the same deck (`benches/noise.py check`) |
| `make pvt`, `make pvt-doc` | outside CI: the shortest bench of every row of the compensated cell at tt, ss, ff, sf and fs, each at -40, 27 and 125 C and at 1.08, 1.2 and 1.32 V, without mismatch, into one run folder per bench group and corner under `build/signoff/pvt/` (`JOBS=n` limits the cores). `make pvt-doc` writes `doc/pvt.rst` from those runs with `blocks/sicell/pvt.py`, and fails on a missing run, file or figure |
| `make check-rings`, `make check-cell-rings` | check every swept layout, or the memory cells, amux4 and si_top, for the closed-guard-ring rule, that each MOS gate lies inside a closed ring of its own type and every tap is a closed ring |
| `make lvs-klayout` | compares every swept layout with its kit-form netlist (`build/cdl`, with M and C lines, which the kit's deck needs) using the kit's own KLayout LVS runner, and fails on any cell that neither passes nor has an `lvs-klayout:` row in `signoff/pending` |
| `make sweep-random SEED=n` | draws a random set of legal points into `build/random/n`, checks them and prints a score for each check, outside CI and never as a gate |
| `python -m lizprim draw KIND --param value ... -o DIR` | draws one point into `DIR/gds`, `DIR/spice`, `DIR/cdl` and `DIR/lef`, or exits non-zero with the rule that refuses it |
| `python3 analysis/cft.py tests/cases/cft_inputs.toml` | prints the hand analysis of both memory cells per corner (DC error, HD2 and HD3 split into the feedthrough and the conductance terms), what each planted fault of the cell does to the thd, hd2_below_basic, offset and pattern rows, and the threshold-mismatch term of HD2 of each cell at one sigma with the least HD2 improvement over 40 drawn samples (`--seed`) |
| `python3 blocks/sicell/devices.py --work DIR` | regenerates `blocks/sicell/devices.toml`, the device data of the sizing study, from ngspice runs of the kit models at every corner and crossing, with 100 mismatch seeds per pair (about 40 s at 3 runs); `--quick` runs tt only |
| `python3 blocks/sicell/netlist.py SIZES.toml -o DIR` | writes plain ngspice netlists of the compensated cell and the basic cell from a file of sizes, or with `--params FILE` the schematics' parameter include |
| `python3 blocks/sicell/schematic.py` | redraws `blocks/sicell/sicell.sch` and `blocks/sicell_basic/sicell_basic.sch` from the device plan in `blocks/sicell/plan.py`; `--check` compares instead |
| `python3 blocks/amux4/schematic.py`, `python3 blocks/si_top/schematic.py` | redraw `blocks/amux4/amux4.sch` from `blocks/amux4/mux.py` and `blocks/si_top/si_top.sch` from `blocks/si_top/connections.py`; `--check` compares instead |
| `python3 analysis/parasitics.py loads NETLIST --check`, `python3 analysis/parasitics.py variants NETLIST -o DIR` | the wiring capacitance of the four memory gates of an extracted sicell and the ratios gmn2/gmn1 and gmp2/gmp1, which `--check` holds to 2 within 5 %, and the study's variants of the netlist without or with one class of parasitic each |
| `python3 analysis/ron.py NETLIST --corner tt --input 0.6 --channel 0` | the hand calculation of one channel's on-resistance from the conductance of each of its two devices |
| `python3 benches/samples.py SPEC BENCH FIGURE --worst least` | the mean, sigma and worst sample with its seed of one figure over the mismatch samples of a `signoff sim` run |
| `python3 benches/fft.py RECORD --samples 128` | the fft bench's post script: THD, HD2 and HD3 of both cells and the HD2 improvement from a wrdata record |
| `python3 benches/pattern.py RECORD` | the pattern bench's post script: the largest write-and-read error and the static HD2 of both cells from a wrdata record of the input and both outputs |
| `python3 benches/step.py RECORD` | the step bench's post script: the tracking and hold settling to 0.1 uA of both cells from a wrdata record |
| `python3 benches/offset.py RECORD`, `python3 benches/cascade.py RECORD` | the post scripts of the offset bench (mean of 4 held samples) and the cascade bench (THD, HD2 and offset of two cells in a chain) |
| `make sizing` | rewrites `blocks/sicell/sizing.toml` and `doc/sizing.rst` from the device data and schematic-level runs of both memory cells, outside CI |
| `make lock` | copies the locked specification into `signoff/` (never run by CI) |

CI runs `bash .ci/run`, which installs the package with its test extra, checks that every tool it calls is on PATH, runs `make test` and prints `signoff/pending`.

## Tools

The project needs the kit `ihp-sg13g2` under `$PDK_ROOT`, KLayout's Python module, Magic, Netgen, ngspice, xschem, OpenVAF and `signoff`. `signoff` is the project's sign-off command. It runs the kit's DRC, Magic and Netgen LVS, extraction, the LEF check and the benches on the extracted netlists at every corner, and compares the project's copy of the locked specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Primitives

| kind | cell | parameters | ports |
|---|---|---|---|
| `mos` | one `sg13_lv_nmos` or `sg13_lv_pmos` with edge dummies | type, w (per finger), l, fingers, dummies (per side), ring, ring_width | d g s b |
| `switch` | sampling switch with an optional half-size dummy | type (nmos, pmos, tgate), w, l, dummy, ring_width | nmos: in out clk [clkb] b, pmos: in out [clk] clkb b, tgate: in out clk clkb b well |
| `ring` | closed ptap or ntap guard ring around a hole | type, width, height, ring_width | ring |
| `mirror` | interdigitated current mirror in one row | type, w, l, ratio (input units:output units), dummies (per side), ring, ring_width | in out s b |
| `mim` | one `cap_cmim` MIM capacitor over a Metal5 bottom plate, its top plate joined to TopMetal1 by Vmim | w, l (of the MIM plate) | plus minus |
| `centroid` | common-centroid array of two or three devices | type, w, l, counts (units per device, as 2:2:4), rows, dummies (per side and row), ring, ring_width | d1 d2 [d3] g1 g2 [g3] s b |
| `shared` | several `mos`, `mirror` and `centroid` primitives of one type in one row inside one shared ring | type, members (each drawn with `ring` off, a `mos` with `shared` on), ring_width | each member's ports as m0_d, m1_g1 and so on, and b |

Lengths are in micrometres and must lie on the 5 nm grid, and every vertex that a primitive draws lies on it too, odd multiples of the grid included. A constructor refuses a point that the rules cannot draw, before anything is drawn, with a message that names the parameter, the value and the rule of "SG13G2 Layout Rules". The rules and their values are kept in `lizprim/tech.py`. The rows of fingers with their Metal1 tracks, gate pads and buses are drawn by `lizprim/primitives/rows.py`, and the vias and Metal2 wires that join rows by `lizprim/primitives/wires.py`.

Every switch closes while clk is high. The main device of a pmos switch therefore takes clkb, and its dummy takes clk. A switch dummy has half the main width, rounded down to the 5 nm grid where the half falls between two grid points, and both diffusions on out. A MOS edge dummy has its gate on b and both diffusions on the net of the finger next to it, so it carries no current and never ties a drain to a rail. Every dummy is listed in the subcircuit. The transmission gate has two bulk ports, b for the ptap ring of its nmos half and well for the ntap ring of its pmos half.

A MIM capacitor's w runs along x and its l along y, as both LVS decks read them. Its plus pin is the TopMetal1 plate over the whole MIM, and its minus pin is the Metal5 strip below the MIM. Neither LVS deck tells w from l, so pytest reads the plate back from the GDS.

A unit of the mirror and the centroid array is two fingers around one drain, so neighbouring units share a source and a device of n units has 2n fingers. The mirror places its units mirror-symmetrically along the row where the counts allow it, and spreads them evenly otherwise. The centroid array places every unit opposite a unit of the same device through the array's centre, so all devices share one centroid in x and in y. That needs a centre slot for a device with an odd count, so at most one count may be odd, and only with an odd number of slots (2:2:3 is drawn in one row of seven). Drains run up to Metal2 tracks above each row and gates down to tracks below it, and a net on more than one track is joined by a Metal3 column on the right, which carries its pin. An array drawn with `ring` off has no ring and no b pin, and its dummy straps run out to Metal1 rails at its sides, which a shared ring ties.

Each MOS lies in a closed guard ring of its own type by default. With `ring` off, a MOS needs at least one dummy per side, whose gate strap then carries the b pin, and the body is tied by the ring that the block draws around it. With `shared` on as well, it may have no dummies, and it is meant as a member of a `shared` group.

A `shared` group places its members left to right, each centred on the row, and draws one closed ring around them all. It refuses a group whose farthest finger lies beyond the latch-up distance from the ring (LU.b for NMOS, LU.a for PMOS), a member of the other type, and a member that still has its own ring. Each member's pins stay where the member draws them, and the dummy ties run straight to the ring. A finger narrower than 0.30 um cannot hold a contact, so its source and drain are widened around the contacts into a dog-bone, down to the 0.15 um of Act.a. The widening keeps Gat.d from the gate's end caps, which moves each contact 30 nm further from its gate.

## Memory cells

The compensated cell `sicell` and the basic cell `sicell_basic` are xschem schematics, `blocks/sicell/sicell.sch` and `blocks/sicell_basic/sicell_basic.sch`, drawn by `blocks/sicell/schematic.py` from the device plan in `blocks/sicell/plan.py`. The plan groups the devices as the primitives will draw them, with every dummy that an array adds. Every width, length and unit count is a parameter that the schematics read from `blocks/sicell/sizing_params.spice`, which `make netlists` writes from `blocks/sicell/sizing.toml`. The symbols `sicell.sym` and `sicell_basic.sym` are the hand-over views, and `benches/tb_sicell.sch` places both with the fft stimulus. `doc/design.rst` describes the design and gives the figures of every row, and `doc/datasheet.rst`, written by `make datasheet`, gives them per corner with the runs they came from. The hand-over LEF and SPICE views are committed under `views/`, and `models/sicell.va` is the Verilog-A model of the compensated cell.

`blocks/sicell/layout.py` draws both cells from the primitives at the sizes of `sizing.toml` (`blocks/sicell_basic/layout.py` calls it for the basic cell). It places them in rows, the cascodes and bias devices in shared rings and each memory array in its own, and routes every net with `lizprim/route.py`: a via stack from each pin up to Metal5, a Metal5 riser and a Metal4 trunk in a channel between the rows. The memory gates keep 1 um from every other signal's wiring, and the clocks and the output stay off the memory arrays. Every port is labelled on a Metal4 trunk in the top cell.

`signoff/si_memory.toml` holds both cells against the specification and the project's own rows (the static HD2 improvement in every one of 40 mismatch samples, and the cascade of two cells). signoff runs drc, lvs, pex and lef on both layouts and judges every row on the netlists of our own extraction, at the five corners, with 40 mismatch samples on the offset and pattern benches. `make pex` writes those netlists with `lizprim/pex.py`, which takes the devices and nets from the GDS with klayout.db and each net's capacitance from the kit's layer capacitances. The benches are plain decks under `benches/`: `fft.sp` (and `fft512.sp` outside CI), `offset.sp`, `step.sp`, `supply.sp`, `pattern.sp` and `cascade.sp`, with the post scripts `fft.py`, `offset.py`, `step.py`, `pattern.py` and `cascade.py`. The noise bench is a command, `benches/noise.py run`, which sizes a trnoise source for each device from a `.noise` run at its operating point and fills in `benches/noise.sp`. A deck has no `.temp` line, because signoff puts its own first and ngspice keeps the last one. The planted cell faults `ratio_1p5`, `inverter_reversed`, `switch_gate_spacing` and `ring_deleted` are patches under `tests/faults/`.

`make sizing` runs `blocks/sicell/sizing.py`, which chooses every width, length and unit count from the kit's device data in `blocks/sicell/devices.toml`, writes them to `blocks/sicell/sizing.toml`, simulates both cells through the same bench decks at the five corners, the two crossings and over 40 mismatch samples, and writes the results to `doc/sizing.rst` beside the figures that `analysis/cft.py` predicts from the same run. It takes about a quarter of an hour at 7 runs and is not part of CI.

`analysis/cft.py` holds the hand analysis of "New Current Memory Cell with Clock-feedthrough Reduction Scheme" (sections II and III) and its extensions to n units, a signal-dependent step and channel-length modulation. `benches/dv.sp` measures the memory gate steps at switch opening with reltol = 1e-6 and vntol = 1 nV, and pytest holds the analysis's zero-input error of the basic cell to the bench's within 20 %, and the compensated cell's to the offset bench's sign, with its feedthrough part within 40 % of the dv bench's held output less its tracked one. These tests, and pytest's runs of the pattern, step and start-up benches, use the plan's starting sizes in `tests/cases/sicell_sizes.toml`, so that a new sizing run does not move them. The comparison of the pattern bench's static HD2 with the fft's (`tests/test_static_hd2.py`) and the testbench run (`tests/test_schematics.py`) use the committed sizes.

## Mux and test top

`amux4` has four transmission gates, each an nmos and a pmos switch primitive of 4/0.13 um, selected one-hot by sel0 to sel3, with a select inverter for each pmos gate. `blocks/amux4/mux.py` lists its devices, `blocks/amux4/schematic.py` draws `amux4.sch` from them, `amux4.sym` is its symbol, and `blocks/amux4/layout.py` draws and routes it. `si_top` (`blocks/si_top/`) places sicell, sicell_basic and amux4 in one row, with the cells' outputs on in0 and in1 and the mux's output on the test pin. `signoff/amux4.toml` holds both against `signoff/amux4.limits.toml`: drc, lvs, pex, lef, the committed views, the benches `ron.sp` and `leak.sp` at the five corners on our extraction of amux4, and the planted fault `mux_select_open`. `doc/amux4.rst` describes both and gives the figures.

## Sign-off of the primitives

`tests/cases/sweep.toml` lists the points that must stay clean. `make sweep` draws them and writes `build/sweep/cells.toml`, which `signoff/primitives.toml` includes as its cell list. The configuration also runs two small benches on the extracted netlists at the five corners, the on-resistance of the 1/0.13 um sampling switches and the gate voltage of diode-connected 2/0.5 um devices at 20 uA. Their rows are printed and bind nothing.
