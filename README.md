# galeak

galeak gives reference leakage data for the cells of sky130_fd_sc_hd, starting with the low-power (lpflow) cells. It simulates the supply current of every static input state with ngspice on the kit's own transistor netlists and device models, takes each pin's current as the sum of the device currents that cross a cut around the pin, and writes the results as Liberty `leakage_power` groups (`related_pg_pin`, `when`, `value`) with a `cell_leakage_power` per cell. It covers the 34 lpflow cells of the kit (`cells/lpflow.txt`) at all 16 corners of the kit's hd Liberty and, for comparison, the nine isolation cells of sky130_fd_sc_hdll (`cells/hdll.txt`) at tt_025C_1v80, ff_100C_1v95 and ss_n40C_1v44. At those three corners it also writes a library of the kit's nand2_1 to nand4_1 and nor2_1 to nor4_1 (`cells/gates.txt`) and tests on them the claims of "Leakage Power Analysis and Comparison of Deep Submicron Logic Gates" about stacks. The method is described in `doc/method.rst`, the findings and the comparison with the kit's shipped Liberty in `doc/findings.rst`.

## Cells

| kind | cells | how they are written |
|---|---|---|
| isolation and kapwr logic | inputiso0n_1, inputiso0p_1, inputiso1n_1, inputiso1p_1, inputisolatch_1, isobufsrc_1, _2, _4, _8, _16, isobufsrckapwr_16, clkinvkapwr_1, _2, _4, _8, _16, clkbufkapwr_1, _2, _4, _8, _16 | one `leakage_power` group per state and power pin, KAPWR and VPWR apart |
| level shifters | lsbuf_lh_isowell_4, lsbuf_lh_isowell_tap_1, _2, _4, lsbuf_lh_hl_isowell_tap_1, _2, _4 | the second power pin (LOWLVPWR or VPWRIN) has its own groups, at the voltage of its own `voltage_map` entry |
| designed path | bleeder_1 | `SHORT` high joins VPWR to VGND by design; the state is written like any other, as the kit does, and the findings name it a designed path, not leakage |
| no logic | decapkapwr_3, _4, _6, _8, _12 | one state with no `when`, written as 0 under the solver's resolution, see below |

The five decaps have no input and one state. Every current of that state lies under 1e-16 A, below what the solver resolves, so the job writes each of its pins as 0 and marks the state `under resolution` in its state table. The zero comes from the models: they carry no gate tunnelling (`igcmod = 0`, `igbmod = 0`), and the decaps' junctions sit at zero bias, so the models give these cells no leakage that galeak can resolve. The kit ships a `cell_leakage_power` for each, 3.24 pW for decapkapwr_3 at tt_025C_1v80, and the shipped comparison gives that entry as a bound, more than +1.8e5 % (`reports/tt_025C_1v80/shipped.md`). Each device whose body is a pg pin has a body source of its own in the job's deck, so that no branch current sums the body networks of many devices, and with it every lpflow cell is written at all 16 corners. A cell that a measurement rule refuses stands in `signoff/pending` by name and corner with its figures, and the written library of a corner requires such a row for every cell it leaves out.

The hdll cells are inputiso0n_1, inputiso0p_1, inputiso1n_1, inputiso1p_1 and isobufsrc_1, _2, _4, _8 and _16. sky130_fd_sc_hdll ships only a CDL netlist, which galeak converts into the netlist that ngspice runs, and gzip Liberty. Each hdll cell pairs with the hd lpflow cell of the same name, and `reports/hd_hdll.md` sets their leakage and areas side by side.

The kit's extracted netlist of lpflow_lsbuf_lh_isowell_4 leaves its output and input pull-downs on the net `a_424_82#`, which no port reaches, while the kit's CDL schematic ties them to VGND. galeak characterises and replays the cell with that net joined to VGND (`cells/repairs.txt`). The job writes the repaired netlist to `build/CORNER/CELL/netlist.sp`, and sign-off simulates the same file.

## Commands

On a fresh machine, each of these two commands does all set-up first: `bin/setup` installs the Debian packages that are missing and checks every tool below.

| purpose | command |
|---|---|
| main job: the 34 lpflow cells at the 16 corners, and the nine hdll cells and the six gates at the three corners, one library per family and corner in `build/lib/CORNER/` | `bin/setup && make -j"$(nproc)"` |
| tests: unit and simulation tests, Yosys and OpenSTA, then `signoff run` whole | `bin/setup && make -j"$(nproc)" test` |

`make -j` runs the 589 jobs side by side, one ngspice process per cell and corner. `make FAMILY=hdll` takes every goal below to the hdll cells, whose reports go to `reports/hdll/CORNER/`, and `make pairing` writes the pairing report. `make FAMILY=gates` does the same for the six gates, whose library is named `sky130_fd_sc_hd__CORNER_galeak_gates` so that OpenSTA reads it beside the lpflow library, and `make stacks` replays it, compares it with the kit's Liberty, maps its own design of NAND and NOR functions and writes the stacks report, which `make FAMILY=gates report` copies to `reports/CORNER/stacks.md`. `make CORNER=ss_n40C_1v44` narrows every goal to one corner of `corners/`, and `make CELLS=cells/first.txt` to the first six cells. A job that a measurement rule refuses writes its outcome and leaves the cell out of its corner's library. A job that fails otherwise leaves no library at its corner and leaves the other corners' libraries as they were. `make benchmark` prints the wall time and peak memory of each job.

