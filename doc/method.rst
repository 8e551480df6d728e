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
working directory, because it reads its initialisation from there (see
Deck) and writes any side file there.

========== ============================================== ==============================
step       reads                                          writes
========== ============================================== ==============================
describe   the kit's Liberty of the corner (header and     ``cell.tcl``
           the cell's interface), SPICE netlist and LEF
enumerate  the description                                the list of states
switch     the netlist and the states                     ``switch.tcl``
deck       ``decks/leakage.sp``, the states, the corner   ``leakage.sp``
simulate   the deck                                       ``leakage.log``
tabulate   the log, after the failure rules               ``states.csv``, ``outcome.txt``
liberty    every state table of the corner, the header    ``build/lib/CORNER/*.lib``
========== ============================================== ==============================

From the kit's Liberty galeak reads the header (units,
``leakage_power_unit``, operating conditions, ``voltage_map``) and each
cell's interface: pins, directions, functions, ``pg_pin`` names and types,
``related_bias_pin``, latch groups and isolation attributes. No value of the
kit's tables is used. The netlist and its port order come from the
subcircuit in the kit's SPICE file, the area from the LEF ``SIZE``. The
Liberty pins and the netlist ports must name the same set.

``cells/repairs.txt`` lists the nets of the kit's netlists that galeak
joins to a port, one line of cell, net and port each. Its one line joins
``a_424_82#`` of lpflow_lsbuf_lh_isowell_4 to VGND. The kit's extracted
netlist leaves nine NMOS devices on that net, which no port reaches, while
the kit's CDL schematic ties the same devices to VGND. The job of such a
cell writes the cell's subcircuit with the net renamed to
``build/CORNER/CELL/netlist.sp`` and describes and simulates that file,
and sign-off's ``[[cell]]`` entry names it. The CDL itself is not used,
since it carries ``sa``, ``sb`` and ``sd``, which no extracted netlist of
the kit has. The repaired cell equals lpflow_lsbuf_lh_isowell_tap_4 in
every entry within the replay bound at the three corners (``repair-5.1``
to ``5.3``). A net that no device reaches, a net that is a port, a port
that the cell lacks and a garbled line each fail the job.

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
The compatibility mode is no deck option. ngspice reads it from
``.spiceinit`` in the folder where it runs, so every run of the project,
in the job, the replay, the junction view and the tests, first copies the
kit's ``libs.tech/combined/spinit`` there.

A combinational cell has one instance. A latch has one instance per stored
value, and every node whose switch-level value is the same in all states of
that stored value gets a ``.nodeset``. Each input and each pg pin has its own
voltage source, and so has the body of each device whose body is a pg pin
(see Body sources). Power pins and the n-well sit at the corner's VDD,
ground and the p-well at 0 V. A ``.control`` block steps the inputs through the
states with ``alter`` and solves an ``.op`` for each, so the models load
once per cell.

=========== ============== ===============================================
option      value          reason
=========== ============== ===============================================
ngbehavior  hsa            a device drawn on a bin edge of the kit's
                           models, such as a PMOS at W = 1 um, takes the
                           bin that starts there, as the kit prescribes
gmin        1e-18          a larger gmin adds a junction current that is
                           seen at the cold corner
abstol      1e-16          the solver's floor; 1e-18 forces a fallback
reltol      1e-6           currents are compared to 5 %
vntol       1e-12          the default of 1 uV ends the Newton loop before
                           an on device's drain-source voltage settles
temp        the corner's   ngspice defaults to 27 C
numdgt      12             the current-sum check needs the digits
itl1        1000           each ``.op`` starts from the solution of the
                           state before it, and from there a held state
                           of the inputisolatch_1 layout extraction at tt
                           needs more than 190 Newton iterations. After
                           the default of 100, gmin stepping loses the
                           stored value.
num_threads 1              one core per job
=========== ============== ===============================================

An on device carries about 1e-10 V from drain to source, far under
ngspice's default vntol of 1 uV, so with the default the Newton loop stops
before that voltage settles. In the job of lpflow_clkinvkapwr_2 at
``!A`` and ss_n40C_1v28, each of the three on PMOS fingers carries
6.665e-15 A at vntol 1e-12 V and 6.128e-15 A at the default. At the
default the KAPWR terminal sum is 1.83735e-14 A against a cut sum of
2.00028e-14 A, and the terminal-against-cut rule below refuses the cell.
The job's own deck passes, and a copy of it made in the test with the
option removed is refused (``solver-1.1`` and ``1.2``).

Tightening gmin, abstol, reltol or vntol tenfold moves no power of the
largest state of any of the six cells by 0.1 % or more at any of the three
corners, and loading the models through ``.lib`` gives the same currents
(tests ``simulation-2`` and ``simulation-4``). A power whose current lies
under the write floor below is written as 0 and is not held to this.

Pin currents
------------

A pin's current is not read from the branch current of its voltage
source. Those branch currents carry a floating-point error that grows with
the size of the cell and changes with ngspice's matrix solver, and
tightening abstol or reltol does not move it. After each ``.op`` the deck
prints, for every device, twelve quantities of its BSIM4 operating point,
and the job sums them into the current of each pin through the netlist's
connections. The kit wraps each model in a subcircuit whose one MOSFET is
named after the model, so device X5 of instance 0 is
``@m.x0.x5.msky130_fd_pr__pfet_01v8_hvt``.

============ ============================================================
quantity     current, in the frame of an NMOS
============ ============================================================
``id``       channel, from the drain to the source of the device's mode
``vds``      not a current: its sign gives the mode, reversed below 0
``ibd``      drain junction, from the bulk into the drain
``ibs``      source junction, from the bulk into the source
``igidl``    GIDL, from the drain into the bulk
``igisl``    GISL, from the source into the bulk
``isub``     impact ionisation, from the mode's drain into the bulk
``igs``      gate to source
``igd``      gate to drain
``igb``      gate to bulk
``igcs``     gate to the mode's source
``igcd``     gate to the mode's drain
============ ============================================================

The kit's cards give ``version = 4.5``, so ngspice 45 runs them through its
BSIM4v5 code. That code computes every current of a PMOS in the frame of
an NMOS and stamps it times the model's type, so each quantity of a PMOS
is negated. The directions were read from ngspice's source under
``src/spicelib/devices``: ``bsim4v5/b4v5ask.c`` returns each quantity times
the multiplier and nothing more, and the load function in
``bsim4v5/b4v5ld.c`` sets the channel, junction, GIDL, GISL and substrate
currents and stamps them into the drain, source, bulk and gate equations.
``bsim4/b4ld.c``, the newer BSIM4 code, stamps them the same way. GIDL
and GISL stay on the physical drain and source in either mode, while the
substrate current and the gate-to-channel currents follow the mode. The
kit's models set ``igcmod`` and ``igbmod`` to 0, so every gate current is
0. The tests
``terminals-1`` check the sums on quantities made up by hand, each of its
own size, for an NMOS and a PMOS in both modes. ``terminals-2`` runs one
NMOS and one PMOS with each terminal on its own source in five bias
states (off with the drain or the source at the far rail, on in both
directions, and forward-biased junctions) and holds every drain, source
and bulk current of at least 1e-13 A to its branch current within 0.01 %.

The figures that show the branch error, each from the run named.
Currents are drawn currents, positive into the cell.

- lpflow_clkinvkapwr_16 at ``!A`` and ss_n40C_1v44 with every body on
  its pin's one source, as the deck had it before the body sources: the
  source currents sum to -4.19e-15 A against a largest of 1.6e-13 A, and
  the current-sum rule refuses the state (``solver-3.2``, on the deck
  ``tests/cases/clkinvkapwr_16_one_body_source.sp``).
- lpflow_isobufsrc_16 at tt_025C_1v80 with body sources: the source
  currents of its worst state sum to 1e-15 A with the default solver and
  to 8.5e-16 A with KLU (``terminals-5.1``).

Body sources
~~~~~~~~~~~~

The error comes from the body networks of the kit's BSIM4 cards. They set
``rbodymod = 1`` with ``rbpb`` and ``rbdb`` of 50 ohm, so each device adds
internal body nodes tied to its body pin through about 0.02 S, and a body
source's branch current is the difference of large and nearly equal
terms. Its rounding grows with the number of devices on one source.

The job therefore writes ``bodies.sp``, a copy of the cell's subcircuit in
which each device whose body is a pg pin has a body port of its own,
named ``PIN_body_DEVICE`` (``VPB_body_X0``) and added to the ports in the
order of the devices. The deck drives each body port from its own source
at that pin's voltage, and a pin's branch current is the sum of its own
source and its devices' body sources. The rest of the copy is the
netlist's, line for line, and a body on an internal net is left as it is.
A net that already bears a body port's name fails the job. The copy is a
file of its own, so the repaired netlist of lsbuf_lh_isowell_4 that
sign-off simulates keeps the kit's ports. The replay splits the bodies of
its own deck with its own code, and the junction view's decks of the
layout extractions take the same copy as the job's.

==================== ===========================================================
test                 holds
==================== ===========================================================
``bodies-1.1``       the copy of clkinvkapwr_16 equals the kit's subcircuit
                     line for line apart from its 40 body ports
``bodies-1.2``       a body on an internal net keeps its net and has no port
``bodies-1.3``       a net with a body port's name fails
``deck-2.2``,        each body source sits at its pin's voltage and is printed
``2.5``
``solver-3.1``       clkinvkapwr_16 at ss_n40C_1v44 is measured, KAPWR at
                     ``!A`` 1.60025e-13 A
``solver-3.3`` to    gmin, abstol, reltol and vntol each tenfold tighter move no
``3.6``              written power of clkinvkapwr_16 at ss_n40C_1v44 by 0.1 %
==================== ===========================================================

Cut around each pin
~~~~~~~~~~~~~~~~~~~

The sum of the terminal currents on a pin still carries part of the
solver's rounding. The channel current of a device that is on is a large
conductance times a drain-source voltage of nanovolts, and ngspice
resolves it only to about 1e-16 A on the x16 cells. The written current
of a pin is therefore the current through a cut around the pin.

The nets are first divided into disjoint regions, one per pin. All pins'
regions grow at once, one level of on channels at a time, and the pins
take their turns in the order of the kit's ``pg_pin`` list, followed by
the inputs. A net joins the first region that reaches it, so no region
ever holds two pins. A channel is on when its device conducts at switch
level in that state. A pin's current is the sum of the currents of every
path that leaves its region: off channels, junctions, GIDL and GISL,
impact ionisation, gate currents, and any on channel that joins two
regions. A net that no on channel joins to any pin belongs to no region.

By Kirchhoff's current law the cut sum equals the terminal sum in exact
arithmetic, whatever the switch-level classification, so a wrong on or off
call moves only the rounding, never the value. A region grown from one pin
alone breaks this where on channels join two pins. In the bleeder's
``SHORT`` state a region grown from VPWR alone swallows VGND and leaves
only the paths into VNB, 4.21e-11 A against a terminal sum of 5.26e-5 A
(design review finding 29). With all regions grown at once, VPWR's and
VGND's regions meet inside the stack, and the one on channel between them
carries the designed current (``cut-7``).

``cut-1`` to ``cut-5`` hold the cut sum to the terminal sum within 1e-20 A
on graphs made up by hand: a two-device stack, two on devices in
parallel, two pins joined by on channels in either pin order, a net in no
region, and a device called on where it is off and one the other way
round.

The six runs of lpflow_clkinvkapwr_16 at ``!A`` and ss_n40C_1v44 below
are the job's deck under Sparse and KLU, each at abstol 1e-16, 1e-18 and
1e-20. ``tclsh tests/all.tcl cut.test`` made them and prints each run
(``cut-6``).

=================================== ==========================================
pin and sum                         over the six runs
=================================== ==========================================
KAPWR, terminal sum                 1.6000588948e-13 to 1.6007314302e-13 A
                                    (6.73e-17 A apart)
KAPWR, cut sum                      1.6002545203e-13 A in all six
VNB, cut sum                        -1.6002304000e-13 A in all six
VGND, cut sum                       -2.4125192299e-18 A in all six
=================================== ==========================================

``cut-6`` holds every pin's cut sum within 1e-18 A across the six runs.
``cut-6.7`` holds the KAPWR terminal sum to a spread of more than 1e-16 A
and ``terminals-4.3`` holds it under the two solvers to 1e-18 A, which
misses by 3.73e-17 A. Both stay listed misses, because the terminal sum
is the check and not the written value.

Each pin's cut sum is held to two other figures of the same state, and a
miss fails the job and names the state, the pin and both currents.

==================== ============================================= =============
held to the cut sum  within                                        catches
==================== ============================================= =============
terminal sum         0.1 % of the larger, or 1e-15 A               a wrong region
                                                                   or path
branch current       5 % of the larger, or 1e-14 A (the            a wrong sign,
                     current-sum limit)                            a device left
                                                                   out
==================== ============================================= =============

The planted fault ``gidl_sign`` fails both. The default Sparse solver is
kept.

Each job writes, beside ``states.csv``:

================= ==========================================================
file              content
================= ==========================================================
``bodies.sp``     the cell's subcircuit with a body port per device on a pg pin
``terminals.csv`` each device's twelve quantities in each state
``branches.csv``  each pin's branch current, terminal sum and cut sum in each state
``sums.csv``      each state's sum of all source currents and its largest
                  source current, as the current-sum rule judged them, and
                  its note
================= ==========================================================

``states.csv`` has one row per state.

============================ ===== =========================================
column                       unit  meaning
============================ ===== =========================================
``state``                          the ``when`` string
``I_``\ *pg pin*             A     current drawn from each pg pin through its
                                   cut, positive out of the supply
``I_inputs``                 A     the input pins' currents through their cuts
``P_``\ *power pin*          W     power charged to each power pin
``P_total``                  W     sum of V times I over all pg pins
``V_``\ *output*             V     each output's level
``note``                           ``under resolution`` for a state written
                                   as 0 (see Failure rules), else empty
============================ ===== =========================================

The current into an n-well is charged to the power pin whose
``related_bias_pin`` it is (VPB to VPWR in these cells). VNB and the
ground pins sit at 0 V and carry no power.

A level shifter has a second power pin, LOWLVPWR in the lsbuf_lh_isowell
cells and VPWRIN in the lsbuf_lh_hl_isowell_tap cells, which feeds the
input inverter and is that inverter's n-well. It has its own current and
power columns and its own ``leakage_power`` groups, at the voltage of its
own ``voltage_map`` entry. Every kit corner maps it to the voltage of
VPWR. At tt lsbuf_lh_isowell_tap_1 draws 1.514 pA from LOWLVPWR at ``A``
and 0.040 pA at ``!A``. A flat deck of the cell's sixteen devices, written
apart from the deck template in ``tests/cases/``, gives the same LOWLVPWR
current at ``A`` within 1 % (``shifter-1.5`` for the table,
``shifter-1.6`` for the written group), and its lsbuf_lh_hl_isowell_tap_1
twin gives the same for VPWRIN (``shifter-1.18``).

Mechanisms
----------

``galeak mechanisms CORNER`` (``make reports``) splits each state's pin
currents by mechanism and writes ``reports/CORNER/mechanisms.md``. Each
device's current is split into its paths between nets, one per quantity
above. A pin's parts are the paths that cross the cut around its region,
the same paths whose sum is its written current, so the parts of every
pin add up to its current. The mechanisms are:

================== =========================================================
mechanism          path
================== =========================================================
subthreshold       the channel of a device that is off at switch level
GIDL and GISL      ``igidl`` and ``igisl``
junction           ``ibd`` and ``ibs``
impact ionisation  ``isub``
gate               the five gate currents, 0 with these models
on path            the channel of a device that is on and joins two pins'
                   regions
================== =========================================================

The report gives, over all written entries of the corner, the share of
each mechanism in the power of the power pins, then each cell's dominant
device (parallel fingers merged), then every pg pin of every state with
its current and the share of each mechanism, and last each cell's largest
difference between a branch current and a cut sum, and between a terminal
sum and a cut sum. The stack-order
table of the findings gives the same split for the drawn and the
reordered run of each state it compares, because the source paper's stack
and ordering analysis concerns subthreshold current only. A state under
resolution, written as 0, is split into no parts, since its device
currents are rounding, so a decap has no dominant device.

Failure rules
-------------

A job that breaks a rule names its cell and corner, keeps its deck and log,
and writes no state table. It fails outright when any of these holds:

- ngspice or a kit file is missing, or ngspice exits with an error;
- the log does not show the compatibility mode hsa;
- the log has a nodeset that ngspice ignored;
- an expected ``name = value`` line is missing or its value is not a finite
  number.

The job then writes no ``outcome.txt`` and ``make`` stops. A state that
breaks one of the measurement rules below is not measured instead. The job
writes ``outcome.txt`` as ``refused`` with the rule and its figures, the
command exits 0, and the cell is left out of its corner's library:

- the log has a line with "Transient op" or "Timestep too small", or a
  line with "stepping failed" that no completed DC method follows within
  the same operating point (ngspice then prints currents that are no DC
  solution and still exits 0);
- an output is more than 10 % of VDD away from its expected rail;
- the source currents of a state, the pins' own sources, the body sources
  and the input sources, sum to more than 1e-14 A, or to more than 1 % of
  the state's largest single source current, unless every source current
  lies under 1e-16 A (below);
- every source current of a state lies under 1e-16 A, but the terminal
  sum or the cut sum of one of its pins does not;
- a pin's terminal sum differs from its cut sum by more than 0.1 % of the
  larger or 1e-15 A, or its branch current differs from its cut sum by
  more than 5 % of the larger or 1e-14 A, each whichever is larger. Every
  state that misses is listed with both currents.

A completed DC method is one of ngspice's lines "Dynamic gmin stepping
completed", "True gmin stepping completed", "spice3 gmin stepping
completed" and "Source stepping completed". An operating point ends where
its results are printed or where the next one begins ("Doing analysis at
TEMP"), so a completion in a later state excuses no failure in an earlier
one. A failure that such a line follows is a DC solution (design review
finding 22). ``tests/cases/stepping_completed.log``, from the hdll
isobufsrc_16 job at tt_025C_1v80 with gmin, abstol and reltol each ten
times tighter, logs "Dynamic gmin stepping failed" and then "True gmin
stepping completed" in its first state, and is accepted (``log-1.5``).
``log-1.6`` to ``1.14`` hold the rule on cut and moved copies of it.

The relative term keeps the sum check meaningful where the currents
themselves are near 1e-14 A, as at the cold corner. A job that passes
writes ``outcome.txt`` as ``measured``.

A current under 1e-16 A is below what the solver resolves, and a state
whose every source current lies under it would pass or fail the
current-sum rule by the last bits of its sources. In the job of
decapkapwr_8 at ff_100C_1v65 with one source per pin, VGND drew
2.125129467583e-31 A and VNB -2.12512946758e-31 A, which summed to about
3e-43 A and passed, while decapkapwr_3 at tt summed to 3.47e-17 A against
3.47e-17 A and failed (design review finding 34). Such a state is
therefore not judged by the current-sum rule. Its power drawn from the
supplies is at most the sum of those currents times the pin voltages,
under the write floor below, so each of its pins is written as 0 and its
``note`` says ``under resolution``. Its terminal and cut sums must lie
under 1e-16 A as well, or the rule refuses it, and every other rule
applies. A state with one source current at or above 1e-16 A is judged by
the current-sum rule, so the decision never turns on a sum's last bits.

=================== =========================================================
test                holds
=================== =========================================================
``log-3.8``         a largest source current of 0.99e-16 A is under
                    resolution, whatever the sum
``log-3.9``,        one of 1.01e-16 A is judged by the current-sum rule, and
``3.11``            passes or fails by it
``log-3.12``        a garbled current fails
``log-7.1``         a state with every current scaled under 1e-16 A is
                    written as 0 on every pin with its note
``log-7.3``,        a cut sum of 1.01e-16 A fails such a state, 0.99e-16 A
``7.4``, ``7.5``    passes
``solver-2.1`` to   decapkapwr_3 at tt is written as 0 under resolution, and a
``2.3``             flat deck of its two devices with every terminal on a
                    source of its own draws under 1e-16 A at each of them
=================== =========================================================

On the kit's netlists this takes the one state of each decap at every
corner, and no other state. The models carry no gate tunnelling
(``igcmod = 0``, ``igbmod = 0``), and the decaps' junctions sit at zero
bias, so the models give the decaps no leakage that galeak can resolve.
The kit ships a ``cell_leakage_power`` for each (3.24 pW for
decapkapwr_3 at tt), which the shipped comparison gives with a bound.

With the body sources every job of the 34 lpflow cells at the 16 corners
is measured. The largest share of a state's largest source current that
its sources sum to is 0.308 %, at isobufsrckapwr_16 ``A&!SLEEP`` and
ss_n40C_1v35, and the largest sum is 1.56e-15 A, at isobufsrc_16
``!A&SLEEP`` and ss_n40C_1v60 (``make corners``, the Current sums
section of ``reports/corners.md``). With one source per pin the same
rule had refused clkinvkapwr_16 at ss_n40C_1v44 and nine cells and
corners among the other 13 corners, each a large KAPWR or isolation cell
at -40 C. A cell with no input has one state, whose ``when`` is empty and
which messages call ``(no input)``.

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

A level shifter also carries the kit's ``is_level_shifter``,
``level_shifter_type``, ``input_voltage_range`` and
``output_voltage_range``, and its input the ``level_shifter_data_pin`` and
``input_signal_level`` attributes.

The library holds every cell of the list whose job measured. A refused cell
is left out, and ``galeak liberty`` requires a row
``NAME:liberty:CELL/CORNER/present``, or ``CELL/*/present`` for every
corner, with a reason in ``signoff/pending`` for each cell it leaves out,
where NAME is the sign-off configuration given by ``-name`` (``galeak``
by default).
A cell left out without such a row, a measured cell that still stands in
one, a job with no ``outcome.txt`` and a list with no measured cell each
fail the command and leave no library (tests ``lpflow-2``, ``errors-2.2``
and ``errors-2.2.1``).

