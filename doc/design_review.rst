Design review findings
======================

These tables hold the findings of the design review of the galeak
architecture, the cases of the second review of the plan, the findings of
the later reviews of the plan and the defects reported against the built
libraries, with what the project did about each and the test or run
that covers it. Tests are named
as in ``tests/``. A part that is not built yet stands in
``signoff/pending`` under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - 1
     - high
     - With abstol 1e-18, gmin and source stepping fail and ngspice falls
       back to a transient op, exits 0 and prints currents that are no DC
       solution.
     - abstol 1e-16, gmin 1e-18, reltol 1e-6. A "Transient op" or
       "Timestep too small" line fails the job, and so does a "stepping
       failed" line that no completed DC method follows (finding 22).
     - ``tests/cases/transient_op.log`` is such a log, made by running
       lpflow_isobufsrc_8 at tt with abstol 1e-18 (its ``!A&SLEEP`` state
       reads -25.7 nA from VPWR). ``log-1.2`` to ``log-1.4`` fail it and its
       kin; ``simulation-3.1`` to ``3.3`` find no such line in the logs of
       tt_025C_1v80, ff_100C_1v95 and ss_n40C_1v44.
   * - 2
     - high
     - A current-sum check relative to 1e-6 fails every converged tt job.
     - An absolute bound of 1e-14 A on the sum of all source currents,
       printed with 12 digits.
     - ``log-3.1``, ``log-3.2``, ``log-3.5`` and the flipped sign of
       ``log-3.7``.
   * - 3
     - high
     - One instance per state grows badly (sdfbbp_1: 223 s and 2.5 GB).
     - One instance per stored value, inputs stepped by ``alter`` and
       ``.op`` in a control loop.
     - ``deck-2.1`` and ``deck-2.3`` check the deck's form. The sdfbbp_1
       budget comes with the whole library (``plan:cells:library``).
   * - 4
     - high
     - Replaying a held latch state by the current at the end of a
       transient rings or needs a long hold.
     - Write the state through the cell in a short Gear transient, then
       solve the ``.op`` from its last point.
     - ``replay-6.2``: the four held states of lpflow_inputisolatch_1
       replay within 0.1 pA of the characterisation at tt, with Q at the
       stored value. ``make replay`` passes them at ff_100C_1v95 and
       ss_n40C_1v44 too (``reports/CORNER/replay.md``).
   * - 5
     - medium
     - Loading the models through ``.lib`` parses every section and takes
       about 10 s.
     - The section's own ``.include`` lines are written into the deck.
     - ``simulation-4.1`` to ``4.18`` give equal currents at the three
       corners. A whole job
       takes 1.00 to 1.46 s (``make benchmark`` in ``doc/method.rst``).
   * - 6
     - medium
     - Reordering single fingers of lpflow_isobufsrc_8 opens a path from
       VPWR to VGND; a strict series search finds no chain.
     - Merge parallel fingers into groups and check every reordered run's
       output levels.
     - ``stack-1.1`` to ``stack-1.3`` find the groups and chains,
       ``findings-2.3`` gives 6.82 pW for isobufsrc_8 ``A&SLEEP``
       reordered, and ``findings-2.1`` and ``2.2`` match a two-transistor
       deck within 0.3 %.
   * - 7
     - medium
     - The shipped comparison with a 1 pA floor calls clkinvkapwr_4 ``!A``
       agreeing at a factor of 6.
     - A shipped entry disagrees past 5 % with no floor.
     - ``compare-1.5`` at 4.99 and 5.01 % either way, and ``compare-3.4``
       finds clkinvkapwr_4 ``!A`` (1.895 pW shipped, 0.289 pW measured)
       among the tt disagreements. ``compare-3.5`` finds isobufsrc_1
       ``A&SLEEP`` (0.01887 pW shipped, 0.261 pW measured) among the
       disagreements at ss_n40C_1v44.
   * - 8
     - medium
     - At the cold corner the replay's floor decides every entry, so
       planted faults pass there.
     - The replay holds every entry to the fixed floor of finding 18 as
       well, the replay report marks the term that set each bound, and the
       faults run at the cold corner too.
     - ``reports/CORNER/replay.md`` names the term that set each bound. The
       1 pA floor sets the specification's bound of 122 of the 130 entries
       at tt and of 129 at ss_n40C_1v44. The fixed floor's 5 % term decides
       97 of the 130 at ss_n40C_1v44, and its floor the 33 others, among
       them the 20 written as 0. The three
       planted faults each fail their own entry at tt and, as
       ``when_swap_cold``, ``pw_as_nw_cold`` and ``doubled_length_cold``,
       at ss_n40C_1v44 under ``signoff run``.
   * - 9
     - medium
     - The planted-fault table named entries that pass.
     - Swap whole states, and claim pW as nW only above 1.8 fW.
     - The ``[[fault]]`` entries ``when_swap``, ``pw_as_nw`` and
       ``doubled_length`` name the entry or summary that the replay must
       print. pW as nW fails every entry that is not written as 0, 115
       of the 130 at tt, and the line named is the 49 fW KAPWR ``A``
       entry of clkinvkapwr_4.
   * - 10
     - medium
     - A replay without the n-well rule reads isobufsrc_1 ``!A&!SLEEP`` as
       0.081 pW against 2.80 pW.
     - The writer charges VPB to VPWR, and the replay restates the rule in
       its own code.
     - ``writer-2.1`` and ``replay-4.1`` check each rule by hand.
       ``replay-6.3``: both entries replay within the bound, and each
       would miss without the well current.
   * - 11
     - medium
     - A disabled three-state output floats.
     - Measure it held at each rail and write the larger value.
     - Not built; the job refuses a three-state output
       (``plan:states:three_state``).
   * - 12
     - low
     - gmin 1e-15 reads the cold corner's per-pin currents high.
     - gmin 1e-18.
     - ``simulation-2.1`` to ``2.54`` at the three corners.
   * - 13
     - low
     - isobufsrc_1's best state is decided by 0.06 %.
     - Report states within the replay bound of each other as a tie.
     - ``extremes-1.1`` and ``1.2``. The tt findings report isobufsrc_1's
       ``!A&SLEEP`` and ``!A&!SLEEP`` as tied best.
   * - 14
     - low
     - Negative per-pin values at the solver's floor decide whether
       OpenSTA uses a group.
     - Per-pin currents under 1e-15 A, the replay's fixed floor, are
       written as 0.
     - ``writer-1.2`` and ``writer-1.3`` test both signs on each side of
       the floor. The clkinvkapwr_4 ``!A`` VPWR current sums to
       2.1e-22 A over its devices, against -1.39e-16 A by its branch
       currents, and is written as 0 (``writer-4.1``). The findings list it.
       The mapped design now holds clkinvkapwr_1 instead, whose ``!A``
       VPWR entry is 0 too, and ``reports/tt_025C_1v80/consumers.md``
       shows OpenSTA charging that state at ``cell_leakage_power``, as the
       rule of the OpenSTA section predicts.
   * - 15
     - low
     - hdll ships CDL that ngspice rejects.
     - Convert the CDL to the netlist that signoff simulates.
     - Each of the nine converted netlists is, but for its comment lines,
       the text of the schematic netlist that ``signoff run
       signoff/galeak_hdll.toml`` wrote for the cell, compared once by
       ``diff``, and signoff's three leakage states of each hdll cell pass
       at the three corners. ``hdll-1.1`` to ``1.13`` hold the conversion.
   * - 16
     - low
     - The plan's ``when`` example broke its own pin-order rule.
     - Inputs in the kit's Liberty order, then the output that shows a
       held value.
     - ``states-1.1``, ``states-1.2`` and ``states-3.1``.

