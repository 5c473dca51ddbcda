Deck rule reference
===================

The Ipvane decks check what the kit's own DRC and LVS decks leave out in an
SG13G2 cell library: the row template, pin access, tap distance, guard rings,
and the circuit rules of differential Cascode Voltage Switch Logic (CVSL).
This page lists every rule, its invariant, the views it reads and the template
entry that its limit comes from.

None of the rules is built yet. Of the decks, step 1 builds only the template
reader, and each section below names the step that builds its rule.

Running the decks
-----------------

You run the decks on a library as follows::

   python -m ipvane check --template T --gds DIR --lef DIR --cdl DIR \
       --liberty FILE... [--def FILE] --out DIR

The template names the row. ``templates/ipvane_tall.toml`` is the Ipvane
library's row, and ``templates/sg13g2_stdcell.toml`` (step 11) states the
kit's row, so you can run the decks on the kit's own library.

Each cell gets ``<cell>.json``, ``<cell>.md`` and ``<cell>.lyrdb`` in the
output folder. The last is KLayout's marker database, so you can open the
findings over the layout. ``summary.md`` is a table of cells by rules. Each
rule ends in one of four states.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - State
     - Meaning
   * - pass
     - The rule applies and found nothing.
   * - fail
     - The rule found violations. Each finding gives the rule name, the
       measured value, the limit and the source of the limit.
   * - not applicable
     - The rule does not apply to this cell, with the reason.
   * - could not run
     - A view is missing, a file is unreadable, a line did not parse, or the
       rule crashed. This counts as a failure.

The command exits 0 only when every applicable rule passed on every cell.

Limits and comparisons
----------------------

Every limit comes from the template or from a named rule of the kit's layout
rules, and no rule states a value in code. The reader converts every template
length to integer database units (1 nm) once, and a template value off the
manufacturing grid makes each rule that uses it "could not run". Rules compare
integers. A percentage limit is tested as 100 abs(a - b) <= tolerance x
reference, where the reference is the true-side value.

row.boundary
------------

The boundary (prBoundary) has the template's height, a width of a whole number
of sites, its origin at (0, 0), and every vertex on the manufacturing grid.

:Views: GDS
:Template: ``height_um``, ``site.width_um``, ``manufacturing_grid_um``
:State: Not built yet (step 7)

row.rails
---------

The VSS and VDD rails have the stated layer, width and centre lines, and span
the cell.

:Views: GDS
:Template: ``rails.layer``, ``rails.width_um``, ``rails.vss_y_um``,
   ``rails.vdd_y_um``
:Seeded case: a rail one grid step narrow
:State: Not built yet (step 7)

row.wells
---------

Where NWell and pSD reach a side edge, they cover exactly the stated y
intervals.

:Views: GDS
:Template: ``nwell.bottom_um``, ``nwell.top_um``, ``psd.bands_um``
:State: Not built yet (step 7)

pin.track
---------

Every signal pin has a Metal1 pin shape that holds a track crossing with room
for a Via1 landing.

:Views: GDS, template
:Template: ``y_tracks.pitch_um``, ``y_tracks.first``, ``y_tracks.last``,
   ``x_tracks.offset_um``, ``x_tracks.pitch_um``
:Kit rules: the landing's cut and Metal1 enclosures, rules V1.a, V1.c and
   V1.c1 of the SG13G2 Open Source Layout Rules, section 5.19
:State: Not built yet (step 8)

pin.lef
-------

Each LEF pin equals the layout's pin shapes of that name (their XOR is empty),
and the LEF size and site equal the boundary and the template.

:Views: GDS, LEF
:Template: ``site.name``, ``site.width_um``, ``height_um``
:State: Not built yet (step 8)

tap.distance
------------

Every P+ Activ in NWell lies within the tap distance of an NWell tie. The
limit is LU.a of the SG13G2 Open Source Layout Rules, section 7.2.2.

Given a placed row or block (``--def``), the rule uses the real tap instances.
Given a cell alone, it places ties outside the cell as the template's tap
placement allows at worst. The rule can then fire only on a cell wider than
that span, or on a tap cell whose tie is missing or moved.

:Views: GDS, DEF
:Template: ``tap.distance_um``, ``tap.cell``, and the tap placement derived
   from them
:Seeded case: a small placed row with the tap one site past the last legal
   site (step 11)
:State: Not built yet (step 8)

ring.closed
-----------

Every NMOS driver group at or above the ring width lies in a hole of one P+
substrate-tie ring that is tied to VSS. A driver group is the set of NMOS
fingers that share one gate net and one drain net.

:Views: GDS
:Template: ``guard_ring.min_width_um``
:State: Not built yet (step 9)

Which cells are CVSL
--------------------