A per-pin current whose magnitude is under 1e-15 A, the replay's fixed
floor (design review finding 18), is written as 0, and the findings list
each such entry with the current its job measured. At tt the VPWR current
of lpflow_clkinvkapwr_4 at ``!A`` is one. VPWR reaches no device terminal
in that cell, and its n-well VPB reaches only PMOS devices with no voltage
across their junctions, so its cut sum is 2.1e-22 A. The branch currents
of its body sources sum to -1.39e-16 A, the floating-point error that the
cut sums avoid (``branches.csv`` of ``make report`` at tt_025C_1v80). ``cell_leakage_power`` is still the mean
of the measured state totals. A state under resolution is written as 0 on
every pin like such an entry, and the findings list it in a section of
its own with the kit's ``cell_leakage_power`` beside it.
Values have six significant digits. No timing,
capacitance or internal power is written yet. The library is written to a
temporary file and renamed, and a job that did not finish removes the
library, so a failed job never leaves a partial or stale one.

Replay
------

``galeak replay LIBRARY`` (``make replay``) checks every ``leakage_power``
entry of a written library against ngspice runs of its own deck,
``decks/replay.sp``. Below the Liberty reader it shares no code with the
characterisation. It parses each ``when`` string, evaluates the output
functions, reads the cell's port order from its ``.subckt`` line and loads
the corner's model section, each with code of its own, and it restates the
well rule and the failure rules. It includes the kit's netlist file whole,
except for a cell that ``cells/repairs.txt`` names: the replay reads that
list and rebuilds the cell's repaired subcircuit from the kit's file with
code of its own and writes it to ``build/replay/CORNER/CELL/netlist.sp``
(tests ``repair-2`` and ``repair-6``). From that text, the kit's or the
repaired one, the replay writes ``bodies.sp`` with code of its own, the
subcircuit with a body port per device whose body is a supply pin, and
includes it. Each body port has its own source at its pin's voltage in
every instance, and a pin's branch current is the sum of its own source
and its devices' body sources (``replay-14.1`` to ``14.7``).
From the written header it reads ``leakage_power_unit``, the
``voltage_map`` and ``nom_temperature``. The process section comes from
the corner file that ``default_operating_conditions`` names, which must
agree with the header on voltage and temperature.