Second review
-------------

Both cases held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 32 34 30

   * - case
     - failing case
     - fix, or reason for none
     - test or run
   * - 1
     - The 1 pA replay floor passes values wrong by large factors, and the
       1e-14 A current-sum limit is as large as the currents at the cold
       corner. The measured sums at tt, ff and ss reach 1.01e-15 A, and at
       the cold corner the largest source currents of every cell but the
       decaps and the bleeder are 1e-14 to 1.7e-12 A.
     - The sum must also stay within 1 % of the state's largest source
       current; the largest at tt, ff and ss is 0.169 % (isobufsrc_8
       ``A&!SLEEP`` at the cold corner). The replay holds every entry to
       5 % or 1e-15 A times the pin's voltage as well.
     - ``log-3.3``, ``log-3.4`` and ``log-3.6``, and the planted fault
       ``absolute_sum_only``, which ``log-3.4`` catches. The replay's
       fixed floor: ``bound-2.3``. The planted faults run at
       ss_n40C_1v44 as well, where each fails its own entry by the 5 %
       term of the fixed floor: the ``[[fault]]`` entries
       ``when_swap_cold``, ``pw_as_nw_cold`` and ``doubled_length_cold``.
   * - 2
     - Naming Q in the latch's transparent states makes OpenSTA, which
       multiplies pin probabilities, give each such state a quarter
       instead of a half and fill the rest with ``cell_leakage_power``.
     - Transparent states leave the stored output out of ``when``
       (``D&SLEEP_B``, ``!D&SLEEP_B``).
     - ``consumers-2.1``: with SLEEP_B at 1 and D at duty 0.5, OpenSTA
       reports the mean of the two transparent states. With Q named, the
       same run gave 7.784 pW against 7.771 pW. The planted fault
       ``transparent_when`` names Q again and ``consumers-2.1`` catches it.

