# CharLib peer run at tt_025C_1v80

`make peer` wrote this report by running `bin/peer tt_025C_1v80 cells/first.txt`. It ran the served CharLib release on each cell of the list in a process of its own and records what CharLib wrote.

## Set-up

| item | value |
|---|---|
| CharLib | 1.0.0, from PyPI |
| simulator binding | PySpice 1.5, from PyPI, through the ngspice shared library |
| simulator | ngspice 45, one thread per run |
| environment | `build/peer/venv`, every package pinned in `bin/peer` |
| configuration and logs | `build/peer/<corner>/<cell>/` |

CharLib names a modified PySpice as its binding, which no registry serves. Stock PySpice keeps no `.measure` results, and CharLib reads them after each delay and sequential trial. CharLib writes its Liberty file only after every cell has finished, so a cell that fails writes nothing.

## Configuration

Each cell gets its own `config.yml`. The models are the corner's section of the kit's combined model library. Pin directions, functions, area and supply pins come from the kit's Liberty file for the corner. CharLib 1.0.0 offers neither a count limit nor a time limit, so the count of trials is held down instead by one input slew and one output load per cell, the middle entries of the kit's own delay table for that cell. No time limit is set.

Three settings work around CharLib 1.0.0 on our side, without changing its installed code.

| setting | reason |
|---|---|
| each negation written in parentheses, as `A&(!SLEEP)` | CharLib turns `!` into Python's `not`, and Python refuses `A& not SLEEP` with a `SyntaxError` |
| a copy of the kit subcircuit with VPB and VNB tied to the rails | CharLib connects every port other than its supply, ground and signal pins to one floating node, which joins the n-well and the p-well |
| the latch described as a flip-flop clocked on the rising edge of its enable | CharLib 1.0.0 has no latch |

The supply that CharLib drives is the output pin's related power pin, so it is KAPWR for a KAPWR cell. CharLib then leaves that cell's VPWR port on its floating node.

## Results

| cell | exit status | run time (s) | written | error |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 1 | 471.0 | none | IndexError: prop_in_out |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 1 | 446.0 | none | IndexError: prop_in_out |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 1 | 387.4 | none | IndexError: prop_in_out |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | 1 | 370.3 | none | IndexError: prop_in_out |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 1 | 101.1 | none | IndexError: t_stabilizing |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 1 | 97.1 | none | IndexError: prop_in_out |

Every cell stopped with an `IndexError` at the first `.measure` result that CharLib read, so none reached CharLib's Liberty writer.

The cells ran one after another in 1901.9 s in all. Each run time counts the whole CharLib process, from reading the configuration to its exit. PySpice loads every trial into the same ngspice instance, which keeps the earlier circuits and their models, so each trial of a cell takes longer than the one before.

## Leakage

The served release, CharLib 1.0.0, measures and writes no leakage, so the leakage peer row stays open. Other corners, other cells, CharLib's multithreaded mode and its comparison with the kit's Liberty file were not run, and the modified PySpice was not installed.