Each distinct ``when`` of a cell is solved in its own ``.op``, with one
instance of the cell in the deck. The combinational and transparent states
share one instance, whose input sources are stepped from state to state
with ``alter``, as in the job. An instance per state in one ``.op`` fails
where one instance converges (design review finding 31): at ff_n40C_1v56
the four instances of isobufsrc_16 fell back to transient op together,
while the one instance solves each state directly (``replay_steps-2.1``).

A held latch state has an instance of its own and is first written
through the cell. A Gear transient of three 5 ns phases makes the latch
transparent with the data at the stored value, moving as few inputs from
the state as it can, then closes the enable, then moves the other inputs
to the state. The state's own ``.op`` then presets every node that no
source drives with a ``.nodeset`` at the transient's last point, and the
output must show the stored value (``replay_steps-2.2`` holds the latch's
``!D&!SLEEP_B&!Q`` at ff_n40C_1v76). Reading the current at the end of the
transient instead would ring at the nA level with trapezoidal integration
and settle too slowly with Gear. The replay deck sets vntol 1e-12 like
the job's. ngspice prints a line ``galeak replay state`` after each
``.op``, which ends that op for the fallback rule.

Each cell's runs keep their files in ``build/replay/CORNER/CELL/``.

=================================== ==========================================
file                                content
=================================== ==========================================
``bodies.sp``                       the subcircuit with its bodies split
``replay.sp``, ``replay.log``       the stepped ``.op`` of each combinational
                                    or transparent state