Review of the corners and hdll plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - 17
     - high
     - The hdll kit ships CDL only, so a replay that shares galeak's
       converter shares its errors, and dropping ``sa``, ``sb`` and ``sd``
       moves hdll entries up to 6.8 times at ff.
     - The replay converts the CDL with its own code, checked against a
       deck written by hand.
     - ``conversion-1.1`` to ``1.4`` hold the job, and ``conversion-2.1``
       to ``2.5`` the replay, to ``tests/cases/hdll_isobufsrc_16.sp`` at
       ff_100C_1v95 within 0.1 % per state. ``conversion-3.9`` finds no
       call of galeak's netlist code in the replay. The fault
       ``dropped_stress`` fails the replay of isobufsrc_16 ``A&SLEEP``.
   * - 18
     - high
     - A replay floor taken from the jobs' residuals widens where the
       solution is worse.
     - One fixed floor of 1e-15 A times the pin's voltage next to the 5 %
       term.
     - The findings' tie bound and the replay use it (``bound-1.1`` to
       ``1.3``, ``bound-2.3`` and ``bound-2.4``) at the three corners.
   * - 19
     - medium
     - The hdll kit Liberty ships no leakage at ss_n40C_1v44.
     - The comparison states it per cell and lists the 0.0.
     - ``reports/hdll/ss_n40C_1v44/shipped.md`` names the nine cells and
       their 0.0, and ``compare-4.1`` to ``4.8`` and ``5.1`` to ``5.3``
       hold the rule.
   * - 20
     - medium
     - isobufsrc_8 draws half its fingers reversed, so merging on ordered
       source and drain leaves two groups, and a finger swap draws 250 uA
       while X stays inside the output rule.
     - Merge fingers with source and drain unordered, and refuse a reorder
       whose switch-level evaluation joins a power pin to a ground pin.
     - ``stack-1.1`` merges reversed fingers, ``stack-1.7`` refuses the
       finger swap in both one-off states of isobufsrc_8, and
       ``findings-2.3`` gives 6.82 pW for the whole-group reorder.
   * - 21
     - low
     - The hd netlist has no ``sa``, ``sb`` or ``sd`` while the hdll
       conversion keeps them.
     - The pairing report gives hdll with and without them.
     - ``reports/hd_hdll.md`` has both columns at each corner and says
       which netlist convention each uses. ``pairing-5.1`` recomputes the
       isobufsrc_16 ``A&SLEEP`` ratio at ff, 0.208, from the state
       tables.
   * - 22
     - low
     - A stepping failure followed by a completed DC method is a DC
       solution, yet the failure rule rejects it.
     - Reject only a stepping failure that no completed DC method follows.
     - ``tests/cases/stepping_completed.log`` is such a run and passes
       (``log-1.5``), and ``log-1.6`` to ``1.14`` hold the rule on cut
       and moved copies of it. The replay's own rule is held by ``replay-4.9`` to
       ``4.12``.

