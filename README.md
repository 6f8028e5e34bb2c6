# imprintflops

imprintflops draws mux-scan and load-enable D flip-flops for SKY130 (sky130A) on a 3.33 um row, in the style of the kit's sky130_fd_sc_hs library, with the inverter, clock buffer, tie, tap and fill cells a block needs. Every cell starts from an Hdl21 schematic and a stick diagram written apart from it. A stick check compares the two before anything is drawn, and the drawing step writes a Magic .mag that Magic turns into GDS and LEF.

## Commands

| command | what it does |
|---|---|
| `make` | sets up both venvs, writes the schematics, checks the sticks, draws every cell, writes GDS, LEF, site LEF and CDL under `build/`, characterises the flop and writes its Liberty and Verilog, and routes the block (`make block`) |
| `make extract` | writes `build/extracted/ifl_sdfq_1.spice` with `signoff extract`, the netlist that characterisation reads |
| `make char` | characterises ifl_sdfq_1 at both corners of the limits file with `imprintflops char`, into `build/char/CORNER/ifl_sdfq_1.json` |
| `make block` | writes the scan chain's netlist, places and routes it with OpenROAD-flow-scripts under `build/block`, and checks the final database with `imprintflops block` |
| `make test` | runs pytest, builds and characterises the library, runs the sizing neighbours (`make neighbours`), counts each cell's pin access (`make access`), routes the block, runs the tests that read the build and the block (`pytest -m built`), and runs `signoff run signoff/imprintflops.toml` |
| `make kit` | extracts sky130_fd_sc_hs__sdfxtp_1 from the platform GDS with `imprintflops/magic/extract.tcl` and characterises it with `imprintflops char` into `build/kit/char`, for the comparison. Run by hand; `make test` does not call it |
| `make compare` | runs ifl_sdfq_1 and sky130_fd_sc_hs__sdfxtp_1 in the kit_sdfq_1 bench at every corner, reads both tt Liberty files and both LEFs, and writes `doc/comparison.rst` for committing. Run by hand after characterisation; `make test` does not call it |
| `imprintflops size sdfq` | draws, extracts and simulates every sizing candidate of ifl_sdfq_1 beside sky130_fd_sc_hs__sdfxtp_1 at both corners, keeps one by the rule of `doc/sizing/sdfq.rst`, and writes its widths and routing seed to `cells/sdfq/sizing.toml`. Run by hand; it takes minutes on all cores |
| `make neighbours` | runs the committed sizing point of ifl_sdfq_1 and its nearest neighbours, scaled from its extraction, in one deck a corner, fails if a neighbour wins by the rule, and compares the point's CLK to Q with the kit_sdfq_1 bench. `make test` runs it |
| `imprintflops lvsread REPORT --layout 1\|2` | reads a report of `netgen -batch lvs` and prints the device and net counts of the layout and the schematic and one class: match, open, short, swap, setup, property or device. It exits 0 on a match, 1 on any other class and 2 on a report it cannot read. `doc/lvsread.rst` gives the rules and the cases |
| `make views` | copies the built .mag, LEF, CDL, Liberty and Verilog into `views/` for committing |

Both commands set themselves up on a fresh machine: `.venv` holds the project and pytest, and `.venv-hdl21` holds Hdl21 7.0.0 and sky130-hdl21 7.0.0, pinned, because nothing else in the flow imports Hdl21. `.ci/run` installs what it needs from Debian and calls `make test`.

## Tools

| tool | used for |
|---|---|
| Python 3.11 | the generator and its tests |
| Magic with the kit's magicrc | GDS and LEF from each .mag, and the extraction of sky130_fd_sc_hs__sdfxtp_1 for the comparison |
| ngspice 45 and libngspice | characterisation, the benches and the tests that simulate, with the kit's combined models |
| OpenROAD with the sky130hs platform at `$FLOW_HOME/platforms/sky130hs` | pin access of each cell, the test that reads every LEF, and the block check |
| OpenROAD-flow-scripts at `$FLOW_HOME`, with Yosys and KLayout | the routed block |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, models, spec rows, rebuilt views and faults |
| PDK at `$PDK_ROOT` (sky130A) | rules, models and technology files, read where they lie |

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and that list is what remains to be done.

## Views

vlsirtools 7.0.0 has no CDL writer (its CDL format raises NotImplementedError), so `imprintflops.views.cdl` writes the CDL view from the Hdl21 SPICE netlist.

| view | written by | committed as |
|---|---|---|
| SPICE schematic | `cells/write_schematic.py` in `.venv-hdl21` | not committed, `build/schematic` |
| CDL | `imprintflops.views.cdl` | `views/cdl/CELL.cdl` |
| layout | `imprintflops draw` | `views/mag/CELL.mag` |
| LEF | Magic `lef write` (`imprintflops/magic/finish.tcl`), and `imprintflops.template.site_lef` | `views/lef/CELL.lef`, `views/lef/site.lef` |

