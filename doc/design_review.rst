Design review
=============

This page is the project's table of the design review. The plan was reviewed
once, before any design work, in three passes. Each pass hunted one kind of
failure: ordinary operation, limits and mode changes, and budgets.

Each row names the fix that is now in the plan and the test or run that covers
the finding. Where a later step of the plan's order of work carries that test,
the row names the step. A row says what will cover the finding, not that it
passed. Step 1 built the template, the generator framework and ``ipv_tap``.
Step 2 built ``ipv_inv_8``, step 3 built ``ipv_buf_16`` and ``ipv_dbuf_2``, and
step 4 the characteriser and the Liberty files. The template repair widened
the PMOS band and made ``ipv_tap`` two sites wide, as the last part of this
page describes. Nothing of the later steps is built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 22 22 22 9

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
     - State
   * - 1
     - ``cvsl.mirror`` fails the clean XOR cells.
     - high
     - Swapping every input pair of an XOR tree leaves the parity unchanged,
       so the mapping lands N1 on itself. The clean ``ipv_dxor2_1`` and
       ``ipv_dxor4_1`` would report findings.
     - The rule tries every subset of swapped pairs and passes when one of
       them maps N1 onto N2 within the mirror tolerance. Case 4 of the second
       review tightens this.
     - Step 10: the clean XOR2 and XOR4 cells pass, and a one-sided seeded
       change fails.
     - Not built yet.
   * - 2
     - The hold of ``ipv_dxor4_1`` was stated on the wrong edge, and
       ``signoff`` does not simulate it.
     - high
     - A data swap during evaluation discharges the second node, and nothing
       recharges it before PC falls. Q and QB are then both high, while a short
       hold after the rising edge of PC reads as met.
     - Delay arcs from PC only. Each data pin has a setup against the rising
       edge of PC and a hold against its falling edge. The Verilog model gives
       X when data moves while PC is high. The project's own bench measures the
       constraints at both corners, with a ``[[fault]]`` entry. Case 1 of the
       second review states how the hold is timed.
     - Step 5: the constraint bench at both corners, a run with a swap during
       evaluation, and the fault entry.
     - Not built yet.
   * - 3
     - CI cannot fit its 60-minute limit on two cores as first budgeted.
     - high
     - By the review's estimate, characterisation with full constraint tables
       and every side state swept would alone take longer than the whole run.
     - Each constraint is one value found by bisection in a bounded number of
       runs. The slowest side state is found at one table point and only it is
       swept. Every CI step has a budget. Characteriser faults damage
       ``build/lib`` directly, and the catch-rate bench runs without corners.
     - Step 1: ``make test`` prints the wall time of each step. Steps 4 and 5:
       the characterisation time on two cores.
     - Step 4: in a run of ``.ci/run`` on a fresh clone held to two cores
       with ``taskset``, characterisation of the four cells at both corners
       took 156 s, against its budget of 15 minutes. Step 5 adds
       ``ipv_dxor4_1`` and its constraints.
   * - 4
     - The ORFS platform overrides the block's site and cell names.
     - medium
     - The platform's ``config.mk`` sets ``PLACE_SITE`` and the tie, minimum
       buffer and ABC driver cells with a plain ``=`` after the design's file
       is read. Floorplanning then looks for the kit's site and cells, which
       are not loaded.
     - The overrides go on the make command line, and
       ``SKIP_REPAIR_TIE_FANOUT=1`` stays set until ``ipv_tie`` exists.
     - Step 6: a test that ``make print-PLACE_SITE`` prints ``IpvaneSite``,
       and the routed block itself.
     - Not built yet.
   * - 5
     - The first block has no fill cells, so NWell breaks.
     - medium
     - A two-site gap leaves two NWells closer than rule NW.b allows
       (SG13G2 Open Source Layout Rules, section 5.1). A wider gap leaves NWell
       without a tie, so PMOS bodies float.
     - ``ipv_tap`` serves as ``FILL_CELLS`` in the first block, and every
       gap is filled. Since the template repair the tap is two sites wide, so
       it fills every gap of two sites or more. A gap of one site keeps NWell
       whole, because the NWell overhangs of the cells on both sides meet.
     - Step 1: ``ipv_tap`` was drawn one site wide, and the ``signoff run``
       in ``make test`` of step 1 passed drc, abutment with itself in every
       flip, lvs and lef. The template repair: the two-site tap passes the
       same checks in the ``signoff run`` of ``bash .ci/run`` on a fresh
       clone of commit a56088e. Step 6: the routed block's DRC and LVS with
       every gap filled, which is the first run with a one-site gap.
     - Tap built. Step 6 is not built yet.
   * - 6
     - ``ipv_inv_8`` is over the ring threshold, and the threshold was vague.
     - medium
     - The kit's inv_8 has more NMOS width than the threshold, yet the first
       ring was planned in ``ipv_buf_16``. A ring changes the drawing style,
       so a late ring means a redraw. Counting a whole XOR tree as one group
       would ring every CVSL cell.
     - Rings start with ``ipv_inv_8``. The threshold applies to a driver
       group, the NMOS fingers that share one gate net and one drain net.
     - Step 2: ``ipv_inv_8`` with its ring. The covering run is ``make test``
       of step 2. Its ``tests/test_inv.py`` finds every NMOS finger inside
       the hole of one P+ ring, no poly over the ring, and every ring contact
       on VSS metal. Its ``signoff run`` passes drc, abutment (with
       ``ipv_tap``, every pair and flip), lvs, pex, lef and original for the
       cell. Step 3: ``tests/test_buf.py`` finds each of the two driver
       groups of ``ipv_buf_16`` in a ring of its own, and the ``signoff run``
       of step 3 passes the same checks for it. ``ipv_dbuf_2`` has no group
       that reaches the threshold and no ring. Step 9: ``ring.closed`` on
       every central cell.
     - Steps 2 and 3 built. Step 9 is not built yet.
   * - 7
     - The tap rule could not fire, missed row ends, and its seeded case could
       not be built.
     - medium
     - With taps as first placed, no point between two taps was out of reach,
       so the cell-level rule never fired, while a row end could lie far from
       any tie. The command took no DEF, so the moved-tap case had no input,
       and a tap moves by sites, not by grid steps.
     - The rule is a distance (LU.a, SG13G2 Open Source Layout Rules,
       section 7.2.2) with a tap placement derived from it. The decks gain a
       row mode (``--def``). The seeded case is a small placed row with the tap
       one site past the last legal site.
     - Step 6: the ``tapcell`` settings. Step 8: the row mode and its tests.
       Step 11: the DEF case.
     - The template holds the tie inset of the two-site tap since the
       template repair, and ``tests/test_template.py`` derives the tap
       placement from it. The cell guide gives the placement. The rest is not
       built yet.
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
     - Step 1: the template reader converts every length once and refuses an
       off-grid value. Its tests in ``tests/test_template.py`` cover a value
       one grid step off, a missing key, a garbled file and the good file.
       From step 7: a test exactly at each limit and one step past it, in both
       orders, with each rule.
     - The template reader is built in step 1. The rules are not built
       yet.
   * - 9
     - The CVSL rules can pass with nothing checked.
     - medium
     - A misspelt class in ``cells.toml`` makes every CVSL rule "not
       applicable". A pair removed from CDL, LEF and Liberty together leaves
       nothing to compare. Only one Liberty file was read.
     - The CVSL class is also found from the views and the extraction, and a
       disagreement is a finding. Expected pairs come from the circuit and the
       naming rule. Every Liberty file given is read.
     - Steps 9 to 11: seeded cases with the class missing and with a pair
       removed from all three views.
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
     - Step 2: ``tests/test_energy.py`` runs ``benches/energy.py`` on ideal
       switches that charge plain capacitors and compares every figure with
       its hand calculation within 1%. Two planted bugs, the load term taken
       on the falling edge and the energy summed instead of averaged per
       event, must each miss it. The FO4 bench of ``ipv_inv_8`` prints its
       load in fF. Step 3: the same test runs ``benches/energy.py`` on two
       complementary rails with unequal capacitors, driven by an input pair
       whose complement lags by 40 ps, and compares each input edge and the
       mean with the hand calculation. A planted bug that
       takes the load of the falling rail must miss it per edge. The FO4
       benches of ``ipv_buf_16`` and ``ipv_dbuf_2`` print their loads in fF.
       Step 5: the clocked definition. Step 12: the energy study.
     - Single-ended definition built in step 2, differential in step 3. The
       clocked one is not built yet.
   * - 11
     - Steps of the plan were far over three hours.
     - medium
     - The first step held the framework, two signed-off cells, the LEF writer
       and CI, and the decks step held many times three hours of work.
     - The order of work now has 13 steps of about three hours.
     - Each issue is one step of about three hours.
     - Step 1 is the first such issue.

