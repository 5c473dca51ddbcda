Cell library
============

The Ipvane library is a tall-row cell library for IHP SG13G2. It proves the
Ipvane decks: its clean cells must give no findings, and seeded copies of them
must be caught. Besides inverters and buffers it holds differential Cascode
Voltage Switch Logic (CVSL) cells, which follow the circuits of "Cascode
Voltage Switch Logic: A Differential CMOS Logic Family" (Heller, Griffin,
Davis and Thoma, ISSCC 1984, paper WAM 1.3), Figures 1, 5 and 6.

The library holds the tap ``ipv_tap``, the fill cells ``ipv_fill_1`` and
``ipv_fill_2``, ``ipv_inv_8``, ``ipv_buf_16``, the CVSL buffer ``ipv_dbuf_2``
and the clocked CVSL 4-way XOR ``ipv_dxor4_1``, with their LEF, Liberty and
Verilog views. The other cells of the specification are not built yet, and
each stands as a row in ``signoff/pending``.

The row
-------

Every number of the row lives in ``templates/ipvane_tall.toml``. This page
repeats none of its values, so read them in that file.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Template entry
     - What it sets
   * - ``height_um``, ``manufacturing_grid_um``
     - The row height, and the grid that every vertex lies on
   * - ``[site]``
     - The library's own site ``IpvaneSite``, its width and symmetry. No kit
       cell can be placed in these rows.
   * - ``[rails]``
     - The layer, width and centre lines of VSS (bottom) and VDD (top)
   * - ``[y_tracks]``, ``[x_tracks]``
     - The Metal1 tracks that hold pins, and the Metal2 tracks at the site
       centres
   * - ``[nwell]``, ``[psd]``
     - The NWell and pSD bands at the side edges, and their overhang beyond
       the edges
   * - ``[ties]``
     - The substrate tie under VSS, and the height and side inset of the
       tap cell's NWell tie
   * - ``[tap]``
     - The tap cell and the tap distance (LU.a, SG13G2 Open Source Layout
       Rules, section 7.2.2)
   * - ``[guard_ring]``
     - The driver-group width from which a guard ring is drawn
   * - ``[tolerance]``
     - The tolerances of the CVSL mirror and latch rules

Every cell ties the substrate along its VSS rail. Only ``ipv_tap`` ties the
NWell, so NWell runs unbroken along the row. The well and implant bands have
the same heights at every side edge of every cell, which is what lets cells
abut in both flips. The PMOS pSD band reaches the top edge, so it merges with
the band of the flipped row above.

Place taps as the tap placement allows: the first tap within (distance - d)
of each row end, and taps at most 2 (distance - d) apart, where d is the
distance from the tap cell's edge to its tie. For ``ipv_tap``, d is the
template's ``ties.nwell_inset_um`` of 0.27 um, so the first tap lies within
19.73 um of each row end and taps lie at most 39.46 um apart. OpenROAD's
``tapcell`` lays a checkerboard, in which an odd row's first tap and the
spacing in a row are twice its distance argument, so give it (20 - d) / 2,
which is 9.865 um, rounded down to a whole number of sites. The routed block
(:doc:`block`) computes it so from the template.

Fill every gap in a placed row. A gap takes ``ipv_fill_2`` and, where its
width is an odd number of sites, one ``ipv_fill_1``. The block's filler pass
puts them. Each fill cell carries the rails, the bands and the substrate tie,
so all of them run unbroken along the row.

A cell whose NMOS driver group (the fingers that share one gate net and one
drain net) reaches the template's ring width lies in a closed P+ substrate-tie
ring. No poly crosses the ring, so each input reaches its NMOS and PMOS gates
through separate poly, joined on Metal1 over the ring.

Cells
-----

Every cell has the supply ports VDD and VSS. A complement signal ends in
``B``, so a differential pair reads A/AB or Q/QB. Each pair is declared in the
CDL (``*.DIFFPAIR``), the LEF (``PROPERTY DIFFPAIR``) and the Liberty view
(``complementary_pin``).

.. list-table::
   :header-rows: 1
   :widths: 16 22 30 18 14

   * - Cell
     - Signal ports
     - Function
     - Nearest kit cell
     - State
   * - ``ipv_tap``
     - none
     - NWell and substrate ties, two sites wide
     - none
     - Built
   * - ``ipv_fill_1``, ``ipv_fill_2``
     - none
     - Fill of one and two sites, with the substrate tie
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - Built
   * - ``ipv_inv_8``
     - A, Y
     - Y = !A, with a guard ring
     - ``sg13g2_inv_8``
     - Built
   * - ``ipv_buf_16``
     - A, X
     - X = A, two ringed stages
     - ``sg13g2_buf_16``
     - Built
   * - ``ipv_dbuf_2``
     - A, AB, Q, QB
     - CVSL differential buffer: one-high tree, cross-coupled PMOS load,
       output inverters
     - ``sg13g2_buf_2``
     - Built
   * - ``ipv_dxor4_1``
     - A, AB, B, BB, C, CB, D, DB, PC, Q, QB
     - Clocked CVSL 4-way XOR with precharge on PC and feedback devices T1
       and T2
     - three ``sg13g2_xor2_1``
     - Built
   * - ``ipv_inv_2``, ``ipv_inv_16``
     - A, Y
     - Y = !A
     - ``sg13g2_inv_2``, ``sg13g2_inv_16``
     - Not built yet
   * - ``ipv_buf_4``
     - A, X
     - X = A
     - ``sg13g2_buf_4``
     - Not built yet
   * - ``ipv_clkbuf_8``
     - A, X
     - X = A, with balanced rise and fall
     - ``sg13g2_buf_8``
     - Not built yet
   * - ``ipv_dxor2_1``
     - A, AB, B, BB, Q, QB
     - Static CVSL XOR2 and XNOR2
     - ``sg13g2_xor2_1``
     - Not built yet
   * - ``ipv_tie``
     - HI, LO
     - Constant high and low
     - ``sg13g2_tiehi``, ``sg13g2_tielo``
     - Not built yet

Drive both rails of every input pair of a CVSL cell, switching together with
complementary levels. With both rails high, both trees of ``ipv_dbuf_2``
conduct and both outputs are high, which its Liberty functions
``Q = A | !AB`` and ``QB = AB | !A`` state. With both rails low,
``ipv_dbuf_2`` keeps its outputs on the circuit, while its Verilog model and
Liberty functions give both high. A buffer fed by ``ipv_dxor4_1`` sees both
rails low in every precharge, so its outputs are valid only from evaluation
until PC falls. The data of ``ipv_dxor4_1`` must also stay unchanged while PC
is high, as its timing contract below states.