``write_N.sp``, ``write_N.log``     the write transient of held state N
``write_N.raw``                     its last points, ascii
``held_N.sp``, ``held_N.log``       the ``.op`` of held state N
=================================== ==========================================

The one-instance decks agree with the landed multi-instance decks, kept
in ``tests/cases/replay_multi_*.sp``, within the replay bound on every
entry of the six cells of ``cells/first.txt`` at tt, and within 1.66e-5
relative at most (``replay_steps-1.1`` to ``1.6``).

Each pg pin's current is summed from the terminal currents of the
devices on it, with the replay's own reading of the cell's device lines in
the kit netlist and its own statement of the sign rules, so that an error
in either cannot hide in both paths. The replay keeps the terminal sum,
while the job writes the cut sum, so the two paths reach each pin current
by different arithmetic. The replay
keeps its own branch currents and holds each to its sum by the job's
rule, and the report gives the largest difference of the corner.

Every replay run is held to the failure rules above. A state whose every
source current lies under 1e-16 A is replayed under resolution: each pin's
terminal sum must lie under 1e-16 A as well, and its entries are compared
like every other, so a written 0 agrees under the fixed floor
(``replay-4.13`` to ``4.16``, ``replay-15.1`` on decapkapwr_3 and
clkinvkapwr_16 at ss_n40C_1v44). The report counts such entries per
corner. A cell whose run fails is reported as not run, and the command
exits 1.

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

At tt the 5 % term of 122 of the 130 entries is under 1 pA times 1.8 V,
so the specification's bound alone would pass a value wrong by a large
factor there (``make replay`` at tt_025C_1v80). The fixed floor is a
constant, because a floor taken from each run's residuals would widen
where a solution is worse (design review finding 18). A miss of either
bound prints a ``miss`` line and the command exits 1, so ``make test``
and CI fail.
``reports/CORNER/replay.md`` gives, per entry, the written and
replayed values, the error, each bound with the term that set it, and
the result, then the worst error against the tighter bound and the
largest spread in A.

Planted faults
--------------

Each planted fault is a patch under ``tests/faults/`` and a
``[[fault]]`` entry of ``signoff/galeak.toml``. ``signoff run`` applies
it to a copy, rebuilds the library of one corner with ``make CORNER=X
lib`` and runs the replay, which must print the line named. Each fault
runs at tt_025C_1v80 and, with ``_cold`` added to its name, at
ss_n40C_1v44.

================== ============================= =============================== ===============================
fault              patched step                  line named at tt_025C_1v80      line named at ss_n40C_1v44
================== ============================= =============================== ===============================
``when_swap``      writer: ``A`` and ``!A``      lpflow_clkinvkapwr_4, VPWR      lpflow_clkinvkapwr_4, VPWR
                   change places in every group  ``A``                           ``A``
                   of lpflow_clkinvkapwr_4
``pw_as_nw``       writer: values in pW under    lpflow_clkinvkapwr_4, KAPWR     lpflow_clkinvkapwr_4, KAPWR
                   the header's 1nW              ``A``                           ``!A``
``doubled_length`` characterisation netlist:     lpflow_isobufsrc_1, VPWR        lpflow_isobufsrc_1, VPWR
                   X5 of lpflow_isobufsrc_1,     ``!A&!SLEEP``                   ``!A&!SLEEP``
                   next to X and gated by the
                   inverted A, at twice its
                   length
================== ============================= =============================== ===============================

``pw_as_nw`` moves every entry that is not written as 0. Each line it must
print names the smallest entry of lpflow_clkinvkapwr_4 that it moves at
that corner: 49 fW at tt and 57.6 fW at ss. Of that cell's entries one
passes under it at tt (VPWR ``!A``), and two at ss (that entry and KAPWR
``A``). At ss the swapped VPWR ``A`` entry of ``when_swap`` reads 0
against 594 fW replayed, and ``doubled_length`` writes 32.1 fW for VPWR
``!A&!SLEEP`` against 113.4 fW replayed. Both errors lie within the
specification's bound of 1 pA times 1.44 V, and each fails the fixed
floor's 5 % term
(``make CORNER=ss_n40C_1v44 lib`` and ``bin/galeak replay`` on a patched
copy of the project).

``gidl_sign`` sums the GIDL current of every device with the wrong sign,
as if it flowed from the bulk into the drain. Its entry runs ``make lib``
of the six first cells at tt_025C_1v80. Every job is refused, and the
library step fails because no pending row names them. The job of
lpflow_isobufsrc_1 refuses ``A&!SLEEP`` and ``A&SLEEP`` at VPB by the
branch cross-check. The line named is that of ``A&SLEEP``, where the
branch current is 2.351 pA and the wrong sum -2.147 pA. In the ``!A`` states the leaking PMOS is X5,
whose terminal at 0 V is its netlist source, so its current is GISL,
which the patch leaves alone.

``signoff/galeak_gates.toml`` has three faults of its own, each run by a
test file on the patched copy.

==================== ============================================ ==================
fault                patched step                                 test that fails
==================== ============================================ ==================
``named_order``      the stack is ordered by its inputs' names,   ``gates-1.3``
                     not by the series chain
``reversed_verdict`` a claim is confirmed where the value it      ``gates-2.1``
                     expects to be larger is the smaller
``unproven_mapping`` the consumers run maps its design and goes   ``consumers-5.9``
                     on without the equivalence proof