Second review
-------------

A second review of the plan was filed as an issue with five cases. The filer
simulated none of them, and nothing was simulated for this table. Each case was
reasoned through against the plan and holds. None of the parts it concerns is
built yet. The rule that each case adds is written into the cell description
(``doc/cells.rst``) and the rule reference (``doc/rules.rst``). In the status
column, "pending row" means that the case stands as a row in
``signoff/pending`` until its step builds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 12 16

   * - No.
     - Failing case
     - Rule added
     - Step
     - Status
   * - 1
     - An ordinary hold arc on the data pins of ``ipv_dxor4_1`` against the
       falling edge of PC is timed by STA against the falling edge one cycle
       before the setup capture. Data launched by the rising edge of PC then
       passes hold by most of a cycle, while in the circuit it changes during
       evaluation and gives Q = QB = 1.
     - The data pins are timed as a clock-gating check on PC: setup before the
       rising edge and hold after the falling edge that ends the same high
       phase. A test with data launched by the rising edge of PC must report a
       violation.
     - Step 5
     - Not built yet; rule added to the description; pending row.
   * - 2
     - The ratioed CVSL cells are simulated only at tt and ss, where both
       device types move together. With slow NMOS and fast PMOS, the tree of
       ``ipv_dbuf_2`` or ``ipv_dxor2_1`` can lose to a PMOS load that is still
       on, and the node stalls. Fast NMOS with slow PMOS is the worst case for
       T1 and T2 of ``ipv_dxor4_1`` holding a precharged node.
     - Every CVSL cell has functional specification rows at the sf, fs and ff
       corners, at the supply and temperature extremes. The Liberty tables
       stay at the two corners.
     - Steps 3 to 5, with each CVSL cell
     - ``ipv_dbuf_2`` built in step 3. The sign-off configuration lists the
       sf, fs and ff corners at both extremes, and the ``signoff run`` in
       ``make test`` of step 3 passes its logic check on the extracted cell
       at all eight corners. ``benches/ratio_dbuf_2.sp`` prints the least
       tree-to-load current ratio (2.84, at sf, 1.08 V, 125 C). The XOR cells
       are not built yet; pending row.
   * - 3
     - PC of ``ipv_dxor4_1`` has no minimum pulse width. A low phase too short
       to precharge, or a high phase shorter than the discharge of the tall
       stack, gives Q = QB = 1 with setup and hold met.
     - The minimum high and low widths of PC are measured at both corners with
       worst-case data and load and written as ``min_pulse_width`` on PC. A
       pulse just below each width is tested.
     - Step 5
     - Not built yet; rule added to the description; pending row.
   * - 4
     - ``cvsl.mirror`` accepts any one choice of swapped pairs. In the XOR2
       tree, swapping only A with AB maps N1 onto N2 but compares the lower
       devices (B, BB, nodes X and Y) with themselves, so a halved BB device or
       a doubled Y wire passes.
     - Every input pair that some valid mapping swaps must be swapped in at
       least one valid mapping that meets the tolerances. A pair that no valid
       mapping swaps, as B and C in A XOR (B AND C), is held to the balance
       figure of case 5. A seeded case has one bottom-level complement device
       too narrow.
     - Step 10, the case in step 11
     - Not built yet; rule added to the description; pending row.
   * - 5
     - ``cvsl.mirror`` rejects every correct CVSL AND or OR gate, whose trees
       are series on one side and parallel on the other. Swapping pairs only
       renames gates, so the Phase 2 generator and a user's ordinary CVSL
       library would fail.
     - Every CVSL cell is checked for complementary conduction of its two
       networks over every legal input. The structural mirror comparison
       applies only where the function admits it, and other trees get a
       separate balance figure.
     - Steps 10 and 13
     - Not built yet; rule added to the description; pending row.