Review of the lpflow family plan
--------------------------------

Finding 26 is replaced by finding 27 of the next review, whose premise
holds under the current-sum rule.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - 23
     - high
     - The kit's extracted netlist of lsbuf_lh_isowell_4 leaves its output
       and input pull-downs on the net ``a_424_82#``, which no port
       reaches. A replay of the kit's file would miss every corner, and
       at ss the broken netlist passes the 10 % output rule.
     - The job and the replay each join ``a_424_82#`` to VGND with code
       of their own, from the list ``cells/repairs.txt``. The job writes
       the repaired netlist to its folder, and sign-off's ``[[cell]]``
       names that file. The findings list the net and the nine devices on
       it.
     - ``repair-5.1`` to ``5.3`` hold the repaired cell equal to
       lsbuf_lh_isowell_tap_4 per state within the replay bound at the
       three corners, and ``repair-5.5`` the unrepaired netlist at ss to
       pass the output rule and miss that equality. ``repair-6`` replays
       the repaired cell, ``repair-1`` and ``repair-2`` test each repair
       code.
       ``case:repair-5.4`` stands as a listed miss, since it put the
       unrepaired cell's excess current at ``!A`` where the runs give it
       at ``A``.
   * - 24
     - medium
     - The CDL schematic carries ``sa``, ``sb`` and ``sd``, which no
       extracted hd netlist has, and moves the cell's entries 3 to 6 times
       away from its twin at ff.
     - The repaired extracted netlist is used, not the CDL.
     - As for finding 23.
   * - 25
     - medium
     - On the x16 cells the sources' branch currents carry 4e-15 to 8e-15 A
       of floating-point error, which changes with the matrix solver and
       exceeds the replay's fixed floor.
     - Pin currents are summed from the devices' terminal currents, in the
       job and, with code of its own, in the replay. Each pin's branch
       current must agree with its sum within 5 % or 1e-14 A. The default
       solver, the write floor and the current-sum rule are kept.
     - ``terminals-1`` and ``terminals-2`` check the signs, ``terminals-3``
       the hand check on isobufsrc_1, ``terminals-4`` both solvers on
       clkinvkapwr_16 ``!A`` at ss (KAPWR misses by 3.73e-17 A with body
       sources, listed as ``case:terminals-4.3``), ``terminals-5.1`` the
       residuals of isobufsrc_16, ``log-5`` the agreement rule, ``replay-9`` and
       ``replay-10`` the replay's own sums. The planted fault
       ``gidl_sign`` fails the agreement. The written current is now the
       cut sum of finding 29, which ``cut-6`` holds within 1e-18 A over
       both solvers and three abstol values.

Review of the cut sums and layout netlists plan
-----------------------------------------------

