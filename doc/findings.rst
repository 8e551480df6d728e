Findings and shipped comparison
===============================

Three reports are built from galeak's own library of a corner and the jobs
behind it. They go to ``build/reports/CORNER/``. ``make report`` copies
them to ``reports/CORNER/``, and signoff compares the committed copies of
the findings and the shipped comparison with fresh ones as ``[[rebuilt]]``
views. Each report names the command that made it.

============== ============================ ===================================
report         command                      holds
============== ============================ ===================================
findings.md    ``galeak findings CORNER``   cells by kind with their worst and
                                            best states, cells left out,
                                            states under resolution,
                                            designed paths, repaired netlists,
                                            worst and best states by pin,
                                            entries written as 0, stack order
shipped.md     ``galeak compare CORNER``    the kit's entries against galeak's
peer.md        ``make peer``                the CharLib run and what it wrote
corners.md     ``galeak corners CORNER...`` the 16 corners side by side,
                                            in ``reports/`` itself
junctions.md   ``galeak junctions CORNER``  each entry on the kit's netlist
                                            against the layout extraction
layout.md      ``galeak layout``            each lpflow layout against the
                                            kit's netlist, in ``reports/``
                                            itself
stacks.md      ``galeak stacks CORNER``     the source paper's three claims
                                            on the NAND and NOR gates
============== ============================ ===================================

Both commands take ``-cells``, ``-kit``, ``-build``, ``-library`` (the
written library, by default ``build/lib/CORNER/``) and ``-output``.
``galeak compare`` also takes ``-plot PNG``, which draws the error
histogram with gnuplot. A missing library, state table or shipped file
fails the command and leaves no report.

Kinds of cell
-------------

The findings list each written cell under its kind in the lpflow family,
which galeak tells from the cell's own description and switch-level
states.

========================== =============================================
kind                       rule
========================== =============================================
no logic                   the cell has no input
level shifter              the cell has two ``primary_power`` pins
designed path              in some state, channels that are on at switch
                           level join a power pin to a ground pin
isolation and kapwr logic  every other cell
========================== =============================================

A channel whose gate is unknown at switch level joins nothing here, so the
cross-coupled pair of a level shifter makes no designed path. Of the 34
cells, bleeder_1 is the one designed path, in ``SHORT``. Its state is
written like any other, as the kit does, and the findings list it as a
designed path and not leakage. The mechanisms report leaves it out of the
shares over all written entries.

A cell whose job a measurement rule refuses is listed under "Cells left
out" with the rule and both figures, beside the kit's shipped
``cell_leakage_power``. In the run of ``make report`` that made the
committed reports no cell is left out at the three corners, and in
``make corners`` no library leaves a cell out at any of the 16 corners,
lpflow_clkinvkapwr_16 at ss_n40C_1v44 included.

A state whose every source current lies under 1e-16 A, below what the
solver resolves, is written as 0 on every pin and listed under "States
under resolution", beside the kit's shipped ``cell_leakage_power``. On
the kit's netlists these are the one state of each of the five decaps, at
every corner. The zero comes from the models. They carry no gate
tunnelling (``igcmod = 0``, ``igbmod = 0``), and the decaps' junctions sit
at zero bias, so the models give these cells no leakage path that galeak
can resolve, while the kit ships 3.24 pW for each at tt.

A cell characterised from a repaired netlist is listed under "Repaired
netlists" with the net, the port it is joined to and the devices on it.
lpflow_lsbuf_lh_isowell_4 is the one such cell: nine NMOS devices sit on
``a_424_82#``, which no port reaches in the kit's extracted netlist, and
the kit's CDL schematic ties them to VGND.

Replay bound and ties
---------------------

Two values agree when they lie within the replay bound of each other: 5 %
of the larger, or 1 pA times the pin's voltage, whichever is larger, and
also within 5 % or 1e-15 A times the pin's voltage. Both bounds must hold,
so the fixed floor of 1e-15 A decides (design review, finding 18). The
total over power pins uses the highest power pin voltage of the cell.

Worst and best states
---------------------

For each cell the findings list the worst and the best state by total
power, in the table of its kind, and by each power pin. Every state that agrees with the largest value
ties for worst, and every state that agrees with the smallest ties for
best, so a state is never ranked on a difference the replay cannot resolve
(finding 13). The states come from the written library, with entries of
equal logic joined.

Entries written as 0
--------------------

