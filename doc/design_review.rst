Design review
=============

This page is the project's table of design review findings. Each row gives
the failing case, the fix that the design now carries, the test or run that
covers it, and its state. A row whose part is not built says what will cover
it. Nothing on this page was simulated for the page itself: a figure comes
from the run that the row names.

The plan was reviewed before any design work, in three passes that each hunted
one kind of failure (ordinary operation, limits and mode changes, and
budgets), and a second reading added findings 12 to 16. A review of the
repaired plan added findings 17 to 20. A review of the built library found the
faults L1 to L8, low-phase runs with the outputs loaded found L9, and a read of
the user guides against the circuits found L10. A read of the views of
``ipv_dxor4_1`` with the tools that a user of the library runs added findings
22, 23 and 25. Findings 21 and 24 to 29 of that review belong to later steps
and are not on this page yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 22 22 22 9

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - 1
     - ``cvsl.mirror`` fails the clean XOR cells.
     - high
     - Swapping every input pair of an XOR tree leaves the parity unchanged,
       so the mapping lands N1 on itself. The clean ``ipv_dxor2_1`` and
       ``ipv_dxor4_1`` would report findings.
     - The rule tries every subset of swapped pairs. Finding 15 tightens
       this.
     - The rule's tests: the clean XOR2 and XOR4 cells pass, and a one-sided
       seeded change fails.
     - Not built yet.
   * - 2
     - The hold of ``ipv_dxor4_1`` was stated on the wrong edge, and
       ``signoff`` does not simulate it.
     - high
     - A data swap during evaluation discharges the second node, and nothing
       recharges it before PC falls, so the outputs no longer show the data,
       while a short hold after the rising edge of PC reads as met.
     - Delay arcs from PC only, a setup on each data pin against PC rising,
       data held through the high phase (finding 12), a Verilog model that
       gives X when data moves while PC is high, the cell's own constraint
       bench at both corners and a ``[[fault]]`` entry.
     - ``tests/test_dxor4_model.py`` shows X on both outputs after a swap
       during evaluation until PC falls, and the sign-off fault
       ``dxor4_1_swap_in_evaluation`` plants a model without the X, which
       the test must catch. ``benches/constraints_dxor4.py`` measures each
       setup again at both corners and agrees with the Liberty. After a swap
       of A and AB 1.0 ns into evaluation it shows Q at the supply and QB at
       0.933 of it at the slow corner. At the typical corner QB ends at 0.899,
       under the 90% that the bench counts as high, and that case stays a
       listed miss.
       ``tests/test_sta.py`` covers the data held through the high phase.
     - Built
   * - 3
     - CI cannot fit its 60-minute limit on two cores as first budgeted.
     - high
     - Characterisation with full constraint tables and every side state
       swept would alone take longer than the whole run.
     - Each constraint is one value found by bisection in a bounded number of
       runs. The slowest side state is found at one table point and only it is
       swept. Every CI step has a budget and prints its time.
     - ``make test`` prints the wall time of each step. Characterisation of
       the four cells at both corners took 156 s in a run of ``.ci/run`` held
       to two cores with ``taskset`` at commit 515c72f, and 86 s on eight cores
       with the library's slew axis at commit b865008.
     - Built for the five central cells. Characterisation of all five,
       ``ipv_dxor4_1`` and its constraints among them, took 941 s in a run of
       ``.ci/run`` held to two cores with ``taskset`` at commit 5610189.
   * - 4
     - The ORFS platform overrides the block's site and cell names.
     - medium
     - The platform's ``config.mk`` sets ``PLACE_SITE`` and the tie, minimum
       buffer and ABC driver cells with a plain ``=`` after the design's file
       is read, so floorplanning looks for the kit's site and cells.
     - Overrides in the design's ``config.mk``, and
       ``SKIP_REPAIR_TIE_FANOUT=1`` until ``ipv_tie`` exists.
     - A test that ``make print-PLACE_SITE`` prints ``IpvaneSite``, and the
       routed block.
     - Not built yet.
   * - 5
     - The first block has no fill cells, so NWell breaks.
     - medium
     - A two-site gap leaves two NWells closer than rule NW.b allows
       (SG13G2 Open Source Layout Rules, section 5.1). A wider gap leaves NWell
       without a tie, so PMOS bodies float.
     - ``ipv_tap`` serves as ``FILL_CELLS`` in the first block, and every gap
       is filled. The tap is two sites wide, so it fills every gap of two sites
       or more. A gap of one site keeps NWell whole, because the NWell
       overhangs of the cells on both sides meet.
     - The two-site tap passes drc, abutment in every pair and flip, lvs and
       lef in the ``signoff run`` at commit a56088e. The routed block's DRC
       and LVS with every gap filled will be the first run with a one-site
       gap.
     - Tap built. The block is not built yet.
   * - 6
     - ``ipv_inv_8`` is over the ring threshold, and the threshold was vague.
     - medium
     - The kit's inv_8 has more NMOS width than the threshold, yet the first
       ring was planned in ``ipv_buf_16``. A ring changes the drawing style,
       so a late ring means a redraw. Counting a whole XOR tree as one group
       would ring every CVSL cell.
     - Rings start with ``ipv_inv_8``. The threshold applies to a driver
       group, the NMOS fingers that share one gate net and one drain net.
     - ``tests/test_inv.py`` and ``tests/test_buf.py`` find every NMOS driver
       group in the hole of its own P+ ring, no poly over a ring, and every
       ring contact on VSS metal. The ``signoff run`` at commit a56088e passes
       drc, abutment, lvs, pex, lef and original for both cells.
       ``ipv_dbuf_2`` has no group that reaches the threshold. The deck rule
       ``ring.closed`` will check every cell.
     - Cells built. The deck rule is not built yet.
   * - 7
     - The tap rule could not fire, missed row ends, and its seeded case could
       not be built.
     - medium
     - With taps as first placed, no point between two taps was out of reach,
       so the cell-level rule never fired, while a row end could lie far from
       any tie. The command took no DEF, so the moved-tap case had no input,
       and a tap moves by sites, not by grid steps.
     - The rule is a distance (LU.a, SG13G2 Open Source Layout Rules,
       section 7.2.2) with a tap placement derived from it, the decks have a
       row mode (``--def``), and the seeded case is a small placed row with
       the tap one site past the last legal site.
     - The template holds the tie inset of the two-site tap, and
       ``tests/test_template.py`` derives the tap placement from it. The
       block's ``tapcell`` settings, the row mode and the DEF case will cover
       the rest.
     - Tap placement built. The rest is not built yet.
   * - 8
     - Comparisons exactly at a limit fail in floating point.
     - medium
     - In Python, 0.19 + 2 x 0.05 is 0.29000000000000004, so a pin exactly at
       its limit fails. A percentage difference exactly at the mirror tolerance
       comes out just above it in the same way.
     - Lengths are read once as integer database units (1 nm). A percentage
       limit is tested as 100 abs(a - b) <= tolerance x reference. A template
       value off the manufacturing grid makes each rule that uses it "could not
       run".
     - ``tests/test_template.py`` covers a value one grid step off, a missing
       key, a garbled file and the good file. Each deck rule will have a test
       exactly at each limit and one step past it, in both orders.
     - Template reader built. The rules are not built yet.
   * - 9
     - The CVSL rules can pass with nothing checked.
     - medium
     - A misspelt class in ``cells.toml`` makes every CVSL rule "not
       applicable". A pair removed from CDL, LEF and Liberty together leaves
       nothing to compare. Only one Liberty file was read.
     - The CVSL class is also found from the views and the extraction, and a
       disagreement is a finding. Expected pairs come from the circuit and the
       naming rule. Every Liberty file given is read.
     - Seeded cases with the class missing and with a pair removed from all
       three views.
     - Not built yet.
   * - 10
     - Energy figures of one- and two-output cells are not comparable.
     - medium
     - Removing the load's C V^2 on every transition makes the falling edge of
       a single-ended cell negative. Counting per output transition instead of
       per input edge moves the differential buffer's ratio to the kit by a
       factor of 2.
     - Energy is counted per input event. The load term is removed once per
       rise and fall pair (single-ended), for the rail that rises
       (differential), and per cycle with precharge (clocked). The bench prints
       its load in fF.
     - ``tests/test_energy.py`` runs ``benches/energy.py`` on ideal switches
       that charge plain capacitors, single-ended and on complementary rails,
       and compares every figure with its hand calculation within 1%. Three
       planted bugs (the load on the falling edge, the sum instead of the mean,
       the load of the falling rail) must each miss it.
     - Single-ended and differential built. The clocked definition is not
       built yet.
   * - 11
     - Steps of the plan were far over three hours.
     - medium
     - The first step held the framework, two signed-off cells, the LEF writer
       and CI, and the decks step held many times three hours of work.
     - The order of work has 13 steps of about three hours.
     - Each issue is one step.
     - In force.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 22 22 22 9

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - 12
     - The hold of ``ipv_dxor4_1`` against PC falling is timed one cycle
       early.
     - high
     - STA pairs an ordinary hold against the falling edge with the fall one
       cycle earlier, so data launched by the rising edge of PC passes hold by
       most of a cycle, while in the circuit it changes during evaluation,
       after which the outputs no longer show the data.
     - The data pins are timed so that data stays stable through the high
       phase of PC that it entered. OpenSTA times no non-change check and
       infers no clock-gating check on this cell, so the block's constraints
       set a data check from PC rising with a multicycle pair, through
       ``ipvane_dxor4_nochange`` in ``lib/ipvane_constraints.tcl``.
     - ``tests/test_sta.py`` launches data from the kit's flops on PC rising,
       which must report a violated hold, and on PC falling, which must meet
       it.
     - Built. ``tests/test_sta.py`` passes on the committed Liberty of
       ``ipv_dxor4_1``.
   * - 13
     - The ratioed CVSL cells are never simulated with skewed devices.
     - high
     - At tt and ss both device types move together. With slow NMOS and fast
       PMOS, the tree of ``ipv_dbuf_2`` or ``ipv_dxor2_1`` can lose to a PMOS
       load that is still on, and the node stalls. Fast NMOS with slow PMOS is
       the worst case for T1 and T2 of ``ipv_dxor4_1``.
     - The sign-off configuration lists the sf, fs and ff corners at both
       supply and temperature extremes, and every CVSL cell must switch there.
       ``ipv_dbuf_2`` has bounded ratio rows at all eight corners (L5).
     - The ``signoff run`` at commit 9be0402 passes the logic check of
       ``ipv_dbuf_2`` on its extracted netlist at all eight corners, and its
       two ratio rows.
     - Built for ``ipv_dbuf_2`` and ``ipv_dxor4_1``, whose extracted cell
       passes ``signoff``'s logic check at all eight corners in the
       ``signoff run`` at commit 9c741c9. The sizing sweep of ``ipv_dxor4_1``
       takes only a size that switches at all six skewed corners at
       schematic level, and its five cheapest fitting sizes stall at sf,
       1.08 V, 125 C. ``ipv_dxor2_1`` is not built yet.
   * - 14
     - PC has no minimum pulse width.
     - high
     - A low phase too short to precharge leaves N1 or N2 short of the
       supply, and a high phase shorter than the discharge of the tall stack
       ends the evaluation unfinished, with setup and hold met either way.
     - ``min_pulse_width`` on PC for both phases, measured at both corners
       with the worst data state. Finding 22 sets the load and the judge of
       the high phase, and finding 25 the check in a block.
     - ``benches/constraints_dxor4.py`` measures both widths again at both
       corners with its own bisection, whose trials just under each width
       fail, and compares them with the Liberty. ``signoff``'s arcs check
       does not simulate them for this cell, since no input sequence that
       its precharge rule allows shows them.
     - Built
   * - 15
     - ``cvsl.mirror`` passes an unbalanced XOR tree by swapping only the top
       pair.
     - medium
     - In the XOR2 tree, swapping only A with AB maps N1 onto N2 but compares
       the lower devices with themselves, so a halved BB device passes.
     - Every input pair must be swapped in at least one valid mapping within
       tolerance. A pair that no valid mapping swaps goes to the balance
       figure.
     - The seeded case with one bottom-level complement device too narrow.
     - Not built yet.
   * - 16
     - ``cvsl.mirror`` rejects every correct CVSL AND or OR tree.
     - medium
     - A correct CVSL AND2 has A and B in series under one node and AB, BB in
       parallel under the other, so swapping inputs only renames gates.
     - The two networks must conduct complementarily on every legal input.
       The structural mirror applies where the function admits one, and other
       trees get a balance figure.
     - A clean AND2 case that the rule must pass.
     - Not built yet.