The CVSL rules apply to a cell when any view declares a pair, or when the
extraction finds a cross-coupled or precharged PMOS pair. ``cells/cells.toml``
states the class too, and a disagreement between the two is a finding, so a
misspelt class cannot turn the CVSL rules off. This comes with the CVSL rules
in steps 9 and 10, and its seeded case (a CVSL cell with its class missing) in
step 11.

The CVSL rules read devices extracted with ``klayout.db.LayoutToNetlist``.
The extraction serves these rules only, and LVS sign-off stays with
``signoff``.

cvsl.pmos
---------

Every PMOS has its source on VDD (it is unstacked), and is a cross-coupled
load, a precharge or feedback device, or part of an inverter. This follows
"Cascode Voltage Switch Logic: A Differential CMOS Logic Family" (ISSCC 1984,
paper WAM 1.3), whose trees are NMOS with unstacked PMOS only in load and
buffer circuitry.

:Views: extracted devices
:Template: none, as the rule has no numeric limit
:Seeded case: a stacked PMOS load
:State: Not built yet (step 9)

cvsl.latch
----------

The two PMOS of each cross-coupled pair have equal W and L.

:Views: extracted devices
:Template: ``tolerance.latch_match_pct``
:State: Not built yet (step 9)

cvsl.mirror
-----------

The pull-down network of N1 and that of N2 must be each other's complement.

The rule first checks, for every legal input, that the two networks conduct
complementarily: exactly one of them conducts. It checks this on every CVSL
cell.

It then compares the two networks structurally, where the cell's function
admits it. The function admits it when some set S of input pairs gives
f(x with the pairs of S complemented) = not f(x) for every legal x. Swapping
the pairs of S with their complements must then map the network of N1 onto
that of N2, with device sizes and net capacitance within the mirror tolerance.
The rule tries every admitting set, because swapping every pair is not enough.
Complementing an even number of inputs leaves a parity unchanged, so in
``ipv_dxor2_1`` and ``ipv_dxor4_1`` swapping all pairs maps N1 onto itself.

One valid mapping does not suffice. Every input pair that some valid mapping
swaps must be swapped in at least one valid mapping that meets the
tolerances, because a mapping compares only the devices whose gates it swaps
with their complements. In the XOR2 tree, swapping only A with AB maps N1
onto N2 but compares B, BB and the nodes X and Y between the two levels with
themselves. Swapping B with BB alone maps N1 onto N2 with X and Y exchanged,
and so compares the lower devices too.

A pair that no valid mapping swaps is held to the balance figure below
instead. In A XOR (B AND C), swapping A alone is valid, but no valid mapping
swaps B or C, because the subtrees of B AND C and of its complement differ in
shape. Demanding a swap of every pair would fail that correct cell.

A tree whose function admits no such set, such as a correct CVSL AND or OR
gate with series devices under one node and parallel devices under the other,
cannot pass a structural comparison, because swapping pairs only renames gates.
For such a tree the rule reports a separate balance figure of the two networks
instead. The Phase 2 generator and your own CVSL library rely on this.

Net capacitance is the area and edge capacitance of each net's wiring, from
``CPERSQDIST`` and ``EDGECAPACITANCE`` of the kit's technology LEF, plus the
gate and diffusion area of its devices.

:Views: extracted devices, GDS
:Template: ``tolerance.mirror_pct``
:Seeded cases: a complement-tree drain wire lengthened beyond the mirror
   tolerance, and one bottom-level complement device too narrow (step 11)
:Clean case: a correct CVSL AND2 tree, which the rule must pass (steps 10
   and 13)
:State: Not built yet (steps 10 and 13)

cvsl.pairs
----------

Every expected pair is declared, alike, in the CDL, the LEF and every Liberty
file given.

The expected pairs come from the circuit and from the naming rule, not from the
views alone. From the circuit they are the input pairs of the two trees and the
outputs of the inverters on N1 and N2. From the naming rule they are every port
P that has a port PB. A pair missing from all three views is therefore still
found.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - View
     - Declaration of the pair Q and QB
   * - CDL
     - ``*.PININFO`` for directions, and one ``*.DIFFPAIR Q QB`` card inside
       the subcircuit
   * - LEF
     - ``PROPERTYDEFINITIONS PIN DIFFPAIR STRING ; END PROPERTYDEFINITIONS``,
       and ``PROPERTY DIFFPAIR "QB" ;`` in pin Q (``"Q"`` in pin QB)
   * - Liberty
     - ``complementary_pin : "QB" ;`` in pin Q, and the reverse in pin QB

:Views: CDL, LEF, Liberty
:Template: none, as the rule has no numeric limit
:Seeded cases: a Q and QB pair unpaired in LEF, and a pair removed from all
   three views (step 11)
:State: Not built yet (step 10)