The writer writes a per-pin current under 1e-15 A as 0. The findings list
each such entry with the current that its job measured, read from the
job's state table, so a zero in the library is never taken for a measured
zero. The states under resolution are listed in their own section and
not among these entries.

Stack order
-----------

The source paper, section 5 and its Table 3, shows that the order of the
devices in a stack changes the leakage of a state with one off device.
galeak measures that saving on each cell as drawn.

1. Parallel fingers are merged into groups: devices of one model with the
   same gate and bulk between the same two nodes, with source and drain in
   either order. lpflow_isobufsrc_8 draws each stack position as eight
   fingers, four of them reversed (findings 6 and 20).
2. A chain starts at a group with one end on a pg pin and follows middle
   nodes. A middle node is internal, joins exactly two groups of one kind
   and drives no gate. A chain of two or more groups whose last node is an
   output or internal node is kept. A middle node that feeds another
   branch ends the search, so such a stack gives no chain.
3. For each state in which exactly one group of a chain is off, the gate
   nets of that group and of the group at the other end are exchanged. An
   off group at the rail end moves to the top, any other to the rail.
4. Before it is simulated, the reordered cell is evaluated at switch level
   in every state. A conducting path from a power pin to a ground pin in
   any state refuses the reorder, and the report names the state.
5. The reordered netlist runs as an ordinary job in
   ``build/CORNER/CELL/reorder/``, through the same deck, options, failure
   rules and output-level check. The saving is the drawn total less the
   reordered total.

The report also gives, for each such state, the total with the off group
next to the top node and next to the rail. The paper's rule, that a single
off device leaks more next to the output, is confirmed where the first is
larger, contradicted where the second is, and a tie where the two agree.

Exchanging one finger of each position of lpflow_isobufsrc_8 instead of
whole groups joins VPWR to VGND in both of its one-off states, and step 4
refuses it (test ``stack-1.7``).

Mechanisms
----------

``reports/CORNER/mechanisms.md`` splits each state's pin currents by
mechanism, as the method's Mechanisms section describes. Over all written
entries of the 34 written cells, the bleeder's ``SHORT`` state left
out, the power divides as follows (``make report`` at each corner).

============== ============ ============= ======== ======================
corner         subthreshold GIDL and GISL junction impact, gate, on path
============== ============ ============= ======== ======================
tt_025C_1v80   5.2 %        93.4 %        1.3 %    0.0 %
ff_100C_1v95   97.6 %       2.4 %         0.0 %    0.0 %
ss_n40C_1v44   2.9 %        72.8 %        24.3 %   0.0 %
============== ============ ============= ======== ======================

At tt and ss most of the leakage of these cells is GIDL of PMOS devices
that are off, which the n-well supplies. At tt the dominant device of
every cell but the bleeder and the five decaps, which are written as 0, is
such a PMOS. X0 of lpflow_isobufsrc_1, the PMOS of the A inverter,
carries 56.7 % of that cell's mean power, and in state ``A&SLEEP`` its
GIDL alone is 2.25 pA of the 2.35 pA drawn through VPB (test
``terminals-3``). Only at ff does subthreshold current lead.

The source paper's stack and ordering rule concerns subthreshold current.
At ss the subthreshold share of every state that contradicts it rounds to
0.0 %. Reordering moves which internal net sits at VDD, and with it the
GIDL and junction currents of the devices on that net. At tt the savings
of lpflow_isobufsrc_1 and lpflow_inputiso1n_1 are also carried mostly by
GIDL, and the stack-order table gives each run's split.

Shipped comparison
------------------

``galeak compare`` reads the kit's Liberty of the corner and matches each
of its ``leakage_power`` entries to galeak's state of the same logic. A
state is the set of assignments its ``when`` string selects among the
states the cell can be in: every input combination, each output from its
function, and for a latch both stored values where the enable holds and the
data's value where it is transparent. Spelling and term order never matter,
and the kit's ``D&SLEEP_B&Q`` matches galeak's ``D&SLEEP_B``.

The shipped entries have no ``related_pg_pin``, so each is compared with
galeak's total over power pins. The error is (shipped - measured) /
measured.

=================== ==========================================================
result              meaning
=================== ==========================================================
agrees              the error is 5 % or less either way
disagrees           the error exceeds 5 %, or the measured value is 0 and the
                    shipped one is not, unless the state is under
                    resolution (below)
