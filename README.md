# Ulsca

Ulsca is a cell library of true-single-phase-clock (TSPC) and extended TSPC (E-TSPC) flip-flops and 2/3 prescalers for IHP SG13G2. Every cell is a pitch-matched full-custom row slice on the kit's standard-cell site CoreSite. It is placed in the same rows as the kit's `sg13g2_stdcell` cells, abuts them and can be placed and routed by OpenROAD. The circuits follow the TSPC prescaler study (sections on the TSPC and E-TSPC flip-flops and on the merged-NOR 2/3 prescaler), with every device re-sized for `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V.

Each cell is signed off with the machine's `signoff` command. Its timing, power and speed are measured in ngspice on the netlist extracted from its layout, at the kit's typical corner (`typ_1p20V_25C`) and slow corner (`slow_1p08V_125C`). The slice template (height, rails, taps, device bands, device pitch, gate contacts and Metal2 spines) is given in cells/README.md, which is generated from the template module.

## Cells

Both flip-flops are positive-edge and inverting (QN = not D after a rising CLK edge). In every prescaler MC = 1 selects divide-by-2 and MC = 0 selects divide-by-3.

| cell | content | ports | state |
|---|---|---|---|
| ulsca_tspc_dff | TSPC flip-flop | D CLK QN VDD VSS | built |
| ulsca_etspc_dff | E-TSPC flip-flop | D CLK QN VDD VSS | built |
| ulsca_div23_conv | conventional 2/3 prescaler, constant widths | CLK MC OUT VDD VSS | built |
| ulsca_div23_merged | merged-NOR 2/3 prescaler, constant widths | CLK MC OUT VDD VSS | built |
| ulsca_div23_balanced | merged-NOR 2/3 prescaler, balanced widths | CLK MC OUT VDD VSS | planned |
| ulsca_outbuf | output buffer slice | A Y VDD VSS | planned |

A merged prescaler samples MC over a window, from a setup before the CLK fall that follows a rise of OUT to a hold after the next rising edge, where the conventional cell samples it at the rising edge alone. Its datasheet states the window and the longest MC loop delay that each input frequency allows.

These six cells form the first release. A planned cell stands in signoff/pending as `unbuilt:cell:CELL` until it is built. Each cell's datasheet is cells/CELL/README.md.

## Folders

| folder | content |
|---|---|
| ulsca/ | the Python package: template numbers, layer map, device and tap drawing, PCells, LEF writer, characteriser, Liberty and Verilog writers, datasheet writer |
| cells/ | one folder for each cell with its CDL, LEF, Verilog and datasheet, and the slice template README |
| lib/ | the Liberty files, one for each corner |
| benches/ | ngspice decks and bench scripts that signoff runs as benches |
| signoff/ | the configuration ulsca.toml, the locked limits ulsca.limits.toml, and pending |
| block/ | the OpenROAD flow configuration and the netlist of the routed block |
| doc/ | the design review table (design_review.rst) |
| tests/ | unit tests (pytest), with the inputs that the project writes in tests/cases and planted-fault patches in tests/faults |
| .ci/run | the CI entry, which runs `make check` |

Everything built goes to build/, which is never committed.

## Tools

| tool | use |
|---|---|
| signoff | judges every cell, the Liberty, the benches and the routed block |
| ngspice 45 | characterisation and benches |
| KLayout 0.30 | layout drawing (Python module) and the kit's DRC |
| Magic and Netgen | extraction and LVS, called by signoff |
| OpenROAD-flow-scripts | the routed block, from `$FLOW_HOME` with the ihp-sg13g2 platform |
| IHP SG13G2 PDK | device models, rule decks and standard cells, from `$PDK_ROOT` |
| python3 with venv | the build scripts and unit tests |
| klayout-pex | not used yet; the library's users asked for it as a second extractor, and every figure so far comes from the netlist that `signoff extract` writes |

The Python requirements in requirements.txt (klayout, numpy and pytest) are all served by PyPI, and `make` installs them into build/venv.

## Building and checking

| command | action |
|---|---|
| `make` | installs the Python requirements into build/venv, then builds every view, the routed block and the Liberty from source |
| `make check` | runs the unit tests, then `signoff run signoff/ulsca.toml` whole, then the project's own checks of that run (the stand-ins for the items that signoff cannot judge, the second methods of the bench figures and the bench time table), then prints signoff/pending |

The last line of the signoff run is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending, which names each figure not yet met and each cell, bench and fault not yet built, with its reason. A reason that starts with `tool:` marks an item that signoff itself cannot judge, and names the project's own check that stands in for it. The rows of the kit-cell comparison divider are stretch rows, because signoff binds no row of a bench that holds only kit cells. Their figures still enter the fmax and power ratio goals, which signoff computes and judges in every run.

The LEF, Verilog and Liberty views are committed under cells/ and lib/. They are regenerated into build/ by `make` and copied in with `make views`, which also rewrites the template table in cells/README.md. signoff's rebuilt check compares every committed view with the one just built, so a view must be copied in again after each change to its source. Each cell's datasheet, cells/CELL/README.md, is written by `make datasheets` after `make check`, from the Liberty files, the schematic and the spec values of that run, and names the commit it was made at. It first runs three benches outside signoff: benches/etspc_states.py (the E-TSPC cell's ratioed levels and lowest square clock), benches/holding.py (every cell's supply current with the clock stopped and the time each dynamic node keeps its level) and benches/window_sweep.py (the flip points of the merged prescaler's MC decision, beside its Liberty window). Each stamps its output with its command and commit, and the datasheet writer fails when an input is missing.

CI runs .ci/run, which installs the Python requirements, builds every view and the routed block stage by stage, runs `make check`, and prints each stage's wall time and the core count.

After the signoff run, `make check` runs the project's own checks. Each fails `make check` when its input is missing, a run fails or the two figures disagree, and each writes its report to build/bench/, which `make check` empties first.

| command | what it compares |
|---|---|
| `python -m ulsca.hand_power` | the toggle benches' power against a hand calculation of switched capacitance (and, for the E-TSPC cell, the static current of its ratioed states) |
| `python -m ulsca.second_method` | the prescaler's output periods and lock time recounted from the mode bench's waveform, and the mode bench's clock power against the Liberty CLK capacitance times VDD squared and the bench clock |
| `python -m ulsca.leakage_check` | every leakage state that a 'tool:' row of signoff/pending names, re-simulated at that row's corner from power-up by clock edges, against its Liberty figure within signoff's factor of 1.35; and, as a second method at one state of each cell, the Liberty leakage against the off currents of the devices from single-device runs |
| `python -m ulsca.constraint_check` | every point of each setup or hold table that a 'tool:' row of signoff/pending names, re-simulated: the cell must work at the Liberty figure and be disturbed at the figure moved toward less margin by the larger of 30 % of it and 10 ps |
| `python -m ulsca.contention_check` | the merged prescaler's S3 level and fighting current in divide-by-2 against the DC operating point of the two devices that fight |
| `python -m ulsca.bench_times` | nothing; it prints the core-minutes of every bench for the budget table |

The merged prescaler's MC window is judged inside signoff's run, by the mode bench's window runs, whose output periods enter the period and lock rows. Its MC hold at the last point of both slew indexes, on a clock of that slew, is judged by the hold bench, whose rows mc_hold_merged and mc_hold_disturbed_merged stand in signoff/benches_div23.toml.