Drawing the cells
-----------------

Each cell family has one generator in ``cells/``. It asks Magic for each
distinct transistor once and places it with ``klayout.db``. Every coordinate
follows from the template and the kit's rules, which ``cells/rules.py``
names. Magic's generators round a finger to 10 nm, so the generators refuse a
finger width off that grid.

The tap cell
~~~~~~~~~~~~

``cells/tap.py`` draws ``ipv_tap``. The substrate tie runs under VSS as in
every cell. The NWell tie is N+ Activ at the template's height, inset from
both side edges, in a hole of the PMOS pSD band, and a Metal1 strap over its
contact column joins it to VDD. The pSD left beside, below and above the
hole must keep pSD.a, and the hole must keep pSD.d1 to the tie. One site
cannot hold both pSD strips and a contacted tie Activ between them, so the tap
is two sites wide. The generator refuses a template whose tie would break
pSD.a, pSD.d1 or NW.e.

The fill cells
~~~~~~~~~~~~~~

``cells/fill.py`` draws ``ipv_fill_1`` and ``ipv_fill_2``, and the number at
the end of the name gives the width in sites. A fill cell holds the boundary,
the NWell and pSD bands with their side overhangs, the substrate tie under VSS
with a contact at each site centre, and the rails as pins. It has no
transistor and no NWell tie.

One site holds a contacted tie. The contact keeps Cnt.c inside the tie's
Activ, and the Activ of one site keeps Act.d. The generator refuses a template
whose tie holds no contact or breaks Act.d in one site.

On its own, ``ipv_fill_1`` breaks pSD.k, because its lower pSD band is under
the least pSD area. In a row the band merges with the bands of the cells
beside it, so the rule holds there, and ``signoff`` checks a fill cell only
between other cells.

A ringed stage
~~~~~~~~~~~~~~

``cells/stage.py`` draws one ringed inverter stage. ``ipv_inv_8`` is one
stage, and ``ipv_buf_16`` two stages side by side, each NMOS group in a ring
of its own. The first stage's output column joins the second stage's input jog
on Metal1, and only A and X are pins. From the bottom of the row upwards, a
stage holds these parts.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Placement
   * - Substrate tie
     - Under VSS across the cell. It is the lower side of the ring.
   * - NMOS fingers
     - One pSD.j space above the tie's pSD. The sources run down to VSS.
   * - NMOS poly bar and output bus
     - One Gat.d space above the fingers. The bar joins every gate, and the
       output bus joins the drains over it.
   * - Ring, upper side
     - P+ Activ ending one NW.f space below the NWell. It has no contacts,
       because the input and output cross it on Metal1.
   * - Input jog
     - Metal1 on a pin track between the two output buses. It joins the
       contacts at the left ends of both poly bars and holds the input pin.
   * - PMOS poly bar and output bus
     - One Gat.d space below the PMOS fingers.
   * - PMOS fingers
     - One pSD.i enclosure inside the template's upper pSD band. The sources
       run up to VDD.

The ring's side columns carry contacts and a Metal1 strap down to VSS. The
output column joins both buses on the pin track nearest their middle.

The row fixes the tallest finger. An NMOS finger may be up to 1.31 um, so that
its poly bar fits under the ring. A PMOS finger may be up to 1.54 um, so that
its drain Metal1 keeps M1.b to the VDD rail. The stage refuses a taller
finger. With PMOS fingers this tall, the ring around the NMOS sets the width
of a ringed cell.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Stage
     - NMOS
     - PMOS
   * - ``ipv_inv_8``
     - 5 fingers of 1.18 um
     - 6 fingers of 1.49 um
   * - ``ipv_buf_16``, first stage
     - 4 fingers of 1.11 um
     - 6 fingers of 1.12 um
   * - ``ipv_buf_16``, output stage
     - 9 fingers of 1.31 um
     - 12 fingers of 1.49 um

Each stage has its kit cell's widths, rounded down to the finger grid where
they do not divide evenly.

ipv_dbuf_2
~~~~~~~~~~

``cells/dbuf.py`` draws the circuit of the paper's Figure 1 with a one-high
tree. The left half holds MN1, the load MP1 and the inverter that drives Q.
The right half holds MN2, MP2 and the inverter that drives QB. No NMOS group
reaches the ring width, so the cell has no guard ring, and the output gates
run on straight poly from the NMOS to the PMOS.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Placement, from the side edge to the centre
   * - NMOS
     - Output NMOS, then the tree NMOS. They share one source, and the two
       tree devices share VSS on the centre line.
   * - PMOS
     - Output PMOS as far out as its pSD may reach, then the load PMOS. The
       two loads share VDD on the centre line.

The PMOS row sits as low as the pSD band allows, then rises until the Metal1
island over the poly crossing keeps M1.b to the landing of the A pin below it.
At that height a PMOS finger may be up to 1.37 um, so that its drain Metal1
keeps M1.b to the VDD rail, and the generator refuses a taller one.

The generator draws Activ, GatPoly and Metal1 of the left half and mirrors
them, so Q and QB see the same wiring. A shape that crosses the centre line
is its own mirror image. A poly path from one load gate across the centre
would therefore reach the other load gate too and join N1 to N2. The
cross-coupling is drawn instead as a symmetric poly bar and a symmetric
Metal1 block, and only the contacts differ between the halves.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Node
     - Path across the centre
   * - N2 to the gate of MP1
     - A contact joins the N2 column to the poly bar. On the left the bar
       reaches a Metal1 island beside the output gates, and the island
       contacts a branch of the MP1 gate.
   * - N1 to the gate of MP2
     - A branch of the Q inverter's gate poly, which is N1, runs under the
       Metal1 block and contacts it. The block contacts the MP2 gate.

The mirrored pieces that have no contact to the other node are short stubs of
their own node. Each signal pin holds one Via1 landing on a track crossing,
all on the track at y = 1.68 um.
``ipv_dbuf_2`` has two tree NMOS of 1.48 um in two fingers, two load PMOS of
0.74 um, and on each node an output inverter with the widths of the kit
buffer's output stage (NMOS 1.48 um, PMOS 2.24 um).

Views
-----