Template repair
---------------

The first template stopped the PMOS pSD band below the VDD rail, because the
tap's NWell tie lay under that rail where the flipped row above meets it. The
band held a PMOS finger to 1.22 um, and every ringed cell came out exactly
1.33 times the area of its kit cell, the ratio of the two row heights. The
repair follows the plan's template: the band reaches the row's top edge, and
the NWell tie moves into a two-site ``ipv_tap``, inside a hole of the band.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 24 24 8

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
     - State
   * - R1
     - The tall row bought the guard ring and nothing else.
     - ``ipv_inv_8`` was 10 sites wide and ``ipv_buf_16`` 25, exactly 1.33
       times the areas of ``sg13g2_inv_8`` and ``sg13g2_buf_16``.
     - NWell from 2.77 um, PMOS band to the top edge, NWell tie in the tap
       with a Metal1 strap to VDD. PMOS fingers up to 1.54 um and NMOS
       fingers up to 1.31 um in a ringed stage, and PMOS fingers up to
       1.37 um in ``ipv_dbuf_2``.
     - ``tests/test_inv.py`` and ``tests/test_dbuf.py`` draw each finger
       limit and refuse one 10 nm step past it, and ``tests/test_tap.py``
       does the same for the tie's pSD spaces. A copy of the library with
       ``ipv_inv_8`` at both stage limits and ``ipv_dbuf_2`` at its PMOS
       limit passed ``signoff run --only drc,abutment``. The ``signoff run``
       of ``bash .ci/run`` on a fresh clone of commit a56088e passes drc,
       abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt
       for all four cells. ``ipv_inv_8`` is 9 sites and ``ipv_buf_16`` 22.
     - Built. The area goals at the kit cells' areas stay open in
       ``signoff/pending``, because the rings set the widths.