==================== ============================================ ==================

OpenSTA and the state tables
----------------------------

``galeak consumers CORNER`` maps ``tests/cases/isolation.v`` onto the
written library with Yosys and ABC's classic mapper, runs OpenSTA's
``report_power`` on it at fixed input duties, and compares each
instance's leakage with a sum over the cell's state table, each state
weighted by the product of its inputs' probabilities. The sum takes each
state's ``P_total``, which holds the power of every supply, the second
power pin of a level shifter and the KAPWR pin of a kapwr cell included.
``reports/tt_025C_1v80/consumers.md`` gives the duties and the result per
instance. The duties differ from 0.5 because OpenSTA takes 0.5 for an
input port without activity, and a port it ignored would then go unseen.

ABC's mapper never places a buffer, since its subject graph has none and
Yosys keeps a plain connection as an assignment. The design therefore
instantiates one level shifter (lsbuf_lh_isowell_tap_1) and one kapwr
clock buffer (clkbufkapwr_1) by name. Yosys reads the written library
with ``read_liberty -lib`` before the design, so these cells are black
boxes that synthesis keeps, and ABC maps the rest. OpenSTA prints a
warning and still exits 0 when it cannot use a group of the library,
for instance a ``when`` that names a pin the cell lacks, so any warning
in its log fails the run (``consumers-4.5`` to ``4.8``).

OpenSTA 3.1.0 counts only the groups whose ``related_pg_pin`` is a
primary power pin, and sums each such pin on its own. For each pin it
charges the probability that no group of that pin above zero covers at
``cell_leakage_power``, and it still adds the weighted value of a group
at or below zero. A level shifter's LOWLVPWR and VPWR groups are both
primary power, so OpenSTA agrees with the hand sum there. Where one
pin's group is 0, OpenSTA charges ``cell_leakage_power`` for that pin
alone (``consumers-4.3``). The kapwr cells differ, because OpenSTA drops
their KAPWR groups, which are backup power. lpflow_clkinvkapwr_1 differs
also through its VPWR ``!A`` entry, which is written as 0 and which
OpenSTA treats as it treats a negative value. The report lists the
differences and gates nothing, and the library is not changed to suit
one reader.

Corners
-------

A corner is a file under ``corners/`` that gives its name, the model
section (``tt``, ``ff`` or ``ss``), VDD and the temperature. The corner
sets the model section that the deck includes, the voltage of every power
pin and n-well, the deck's ``.temp`` and the kit Liberty that the header
and each cell's interface come from. Everything else, the deck, its
options, the failure rules, the write floor and both replay bounds, is the
same at every corner.

======================= ======= ====== =========== ====================
corner                  process VDD    temperature sign-off
======================= ======= ====== =========== ====================
``tt_025C_1v80``        tt      1.80 V 25 C        ``galeak``
``ff_100C_1v95``        ff      1.95 V 100 C       ``galeak``
``ss_n40C_1v44``        ss      1.44 V -40 C       ``galeak``
``ff_100C_1v65``        ff      1.65 V 100 C       ``galeak_corners``
``ff_n40C_1v56``        ff      1.56 V -40 C       ``galeak_corners``
``ff_n40C_1v65``        ff      1.65 V -40 C       ``galeak_corners``
``ff_n40C_1v76``        ff      1.76 V -40 C       ``galeak_corners``
``ff_n40C_1v95``        ff      1.95 V -40 C       ``galeak_corners``
``ss_100C_1v40``        ss      1.40 V 100 C       ``galeak_corners``
``ss_100C_1v60``        ss      1.60 V 100 C       ``galeak_corners``
``ss_n40C_1v28``        ss      1.28 V -40 C       ``galeak_corners``
``ss_n40C_1v35``        ss      1.35 V -40 C       ``galeak_corners``
``ss_n40C_1v40``        ss      1.40 V -40 C       ``galeak_corners``
``ss_n40C_1v60``        ss      1.60 V -40 C       ``galeak_corners``
``ss_n40C_1v76``        ss      1.76 V -40 C       ``galeak_corners``
``tt_100C_1v80``        tt      1.80 V 100 C       ``galeak_corners``
======================= ======= ====== =========== ====================

``make`` builds the libraries of all 16 corners, 544 lpflow jobs, and
those of the hdll cells at the first three, 27 jobs. ``make CORNER=X``
narrows every goal to one corner. Without ``CORNER`` each goal runs once
per corner in a make of its own, and under ``make -j`` those makes share
the job slots. A job that runs first removes its corner's library, so a
failed job leaves no library at its corner and leaves the libraries of
the other corners as they were (test ``errors-2.6``).

The first three corners keep the committed samples and reports, the
planted faults and the hdll comparison, and ``signoff/galeak.toml`` signs
their libraries off. At the other 13 corners the jobs, the library, the
replay, the shipped comparison, the findings, the mechanisms, the junction
view and the consumers are built under ``build/`` as at the first three
and are not committed. A replay miss fails ``make`` there as it does at
the first three. ``signoff/galeak_corners.toml`` signs those 13 libraries
off with the same ``[spice] options`` and the same repaired netlist of
lpflow_lsbuf_lh_isowell_4, and has no faults of its own. signoff applies a
pending row only to the configuration whose name begins it (design review
finding 33). A cell left out at one of the 13 corners would therefore
stand under ``galeak_corners:liberty:CELL/CORNER/present``. With the
body sources no lpflow cell is left out at any corner. The library step checks the rows of its
corner's configuration, ``-name galeak`` at the first three corners and
``-name galeak_corners`` at the others, and fails a refused cell with no
such row, naming the row it needs (``corners_flat-4.2`` to ``4.4``).

Each job checks its corner file against the header of the kit's Liberty at
that corner: ``nom_voltage`` and ``nom_temperature``, and the voltage and
temperature of the ``operating_conditions`` group of the corner's name. A
disagreement fails the job with both values named (``errors-2.5``, and
``kit-6`` just past the header in voltage and in temperature). ``kit-4``
and ``kit-5`` check every corner file against the hd and hdll headers.
Each pg pin's voltage in the kit Liberty's ``voltage_map`` must also equal
the corner's VDD or 0 V. An unknown corner fails both ``galeak`` and ``make``
before any job runs (``errors-1.2``, ``2.3`` and ``2.4``).

The numerics tests run at each of the first three corners: tightening
gmin, abstol, reltol or vntol tenfold (``simulation-2``), the fallback lines (``simulation-3``), the
models through ``.lib`` (``simulation-4``) and the latch's output levels
(``simulation-5``). The flat deck of lpflow_clkinvkapwr_4
(``simulation-1``), the flat decks of the two level shifters
(``shifter-1``), the two-transistor stack deck (``findings-2.1`` and
``2.2``), the OpenSTA tests and ``make peer`` run at tt_025C_1v80 only.

Two second simulations hold one written entry at each of two of the other
corners to a flat deck written apart (``tests/cases/``), within 1e-3
relative. lpflow_isobufsrc_1's VPWR entry of ``A&!SLEEP`` at tt_100C_1v80
agrees within 6.5e-7 (``corners_flat-1.5``). Each deck also fails the
other states' entries and its own value doubled or halved.
lpflow_lsbuf_lh_isowell_tap_1's LOWLVPWR entries at ss_n40C_1v28 miss
the bound, by 1.25e-3 at ``A`` and 1.31e-3 at ``!A`` (``corners_flat-2.5``
and ``2.7``, listed in ``signoff/pending``). The written entry is the
cut sum around the pin and the flat deck reads the source current, and
at this corner the two differ by 2.5e-17 A and 1.3e-17 A, under the
resolution of 1e-16 A.