no measured twin    a shipped entry that no galeak state matches
not shipped         a galeak state that no shipped entry matches
not in the kit      a listed cell that the kit's Liberty lacks
=================== ==========================================================

There is no absolute floor: a 1 pA floor would call lpflow_clkinvkapwr_4
``!A`` agreeing at a factor of 6 (finding 7). The report gates nothing.
It gives the median of the absolute errors of the matched entries and a
histogram of the signed errors in decades of their size: under 1 % either
way, 1 to 10 %, 10 to 100 %, and so on, each bin including its lower edge.
An error of -100 %, a shipped zero, falls in the lowest bin.

A kit cell with a ``cell_leakage_power`` and no ``leakage_power`` group is
compared as one value with galeak's ``cell_leakage_power``, under the same
5 % limit. Such a cell stays outside the median and the histogram unless
every one of its states is under resolution.

A state under resolution has a measured value of at most the write floor
times VDD, 0.0018 pW at tt_025C_1v80, so its error is a bound. Where the
kit ships more than the bound, the error is at least (shipped - bound) /
bound, the report gives it after ``>``, and the entry disagrees.
lpflow_decapkapwr_3 at tt disagrees by more than +179902.1 %. Where the
kit ships from 0 up to the bound, the entry agrees with an error of 0. An
entry past its bound stands in the outermost decade of its sign that any
entry reaches, and it counts in the median as larger than every finite
error, so the largest disagreements are never the ones left out. Where
such an entry is the middle one, the median is itself a bound and the
report gives it as more than its figure.

Across corners
--------------

The reports are committed at tt_025C_1v80, ff_100C_1v95 and
ss_n40C_1v44, and built and not committed at the other 13 corners. The
figures below come from ``make report`` at the first three corners.

============== ============== ============== ============== ==================
corner         shipped        decaps that    median         stack-order rule:
               entries that   disagree       absolute error confirmed, tie,
               disagree                                     contradicted
============== ============== ============== ============== ==================
tt_025C_1v80   78 of 82       5 of 5         56.0 %         20, 12, 0
ff_100C_1v95   82 of 82       5 of 5         1908.0 %       18, 12, 2
ss_n40C_1v44   82 of 82       5 of 5         50.5 %         20, 4, 8
============== ============== ============== ============== ==================

The kit ships only a ``cell_leakage_power`` for the decaps, and each
median covers the 82 matched entries with a finite error and the five
decaps under resolution. A cell left out of a corner's library is named in
its report and stays outside the median and the histogram, and no cell is
left out at these corners. At ff_100C_1v95 every shipped entry lies above
galeak's, by 13.8 % to 6320 %. At ss_n40C_1v44 the NMOS
stacks of lpflow_inputiso0p_1, lpflow_inputiso0n_1 and
lpflow_inputisolatch_1 leak more with the off group next to the rail,
against the source paper's rule, where at tt the two ends tie.

``reports/corners.md`` sets the 16 corners side by side, with each
cell's ``cell_leakage_power``, its worst and best states where they
differ from tt_025C_1v80, the current sums, the cells left out, and each
corner's replay and shipped median. In ``make corners`` every library
holds all 34 cells, and every replay entry passes at every corner, 130 of
130. Against tt_025C_1v80 the worst state changes at some corner for 14
of the 34 cells, and the best for 13. Both stay at every corner for
lpflow_bleeder_1, the ten KAPWR buffers and inverters, the five decaps,
and the level shifters of drive 1 and 2. The section "Current sums" gives
for each corner the largest share of a state's largest source current
that the state's source currents sum to and the largest such sum, which
over the 16 corners are 0.308 %, at lpflow_isobufsrckapwr_16
``A&!SLEEP`` and ss_n40C_1v35, and 1.56e-15 A, at lpflow_isobufsrc_16
``!A&SLEEP`` and ss_n40C_1v60.

Each corner's shipped median covers 82 entries and the five decaps under
resolution. It lies between 40.5 % and 56.0 % at tt_025C_1v80 and at the
ten corners at -40 C. At the 100 C corners the kit's entries lie far
above galeak's, with medians of 1908.0 % at ff_100C_1v95, 1836.9 % at
ff_100C_1v65 and 2052.0 % at tt_100C_1v80. At ss_100C_1v60 and
ss_100C_1v40 the medians are 103575.2 % and 118998.2 %.
There the kit ships more than at tt_100C_1v80, for lpflow_isobufsrc_1
``!A&!SLEEP`` 4358 pW at ss_100C_1v60 against 1186 pW, while galeak
gives 1.273 pW against 18.43 pW and the replay holds galeak's entries at
both corners.