You build every view from source with ``make``. The build writes flat GDS to
``build/gds/``, LEF to ``build/lef/`` and Liberty to ``build/lib/``. After you
have read a difference, ``make views`` copies the rebuilt LEF and Liberty over
the committed files in ``lef/`` and ``lib/`` and writes the Verilog delays
from the typical Liberty. Sign-off holds the committed views equal to the
rebuilt ones.

LEF
~~~

``python -m cells.lef`` writes one macro per cell from its built GDS and the
``*.PININFO`` and ``*.DIFFPAIR`` cards of its CDL, and the site
``IpvaneSite``. Each pin is its Metal1 pin shapes, and all other Metal1 is
``OBS``. Every input carries ``ANTENNAGATEAREA``, the gate area that its net
reaches, and every output ``ANTENNADIFFAREA``, the source and drain area that
its net reaches. Both are taken from the built layout and written on Metal1 in
the kit's form. ``tests/test_antenna.py`` compares the figures of
``ipv_inv_8`` with a hand calculation.

Liberty
~~~~~~~

``python -m char`` characterises every cell at the two Liberty corners, and
``python -m char.liberty`` writes ``lib/ipvane_typ_1p20V_25C.lib`` and
``lib/ipvane_slow_1p08V_125C.lib`` through the ``liberty-parser`` package.
``make lib`` runs both, and ``make lib JOBS=2`` holds the characteriser to two
ngspice processes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - Process
     - Supply
     - Temperature
   * - ``typ_1p20V_25C``
     - tt
     - 1.20 V
     - 25 C
   * - ``slow_1p08V_125C``
     - ss
     - 1.08 V
     - 125 C

The characteriser simulates the netlist that ``signoff extract`` writes for
each cell, with the device-model header that ``signoff`` uses. Ports, pairs,
functions and areas come from the CDL, the Verilog model and the LEF. A cell
with no signal pin, such as the tap or a fill cell, is not simulated, and its
Liberty cell holds only its area and its supply pins. Each cell at each
corner is one ngspice process with one thread, in its own folder under
``build/char``, and a pool runs one process per free core. Each process
sweeps the whole table in one ``.control`` loop. Every point applies a rising
and then a falling input as a straight ramp, so one point gives both output
edges of every arc. The inputs of a pair switch together, with complementary
ramps.

Every table of the library uses one input-slew axis, at both corners, from
10 ps to 1.28 ns in seven equal ratios. Its last point is every input's
``max_transition`` and the library's ``default_max_transition``, so one cell
of the library can drive another up to its ``max_capacitance`` without a
false slew violation. The Liberty writer refuses a library whose tables use
two axes, or whose slowest output transition at ``max_capacitance`` passes
the inputs' ``max_transition``.

Every table template carries its ``index_1`` and ``index_2``, as the kit's
templates do, because Yosys's ABC cannot read a template without them. Each
template takes the indices of the least table of its shape, and every table
still states its own. ``tests/test_abc.py`` maps a small design with
``abc -liberty`` on the typical Liberty, alone and together with the kit's.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - Load index
     - Seven loads in equal ratios from one input of the same cell (FO1) to
       FO32, so that the loads scale with the cell's drive. A short pre-run
       measures FO1, and every load is rounded to three significant figures,
       so a rebuild gives the same index. ``max_capacitance`` is the load at
       which the slowest output transition of the cell reaches the last input
       slew, interpolated between the two table loads around it and rounded
       down. Where the transition stays within that slew across the whole
       table, it is the last table load, never an extrapolation. Only the
       outputs of ``ipv_dxor4_1`` at the slow corner reach that slew inside
       the table.
   * - Delay and transition
     - 50% of the supply on input and output, and 20% to 80% for
       transitions, as in the kit's Liberty. The input slew is the 20% to 80%
       time of the ramp.
   * - Internal power
     - Energy from VDD during the output edge, less leakage, and for a rising
       output less the load's C V^2. The tables are in pJ. Where one input
       event switches several arcs, they share its energy equally, so that a
       power tool that adds up the arcs of one event counts it once.
   * - Pin capacitance
     - The charge into the pin during its rise and its fall, over the swing,
       as the mean over the table points.
   * - Leakage
     - The power from every source, supply and inputs held high, in each legal
       static input state. Where two runs hold a state, the greater figure
       stands. The cell's leakage is the mean of its states.

Each output of ``ipv_dbuf_2`` has arcs from both rails of its input pair. A
to Q is positive unate and AB to Q negative unate, and the reverse holds for
QB. Q falls only when AB rises, so a late AB delays Q's fall, and STA sees
this only through the AB arcs. Each output edge is measured once, with the
pair switching together as ``signoff`` switches it, and that table serves the
arcs from both rails. ``tests/test_sta.py`` gives OpenSTA a pair whose AB
arrives 200 ps late, and the worst fall and rise of Q start at AB.

The falling-output energy of ``ipv_inv_8`` is slightly negative at most table
points. The likely cause is charge that the rising input couples through the
PMOS gate capacitance into VDD, more than the short-circuit current draws.
``signoff``'s arcs check measures the same energy from its own runs and agrees
with the tables.

Clocked cells
~~~~~~~~~~~~~

A clocked cell names its clock pin and the Liberty function of each output in
the library manifest, because its Verilog model is behavioural. Its data pins
are complementary pairs. The characteriser times it in these steps.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Step
     - What runs
   * - Index
     - The pre-runs of a static cell. FO1 is the largest input, which for
       ``ipv_dxor4_1`` is PC.
   * - Slowest data state
     - Every data state that raises an output runs at the middle table
       point. The state with the slowest rise and the one with the slowest
       fall of each output are kept, and the tables of each edge come from a
       run in its own slowest state.
   * - Arcs from the clock
     - PC rises and falls at every table point. The rise gives ``cell_rise``
       and the evaluation energy, the fall ``cell_fall`` and the precharge
       energy. Each run starts from the operating point with PC low, so the
       tables give the first evaluation after a settled precharge, the
       slowest. With data moving in every precharge the cell evaluates
       faster, so the tables are a late bound.
   * - Data pin capacitance
     - Each pair switches while PC holds the cell in precharge, at every
       input slew.
   * - Leakage
     - Every data state with PC low, at the operating point, and with PC
       high, read 100 us after PC rises. The tree's floating nodes creep for
       tens of microseconds, and the reading must lie within 2% of the one a
       quarter earlier.
   * - Setup
     - A ``setup_rising`` table on each data pin, with the data slew as
       ``index_1`` and the PC slew as ``index_2``, at the first, middle and
       last point of the slew axis. Each value is found by bisection, one
       reference run and seven trials. The worst state of the other pairs is
       found first, at the middle point, with six trials each.
   * - Pulse widths
     - ``min_pulse_width`` on PC at the same three PC slews. The high width
       takes both outputs at the least load of the tables and each output's
       data state with the latest evaluation at the middle slew. The low
       width takes each output's state with the slowest rise, once with both
       outputs at the least load and once with each output at its
       ``max_capacitance``, and the greater width stands.

