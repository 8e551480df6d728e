Leakage method
==============

galeak measures the static supply current of a cell in every input state
with ngspice and writes it as Liberty leakage power. It follows
"Leakage Power Analysis and Comparison of Deep Submicron Logic Gates",
sections 2 and 5: leakage depends on the input pattern, so each state is
simulated on its own and its supply current is multiplied by the supply
voltage.

Flow
----

One job is one cell at one corner. Jobs are independent, each with its own
folder ``build/CORNER/CELL/`` and one single-threaded ngspice process, so
``make -j`` runs them side by side. ngspice runs with the job's folder as its
working directory, because it writes side files there. In a run of
``make -j CORNER=ff_100C_1v95`` the BSIM4 model check wrote ``bsim4v5.out``
in each of the six job folders.

========== ============================================== ==============================
step       reads                                          writes
========== ============================================== ==============================
describe   the kit's Liberty of the corner (header and     ``cell.tcl``
           the cell's interface), SPICE netlist and LEF
enumerate  the description                                the list of states
switch     the netlist and the states                     ``switch.tcl``
deck       ``decks/leakage.sp``, the states, the corner   ``leakage.sp``
simulate   the deck                                       ``leakage.log``
tabulate   the log, after the failure rules               ``states.csv``
liberty    every state table of the corner, the header    ``build/lib/CORNER/*.lib``
========== ============================================== ==============================

From the kit's Liberty galeak reads the header (units,
``leakage_power_unit``, operating conditions, ``voltage_map``) and each
cell's interface: pins, directions, functions, ``pg_pin`` names and types,
``related_bias_pin``, latch groups and isolation attributes. No value of the
kit's tables is used. The netlist and its port order come from the
subcircuit in the kit's SPICE file, the area from the LEF ``SIZE``. The
Liberty pins and the netlist ports must name the same set.

States
------

A combinational cell with n inputs has 2^n states. A latch adds its stored
value: where the enable holds the latch, both stored values are states;
where it is transparent, the stored value follows the data and is no
separate state. lpflow_inputisolatch_1 therefore has six states.

A ``when`` string names every input in the pin order of the kit's Liberty.
In a held state the output that shows the stored value follows
(``D&!SLEEP_B&Q``). A transparent state leaves it out (``D&SLEEP_B``): the
output equals the data there, and a reader that multiplies pin
probabilities, as OpenSTA does, would otherwise count the same condition
twice. Expected output levels come from the Liberty function with the
stored value substituted.

Switch-level evaluation
-----------------------

Each state is also evaluated at switch level: an NMOS conducts with its gate
at 1, a PMOS with its gate at 0, and a node that no conducting path ties to
a rail or input keeps its previous value. A held state is reached as the
cell reaches it: transparent with the data at the stored value, then the
enable inputs move to the state, then the others. The result gives every
node's value and the devices that are off in each state.

A device whose gate is unknown makes the nodes on either side unknown where
they differ. A node tied to a rail or an input keeps its level against one
that holds only charge, and two driven levels that meet through such a
device both become unknown. Without the first exception a reordered latch
stack never settles, because its unknown gate sits next to the storage
node.

Deck
----

``decks/leakage.sp`` is plain SPICE with ``@name@`` placeholders, filled by
``string map``. A placeholder left over is an error. The device models are
the ``.param`` and ``.include`` lines of the corner's section of
``libs.tech/combined/sky130.lib.spice``, written into the deck with absolute
paths, so ngspice loads one section instead of parsing the whole file.

A combinational cell has one instance. A latch has one instance per stored
value, and every node whose switch-level value is the same in all states of
that stored value gets a ``.nodeset``. Each input and each pg pin has its own
voltage source. Power pins and the n-well sit at the corner's VDD, ground
and the p-well at 0 V. A ``.control`` block steps the inputs through the
states with ``alter`` and solves an ``.op`` for each, so the models load
once per cell.

=========== ============== ===============================================
option      value          reason
=========== ============== ===============================================
gmin        1e-18          a larger gmin adds a junction current that is
                           seen at the cold corner
abstol      1e-16          the solver's floor; 1e-18 forces a fallback
reltol      1e-6           currents are compared to 5 %
temp        the corner's   ngspice defaults to 27 C
numdgt      12             the current-sum check needs the digits
num_threads 1              one core per job
=========== ============== ===============================================

Tightening gmin, abstol or reltol tenfold moves no power of the largest
state of any of the six cells by 0.1 % or more, and loading the models
through ``.lib`` gives the same currents (tests ``simulation-2`` and
``simulation-4``).

Current attribution
-------------------

ngspice reports the current into a source's positive node; galeak reverses
the sign, so a current is positive out of the supply.

============================ ===== =========================================
column of ``states.csv``      unit  meaning
============================ ===== =========================================
``state``                          the ``when`` string
``I_``\ *pg pin*             A     current drawn from each pg pin's source
``I_inputs``                 A     sum of the input sources' currents
``P_``\ *power pin*          W     power charged to each power pin
``P_total``                  W     sum of V times I over all pg pins
``V_``\ *output*             V     each output's level
============================ ===== =========================================

The current into an n-well is charged to the power pin whose
``related_bias_pin`` it is (VPB to VPWR in these cells). Most of the
measured leakage is this well current. VNB and the ground pins sit at 0 V
and carry no power.

Failure rules
-------------

A job fails, names its cell and corner, keeps its deck and log, and writes
no state table when any of these holds:

- ngspice or a kit file is missing, or ngspice exits with an error;
- the log has a line with "stepping failed", "Transient op" or "Timestep too
  small" (ngspice then prints currents that are no DC solution and still
  exits 0), or a nodeset that ngspice ignored;
- an expected ``name = value`` line is missing or its value is not a finite
  number;
- an output is more than 10 % of VDD away from its expected rail;
- the source currents of a state sum to more than 1e-14 A, or to more than
  1 % of the state's largest source current.

The relative term keeps the sum check meaningful where the currents
themselves are near 1e-14 A, as at the cold corner.

Written library
---------------

One library per corner, named after the kit's with ``_galeak`` appended,
starts with a note that galeak generated it and the command that remakes
it. It carries the kit's header values and, per cell, the area, the
``pg_pin`` groups, the pins with their direction, function, related pins
and isolation attributes, the latch group, and:

- one ``leakage_power`` group per state and per power pin with devices or a
  well on it, holding ``related_pg_pin``, ``when`` and ``value`` in the
  library's ``leakage_power_unit``;
- ``cell_leakage_power``, the mean of the state totals.

A per-pin current whose magnitude is under 1e-15 A, the replay's fixed
floor (design review finding 18), is written as 0, and the findings list
each such entry with the current its job measured. At tt the VPWR current
of lpflow_clkinvkapwr_4 at ``!A`` is one. It reaches no device but the
n-well of PMOS devices with no voltage across their junctions. The job
reads -3.75e-16 A there and the replay -2.5e-16 A, and the state's source
currents sum to 3.7e-16 A instead of zero. The job's own deck run again
with abstol at 1e-18 and 1e-20 gave the same VPB current and the same sum,
so the current lies below what the deck resolves (``make lib`` and ``make
replay`` at tt_025C_1v80, and those two runs of
``build/tt_025C_1v80/sky130_fd_sc_hd__lpflow_clkinvkapwr_4/leakage.sp``).
``cell_leakage_power`` is still the mean of the measured state totals.
Values have six significant digits. No timing,
capacitance or internal power is written yet. The library is written to a
temporary file and renamed, and any missing state table removes the
library, so a failed job never leaves a partial or stale one.

Replay
------

``galeak replay LIBRARY`` (``make replay``) checks every ``leakage_power``
entry of a written library against ngspice runs of its own deck,
``decks/replay.sp``. Below the Liberty reader it shares no code with the
characterisation. It parses each ``when`` string, evaluates the output
functions, reads the cell's port order from its ``.subckt`` line and loads
the corner's model section, each with code of its own, and it restates the
well rule and the failure rules. It includes the kit's netlist file whole.
From the written header it reads ``leakage_power_unit``, the
``voltage_map`` and ``nom_temperature``. The process section comes from
the corner file that ``default_operating_conditions`` names, which must
agree with the header on voltage and temperature.

Each distinct ``when`` of a cell gets an instance with its own sources,
and one ``.op`` in one ngspice process solves them all. A held latch state
is first written through the cell. A Gear transient of three 5 ns phases
makes the latch transparent with the data at the stored value, moving as
few inputs from the state as it can, then closes the enable, then moves
the other inputs to the state. The ``.op`` run then presets every node of
that instance that no source drives with a ``.nodeset`` at the
transient's last point, and the output must show the stored value. Reading
the current at the end of the transient instead would ring at the nA
level with trapezoidal integration and settle too slowly with Gear.

Each cell's runs keep their files in ``build/replay/CORNER/CELL/``.

============================== ==========================================
file                           content
============================== ==========================================
``write.sp``, ``write.log``    the write transient, held states only
``write.raw``                  its last points, ascii
``replay.sp``, ``replay.log``  the ``.op`` of every state
============================== ==========================================

Every replay run is held to the failure rules above. A cell whose run
fails is reported as not run, and the command exits 1.

The power of an entry is the current drawn from its ``related_pg_pin``
times that pin's voltage, plus the current of the n-well whose related
power pin it is, times the well's voltage. An entry passes when the
difference from the written value lies within both bounds:

================= =========================================================
bound             allowed difference
================= =========================================================
specification     5 % of the larger value, or 1 pA times the pin's
                  voltage, whichever is larger
fixed floor       5 % of the larger value, or 1e-15 A times the pin's
                  voltage, whichever is larger
================= =========================================================

At tt the 5 % term of every entry is under 1 pA times 1.8 V, so the
specification's bound alone would pass a value wrong by a large factor
there. The fixed floor is a constant, because a floor taken from each
run's residuals would widen where a solution is worse (design review
finding 18). A miss of either bound prints a ``miss`` line and the
command exits 1, so ``make test`` and CI fail.
``reports/tt_025C_1v80/replay.md`` gives, per entry, the written and
replayed values, the error, each bound with the term that set it, and
the result, then the worst error against the tighter bound and the
largest spread in A.

Planted faults
--------------

Each planted fault is a patch under ``tests/faults/`` and a
``[[fault]]`` entry of ``signoff/galeak.toml``. ``signoff run`` applies
it to a copy, rebuilds the library with ``make lib`` and runs the replay,
which must print the line named.

================== ============================= ==========================================
fault              patched step                  caught on
================== ============================= ==========================================
``when_swap``      writer: ``A`` and ``!A``      lpflow_clkinvkapwr_4, VPWR ``A``
                   change places in every group
                   of lpflow_clkinvkapwr_4
``pw_as_nw``       writer: values in pW under    every entry not written as 0, so 1 of
                   the header's 1nW              26 passes; the line named is
                                                 lpflow_clkinvkapwr_4, KAPWR ``A``
``doubled_length`` characterisation netlist:     lpflow_isobufsrc_1, VPWR ``!A&!SLEEP``
                   X5 of lpflow_isobufsrc_1,
                   next to X and gated by the
                   inverted A, at twice its
                   length
================== ============================= ==========================================

The VPWR ``!A`` entry of lpflow_clkinvkapwr_4 is written as 0, which
``pw_as_nw`` leaves unchanged, so it passes. The line that the fault must
print names the KAPWR ``A`` entry of that cell, 49 fW and the smallest
entry that the fault moves.

OpenSTA and the state tables
----------------------------

``galeak consumers CORNER`` maps ``tests/cases/isolation.v`` onto the
written library with Yosys and ABC's classic mapper, runs OpenSTA's
``report_power`` on it at fixed input duties, and compares each
instance's leakage with a sum over the cell's state table, each state
weighted by the product of its inputs' probabilities.
``reports/tt_025C_1v80/consumers.md`` gives the duties and the result per
instance. The duties differ from 0.5 because OpenSTA takes 0.5 for an
input port without activity, and a port it ignored would then go unseen.

OpenSTA 3.1.0 counts only the groups whose ``related_pg_pin`` is the
primary power pin. It charges the probability that no group above zero
covers at ``cell_leakage_power``, and still adds the weighted value of a
group at or below zero. lpflow_clkinvkapwr_4 therefore differs there,
because of its KAPWR groups and its VPWR ``!A`` entry, which is written as
0 and which OpenSTA treats as it treats a negative value. OpenSTA reads
11.51 pW for that instance against 6.712 pW by hand, as it did when the
entry held -0.67 fW. The report lists the difference and gates nothing,
and the library is not changed to suit one reader.

Benchmark
---------

``make benchmark`` ran each job of the first six cells at tt_025C_1v80 on
its own, then the whole ``make -j8 lib``, on this 8-core machine. Memory is
the peak resident size of the largest single process.

========================================= ======== ================
job                                       wall (s) peak memory (MB)
========================================= ======== ================
sky130_fd_sc_hd__lpflow_isobufsrc_1       0.56     42
sky130_fd_sc_hd__lpflow_isobufsrc_8       0.55     56
sky130_fd_sc_hd__lpflow_inputiso0p_1      0.49     42
sky130_fd_sc_hd__lpflow_inputiso1n_1      0.51     43
sky130_fd_sc_hd__lpflow_inputisolatch_1   0.48     47
sky130_fd_sc_hd__lpflow_clkinvkapwr_4     0.35     42
``make -j8 lib``, all six and the library 0.76     56
========================================= ======== ================