The hdll cells
--------------

The same four reports are built for the nine hdll cells and copied to
``reports/hdll/CORNER/`` by ``make FAMILY=hdll report``. The figures below
come from that run at the three corners.

============== ======================== ============== ======================
corner         shipped entries that     median         stack-order rule:
               disagree                 absolute error confirmed, tie,
                                                       contradicted
============== ======================== ============== ======================
tt_025C_1v80   36 of 36                 74.6 %         14, 4, 0
ff_100C_1v95   36 of 36                 2198.1 %       16, 2, 0
ss_n40C_1v44   no shipped entry         none           4, 0, 14
============== ======================== ============== ======================

At ff_100C_1v95 every shipped entry lies above galeak's, by 765 % to
4288 %. At tt_025C_1v80 the kit ships 1244 pW for isobufsrc_1 ``!A&SLEEP``
against galeak's 0.666 pW, and isobufsrc_2 and _4 ``!A&SLEEP`` lie as far
apart, while the replay gives galeak's values within its bound.

The kit's hdll Liberty at ss_n40C_1v44 gives each of the nine cells
``cell_leakage_power : 0.0`` and no ``leakage_power`` group (design review
finding 19). The comparison then lists each cell as "the kit ships no
leakage" with its 0.0 against galeak's ``cell_leakage_power`` and counts
it as a disagreement. It gives no median and draws no histogram, and says
so. Where some cells ship entries and others do not, the median and the
histogram cover the shipped entries alone, together with any cell whose
every state is under resolution, as the lpflow decaps. A kit cell with
neither a ``cell_leakage_power`` nor a group fails the comparison. The corners
report of the hdll cells, ``reports/hdll/corners.md``, gives that corner's
median as ``none`` with this reason and the other two corners' medians as
in the table above. Its "Current sums" section finds no hdll state under
resolution at the three corners.

The pairing report ``reports/hd_hdll.md`` (``make pairing``, copied by
``make report``) finds that hdll leaks less than hd in every state of
every pair at tt_025C_1v80 and ff_100C_1v95, and at ss_n40C_1v44 in all
states but three ties. The
column without ``sa``, ``sb`` and ``sd`` makes the same choice in every
state, though it moves the ratios at ff: isobufsrc_16 ``A&SLEEP`` is 0.208
of hd with them and 0.0349 without. For an always-on isolation cell at
the cold corner each pair's line names hdll, by the worst state and by the
mean over states, at an area 1 to 1.17 times that of hd.

Layout netlists
---------------

The kit's SPICE netlists carry no junction area or perimeter, so every
junction of the written libraries draws the model's default saturation
current of 1e-14 A. The mechanisms report of each corner says so with one
entry's figure: lpflow_isobufsrc_1 ``!A&!SLEEP`` draws -1.0e-14 A through
VNB on the kit's netlist at every corner, and -1.45e-18 A at ss, -4.89e-16
A at tt and -9.47e-13 A at ff on the layout extraction. The findings of
each corner give the count of entries whose layout value lies outside the
replay bound of the written value, and the largest, from the junction
view. In the run of ``make report`` that made the committed reports these
are 31 of 120 entries at tt, 21 of 120 at ff and 87 of 93 at ss. The
largest are isobufsrc_16 ``!A&!SLEEP`` at tt (-22.6 %), isobufsrckapwr_16
``!A&SLEEP`` at ff (+7.1 %) and isobufsrc_16 ``A&!SLEEP`` at ss
(-60.4 %). The junction view lists apart, and does not count, the states
whose every source current on the extraction lies under 1e-16 A. These
are the one state of each decap at all three corners, and at ss also
``!A`` of clkinvkapwr_1, _2, _4 and _8 and ``!SHORT`` of bleeder_1,
10 states in all. The kit's netlist gives those five states measured
values, which are left uncompared. At ss a further 16 states fail a rule
of the job on the extraction and are not counted either, while at tt and
ff every state of every extraction passes. At the cold corner the default
overstates nearly every entry, and at the hot corner the real junctions
leak more than the default. The written libraries stay built from the
kit's SPICE netlists, which signoff simulates. 33 of the 34 lpflow
layouts match the kit's SPICE, and the one that does not,
lsbuf_lh_isowell_4, matches its repaired netlist (``reports/layout.md``).