Findings 27 and 28 concern the layout netlists, 27 in part.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - 27
     - high
     - Every current of a decap lies under 1e-16 A, so the sources sum to
       about 100 % of the largest and the current-sum rule fails the one
       state of each of the five decaps at every corner. The plan's zero
       entries are never written.
     - The rule is not relaxed. A job whose state breaks a measurement
       rule writes its outcome as refused and its cell is left out of
       that corner's library. The library step requires a pending row
       for every cell it leaves out. The five decaps, and clkinvkapwr_16
       at ss, stand in ``signoff/pending`` by name with both figures, and
       the findings and the README say why.
     - ``lpflow-3.1`` runs decapkapwr_3 at tt and finds it refused with
       3.47e-17 A against 3.47e-17 A, ``lpflow-3.3`` finds the five rows,
       ``lpflow-2`` tests the pending rows against the outcomes and
       ``errors-2.2`` a refused cell that no row names. On the layout
       extraction at ss clkinvkapwr_4 ``!A`` lies under the resolution and
       is listed apart in the junction view (``junctions-6.3``).
   * - 28
     - high
     - On the layout extraction of isobufsrc_1 at ss, ``!A&SLEEP``, the net
       ``a_265_297#`` between two off PMOS devices is held only by junction
       currents near 1e-18 A, every stepping method fails and ngspice falls
       back to transient op. A failed state would fail the whole job. In the
       layout latch at ss one state settles to the wrong stored value.
     - The junction view judges each op of its log apart
       (``galeak::log ops``), lists a failed state by name with its rule,
       keeps the cell's other states, and solves each failed state once
       more at gmin 1e-16 S, shown apart and not counted. The output-level
       rule catches the flipped stored value. A corner with failed states
       stands in ``signoff/pending`` as ``layout:junctions:CORNER/failed``.
     - With the deck's vntol of 1e-12 and the body sources,
       ``junctions-6.1`` finds isobufsrc_1 ``!A&SLEEP`` at ss failed with
       no DC solution, its other three states kept and its value at gmin
       1e-16 S present. ``junctions-6.2`` holds that every state of the
       latch fails and that at gmin 1e-16 S its ``D&!SLEEP_B&!Q`` fails by
       the output-level rule. It is a listed miss, since in the runs
       ``!D&!SLEEP_B&Q`` is measured and ``!D&!SLEEP_B&!Q`` breaks the
       output-level rule at gmin 1e-18 S. ``junctions-6.5`` counts seven
       states of seven cells without a DC solution at ss outside the
       latch, and ``junctions-1.1`` to ``1.7``
       test the judging of each op on a committed log of the isobufsrc_1
       run and copies of it.
   * - 29
     - medium
     - bleeder_1 with ``SHORT`` high: a region grown from VPWR alone
       reaches VGND through the five on NMOS devices, so the cut around
       VPWR holds only the paths into VNB and misses the terminal sum by
       far.
     - All pins' regions grow at once, one level at a time in the kit's
       ``pg_pin`` order, and a net joins the first region that reaches
       it. An on channel that joins two regions is a path of both cuts.
       Each pin's terminal sum is held to its cut sum within 0.1 % or
       1e-15 A.
     - ``cut-7`` runs bleeder_1 at tt as a test job: VPWR's cut sum
       equals its terminal sum within 0.1 % (5.26e-5 A), the one on
       channel between the regions carries VPWR's branch current, and a
       region grown from VPWR alone gives 4.21e-11 A. ``cut-2`` holds two
       pins joined by on channels on a hand-made graph, in both pin
       orders, and ``log-6`` the limits of the new rule.
   * - 30
     - medium
     - lsbuf_lh_isowell_tap_1 at ``A`` and tt draws 1.51 pA from
       LOWLVPWR, but the state table had no LOWLVPWR column and the
       writer reads only the state table, so the LOWLVPWR group could not
       be written. VPWRIN of the lsbuf_lh_hl_isowell_tap cells likewise.
     - One current column for each ``pg_pin`` that the kit's Liberty
       lists for the cell, and one power column for each power pin.
     - ``shifter-1.5`` and ``1.6`` hold P_LOWLVPWR of the job's table and
       the LOWLVPWR group of the library that ``galeak liberty`` writes,
       at ``A`` and tt, to a flat deck written apart within 1 %. Both
       give 2.7246 pW. ``shifter-1.18`` holds VPWRIN of
       lsbuf_lh_hl_isowell_tap_1 likewise. ``shifter-2`` checks the
       current columns of the seven level shifters against the kit's
       ``pg_pin`` lists, and ``shifter-3`` a LOWLVPWR or VPWRIN group for
       every state.

The review's sound findings that concern the layout netlists hold in
galeak's runs: the 1e-14 A default junction current (``junction_hand-1.3``),
the isobufsrc_1 layout figures at ss and ff (the method's Layout netlists
section), netgen's match of 33 of the 34 lpflow layouts (``layout-2.4``),
and magic writing nothing into the kit's ``mag/`` folder when ``extract
path`` is set (``layout-1.3``).

Review of the kit corners and stacks study plan
-----------------------------------------------