At ss_n40C_1v44 every per-pin current but the bleeder's designed path is
under 1 pA, so the specification's replay bound is set by its 1 pA floor
for 129 of the 130 entries and would pass a value wrong by a large factor
there (design review finding 8). The fixed floor decides instead. Its 5 %
term sets the bound of 97 entries, and its floor that of 33, among them
the 20 entries written as 0 (``make replay`` at ss_n40C_1v44). The three
planted faults also run at that corner, where each fails its own entry by
the 5 % term. ``reports/CORNER/replay.md`` gives the term that set each bound and
the largest replay-against-characterisation spread of the corner.

``galeak corners`` (``make corners``) writes ``reports/corners.md`` from
the written libraries, the state tables and outcomes of the jobs, the
replay reports and the shipped comparisons of the 16 corners, with
tt_025C_1v80 as the reference. It gives each cell's
``cell_leakage_power`` at every corner, in the way the source paper
compares technologies in its Tables 1 and 2. It gives each cell's worst
and best states by ``P_total`` at tt_025C_1v80, and at another corner only
where no state is among the tied extremes at both. It lists each cell
left out at a corner with the first line of its job's refusal, and per
corner the largest share and the largest sum of the current-sum rule over
its measured states, with the count of states under resolution, the
replay's count of passed entries, its largest spread and the median error
of the shipped comparison. A corner whose shipped comparison
has no median, as the hdll kit's ss_n40C_1v44 where the kit ships no
``leakage_power`` group, stands in that table as ``none`` and is named
with the comparison's reason. A missing or garbled state table, replay
report or shipped report fails the command, and so does a library that
leaves out a cell whose job says measured. Test ``corners-1.1``
recomputes the printed ``cell_leakage_power`` of lpflow_isobufsrc_1 at
ff_n40C_1v56 by hand from its state table. ``corners-2`` holds the worst
and best states to unequal totals given in both orders, to ties within
the replay bound and just outside it, and fails a missing or garbled
state table. ``corners-9`` finds the largest share and the largest sum
at different states of tables given in both orders, and fails a missing
table of current sums, a garbled sum and an unknown note.

``make FAMILY=hdll corners`` writes the same report of the hdll cells at
the first three corners to ``reports/hdll/corners.md``, and ``make
FAMILY=gates corners`` that of the gates to ``build/reports/gates/``, with
``-reports`` naming the family's report folder and ``-suffix`` the end of
its libraries' names.

The hdll cells
--------------

sky130_fd_sc_hdll ships its isolation cells as CDL, gzip Liberty and a
merged LEF, in a tree of its own beside sky130A. galeak characterises the
nine of them (``cells/hdll.txt``) with the same deck, device models,
corners, failure rules and writer as the lpflow cells. ``make FAMILY=hdll``
takes every corner goal to them, ``make`` builds both families, and the
libraries are written beside the lpflow ones in ``build/lib/CORNER/``.

=============== =========================================== ============================================
part            sky130_fd_sc_hd                             sky130_fd_sc_hdll
=============== =========================================== ============================================
netlist         extracted SPICE, ``X`` cards of the         schematic CDL, ``M`` cards of ``nfet_01v8``
                ``sky130_fd_pr__`` models                   and ``pfet_01v8_hvt``
device size     one card per finger                         ``m`` fingers on one card
PMOS length     0.15 um                                     0.18 um
stress          no ``sa``, ``sb`` or ``sd``                 ``sa``, ``sb`` and ``sd`` on every device
Liberty         plain text                                  gzip, inflated whole
leakage at ss   shipped per state                           ``cell_leakage_power : 0.0`` and no group
=============== =========================================== ============================================

``galeak::kit convert`` turns each ``M`` card into an ``X`` instance of
the ``sky130_fd_pr__`` model of its name, named as the card with an ``X``
in front, keeping ``m``, ``w``, ``l``, ``mult``, ``sa``, ``sb`` and ``sd``
in the units the CDL gives and dropping ``topography``, ``area`` and
``perim``, with ``+`` continuation lines joined. Any other parameter, a card
that is no MOSFET, a card without ``w`` or ``l`` and a value that is no
number fail the job. The job writes the converted subcircuit to
``build/CORNER/CELL/netlist.sp`` once the cell is described, and runs
from it. For each of the nine cells the result is, but for its comment lines, the
text of the schematic netlist that ``signoff run
signoff/galeak_hdll.toml`` wrote for the cell under
``build/signoff/galeak_hdll/netlists/``, compared once by ``diff``. ``hdll-1.1`` holds the
device count and the summed W times m per model of all nine cells to the
CDL's, and ``hdll-1.4`` to ``1.13`` fail each kind of garbled card.

The stress parameters matter. Without them hdll isobufsrc_16 ``A&SLEEP``
at ff_100C_1v95 falls from 1542 pW to 258 pW (``make pairing``), so the
conversion is checked against a deck of that cell written by hand from the
CDL, ``tests/cases/hdll_isobufsrc_16.sp``. The job agrees with it within
0.1 % on every supply in every state (``conversion-1.1`` to ``1.4``). The
replay converts the CDL with its own code into
``build/replay/CORNER/CELL/netlist.sp`` (design review finding 17), which
meets the same deck within 0.1 % (``conversion-2.1`` to ``2.5``). The
planted fault ``dropped_stress`` drops the three parameters from the
job's conversion alone, and the replay misses isobufsrc_16 ``A&SLEEP``.

A ``.gz`` Liberty is read with Tcl's ``zlib gunzip`` on the whole file.
``zlib push gunzip`` returns a file cut to half its length with every
hdll cell in it and no error, while ``zlib gunzip`` fails on it
(``hdll-2.1`` to ``2.4``). A job then writes nothing, and ``galeak
liberty`` writes no library. A CDL without the cell's subcircuit and a
cell that the kit lacks fail the same way (``hdll-3.1`` and ``3.2``).

The numerics tests of the lpflow cells run on the nine hdll cells at the
three corners in ``numerics.test``: gmin, abstol, reltol and vntol each ten
times tighter, the fallback lines, and the models through ``.lib`` for
isobufsrc_16. The hdll reports go to ``reports/hdll/CORNER/`` (findings,
shipped comparison, replay and mechanisms). The consumer report is not
made for hdll, since its design instantiates hd cells.

``make pairing`` characterises the hdll cells once more with ``-stress
off`` into ``build/unstressed/`` and writes ``build/reports/hd_hdll.md``
with ``galeak pairing``, which ``make report`` copies to
``reports/hd_hdll.md``. It sets each hdll cell beside the hd lpflow cell of the
same suffix, per state and corner, with the hd value, the hdll value with
and without ``sa``, ``sb`` and ``sd``, both ratios to hd, the area ratio
from the two LEFs and the library that leaks less, and it gives per pair
the choice for an always-on isolation cell at the cold corner (design
review finding 21). States pair by the values they give their inputs, and
a pair whose states or inputs differ fails.

Stacks in NAND and NOR gates
----------------------------

The gates family tests the claims of "Leakage Power Analysis and
Comparison of Deep Submicron Logic Gates" on six gates of the kit outside
the lpflow family, nand2_1, nand3_1, nand4_1, nor2_1, nor3_1 and nor4_1
(``cells/gates.txt``). ``make FAMILY=gates`` runs their jobs at the first
three corners with the same deck, rules and writer as every other job,
and writes ``build/lib/CORNER/sky130_fd_sc_hd__CORNER_galeak_gates.lib``.
``galeak liberty`` names a library after its file, so this one is
``sky130_fd_sc_hd__CORNER_galeak_gates`` and OpenSTA reads it beside the
lpflow library of the same corner with no warning. ``make stacks``
replays each gates library under both bounds, compares it with the kit's
Liberty, runs its consumers design and writes ``galeak stacks``'s report.
``make`` builds the libraries and ``make test`` the rest.

========================= ===============================================
file                      content
========================= ===============================================
``reports/CORNER/``       ``stacks.md``, the three claims
``reports/gates/CORNER/`` ``replay.md``, ``shipped.md`` and
                          ``consumers.md`` of the gates library