Review of the repaired plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 22 22 22 9

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - 17
     - Arcs "with the other rail switched early" cannot all be measured, and
       ``signoff`` would not reproduce them.
     - high
     - From A = 0, AB = 1, switching A early gives a state in which Q rises
       before AB moves, so the AB-to-Q arc has no edge to time. ``signoff``
       moves the rails of a legal pair together in its arcs check.
     - Each output edge is measured once with the pair switching together,
       and that table is written into the arcs from both rails (L2).
     - ``tests/test_sta.py``: with AB 200 ps late, OpenSTA reports the worst
       fall and rise of Q from AB, and with A late from A. The ``signoff run``
       at commit 9be0402 passes liberty and arcs with the four arcs.
     - Built.
   * - 18
     - The characterisation budget counted the central cells only.
     - medium
     - The full library needs about 40 tables at two corners, near 3,900
       points, some 23 minutes on two cores against a 15-minute step.
     - Shared tables for the two rails of a pair, and a budget from the
       measured rate, reported with every run.
     - ``make test`` prints the characterisation time of every run.
     - In force. The whole library is not built yet.
   * - 19
     - The XOR4 energy leaves out the clock and assumes no fight.
     - medium
     - PC's driver spends C_PC V^2 each cycle, which the three-XOR2 peer does
       not have, and T1 and T2 fight the five-high stack until Q rises.
     - The figure per cycle adds C_PC V^2, and the T1 and T2 fight is
       reported and sized.
     - ``benches/energy.py`` measures a clocked cycle with the charge that
       the clock's source delivers, and ``tests/test_energy.py`` checks it
       against a hand calculation on plain capacitors, with planted bugs that
       drop the clock or the precharge. The sizing sweep reports the clock's
       share. ``benches/fo4_dxor4_1.sp`` measures the extracted cell per
       cycle at both corners, with the clock's share, in ``signoff sim
       signoff/ipvane.toml fo4_dxor4_1`` at commit 02c7780, which ``make
       keeper`` runs. In the same run ``benches/keeper_dxor4.py`` measures the
       energy per cycle through T1 and T2 of the extracted cell in that bench
       at both corners, most of it in evaluation, and writes it with its
       share to a report, which ``make reports`` puts in
       ``reports/keeper_dxor4.md``. The cell guide gives the
       figures. ``tests/test_keeper_dxor4.py`` checks that measurement
       against a hand calculation on resistors that fight ideal switches. The
       sizing sweep shows the cost of wider T1 and T2, 7.28 fJ more per cycle
       for 0.30 um instead of 0.15 um at schematic level.
     - Built. The fight's share is measured on the extracted cell.
   * - 20
     - OpenROAD's tap checkerboard puts an odd row's first tap at twice the
       argument.
     - medium
     - With ``tapcell -distance`` at 20 - d, odd rows start near 40 um, and
       LU.a holds only through the NWell of the row that shares VDD.
     - Give ``tapcell`` (20 - d) / 2. The cell guide gives the figure for the
       two-site tap.
     - The tap distance on the routed block, with the script's test one site
       past the limit.
     - Not built yet.