Findings 31, 32 and 34 concern the deck and the rules, finding 33 the
sign-off of the kit's other 13 corners and finding 35 the library of the
NAND and NOR gates.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - 31
     - high
     - The replay solved one ``.op`` holding one instance per state. At
       ff_n40C_1v56 the four instances of isobufsrc_16 failed every
       stepping method and fell back to transient op, at ff_n40C_1v56
       and ff_n40C_1v76 the latch's ``!D&!SLEEP_B&!Q`` settled with Q at
       VDD, and at ss_n40C_1v35 and ss_n40C_1v28 the replay's current-sum
       rule refused isobufsrc_8 and isobufsrckapwr_16.
     - The replay deck holds one instance. The combinational and
       transparent states are stepped on it with ``alter``, each in its
       own ``.op``, and each held state has its own instance, its own
       write transient and its own ``.op``.
     - ``replay_steps-2.1`` replays isobufsrc_16 at ff_n40C_1v56 and
       ``replay_steps-2.2`` the latch's ``!D&!SLEEP_B&!Q`` at
       ff_n40C_1v76, with no stepping failure, Q at its stored value and
       each entry within the replay bound of the job.
       ``replay_steps-1.1`` to ``1.6`` hold the new decks to the landed
       ones at tt on the six cells of ``cells/first.txt``. ``make test``
       replays the libraries of all 16 corners, and every entry passes.
   * - 32
     - high
     - With vntol 1e-12 in the landed multi-instance replay deck,
       isobufsrc_16 fell back to transient op at tt, while the job deck
       converged with it at all 16 corners.
     - vntol 1e-12 in the job deck and, once it solves one instance per
       ``.op``, in the replay deck, and in the ``[spice] options`` of both
       sign-off configurations.
     - ``solver-1.1`` and ``1.2``: clkinvkapwr_2 ``!A`` at ss_n40C_1v28
       passes the terminal-against-cut rule with the option and is
       refused without it. In ``make test`` the 442 jobs of the 13 other
       corners find a DC solution in every state, and the replay passes
       at all 16 corners.
   * - 33
     - high
     - signoff applies a pending row only to the configuration whose name
       begins it, so rows keyed ``galeak:`` for the 13 other corners left
       ``galeak_corners`` failing on every cell they leave out and made
       ``galeak`` fail on rows with nothing under them.
     - The rows of the 13 corners are keyed
       ``galeak_corners:liberty:CELL/CORNER/present``, the decaps have a
       row under ``galeak`` and one under ``galeak_corners``, and the
       writer checks the rows of its corner's configuration: ``make``
       passes ``-name galeak`` at the first three corners and ``-name
       galeak_corners`` at the others.
     - ``corners_flat-4.2`` to ``4.4`` fail the library step of a refused
       cell at ss_n40C_1v28 with no row, with a row under ``galeak`` only
       and with a row for another corner, each naming the row it needs.
       ``signoff run signoff/galeak_corners.toml`` in ``make test`` is
       OPEN only on the 74 liberty items of those rows.
   * - 34
     - medium
     - The decaps passed or failed the current-sum rule by the last bits
       of their sources. decapkapwr_8 at ff_100C_1v65 summed to 3e-43 A
       against 2.1e-31 A, was written with ``cell_leakage_power : 0`` and
       groups with ``when : ""``, and the replay stopped on the empty
       ``when``.
     - A state whose largest source current lies under 1e-16 A is refused
       whatever its sum, in the job and in the replay. A cell with no
       input is written with groups that have no ``when``, and the writer
       never writes an empty one.
     - The refusal held until the body sources. Since findings 37 and 38
       such a state is written as 0 under resolution instead, once each
       pin's terminal and cut sums lie under 1e-16 A too. ``log-3.8`` to
       ``3.12`` and ``replay-4.13`` to ``4.16`` now hold that rule just
       under and just over 1e-16 A, and ``solver-2.1`` writes
       decapkapwr_3 at tt as 0. ``writer-2.4`` and ``2.5`` hold the
       groups without ``when``, and ``replay_steps-4.1`` replays them.
   * - 35
     - medium
     - The gates library was named like the lpflow library of the same
       corner, and OpenSTA warns "library ... already exists" when it
       reads both. The consumers design instantiates lpflow cells, which
       the gates library lacks (Yosys exits 1). A plain-logic design maps
       wrongly with no error, since ABC finds no inverter and writes
       ``z = ~a`` as ``assign z = a``.
     - ``galeak liberty`` names a library after its file, so the gates
       library is ``sky130_fd_sc_hd__CORNER_galeak_gates``. The gates
       library maps a design of its own, ``tests/cases/gates.v``, of 2-
       to 4-input NAND and NOR functions. Every consumers run proves the
       mapped netlist equal to its source with Yosys's ``equiv_make``,
       ``equiv_simple`` and ``equiv_status -assert``, so a wrong mapping
       fails.
     - ``consumers-5.2`` proves the mapped gates design, ``consumers-5.3``
       fails the proof of ``z = ~a`` mapped onto the gates library and
       ``consumers-5.9`` stops the consumers run of that design at the
       proof. The planted fault ``unproven_mapping`` drops the proof from
       the run and ``consumers-5.9`` fails. ``signoff run
       signoff/galeak_gates.toml`` in ``make test`` reads the three gates
       libraries, whose OpenSTA check passes with no warning.