``samples/``              each corner's gates library
========================= ===============================================

``signoff/galeak_gates.toml`` includes the locked
``signoff/galeak_gates.limits.toml`` and names the three libraries, and
these files are its rebuilt views.

The consumers run of the gates library maps ``tests/cases/gates.v``,
which holds a 2-, 3- and 4-input NAND and NOR function of the ports a, b,
c and d, at the duties 0.6, 0.3, 0.8 and 0.45. A library without an
inverter maps ``z = ~a`` to a plain wire and Yosys exits 0 (design review
finding 35). Every consumers run therefore proves the mapped netlist equal
to its source before OpenSTA reads it. Yosys reads the library without
``-lib`` on both sides, so that each cell has its function, flattens both
and runs ``equiv_make``, ``equiv_simple`` and ``equiv_status -assert``.
The lpflow design goes through the same proof. A design that needs an
inverter fails it (``consumers-5.3`` and ``5.9``), and so does the mapped
lpflow netlist with the two inputs of an isolation buffer swapped
(``consumers-5.4``).

``galeak stacks CORNER`` reads each gate's stack from its netlist.
Parallel fingers are merged as in the stack-order runs of the findings:
devices of one model with the same gate and bulk between the same two
nets. The stack is the one series chain that starts at a pg pin, passes
only through nodes that are no port, drive no gate and join exactly two
devices of one kind, ends at the output, and holds one device of each
input. A gate with no such chain, or with two, fails with its name
(``gates-1.4``, where a device gated by A lies across the middle device of
nand3_1, and ``gates-1.6``, where nand2_1 has a second stack beside its
own). The place of a device in the stack is its place along the
chain, counted from the output to the rail, never its pin's name.
nand3_1 gives A, B and C (``gates-1.1``), nor3_1 gives C, B and A
(``gates-1.2``), and a nand3_1 netlist whose stack runs the other way
gives C, B and A (``gates-1.3``).

Each claim is judged on two quantities of a state.

============== ============================================================
quantity       definition
============== ============================================================
total          ``P_total`` of the job's state table, the value that the
               library's VPWR group holds
channel        BSIM4's channel current of the stack's device at the rail,
               summed over its fingers, into VGND for a NAND and out of
               VPWR for a NOR
============== ============================================================

The channel current is what the document models. It is checked against a
deck written apart, ``tests/cases/nand2_1_stack_pair.sp``, which holds the
two NMOS of nand2_1 and reads the current of a zero-volt source at VGND.
For ``!A&B`` at ff_100C_1v95 the job's figure lies within 1 % of the
deck's (``stacks_pair-1.1``), and the same deck with A on and B off lies
outside (``stacks_pair-1.2``). The total is split by mechanism as the
mechanisms report splits it. The channel current counts as subthreshold
current in a state with a device of the stack off, and as an on path where
the whole stack conducts and carries what the other network leaks.

A claim expects one value to exceed another. It is confirmed where that
value is larger by more than the replay bound, contradicted where the
other is larger by more than the bound, and tied otherwise
(``gates-2.1`` to ``2.3``). A channel current is compared as its power at
VDD, and one under the solver's resolution of 1e-16 A is reported as such.
Each verdict names the mechanism whose power differs most between the
two sides in the direction of the verdict, or either way for a tie
(``gates-3.1`` to ``3.4``).

=================== ==================== ===========================================
claim               document             states compared
=================== ==================== ===========================================
input pattern       section 2            each gate's largest state against its
                                         smallest
stack depth         section 4, Table 2   each gate against the next deeper gate of
                                         its function, on the state with the whole
                                         stack off and on the mean over all states
position            section 5, Table 3   the states with exactly one device of the
                                         stack off, from the output to the rail,
                                         the first against the last
=================== ==================== ===========================================

A state that a claim needs and the job's table lacks fails the report
(``gates-4.3``, ``4.5`` and ``5.1``).

Layout netlists
---------------

The kit's SPICE netlists give each device its ``w`` and ``l`` only. The
model wrapper's ``ad``, ``as``, ``pd`` and ``ps`` are then 0, and BSIM4
gives each junction the default saturation current of 1e-14 A at every
temperature, whatever its size. ngspice sets it in
``src/spicelib/devices/bsim4v5/b4v5temp.c``, function ``BSIM4v5temp``, as
``SourceSatCurrent = 1.0e-14;`` where the effective source area and
perimeter are both zero, and likewise for the drain. The layout of the
same cell, extracted with magic, carries the junction geometry. galeak
keeps the kit's SPICE netlist for the written library, because signoff,
the kit's users and every peer simulate it, and reports what the layout
changes.

========== ======================================== ==========================================
step       tool and command                         writes
========== ======================================== ==========================================
extract    magic with the kit's                     ``build/layout/CELL/CELL.spice``
           ``sky130A.magicrc``,
           ``galeak extract CELL``
compare    netgen ``lvs`` with the kit's            ``build/layout/CELL/lvs.out`` and
           ``sky130A_setup.tcl``, in the same       ``rows.tcl``, one row of
           command                                  ``reports/layout.md`` (``galeak layout``)
junction   the job's deck and rules on the          ``build/CORNER/CELL/layout/``
view       extraction, ``galeak junction CORNER``
           ``CELL``
report     ``galeak junctions CORNER``              ``reports/CORNER/junctions.md``
========== ======================================== ==========================================

``make layout`` extracts and compares the 34 lpflow cells, and ``make
reports`` makes the layout report and each corner's junction report. Both
reports are ``[[rebuilt]]`` views of sign-off.

Extraction
~~~~~~~~~~

magic loads the kit's ``mag/`` view of the cell with ``extract path`` set
to the cell's run folder, then runs ``extract do local``, ``extract
all``, ``ext2spice lvs`` and ``ext2spice scale off``. magic writes its
``.ext`` files beside the layout it loads unless ``extract path`` names
another folder, and the kit's folder must never be written. ``layout-1.3``
lists the kit's ``mag/`` folder (names, sizes and times) before and after
the 34 extractions and finds it unchanged. Every device line must carry
``ad``, ``as``, ``pd`` and ``ps``. A missing layout (the made-up cell
nokit), a magic that is missing or exits non-zero, and a run that writes
no netlist, no subcircuit of the cell or a device without junction
geometry each fail with the cell's name (``layout-3.1`` to ``3.10``). A
failed extraction is written as the cell's outcome and becomes a row of
the report. A cell whose extraction failed has no junction view.

Comparison
~~~~~~~~~~

netgen compares each extraction with the cell's subcircuit in the kit's
SPICE file, and a repaired cell (``cells/repairs.txt``) also with its
repaired netlist. A comparison is a match only when netgen's last final
result reads "Circuits match uniquely.", no property error follows, its
JSON output lists no unmatched net, device or property, the pin lists
agree and the net counts are equal. A result file cut short, a JSON file
that is garbled, has a second value or lacks the cell, and a netgen that
is missing or exits non-zero each fail (``layout-4.1`` to ``5.5``).

In the run of ``make layout`` that made ``reports/layout.md``, 33 of the
34 cells match the kit's SPICE. lsbuf_lh_isowell_4 does not: netgen finds
its layout's VGND on five merged NMOS source and drain terminals, against
VGND on two and ``a_424_82#`` on three in the kit's netlist. The same
extraction matches the repaired netlist, 22 devices and 11 nets on each
side. The layout report requires a pending row ``layout:lvs:CELL`` for
each cell that does not match the netlist that galeak characterises (the
repaired one where there is one), and none for a cell that does.

Junction view
~~~~~~~~~~~~~