Review of the clocked XOR4
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 22 22 22 9

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - 22
     - The high pulse width of PC was measured at ``max_capacitance``, and no
       timer enforced it.
     - high
     - The first Liberty gave 2.086 ns at the typical corner, seven times the
       FO4 evaluation, so the model's ``$width`` failed every cycle of a
       500 MHz clock. At the slow corner ``max_capacitance`` was rounded down
       to a table load, which made the slow width smaller than the typical.
     - The high width is the cell's own evaluation: as PC falls, the
       selected output is past 50% and its node below 10% of the supply, at
       the least load of the tables, with the worst data state.
       ``max_capacitance`` is interpolated at the slew limit and is never an
       extrapolation. The ``specify`` block writes each setup in a
       ``$setuphold``, which honours a negative limit.
     - ``tests/test_clocked_limits.py`` tests the judge one step on each side
       of both levels, and the pick of the worst state in both orders.
       ``tests/test_clocked.py`` tests the interpolation of
       ``max_capacitance`` against a hand value. ``benches/constraints_dxor4.py``
       measures the high width again with its own decks and compares it with
       the Liberty.
     - Built. The committed Liberty gives 0.429 ns at the typical corner and
       the middle PC slew.
   * - 23
     - Yosys's ABC fails on the committed Liberty.
     - high
     - ``abc -liberty`` on a one-inverter design ended in ``ABC failed with
       status B``, with our Liberty alone or merged with the kit's, because
       the table templates had no ``index_1`` or ``index_2``.
     - Every template carries its indices, as the kit's do.
     - ``tests/test_abc.py`` maps a small design on the committed typical
       Liberty, alone and merged with the kit's, and shows that the same
       Liberty without template indices fails.
     - Built.
   * - 25
     - Nothing checks the low phase of PC, and an inverted PC passed the
       constraint script.
     - high
     - A 1 GHz clock with waveform {0 0.88} leaves a 0.12 ns low phase, under
       the low width, and every report stayed clean, because OpenSTA 3.1
       checks no pulse width on PC and ``signoff`` reads widths only at
       register clock pins. With PC driven through an inverter, the script
       applied a hold of the clock's 1.5 ns high phase where PC is high for
       2.5 ns.
     - ``ipvane_dxor4_nochange`` compares both phases of the clock at each PC
       with the Liberty widths at every corner that it is given, ends with an
       error on a violation, and refuses a PC that takes the clock inverted.
     - ``tests/test_sta.py``: each phase at its width passes and 1 ps under
       it fails, a phase between the two corners' widths is caught by the
       greater, the clock of the failing case is reported, and an inverted
       PC is refused.
     - Built.