Review of the body sources and layout library plan
---------------------------------------------------

Findings 37 and 38 concern the states written under the solver's
resolution. Finding 36 concerns the library written from the layouts,
which is not built yet and stands in ``signoff/pending`` as
``plan:layout:library``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - 37
     - medium
     - decapkapwr_3 at tt, written as 0 under resolution against a shipped
       ``cell_leakage_power`` of 3.24e-3 nW: the relative error of a zero
       measurement was empty, so the entry disagreed with no figure and
       fell out of the median and the histogram, and the largest
       disagreement of the library went unreported.
     - A state under resolution has a measured value of at most the write
       floor times the corner's VDD (1.8e-15 W at tt), so its error is a
       bound, (shipped - bound) / bound. It is reported as more than that
       bound, falls in the top decade of its sign in the histogram, and
       counts in the median as larger than every finite error. A shipped
       value from 0 up to the bound agrees with error 0.
     - ``compare-6.1`` gives the bound against 3.24e-3 nW, ``compare-6.2``
       agrees with a shipped 0, ``compare-6.7`` and ``6.9`` hold the median
       and the top bin with the errors in both orders, and ``compare-7.1``
       reads the states under resolution from the state tables.
       ``reports/tt_025C_1v80/shipped.md`` from ``make report`` gives
       decapkapwr_3 as more than +179902.1 %.
   * - 38
     - low
     - On the layout extractions at ss_n40C_1v44 with body sources,
       ``!A`` of clkinvkapwr_8, _4, _2 and _1 and bleeder_1 ``!SHORT``
       have every current under 1e-16 A, while the plan said the rule takes
       only the decaps and counted clkinvkapwr_4 ``!A`` as a current-sum
       failure there.
     - The junction view lists such states by name as under resolution,
       with their largest source current, apart from the measured values
       and out of the counts of entries and failed states. The rows
       ``layout:junctions:CORNER/failed`` are counted again from the runs
       with body sources.
     - ``junctions-9.1`` and ``9.2`` run clkinvkapwr_4 and bleeder_1 on
       their extractions at ss_n40C_1v44: each state is written as 0 with
       its note and every source current lies under 1e-16 A (largest
       1.73e-17 A and 1.66e-18 A). ``junctions-9.3`` and ``10.1`` to
       ``10.5`` hold the report. In ``make report`` no state fails at the
       six corners at 25 C and 100 C, where only the decaps lie under
       resolution, so those corners lost their rows. At ss_n40C_1v44 16
       states of 10 extractions fail and 10 states lie under resolution
       (``reports/ss_n40C_1v44/junctions.md``), and the rows of the ten
       -40 C corners give the counts of that run.

Reported defects
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - 39
     - high
     - ngspice ran without the kit's spinit, so a PMOS drawn on the bin
       edge W = 1 um took the bin below.
     - Every run copies the spinit as ``.spiceinit`` and fails a log
       without mode hsa.
     - ``compatibility-1.1`` to ``3.6``