The junction view runs every state of each extraction at each corner with
the job's own description, deck, options and rules: the failure rule, the
current sums, the output levels and the pin agreement. The view is a study,
so a state that breaks a rule is listed by name with the rule and the
cell's other states are kept. ``galeak::log ops`` judges each op of the
log apart: an op's messages come before the first state that it printed,
and a fallback in one op fails the states of that op only
(``junctions-1.1`` to ``1.7``). A latch's two stored values share each
op, so a fallback fails the state of both. Each failed state is solved
once more at gmin 1e-16 S, which can move a node's current by up to
1e-16 S times its voltage, and that value is shown apart and not counted.

Each entry is a written ``leakage_power`` group, as the current drawn from
its power pin and the body pins charged to it. The report gives the value
written from the kit's netlist, under the writer's floor, the value from
the layout, their difference in A and percent, and whether the difference
exceeds the replay bound, 5 % or 1 pA and 5 % or 1e-15 A, times the pin's
voltage. Its summary gives the count of such entries and the largest
difference among them. A state of an extraction whose every source
current lies under 1e-16 A is written as 0 under resolution, as on the
kit's netlist. The report lists each such state by name with its largest
source current, apart from the entries and out of their counts, and it
is no failed state either. A corner with failed states needs the pending
row ``layout:junctions:CORNER/failed``, and a corner without any must
have none.

These are the figures of the run of ``make reports`` that made the
committed reports.

============== ======== ======= ============================================== ===== ======
corner         entries  outside largest difference outside the bound           under failed
============== ======== ======= ============================================== ===== ======
tt_025C_1v80   120      31      isobufsrc_16 ``!A&!SLEEP`` VPWR, -4.552e-13 A   5     0
                                (-22.6 %)
ff_100C_1v95   120      21      isobufsrckapwr_16 ``!A&SLEEP`` VPWR,             5     0
                                +1.17e-11 A (+7.1 %)
ss_n40C_1v44   93       87      isobufsrc_16 ``A&!SLEEP`` VPWR, -3.6e-13 A      10    16
                                (-60.4 %)
============== ======== ======= ============================================== ===== ======

At tt and ff no state fails, and only the five decaps lie under the
resolution, as on the kit's netlist. At ss 16 states fail. Outside the
latch seven states of seven cells find no DC solution at gmin 1e-18 S,
with an internal net between two off devices held only by junction
currents near 1e-18 A (isobufsrc_1 ``!A&SLEEP`` on ``a_265_297#``). The
latch loses five of its six states, four of them so and one by the
output-level rule, and four states break the current-sum rule. Ten
states lie under the resolution: the five decaps, the ``!A`` of
clkinvkapwr_1, _2, _4 and _8, and bleeder_1 ``!SHORT`` (``junctions-9.1``
and ``9.2``). The cells left out of a library have no written value and
no entry. With one source per pin the same view had lost 32 states,
twelve of them outside the latch without a DC solution.

The ss view made by ``make reports`` at commit c2933e1, before the deck
set vntol, lost 28 states, and the latch kept ``D&SLEEP_B`` and failed
``!D&!SLEEP_B&!Q`` by the output-level rule with Q at 1.44 V. With vntol
1e-12 two of the three ops of the latch's extraction at ss fall back to
transient op at gmin 1e-18 S. In the first, which converges,
``!D&!SLEEP_B&!Q`` fails the same way and ``!D&!SLEEP_B&Q`` is measured.

In isobufsrc_1 ``A&SLEEP`` the layout moves the VPB current from
1.813e-13 A to 1.414e-13 A at ss (-22 %), from 2.351e-12 A to 2.315e-12 A
at tt (-1.5 %) and from 5.265e-12 A to 8.424e-12 A at ff (+60 %), where
the real junctions leak more than the default. Through VNB in
``!A&!SLEEP`` it draws -1.0e-14 A on the kit's netlist at every corner and
-1.45e-18 A, -4.89e-16 A and -9.47e-13 A on the layout at ss, tt and ff.

``junction_hand-1.1`` computes by hand the drain junction of the output
PMOS of isobufsrc_1 in ``!A&!SLEEP`` at tt from its ``ad`` and ``pd``,
the card's ``jss``, ``jsws`` and ``jswgs``, their temperature scaling and
the gmin term, -6.635e-16 A, and meets the simulated ``ibd`` within 1e-12
relative. The same junction on the kit's netlist equals the 1e-14 A
default within 0.1 % once the gmin term is taken off (``junction_hand-1.3``).
``junctions-7.1`` holds the ``A&SLEEP`` entry of isobufsrc_1 at ff, on the
layout and on the kit's netlist, and their difference, to a flat deck of
both netlists written apart (``tests/cases/isobufsrc_1_layout_flat.sp``).

Whether the library should be written from the layout extraction instead
is decided from these figures. signoff re-simulates a layout extraction
through its ``parasitics = "c"`` key. In one run of it on isobufsrc_1 at
tt, made outside CI with a configuration that is not committed, its
decks carried the same ``ad``, ``as``, ``pd`` and ``ps`` as galeak's
extraction on every device, and parasitic capacitances besides, which
carry no current at DC.

Benchmark
---------

One run of ``make benchmark`` at the 16 corners ran each job of the 34
lpflow cells on its own, then ``make -j8 lib`` of each corner and of the
16 corners together, each in an empty build folder, on this 8-core
machine. Cells are named without the kit prefix. The table gives each
corner's sum over its 34 single jobs, the fastest and the slowest of
them, and the wall time of its ``make -j8 lib``.

============== ========= ============================= ================================= =========
corner         34 jobs   fastest job (s)               slowest job (s)                   make -j8
               one by                                                                    lib
               one (s)                                                                   (s)
============== ========= ============================= ================================= =========
tt_025C_1v80   27.85     lpflow_clkinvkapwr_1 0.58     lpflow_isobufsrc_16 1.60          3.55
ff_100C_1v95   31.21     lpflow_decapkapwr_3 0.73      lpflow_isobufsrc_16 1.65          3.82
ss_n40C_1v44   30.76     lpflow_bleeder_1 0.64         lpflow_isobufsrc_16 1.43          4.12
ff_100C_1v65   30.93     lpflow_bleeder_1 0.68         lpflow_isobufsrc_16 1.70          3.68
ff_n40C_1v56   29.39     lpflow_clkinvkapwr_1 0.58     lpflow_isobufsrc_16 1.67          3.94
ff_n40C_1v65   30.16     lpflow_decapkapwr_4 0.63      lpflow_isobufsrc_16 1.72          3.89
ff_n40C_1v76   29.78     lpflow_decapkapwr_12 0.61     lpflow_isobufsrc_16 1.75          3.52
ff_n40C_1v95   30.70     lpflow_bleeder_1 0.69         lpflow_isobufsrc_16 1.54          3.70
ss_100C_1v40   29.51     lpflow_decapkapwr_3 0.67      lpflow_isobufsrc_16 1.51          3.61
ss_100C_1v60   31.34     lpflow_decapkapwr_4 0.63      lpflow_isobufsrc_16 1.53          4.20
ss_n40C_1v28   33.12     lpflow_decapkapwr_6 0.75      lpflow_isobufsrc_16 1.85          4.02
ss_n40C_1v35   32.44     lpflow_decapkapwr_8 0.74      lpflow_isobufsrc_16 1.74          3.74
ss_n40C_1v40   31.85     lpflow_clkbufkapwr_2 0.70     lpflow_isobufsrc_16 1.68          3.88
ss_n40C_1v60   28.90     lpflow_isobufsrc_2 0.61       lpflow_isobufsrckapwr_16 1.48     3.68
ss_n40C_1v76   29.41     lpflow_decapkapwr_8 0.55      lpflow_isobufsrc_16 1.68          3.67
tt_100C_1v80   24.83     lpflow_decapkapwr_6 0.52      lpflow_isobufsrc_16 1.35          3.50
============== ========= ============================= ================================= =========

``make -j8 lib`` of the 16 corners together, 544 jobs, took 51.82 s.
The peak resident size of the largest single process was 88 MB at every
corner. The largest process at each corner is the job of lpflow_isobufsrc_16.