Review of the built library
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 24 24 26 8

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
     - State
   * - L1
     - The tall row bought the guard ring and nothing else.
     - The PMOS pSD band stopped below the VDD rail, because the tap's NWell
       tie lay under it. A PMOS finger was held to 1.22 um, and
       ``ipv_inv_8`` and ``ipv_buf_16`` came out exactly 1.33 times the areas
       of their kit cells, the ratio of the two row heights.
     - The PMOS band reaches the row's top edge, and the NWell tie moves into
       a two-site ``ipv_tap``, in a hole of the band with a Metal1 strap to
       VDD. A ringed stage takes PMOS fingers up to 1.54 um and NMOS fingers
       up to 1.31 um, and ``ipv_dbuf_2`` PMOS fingers up to 1.37 um.
     - ``tests/test_inv.py``, ``tests/test_dbuf.py`` and
       ``tests/test_tap.py`` draw each limit and refuse one step past it. A
       copy of the library with ``ipv_inv_8`` at both stage limits and
       ``ipv_dbuf_2`` at its PMOS limit passed ``signoff run --only
       drc,abutment``. The ``signoff run`` at commit a56088e passes every
       drawn and model check for all four cells, with ``ipv_inv_8`` at 9 sites
       and ``ipv_buf_16`` at 22.
     - Built. The area goals stay open in ``signoff/pending``.
   * - L2
     - STA cannot see a late complement rail of ``ipv_dbuf_2``.
     - Q falls only when AB rises, yet the Liberty and the specify block held
       only A to Q and AB to QB, so a pair routed as two nets hid its late
       rail.
     - The model reads Q = A | !AB and QB = AB | !A, so each output has arcs
       from both rails with senses that fit the function. The arcs of one
       input event share its energy.
     - ``tests/test_sta.py`` as for finding 17, and ``tests/test_char.py``,
       which checks the four arcs, their senses and the energy share.
     - Built.
   * - L3
     - Each cell had its own slew axis.
     - ``ipv_buf_16`` input A took 0.231 ns as its ``max_transition``, while
       ``ipv_inv_8`` gave output slews of about 0.27 ns inside its own table,
       so one cell driving another was a false slew violation. The two corners
       used different grids.
     - One slew axis for every cell at both corners, whose last point is every
       input's ``max_transition`` and the library's
       ``default_max_transition``. Load axes scale with each cell's drive.
     - The Liberty writer refuses a library whose tables use two axes, whose
       inputs' ``max_transition`` is not the last slew, or whose output slew
       at ``max_capacitance`` passes the inputs' ``max_transition``.
       ``tests/test_liberty.py`` tests each limit exactly and one step past it,
       in the rise and the fall table.
     - Built.
   * - L4
     - The LEF had no antenna figures.
     - OpenROAD's antenna check and repair could not see the cells.
     - ``ANTENNAGATEAREA`` on every input and ``ANTENNADIFFAREA`` on every
       output, from the built layout, in the kit's form.
     - ``tests/test_antenna.py`` compares ``ipv_inv_8`` with a hand
       calculation of its gate area (1.9292 um2) and drain area (2.9966 um2),
       and refuses an input that reaches no gate.
     - Built. No routed antenna check has run on them yet.
   * - L5
     - The ratio rows of ``ipv_dbuf_2`` could not fail.
     - ``dbuf_2_tree_load_ratio`` and ``dbuf_2_fight_level`` were stretch
       rows without bounds, so a stalled latch would pass.
     - The ratio is taken with N1 at the output inverter's own threshold and
       must be at least 1. The fight level must lie below the input level at
       which the output inverter still gives 90% of the supply. Both hold at
       all eight corners.
     - The ``signoff run`` at commit 9be0402.
     - Built.
   * - L6
     - Energy, the user's goal, had no goal rows.
     - A cell that spent more than its kit peer passed.
     - A ``[[goal]]`` for each cell's FO4 energy per input event at the
       typical corner against its kit peer's. ``ipv_dbuf_2`` stands beside a
       pair of ``sg13g2_buf_2``, one per rail.
     - The ``signoff run`` at commit 9be0402. ``ipv_inv_8`` meets its goal,
       and ``ipv_buf_16`` and ``ipv_dbuf_2`` stand open in
       ``signoff/pending`` with their figures.
     - Built; two goals open.
   * - L7
     - Silent defaults.
     - CI and the tests fell back to a path of this machine when
       ``PYTHON_EXE`` or ``PDK_ROOT`` was unset. Where two runs gave the
       leakage of one state, the first one stood without a stated reason.
     - ``.ci/run``, the Makefile and the tests stop with a clear message when
       either is unset. The greater of two leakage figures stands. A corner
       without the characteriser's keys is refused, and the deck states once
       why sf and fs take the typical diodes.
     - ``tests/test_char.py`` tests the leakage pick with unequal values in
       both orders, a corner without each key, and a process with no models.
     - Built.
   * - L8
     - Figures had no report of their own, and the pages read as a log.
     - The guide's figures named steps and runs of the plan instead of a
       report you can regenerate.
     - ``benches/report.py`` writes ``reports/fo4.md`` and
       ``reports/area.md`` from a sign-off run, and the pages describe the
       library as it stands.
     - ``tests/test_report.py`` checks the tables of a small run and refuses
       each missing or garbled input.
     - Built.
   * - L9
     - The low width of PC failed at ``max_capacitance``.
     - The width, taken at FO1, left N2 short of its precharge through
       0.148 pF.
     - The greater width at FO1 and ``max_capacitance`` stands.
     - The constraint bench's row at ``max_capacitance``.
     - Built.
   * - L10
     - Four guide statements misled a user.
     - Both outputs low through precharge, ``ipv_dbuf_2`` with both rails
       low, the history of the arcs, and the mirror miss.
     - The cell and block guides and ``signoff/pending`` state each.
     - None, documents only.
     - Built.