OpenROAD reads each LEF whole with the sky130hs technology LEF. finish.tcl drops Magic's obsolete `NOWIREEXTENSIONATPIN` line and keeps the well shapes out of every port, because that technology LEF has no wells and OpenROAD drops any port that names one. VPB and VNB are therefore pins without shapes. The kit's hs LEF draws them as met1 squares in the rail corners, but `signoff`'s lef check refuses those squares ("off its net's met1"), as the metal under them belongs to VPWR and VGND. `tests/test_lef_openroad.py` reads every committed LEF into OpenROAD and fails on any warning and on any other pin without a shape.

A .mag must begin with the word `magic`, so the committed layouts cannot say in a first line that they are generated. `imprintflops draw` writes every one of them, and `signoff`'s rebuilt check compares each with the one just drawn.

## Layout

- `cells/FAMILY/schematic.py` is the Hdl21 schematic and `cells/FAMILY/CELL.stick.toml` the stick diagram.
- `imprintflops check CELL` fails, naming the devices or nets, when the stick and the schematic disagree on a device, a diffusion label, a series stack's order or a finger's width, when a supply, body or input is not a port or a body is on the wrong net, and when two nets must cross where no poly could carry the crossing. It prints each forced crossing with its possible carriers.
- `imprintflops draw CELL` places the stick on the row template and routes it on li1 and poly, and on met1 only on the inner tracks that the stick lists (at most two), with a negotiated-congestion maze router (`imprintflops/route.py`). The stick, or for a sized family its `sizing.toml`, commits the shuffle seed that decides the order in which crossing nets are routed again. The draw routes once on that seed, the same on every machine, and fails naming the seed and the stick when it does not route. `imprintflops draw CELL --search N` tries seeds 1 to N on all cores while a stick is being written; no build calls it. Every signal pin keeps an mcon site on two met1 tracks, held in the route.
- `cells/FAMILY/sizing.toml`, written by `imprintflops size FAMILY`, holds the widths of the sized devices, which the schematic reads, and the finger counts and seed, which the stick reads.
- `imprintflops access CELL` places the cell's LEF alone in OpenROAD, in R0 and in MX, runs the detailed router's `pin_access` and prints the access points of each signal pin. It fails when a signal pin has fewer than two in either orientation. `doc/pin_access.rst` describes the measure and compares ifl_sdfq_1 with sky130_fd_sc_hs__sdfxtp_1.
- `doc/template.rst` gives the row template, `doc/stick_check.rst` the stick check and its crossing model, and `doc/design_review.rst` the findings of the design review with what covers each.

## Characterisation

`imprintflops char CELL` characterises a cell on the netlist of `signoff extract` at every corner of the limits file, with one libngspice session per corner in each worker process and one worker a core. The Liberty files cover tt_025C_1v80 and ss_100C_1v60 only, and neither is a bound at another supply or temperature. It writes CLK to Q delay, slew and energy tables over four side states, setup and hold of D, SCD and SCE by a search for 10 % push-out of CLK to Q, CLK pulse widths at a CLK slew of 50 ps, pin capacitances, input energies and leakage in every input state. `python -m imprintflops.views.liberty` writes the Liberty of each corner from those results and the LEFs, with a `test_cell` for scan stitching, and `python -m imprintflops.views.verilog` writes each cell's Verilog model from the tt Liberty, with a `specify` block at the stated point. `doc/characterisation.rst` gives the definitions, the run count and the measured time.

## Benches

`signoff` runs two benches of ifl_sdfq_1 at tt and ss, on the netlist that `signoff extract` writes. `benches/clkq_ifl_sdfq_1.sp`, which `python -m imprintflops.clkq` writes, measures CLK to Q, its imbalance, the internal clock skew and the CLK capacitance. `benches/kit_sdfq_1.py` extracts sky130_fd_sc_hs__sdfxtp_1 from the platform GDS with `imprintflops/magic/extract.tcl` and runs both cells in one deck for the delay and energy ratios. `doc/characterisation_checks.rst` gives the stated point, the extraction script and a hand check of the CLK capacitance. `doc/comparison.rst` gives the figures of both cells in the kit_sdfq_1 bench.

## LVS reports

`imprintflops lvsread` reads a netgen report, for LVS runs of our own cells and blocks; `signoff`'s lvs check does not use it. `--layout` names the layout's circuit, because the report names neither input. `tests/cases/lvs/` holds sixteen pairs of netlists built from ifl_sdfq_1 by `tests/cases/lvs/write_cases.py`, and `tests/test_lvsread.py` runs each through netgen with the kit's setup file in both orders and holds the class and counts to the case.

## Block

`block/` holds an OpenROAD-flow-scripts design on the sky130hs platform that uses our cells only: a scan chain of 32 `ifl_sdfq_1` at a core utilisation of 60 %, with `ifl_tap_1` placed by the platform's tapcell script, one flop fixed at a row end by `block/row_end_flop.tcl` and our four fills placed by the filler step. `block/netlist.py` writes its structural netlist, which the flow takes in place of synthesis. The flow writes only under `build/block`. `signoff`'s routed check runs DRC and LVS on the block's final GDS.

The first block has no clock tree. Its clock is routed as a plain net, because we have no buffer or clock buffer with a Liberty view yet, and `repair_design` and `clock_tree_synthesis` are replaced with nothing. `doc/block.rst` gives the settings, the results and what waits for which cell.