A trial works when the output that the new data selects ends above 90% of
the supply and the other below 10%, and when, 10% later than the delay from
PC with the data settled long before, the selected output is past 50% and
the other below 10%. The second reading catches an output of the earlier data
that stays high beside the new one after a short low phase.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Constraint
     - Trial
   * - Setup
     - One data pair switches at the trial setup before PC rises, which
       moves the cell from one output to the other. Both outputs carry FO1,
       where the delay is shortest and its 10% allowance least.
   * - High phase
     - PC stays high for the trial width, 50% to 50%. As PC falls through
       50%, the selected output must be past 50% of the supply and the node
       that it inverts (N1 for Q, N2 for QB, named in the library manifest)
       below 10%. This is the cell's own evaluation. Whether the output stays
       valid long enough at a larger load is a path that STA times through
       the arc from PC.
   * - Low phase
     - After a full evaluation PC falls, pair A switches at that 50% crossing
       with the fastest slew, and PC rises again after the trial width. The
       second evaluation must work. The search is geometric, since the width
       spans decades, and takes eight rounds. Its floor is 1 ps, and where a
       phase that short still works, as it can at the slowest PC slew, whose
       edge holds PC near the middle for most of its length, 1 ps stands.
       The load matters here. Through a large load the output of the earlier
       evaluation falls late, so its feedback PMOS stays off and the node
       that it inverts charges through the precharge PMOS alone. A phase
       that ends too soon leaves that node floating below the supply, where
       it shares its charge with the tree and holds the output partly high.

The supply current of a clocked cell never settles within a run. After PC
falls, the tree's internal nodes charge again through devices that barely
conduct, and their current falls off as one over the time for microseconds.
The runs from PC therefore take the leakage out of the edge energy with the
current at their operating point, and give no leakage figures of their own.

Verilog
~~~~~~~

Each Verilog model in ``cells/verilog/`` gives the cell's function with gate
primitives. ``python -m char.specify`` writes its ``specify`` block from the
typical Liberty. Each delay is the ``cell_rise`` and ``cell_fall`` at the
middle index point of its tables, which the block's comment states.

The block of a clocked cell also holds timing checks at the middle index
point of their tables. The clock gets a ``$width`` for its high phase and one
for its low phase, from its ``min_pulse_width`` rise and fall constraints.
Each data pin gets a ``$setuphold`` against the rising edge of the clock. Its
setup is the larger of the pin's ``setup_rising`` rise and fall constraints,
and its hold is the high width, since data must stay for the whole high
phase. The setups of ``ipv_dxor4_1`` are negative, and a simulator honours a
negative limit only in ``$setuphold``, where ``$setup`` would read it as
zero. The writer refuses a setup and hold that leave no window. The checks
have no notifier. Icarus Verilog compiled with ``-gspecify`` skips them with a
warning each. Yosys has no ``$width`` in a ``specify`` block, so it reads
such a model only with the block skipped. The X of ``ipv_dxor4_1`` after a
data change while PC is high comes from the model's own logic.

Benches and figures
-------------------