`make layout` extracts each lpflow cell from the kit's layout with magic into `build/layout/CELL/` and compares it with the kit's SPICE subcircuit with netgen (`reports/layout.md`). The junction view runs every state of each extraction at each corner with the job's own deck and rules and compares each entry with the written value (`reports/CORNER/junctions.md`). The written libraries stay built from the kit's SPICE netlists, whose junctions carry the model's default current, as the findings say. `make reports` makes both.

`make replay` checks every `leakage_power` entry of each written library against ngspice runs of the replay's own deck, within 5 % or 1 pA times the pin's voltage and within 5 % or 1e-15 A times that voltage. Any miss fails it, and `make test` runs it. `make report` rebuilds the findings (worst and best states, stack-order savings), each state's leakage by mechanism (subthreshold, GIDL and GISL, junction, gate), the comparison with the kit's shipped Liberty, the replay and the comparison of OpenSTA's `report_power` with the state tables, and copies those of the first three corners to `reports/CORNER/`. At the other 13 corners the same reports are built under `build/reports/CORNER/` and not committed. `make corners` writes `reports/corners.md`, which sets the 16 corners side by side, and `make report` copies it and the pairing report too. `make FAMILY=hdll report` copies the hdll corners report to `reports/hdll/corners.md`. `make peer` installs CharLib 1.0.0 from PyPI into `build/peer/` and runs it on the six cells of `cells/first.txt`. It takes minutes per cell and is not part of `make test`.

The named peer, CharLib, is not served with leakage: its served release 1.0.0 has no leakage code, and with the served PySpice binding it stopped on each of the six cells before writing anything (`reports/tt_025C_1v80/peer.md`). The kit's shipped Liberty is therefore the only outside reference galeak compares with, and the leakage peer stays open in `signoff/pending`.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, each started with the kit's `libs.tech/combined/spinit` as `.spiceinit` for its compatibility mode `ngbehavior=hsa` |
| magic | extracts each lpflow cell from the kit's layout, with junction areas and perimeters |
| netgen | compares each layout extraction with the kit's SPICE subcircuit |
| tclsh 8.6 with tcllib (tcltest, csv, json) | galeak itself and its tests, with json for netgen's comparison |
| Yosys | maps a small design with the written library and proves the mapping equal to the design |
| OpenSTA (`sta`) | reads the written library and reports its leakage |
| gnuplot (Debian's gnuplot-nox) | draws the histogram of the shipped comparison under `build/reports/` |
| python3 with venv | `make peer` only, for CharLib and PySpice from PyPI |
| `signoff` | the project's sign-off, run whole by `make test` |
| the kits under `$PDK_ROOT` | sky130A with sky130_fd_sc_hd, and sky130_fd_sc_hdll (default `/opt/pdk`) |

## Sign-off

`make test` ends with four sign-off runs, each run whole: `signoff run signoff/galeak.toml` for the lpflow libraries at the first three corners, `signoff run signoff/galeak_corners.toml` for those at the other 13 corners, `signoff run signoff/galeak_hdll.toml` for the hdll libraries and `signoff run signoff/galeak_gates.toml` for the gates libraries. signoff applies a pending row only to the configuration whose name begins it, so a cell left out at one of the 13 corners would stand under `galeak_corners:liberty:CELL/CORNER/present`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which also lists every part of the specification not built yet. `make test` prints that list before the verdict.

## Layout

| path | holds |
|---|---|
| `bin/galeak` | the command: `describe`, `characterise`, `liberty`, `findings`, `mechanisms`, `compare`, `replay`, `consumers`, `corners`, `stacks`, `pairing`, `extract`, `layout`, `junction`, `junctions` |
| `bin/peer` | the CharLib peer run behind `make peer` |
| `lib/galeak/` | the Tcl package, one file per step |
| `decks/` | the leakage deck and the replay deck templates |
| `corners/`, `cells/` | a definition of each of the 16 corners of the kit's hd Liberty, each checked against the kit's header by every job, and the cell lists |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `samples/` | the written lpflow, hdll and gates libraries at the first three corners, compared with each fresh build |
| `reports/` | the committed findings, mechanisms, shipped comparison, replay, consumer, junction and peer reports, per corner at the first three corners, the comparison of the 16 corners, the layout comparison, the stacks report per corner, the hdll reports under `reports/hdll/`, the gates library's replay, shipped comparison and consumers under `reports/gates/`, and the hd and hdll pairing |
| `tests/` | tcltest suites, `cases/` (inputs written here), `faults/` (planted faults) |
| `doc/` | the reference manual |