Stacks in NAND and NOR gates
----------------------------

``reports/CORNER/stacks.md`` tests three claims of the source paper on
nand2_1 to nand4_1 and nor2_1 to nor4_1 (the method's Stacks in NAND and
NOR gates section). The counts below are from the run of ``make stacks``
that made the committed reports. Each cell gives how many comparisons
were confirmed, contradicted and tied within the replay bound.

============== ========= ============= =========== ==========
corner         judged on input pattern stack depth position
============== ========= ============= =========== ==========
tt_025C_1v80   channel   6, 0, 0       6, 0, 2     6, 0, 0
tt_025C_1v80   total     6, 0, 0       2, 0, 6     4, 2, 0
ff_100C_1v95   channel   6, 0, 0       8, 0, 0     6, 0, 0
ff_100C_1v95   total     6, 0, 0       8, 0, 0     6, 0, 0
ss_n40C_1v44   channel   6, 0, 0       4, 0, 4     0, 0, 6
ss_n40C_1v44   total     6, 0, 0       1, 2, 5     2, 3, 1
============== ========= ============= =========== ==========

At ff_100C_1v95 subthreshold current decides every comparison of the
totals, and every claim holds on both quantities. With the whole stack
off, nand2_1, nand3_1 and nand4_1 leak 5.991, 3.004 and 2.011 pW, and
with one device off nand4_1 leaks 75.15 pW when A, next to Y, is off and
55.98 pW when D, next to VGND, is off.

Wherever the channel current through the stack lies above the bound's
floor, it follows the paper at all three corners. At tt_025C_1v80 the
whole-stack-off channel currents of the NOR gates, 1.038e-4 pA and less,
lie under the floor and tie, and at ss_n40C_1v44 the channel currents of
the states with one or more stack devices off lie under it or under the
solver's resolution of 1e-16 A.

The totals depart from the paper at the two colder corners, for two
reasons that the paper's subthreshold analysis leaves out.

- The kit's netlists give no junction area, so every reverse-biased
  junction draws the model's default current (see Layout netlists). With
  the whole stack off, the NAND totals at tt are 0.05869, 0.05586 and
  0.05568 pW and tie, since the junctions at the output outweigh the stack
  current of 7.348e-3 to 4.445e-4 pA. At ss they are 0.01447 pW at every
  depth. With one device off, the internal nodes above an off device near
  the rail sit close to VDD and their junctions draw the default current,
  so the total of nand4_1 at tt rises from 0.2217 pW with A off to 0.2718
  pW with D off while its channel current falls from 0.1131 to 0.08099 pA.
  The position claim on the total is therefore contradicted for nand3_1 and
  nand4_1 at tt and for all three NAND gates at ss, and at ss the mean of
  the NOR gates rises with depth, from 0.06754 to 0.07923 pW.
- GIDL of the PMOS whose drain sits at 0 V against the n-well decides the
  input pattern at tt, and at ss for every gate but nor4_1, whose
  junctions decide it. It also decides the NOR position claim on the
  total wherever that claim is confirmed. At tt nor2_1 leaks 2.725 pW
  with B, next to Y, high and 0.1715 pW with A high, while the channel
  currents of the two states differ only by a factor of 1.42.

On the kit's netlists the paper's claims thus hold for the current that it
models, and for the state's total only where subthreshold current
dominates, which is the hot and fast corner.

Every entry of the three gates libraries passes the replay, 56 at each
corner. The kit's shipped entries of the six gates differ from galeak's by
a median absolute error of 58.1 % at tt_025C_1v80, 1167.6 % at
ff_100C_1v95 and 68.1 % at ss_n40C_1v44 (``reports/gates/CORNER/``).

Peer
----

CharLib's served release (1.0.0) has no leakage code. Its timing code
reads ``.measure`` results through a modified PySpice that no registry
serves. ``make peer`` installs CharLib and the served PySpice 1.5 into
``build/peer/`` and runs it on the six cells at tt, and
``reports/tt_025C_1v80/peer.md`` records what it ran, wrote and failed on.
In that run every cell stopped with an ``IndexError`` at its first
``.measure`` result and wrote nothing. The run takes 97 to 471 s per cell
and is not part of ``make test``, so ``peer.md`` is not a ``[[rebuilt]]``
view. The shipped
library is the only outside reference used, and the leakage peer stays
open in ``signoff/pending``.