``signoff`` runs the benches in ``benches/`` on the extracted netlists at
every corner of the specification, and ``signoff/ipvane.limits.toml`` holds
their rows and goals. After a sign-off run, ``make reports`` writes the FO4
tables of every cell beside its kit peer in ``reports/fo4.md`` and the areas
in ``reports/area.md``. Each table names the commit and the run that made it.
Read the library's figures there.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Bench
     - What it measures
   * - ``fo4_inv_8.sp``, ``fo4_buf_16.sp``
     - The cell and its kit peer, each on its own VDD source, each driving
       four copies of itself through a zero-volt ammeter. A copy of the same
       cell, fed by a 40 ps ramp, drives the input together with three more
       copies, so that the input edge is an FO4 edge too.
       ``benches/energy.py`` reads the waveforms and prints the load (the
       charge into the load inputs in the output's rise, over VDD), the
       delays at 50%, and the energy per input event less leakage. The
       internal figure also leaves out the load's C V^2 once per rise and
       fall pair.
   * - ``fo4_dbuf_2.sp``
     - ``ipv_dbuf_2`` driven on A and AB by a copy of itself, with four
       copies on each output rail, beside one ``sg13g2_buf_2`` and beside a
       pair of ``sg13g2_buf_2``, one per rail, on one supply. The delays
       start where the input rails cross, because the driving copy moves one
       rail well before the other. Energy is counted per input edge, less the
       C V^2 of the one rail that rises.
   * - ``fo4_dxor4_1.sp``
     - ``ipv_dxor4_1`` with the A inputs of four copies on Q and their AB
       inputs on QB. The copies are held in precharge, the state in which a
       cell takes new data, with their other pairs at legal levels. A
       ``sg13g2_buf_1`` drives PC from a 40 ps ramp through an ammeter, and
       two more drive A and AB, which move 1.7 ns before each rise of PC, so
       that Q and QB rise in turn. PC is high for 2 ns in each 6 ns cycle, and
       four cycles are measured after a first one that sets the inner nodes.
       The energy per cycle is that of evaluation and precharge from the
       cell's VDD, less the leakage at time 0, plus the charge that PC draws
       while it rises, times VDD. The internal figure leaves out the C V^2 of
       the load of the output that rises. Beside it stands an XOR4 tree of
       three ``sg13g2_xor2_1`` in two levels, one input moving, with its
       output at a fanout of 4 and an FO4 input edge, measured per input
       event.
   * - ``ratio_dbuf_2.sp``
     - The margin of the ratioed latch of ``ipv_dbuf_2``. The fight level is
       the node level, on the extracted cell with both inputs high, where a
       conducting tree holds a fully-on load. The output inverter's threshold
       (input and output joined) and its low input level (the input at which
       it still gives 90% of the supply) come from devices of the schematic's
       sizes. The ratio is the tree current over the load current with N1 held
       at that threshold.
   * - ``tap.sp``
     - The supply current through ``ipv_tap``, which must be none.
   * - ``fill_1.sp``, ``fill_2.sp``
     - The supply current through ``ipv_fill_1`` and ``ipv_fill_2``, which
       must be none.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row or goal
     - Bound
     - Reason
   * - ``dbuf_2_tree_load_ratio``
     - at least 1, at all eight corners
     - Below 1 the tree cannot pull the node past the output inverter's
       threshold against a load that is still fully on, so the latch stalls.
   * - ``dbuf_2_fight_margin``
     - at least 0, at all eight corners
     - The low input level less the fight level. Below 0 the output of a
       flipped latch is no valid high.
   * - Energy goals
     - at most 1
     - Each cell's FO4 energy per input event at the typical corner over its
       kit peer's. ``ipv_dbuf_2`` is set beside the pair of
       ``sg13g2_buf_2``, because a dual-rail signal always has one rail
       rising per event. ``ipv_dxor4_1`` gives one result per cycle of PC, so
       its energy per cycle is set beside the XOR4 tree's per input event,
       since the kit has no XOR4 cell.
   * - Area goals
     - the kit cell's area
     - ``ipv_inv_8`` and ``ipv_buf_16`` against ``sg13g2_inv_8`` and
       ``sg13g2_buf_16``.

A goal that is not met stands in ``signoff/pending`` with its figure and what
sets it. ``tests/test_energy.py`` compares ``benches/energy.py`` with a hand
calculation on ideal switches that charge plain capacitors, single-ended, on
complementary rails and clocked. The clocked case also has a node that
recharges slowly through a resistor, so its supply current at a cycle's bounds
is no leakage.

A clocked cycle needs long phases. The measurement takes the clock's and the
load's charge up to the middle of the high phase, so the outputs must have
settled there, and it fails where they have not.

A clocked run must start at time 0, with PC low and before any edge. The
measurement takes the supply current there as the cell's leakage, for the
whole of each cycle, and it fails on a run that starts later. After PC falls,
the inner nodes of the tree recharge through the NMOS above them, which barely
conduct, so the supply current at a cycle's bounds is no leakage. In
``signoff sim signoff/ipvane.toml fo4_dxor4_1`` at ``typ_1p20V_25C``, 0.11 nA
flows at time 0, and 0.27 to 0.29 uA flow at the bounds of the measured
cycles, 2 ns after PC falls.

A CVSL output rises fast, when its tree pulls the node low, and falls slowly,
when the small load PMOS pulls the node up, so ``ipv_dbuf_2`` is fast to rise
and slow to fall beside the kit buffer. Each tree pulls its node low against a
load that stays on until the other node has risen, which costs energy inside
the cell.

The widened PMOS band
---------------------

The first row template stopped the PMOS pSD band below the VDD rail, where
the tap's NWell tie lay, and held a PMOS finger to 1.22 um. The tables below
set the ringed cells of that narrow band beside the present ones and the kit
cells.

ipv_inv_8
~~~~~~~~~

``ipv_inv_8`` has the kit cell's NMOS and PMOS widths, each rounded down to
the 10 nm finger grid. The ring around its five NMOS fingers sets the cell's
width, so the cell is narrower than the kit's, but the taller row still gives
it more area. The area goal at the kit cell's area stands open in
``signoff/pending``. Before the PMOS band was widened to the row's top edge,
the PMOS finger limit held the PMOS in eight fingers of 1.12 um, and the cell
was 10 sites wide.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - ``ipv_inv_8``, narrow band
     - ``ipv_inv_8``
     - ``sg13g2_inv_8``
   * - NMOS
     - 5 fingers of 1.18 um
     - 5 fingers of 1.18 um
     - 8 fingers of 0.74 um
   * - PMOS
     - 8 fingers of 1.12 um
     - 6 fingers of 1.49 um
     - 8 fingers of 1.12 um
   * - Width
     - 4.80 um (10 sites)
     - 4.32 um (9 sites)
     - 4.80 um
   * - Area
     - 24.19 um2
     - 21.77 um2
     - 18.14 um2

The load is four copies of the cell itself, so the narrower cell, with
shorter poly bars, also loads itself less.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Typical corner
     - ``ipv_inv_8``, narrow band
     - ``ipv_inv_8``
     - ``sg13g2_inv_8``
   * - Load (fF)
     - 95.07
     - 93.34
     - 95.24
   * - Rise delay (ps)
     - 56.17
     - 55.30
     - 56.99
   * - Fall delay (ps)
     - 62.77
     - 62.06
     - 64.14
   * - Energy per input event (fJ)
     - 80.77
     - 79.37
     - 80.56
   * - Internal energy per input event (fJ)
     - 12.32
     - 12.16
     - 11.98

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Slow corner
     - ``ipv_inv_8``, narrow band
     - ``ipv_inv_8``
     - ``sg13g2_inv_8``
   * - Load (fF)
     - 91.31
     - 89.58
     - 91.45
   * - Rise delay (ps)
     - 88.26
     - 86.94
     - 89.98
   * - Fall delay (ps)
     - 97.47
     - 96.35
     - 100.03
   * - Energy per input event (fJ)
     - 63.33
     - 62.19
     - 63.13
   * - Internal energy per input event (fJ)
     - 10.07
     - 9.94
     - 9.79

The typical corner is ``typ_1p20V_25C`` and the slow corner
``slow_1p08V_125C``. The figures come from the ``signoff run`` in
``bash .ci/run`` on two fresh clones. The narrow-band cells are those of
commit ef51fe5, before the PMOS band was widened, and the present cells those
of commit a56088e, which widened it. The kit cells gave the same figures in
both runs.

ipv_buf_16
~~~~~~~~~~

The output stage of ``ipv_buf_16`` moved from ten NMOS fingers of 1.18 um and
fifteen PMOS fingers of 1.19 um to nine of 1.31 um and twelve of 1.49 um. The
cell is narrower than the kit's, but the taller row still gives it more area,
and the area goal stands open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - ``ipv_buf_16``, narrow band
     - ``ipv_buf_16``
     - ``sg13g2_buf_16``
   * - First stage NMOS
     - 4 fingers of 1.11 um
     - 4 fingers of 1.11 um
     - 6 fingers of 0.74 um
   * - First stage PMOS
     - 6 fingers of 1.12 um
     - 6 fingers of 1.12 um
     - 6 fingers of 1.12 um
   * - Output stage NMOS
     - 10 fingers of 1.18 um
     - 9 fingers of 1.31 um
     - 16 fingers of 0.74 um
   * - Output stage PMOS
     - 15 fingers of 1.19 um
     - 12 fingers of 1.49 um
     - 16 fingers of 1.12 um
   * - Width
     - 12.00 um (25 sites)
     - 10.56 um (22 sites)
     - 12.00 um
   * - Area
     - 60.48 um2
     - 53.22 um2
     - 45.36 um2

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Typical corner
     - ``ipv_buf_16``, narrow band
     - ``ipv_buf_16``
     - ``sg13g2_buf_16``
   * - Load (fF)
     - 71.99
     - 72.09
     - 70.91
   * - Rise delay (ps)
     - 65.01
     - 64.79
     - 65.48
   * - Fall delay (ps)
     - 68.18
     - 67.57
     - 68.73
   * - Energy per input event (fJ)
     - 116.87
     - 116.54
     - 115.39
   * - Internal energy per input event (fJ)
     - 65.03
     - 64.63
     - 64.34

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Slow corner
     - ``ipv_buf_16``, narrow band
     - ``ipv_buf_16``
     - ``sg13g2_buf_16``
   * - Load (fF)
     - 69.17
     - 69.27
     - 68.07
   * - Rise delay (ps)
     - 103.07
     - 102.75
     - 104.30
   * - Fall delay (ps)
     - 107.14
     - 106.07
     - 108.44
   * - Energy per input event (fJ)
     - 92.19
     - 91.92
     - 90.98
   * - Internal energy per input event (fJ)
     - 51.85
     - 51.52
     - 51.28

These figures come from the same two runs as those of ``ipv_inv_8``.

Corners of the ratioed cells
----------------------------

The CVSL cells are ratioed. In ``ipv_dbuf_2`` and ``ipv_dxor2_1`` the NMOS
tree must overpower a PMOS load that is still on, and in ``ipv_dxor4_1`` the
tree fights T1 or T2. At tt and ss both device types move together, so these
corners do not show the worst ratio. Slow NMOS with fast PMOS weakens the tree
against its load, and fast NMOS with slow PMOS is the worst case for T1 and T2
holding a precharged node.

The sign-off configuration therefore lists six more corners, the sf, fs and ff
models of the kit at both supply and temperature extremes. These corners have
no Liberty, and the FO4 figures stay at the two Liberty corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - Process
     - Supply
     - Temperature
   * - ``sf_1p08V_125C``, ``fs_1p08V_125C``, ``ff_1p08V_125C``
     - sf, fs, ff
     - 1.08 V
     - 125 C
   * - ``sf_1p32V_m40C``, ``fs_1p32V_m40C``, ``ff_1p32V_m40C``
     - sf, fs, ff
     - 1.32 V
     - -40 C

``signoff`` runs its logic check at every corner, on the extracted netlists,
and drives each input pair of a CVSL cell with complementary levels only.
Each cell must switch through every legal input vector at each corner, and
the two ratio rows of ``ipv_dbuf_2`` hold at each. The kit's diode models
have no sf or fs section, so those corners take the typical diodes.

ipv_dxor4_1
-----------

``ipv_dxor4_1`` is the clocked circuit of the paper's Figures 5 and 6. While
PC is low, two precharge PMOS hold the nodes N1 and N2 high and the footer is
off, so Q and QB are low. When PC rises, the four-high tree pulls N1 low where
A ^ B ^ C ^ D is 1 and N2 low otherwise, and the output inverters give Q = !N1
and QB = !N2. The feedback PMOS T1 and T2 hold the other node high, each gated
from its own node's output. With the footer the stack is five high.

The cell has its schematic, its Verilog model, its layout and its Liberty,
and it is in the library's build and its sign-off configuration.

Sizing
~~~~~~

``benches/size_dxor4.py`` sweeps the tree, footer, precharge, keeper and
output widths at schematic level, 144 sizes at both Liberty corners, with the
kit's models. Each size runs three clock cycles with four copies of the cell
on each output, PC rising in a 40 ps ramp and A moving while PC is low. The
evaluation delay runs from PC at 50% to the rising output at 50%, and the
energy per cycle is that of evaluation and precharge from the cell's supply,
less leakage, plus the charge that PC draws from its source.
``benches/energy.py`` measures both, and ``tests/test_energy.py`` compares it
with a hand calculation on ideal switches and plain capacitors.

The peer is an XOR4 tree of three ``sg13g2_xor2_1`` in two levels, one input
moving per cycle, at a fanout of 4 with an FO4 input edge. A size fits where
its evaluation delay lies within the peer's delay at both corners. Of the
sizes that fit, the sweep takes the one with the least energy per cycle at the
typical corner that also switches at the six skewed corners. The five
cheapest sizes that fit have a tree of 0.5 um and stall at sf, 1.08 V, 125 C,
where the slow tree cannot pull its node down against the fast keeper.
``reports/size_dxor4.md`` holds the whole table and the run that made it.
That run took the leakage of each cycle from the supply current at the
cycle's bounds, which the energy measurement no longer does. A rerun with the
present measurement reads most sizes as failing at the slow corner, because
the sweep's PC is high for only 1 ns and its outputs have not settled by the
middle of that phase, where the measurement now requires it. Until the sweep
runs again with a longer high phase, its table stands as the earlier
definition gave it, and ``signoff/pending`` holds the rerun.
The fight with T1 and T2 shows there too: with the other widths chosen,
feedback PMOS of 0.30 um instead of 0.15 um cost 7.28 fJ more per cycle and
89 ps more delay at the typical corner.

``make keeper`` measures the share of T1 and T2 in the chosen cell directly,
on the extracted netlist in the FO4 bench ``fo4_dxor4_1.sp``, where
``benches/keeper_dxor4.py`` joins their sources to VDD through 0 V sources
and integrates the charge through them over the cycles that
``benches/energy.py`` measures. Most of that energy flows in evaluation,
while the tree fights the keeper of the node that it pulls low, and the rest
flows in precharge, while the same keeper helps to recharge that node.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 14 14 14

   * - Corner
     - Cell (fJ per cycle)
     - T1 and T2 (fJ per cycle)
     - Share
     - In evaluation (fJ)
     - In precharge (fJ)
   * - ``typ_1p20V_25C``
     - 49.84
     - 10.07
     - 20.2%
     - 8.24
     - 1.83
   * - ``slow_1p08V_125C``
     - 38.75
     - 6.95
     - 17.9%
     - 5.69
     - 1.25

The run of ``make reports`` at commit bf4cf39 wrote these figures to
``reports/keeper_dxor4.md``, and its cell energy equals that of ``signoff
sim`` of the unchanged bench in the same run. ``make keeper`` writes
its report under ``build/``, and ``make reports`` rewrites the one in
``reports/``. ``tests/test_keeper_dxor4.py`` compares the
integration with a hand calculation on resistors that fight ideal switches.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Device
     - Width
     - Devices
   * - Tree, levels A to D
     - 0.74 um
     - 14 NMOS
   * - Footer
     - 0.74 um in two fingers
     - 1 NMOS
   * - Precharge
     - 0.30 um
     - 2 PMOS
   * - Feedback T1, T2
     - 0.15 um
     - 2 PMOS
   * - Output inverters
     - NMOS 0.50 um, PMOS 0.74 um
     - 2 each

At schematic level this size evaluates in about two thirds of the peer's delay
and spends 2% more energy per cycle than the peer spends per input event at
the typical corner. The figures are in the report. The sweep's cycles, PC
high for 1 ns in each 2 ns, are shorter than those of the sign-off bench
``fo4_dxor4_1.sp``, which measures the extracted cell. The cell's energy
goal is open in ``signoff/pending`` with the figures and what sets them.

Layout
~~~~~~

``cells/dxor4.py`` draws the cell 32 sites wide. All NMOS sit in one row, from
left to right the Q output NMOS, the tree levels A to D, the footer and the QB
output NMOS. The output PMOS stand over the output NMOS, the two precharge
PMOS are one device of two fingers over level A, and T1 and T2 sit at the two
ends of the PMOS row.

Each tree level is one row of shared diffusion, as the schematic's header
states, and its gates alternate between the two rails of its input pair. The
fingers of one rail join on a poly bar above the Activ, and those of the other
rail on a bar below it. The two end strips of a level carry the same node and
join on a poly bar with a contact at each end, so these nodes carry a short
run of poly. The other nodes join the next level on Metal1 under or over the
tree. Each input pin sits in the gap between two levels on a track crossing.

N1 reaches the Q inverter beside level A on a short Metal1 wire. N2 crosses
the whole tree to the QB inverter at the right end. Each output inverter joins
the VSS rail to the VDD rail in Metal1, the only wiring layer of the row's
cells besides poly, so a tree node could pass it only on poly. N2 leaves the
precharge drain on its own wire, midway between the tree's wires over the
levels and the PC wire on the highest pin track, and drops to the high row
only at T2. N2 and PC keep about 0.6 um apart over the tree. The extraction of
this layout by ``signoff extract signoff/ipvane.toml ipv_dxor4_1`` puts
2.82 fF of wiring on N2, 0.52 fF of it to PC, against 1.36 fF on N1, so QB
evaluates later than Q. The cell as drawn therefore misses the mirror
tolerance, and it will report a ``cvsl.mirror`` finding until it is redrawn.

The generator refuses a finger past the row's limits and tests draw each
limit. At its chosen sizes the cell passes ``signoff run signoff/ipvane.toml
--only drc,abutment,lvs,lef,original,pex``. With its tree at the 1.54 um
limit, a size that is not committed, it passes drc and abutment.

Timing rules
~~~~~~~~~~~~

The views of ``ipv_dxor4_1`` follow these timing rules.

While PC is low, the cell precharges and each output falls within its fall
delay from PC. That delay is longer than the low width in the Liberty, so a
low phase near the width can end before the earlier output is low. When the
new data selects the other output, both outputs can then be high together in
the next evaluation. When PC rises, the cell evaluates and one output rises.
The Liberty function is ``Q = PC & (A ^ B ^ C ^ D)`` and
``QB = PC & !(A ^ B ^ C ^ D)``, and every delay arc starts at PC.

Data must be valid and complementary before PC rises and must stay unchanged
until PC falls. A data change while PC is high discharges the second node as
well, and nothing recharges it before PC falls, so the outputs no longer show
the data that was valid when PC rose. The constraint bench below shows what a
swap of A and AB does.

One ``ipv_dxor4_1`` therefore cannot yet feed another on the same phase of
PC. The first cell's outputs rise during evaluation, which is a data change at
the inputs of the second cell while its PC is high. The paper chains its
clocked stages in a domino mode, in which both rails of a pair wait low and
one of them rises once. That mode is step 13 of the plan, and
``signoff/pending`` holds it. Until it is built, feed the data pins from logic
that changes only while PC is low, such as registers on the falling edge of
PC.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - View
     - Rule
   * - Liberty, data pins
     - Each data pin has a ``setup_rising`` check against PC. OpenSTA times no
       nochange check, and it infers no clock-gating check on a cell whose
       arcs all start at PC, so the Liberty holds no hold check.
   * - Liberty, PC
     - ``min_pulse_width`` for the high and the low phase of PC, measured at
       both corners with the worst data state. The high width is taken with
       both outputs at the least load of the tables, and a high phase shorter
       than it ends before the evaluation has finished. The low width is
       taken at the least load and with each output at its
       ``max_capacitance``, whichever needs the longer phase, so that a low
       phase of at least this width precharges the cell at every load up to
       ``max_capacitance`` when the data switches as PC falls. A shorter one
       can leave a node short of its precharge, so that the next evaluation
       is late or wrong. In each bisection, the trials under the width failed
       these judges. Data that switches late in a phase this short is not
       covered yet, and ``signoff/pending`` holds it.
   * - Block constraints
     - The data must stay unchanged from PC rising to PC falling, and both
       phases of the clock on PC must be at least their widths at both
       corners. The block's SDC calls ``ipvane_dxor4_nochange`` from
       ``lib/ipvane_constraints.tcl``, described below. An ordinary hold
       against the falling edge would be timed against the falling edge of
       the cycle before, so data launched by the rising edge of PC would
       pass. A test with data launched by the rising edge of PC must report
       a violation.
   * - Verilog model
     - Both outputs go to X when data moves while PC is high.
       ``tests/test_dxor4_model.py`` shows this, and the sign-off fault
       ``dxor4_1_swap_in_evaluation`` plants a model without it, which the
       test must catch. The ``specify`` block holds the setups, the hold
       through the high width and both widths.

The widths at the middle PC slew of 0.113 ns, as the committed Liberty gives
them, are these.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - High phase (ns)
     - Low phase (ns)
   * - ``typ_1p20V_25C``
     - 0.429
     - 0.196
   * - ``slow_1p08V_125C``
     - 0.638
     - 0.275

The first Liberty of the cell took the high width with both outputs at
``max_capacitance``. That gave 2.09 ns at the typical corner, seven times the
FO4 evaluation delay, so the model's ``$width`` check failed every cycle of a
500 MHz clock (design review, finding 22).

``signoff``'s arcs check does not simulate the setup or the pulse widths of
``ipv_dxor4_1``. It reports them as not simulated, since no input sequence
that its precharge rule allows shows them. The project's constraint bench
stands in for it.

Constraint bench
~~~~~~~~~~~~~~~~

``benches/constraints_dxor4.py`` measures the constraints of ``ipv_dxor4_1``
again with its own decks and its own bisection, on the extracted netlist at
both Liberty corners, and compares each figure with the committed Liberty at
the middle point of its table. ``make constraints`` runs it after the Liberty
is built, and ``make test`` runs it too. It writes its report to
``build/constraints_dxor4/constraints_dxor4.md`` and exits non-zero when a
figure disagrees or can't be measured. ``make reports`` writes the same
report to ``reports/constraints_dxor4.md``, and only from a tree whose
tracked files outside ``reports/`` equal their commit, which the report names
with the command.

Every run loads Q and QB with FO1, the least load of the Liberty's delay
tables from PC, except the low phase at ``max_capacitance``, which loads each
output with its own ``max_capacitance`` from the Liberty.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How the bench measures it
   * - Setup
     - Each pair in both directions, at all eight states of the other pairs.
       The worst state stands.
   * - High phase
     - At the data state of each output whose evaluation completes last with
       PC held high. As PC falls through 50%, the selected output must be
       past 50% and its node below 10% of the supply.
   * - Low phase
     - From all sixteen data states, once at FO1 and once at
       ``max_capacitance``. The second evaluation must end right, and within
       10% more than its delay after a long low phase at the same load the
       new output must be past 50% and the old one below 10% of the supply.
   * - Swap
     - A/AB swapped 1.0 ns after PC rises, when the first evaluation has
       finished at both corners, must leave Q and QB both above 90% of the
       supply as PC starts to fall. The same run with no swap must leave one
       output high and the other low.

A figure agrees where it lies within the sum of both bisection steps plus
2 ps, or within 5% of the Liberty value, whichever is larger. The Liberty
gives one low width for every load, so the greater of the two low widths
must agree with it, and the other may lie anywhere below it. The bench's
bisection never runs the ends of its bracket, so each agreement also shows a
trial just below the width or setup that failed. The report's last line
counts the figures that agree, the counted swap runs that pass, the listed
misses and the unexpected passes.

Two swap cases fail and stay as listed misses, which the report shows but
which do not decide its verdict, and ``tests/test_constraints_dxor4.py``
keeps each as an expected failure. A listed miss that passes is shown and
logged as an unexpected pass, without failing the run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Why it fails
   * - Swap at 0.3 ns, both corners
     - It was the first swap case written. It comes before QB has passed
       50%, so it only selects Q.
   * - Swap at 1.0 ns, typical corner
     - On the layout in which N2 runs apart from PC, QB ends at 0.899 of the
       supply after the swap, just under the 90% that counts as high. AB
       rising couples the floating N2 up through the drains of level A.

In a design, launch the data so that it changes only while PC is low.

Constraints in a block
~~~~~~~~~~~~~~~~~~~~~~

Source ``lib/ipvane_constraints.tcl`` in the block's SDC after
``create_clock``, and call ``ipvane_dxor4_nochange`` with the name of the
clock on PC and the Ipvane Liberty of every corner, for example::

   ipvane_dxor4_nochange clk [list lib/ipvane_typ_1p20V_25C.lib lib/ipvane_slow_1p08V_125C.lib]

For each data pin of every ``ipv_dxor4_1`` in the design it sets three
constraints.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Effect
   * - ``set_data_check -rise_from PC -to`` pin ``-hold`` high phase
     - The pin must not change until the high phase of the clock has passed
       after PC rises.
   * - ``set_multicycle_path 1 -setup -through`` pin
     - The setup stays on the next rising edge of PC.
   * - ``set_multicycle_path -1 -hold -through`` pin
     - The hold moves from the rising edge one period before the launch to
       the launching edge itself.

Data launched by the rising edge of PC then arrives inside the high phase and
violates the hold, and data launched by the falling edge meets it. For an
ideal clock the high phase is that of the clock's waveform. For a propagated
clock it is the latest falling arrival at PC less the earliest rising one.

The procedure then compares both phases of the clock at each PC with the
``min_pulse_width`` of PC in every Liberty file that you give. OpenSTA 3.1
checks no pulse width on this pin, and ``signoff`` reads widths only at the
clock pins of registers, so nothing else checks them. The width is
interpolated at the slew of PC, and the check resolves 1 ps. For each corner
and phase the procedure prints a ``VIOLATED`` line for every PC under its
width, or a ``met`` line with the least margin. After a violation it ends
with an error, so a flow that sources the SDC stops there.

The procedure stops with an error in these cases.

* The clock does not exist, or the design holds no ``ipv_dxor4_1``.
* An instance has no Liberty cell, or PC does not carry the clock.
* PC takes the clock inverted, in both senses (through an XOR, for example),
  or together with another clock. A path through buffers or an even number of
  inverters is accepted.
* A Liberty file is missing, garbled or given twice, or lacks the widths.

It does not check these. With only the typical Liberty loaded, the slow width
is read at the typical slew. Clock uncertainty, and a latency set apart for
the rising and falling edge of an ideal clock, are not taken off the phases.
The check runs when the SDC is read, so a clock propagated later needs another
call. With several corners in one OpenSTA run, the phases and the hold mix
the corners, the slow corner's falling arrival with the typical corner's
rising one, which errs on the safe side by the difference of their latencies.
The routed block therefore times each corner in a run of its own.

``tests/test_sta.py`` feeds one ``ipv_dxor4_1`` from flops of the kit on the
rising edge of PC and another from flops on the falling edge, with a high
phase of 2.5 ns in a 4 ns period. The first must violate the hold on every
data pin and the second must meet it. The setup of data launched one period
earlier must meet the Liberty's ``setup_rising``, and a period 10 ps shorter
than the least that meets it must violate. Each phase of PC at its width
must pass and 1 ps under it must fail, at slews under, between, on and past
the table points, and a phase between the two corners' widths must be caught
by the greater one. The short low phase of design review finding 25, a 1 GHz
clock with waveform {0 0.88}, must be reported. A PC through a buffer or two
inverters must be accepted, and a PC through one inverter, an XOR or a
multiplexer of two clocks refused. A propagated clock's phases and slew at PC
are compared with a hand calculation from its buffer's delays.
