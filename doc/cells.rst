Cell library
============

The Ipvane library is a tall-row cell library for IHP SG13G2. It exists to
prove the Ipvane decks: its clean cells must give no findings, and seeded
copies of them must be caught. Besides inverters and buffers it holds
differential Cascode Voltage Switch Logic (CVSL) cells, which follow the
circuits of "Cascode Voltage Switch Logic: A Differential CMOS Logic Family"
(Heller, Griffin, Davis and Thoma, ISSCC 1984, paper WAM 1.3), Figures 1, 5
and 6.

The library holds ``ipv_tap``, ``ipv_inv_8``, ``ipv_buf_16`` and the CVSL
buffer ``ipv_dbuf_2``, with their LEF and Liberty views. Every other cell and
the constraint bench of ``ipv_dxor4_1`` are not built yet. Each part below
names the step of the plan that builds it.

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
which is 9.865 um.

Fill every gap in a placed row. A gap of two sites or more takes
``ipv_tap``, which is two sites wide. A gap of one site needs no filler for
the wells, because the NWell overhangs of the two cells beside it meet.

A cell whose NMOS driver group (the fingers that share one gate net and one
drain net) reaches the template's ring width lies in a closed P+ substrate-tie
ring. No poly crosses the ring, so each input reaches its NMOS and PMOS gates
through separate poly, joined on Metal1 over the ring. ``ipv_inv_8`` is the
first cell drawn this way.

The tap cell
------------

``cells/tap.py`` draws ``ipv_tap``. The substrate tie runs under VSS as in
every cell. The NWell tie is N+ Activ at the template's height, inset from
both side edges, in a hole of the PMOS pSD band, and a Metal1 strap over its
contact column joins it to VDD. The pSD left beside, below and above the
hole must keep pSD.a, and the hole must keep pSD.d1 to the tie. One site
cannot hold both pSD strips and a contacted tie Activ between them, so the tap
is two sites wide. The generator refuses a template whose tie would break
pSD.a, pSD.d1 or NW.e.

Drawing a ringed stage
----------------------

``cells/stage.py`` draws one ringed inverter stage. It places the NMOS and
PMOS fingers that Magic's generators draw, and adds the ring, the poly bars,
the contacts and the Metal1 of the stage. Every coordinate follows from the
template and the kit's rules, which ``cells/rules.py`` names.

From the bottom of the row upwards, a stage holds these parts.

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
finger. Magic's generators round a finger to 10 nm, so the generator also
refuses a finger width off that grid.

Drawing ipv_dbuf_2
------------------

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

Cells
-----

Every cell has the supply ports VDD and VSS. A complement signal ends in
``B``, so a differential pair reads A/AB or Q/QB. Each pair is declared in the
CDL, the LEF and the Liberty view, as the rule reference describes under
``cvsl.pairs``.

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
     - NWell and substrate ties, two sites wide. It also fills gaps until
       the fill cells exist.
     - none
     - Built in step 1
   * - ``ipv_inv_8``
     - A, Y
     - Y = !A, with a guard ring
     - ``sg13g2_inv_8``
     - Built in step 2
   * - ``ipv_buf_16``
     - A, X
     - X = A
     - ``sg13g2_buf_16``
     - Built in step 3
   * - ``ipv_dbuf_2``
     - A, AB, Q, QB
     - CVSL differential buffer: one-high tree, cross-coupled PMOS load,
       output inverters
     - ``sg13g2_buf_2``
     - Built in step 3
   * - ``ipv_dxor4_1``
     - A, AB, B, BB, C, CB, D, DB, PC, Q, QB
     - Clocked CVSL 4-way XOR with precharge on PC and feedback devices T1
       and T2
     - three ``sg13g2_xor2_1``
     - Not built yet (step 5)
   * - ``ipv_inv_2``, ``ipv_inv_16``
     - A, Y
     - Y = !A
     - ``sg13g2_inv_2``, ``sg13g2_inv_16``
     - Not built yet (step 12)
   * - ``ipv_buf_4``
     - A, X
     - X = A
     - ``sg13g2_buf_4``
     - Not built yet (step 12)
   * - ``ipv_clkbuf_8``
     - A, X
     - X = A, with balanced rise and fall
     - ``sg13g2_buf_8``
     - Not built yet (step 12)
   * - ``ipv_dxor2_1``
     - A, AB, B, BB, Q, QB
     - Static CVSL XOR2 and XNOR2
     - ``sg13g2_xor2_1``
     - Not built yet (step 12)
   * - ``ipv_tie``
     - HI, LO
     - Constant high and low
     - ``sg13g2_tiehi``, ``sg13g2_tielo``
     - Not built yet (step 12)
   * - ``ipv_fill_1``, ``ipv_fill_2``
     - none
     - Fill
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - Not built yet (step 12)

Drive both rails of every input pair of a CVSL cell, switching together with
complementary levels. An input state with both rails high or both low is not
legal.

ipv_inv_8 beside sg13g2_inv_8
-----------------------------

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

The FO4 bench ``benches/fo4_inv_8.sp`` runs both cells on their extracted
netlists. A copy of the cell drives the input together with three more copies,
and the cell drives four copies. ``benches/energy.py`` prints the load, the
delays at 50% and the energy per input event. It removes leakage and, for the
internal figure, the load's C V^2 once per rise and fall pair. The load is
four copies of the cell itself, so the narrower cell with shorter poly bars
also loads itself less.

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
both runs. ``tests/test_energy.py`` compares ``benches/energy.py`` once with a
hand calculation, on ideal switches that charge plain capacitors.

ipv_buf_16 beside sg13g2_buf_16
-------------------------------

``ipv_buf_16`` is two ringed stages side by side. The first stage's output
column joins the second stage's input jog on Metal1, and only A and X are
pins. Both NMOS driver groups reach the ring width, so each lies in a ring of
its own. The output stage uses the tallest NMOS fingers that fit under its
ring, and its 14 sites hold both that ring and its twelve PMOS fingers. The
cell is narrower than the kit's, but the taller row gives it more area, and
the area goal at the kit cell's area stands open in ``signoff/pending``.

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

These figures come from ``benches/fo4_buf_16.sp`` in the same two runs as
those of ``ipv_inv_8``.

ipv_dbuf_2 beside sg13g2_buf_2
------------------------------

``ipv_dbuf_2`` has two tree NMOS of 1.48 um in two fingers, two load PMOS of
0.74 um, and on each node an output inverter with the widths of the kit
buffer's output stage (NMOS 1.48 um, PMOS 2.24 um). It is 10 sites wide,
4.80 um, for an area of 24.19 um2. The kit's ``sg13g2_buf_2`` is 2.40 um wide
at 3.78 um height, 9.07 um2. The NMOS row holds eight fingers side by side, and
the PMOS row six, with Activ space between each load and its output PMOS.

``benches/fo4_dbuf_2.sp`` drives the pair A, AB from a copy of the same cell
and loads Q and QB with the pairs of four copies. A CVSL output rises fast,
when its tree pulls the node low, and falls slowly, when the load PMOS pulls
the node up. The driving copy therefore moves one input rail well before the
other, and the delays of ``ipv_dbuf_2`` start where its input rails cross.
Energy is counted per input edge, less the C V^2 of the one rail that rises.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ``ipv_dbuf_2`` typical
     - kit typical
     - ``ipv_dbuf_2`` slow
     - kit slow
   * - Load on Q, or the kit's X (fF)
     - 12.36
     - 12.14
     - 11.89
     - 11.72
   * - Load on QB (fF)
     - 12.54
     -
     - 12.07
     -
   * - Q, or X, rise delay (ps)
     - 13.35
     - 77.72
     - 24.11
     - 124.80
   * - Q, or X, fall delay (ps)
     - 117.28
     - 78.10
     - 184.06
     - 124.37
   * - QB rise delay (ps)
     - 14.36
     -
     - 25.80
     -
   * - QB fall delay (ps)
     - 118.35
     -
     - 185.77
     -
   * - Energy per input edge or event (fJ)
     - 57.36
     - 18.42
     - 45.02
     - 14.60
   * - Internal energy (fJ)
     - 39.43
     - 9.68
     - 31.04
     - 7.76

The internal energy lies in the cell itself, not in the slow input rail. A
``signoff sim`` run of a variant of the deck with ideal, simultaneous ramps on
A and AB, made in step 3 and not kept, gave 37.35 fJ at the typical corner. In
the circuit, each tree pulls its node low against a load that stays on until
the other node has risen, and that node rises only through the small load
PMOS.

``benches/ratio_dbuf_2.sp`` shows the margin of the ratioed latch at all eight
corners. Its current ratio is the tree current over the load current with N1
held at half the supply, on devices of the schematic's sizes. Its fight level
is the node level, on the extracted cell, where a conducting tree holds a
fully-on load (both inputs high). The least ratio is 2.84, at
``sf_1p08V_125C``, and the highest fight level is 7.92% of the supply, at
``ff_1p08V_125C``. All these figures come from the ``signoff run`` in
``bash .ci/run`` on a fresh clone of commit a56088e.

Timing views of ipv_dxor4_1
---------------------------

The views described here are not built yet. Step 5 builds them, with the
cell's own constraint bench.

While PC is low, the cell precharges and both outputs are low. When PC rises,
the cell evaluates and one output rises. The Liberty function is
``Q = PC & (A ^ B ^ C ^ D)`` and ``QB = PC & !(A ^ B ^ C ^ D)``, and every
delay arc starts at PC.

Data must be valid and complementary before PC rises and must stay unchanged
until PC falls. A data change while PC is high discharges the second node as
well, nothing recharges it before PC falls, and Q and QB are then both high.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - View
     - Rule
   * - Liberty, data pins
     - Each data pin is timed as a clock-gating check on PC: a setup before
       the rising edge of PC, and a hold after the falling edge that ends the
       same high phase. An ordinary hold arc against the falling edge would be
       timed by STA against the falling edge of the cycle before, so data
       launched by the rising edge of PC would pass. A test with data launched
       by the rising edge of PC must report a violation.
   * - Liberty, PC
     - ``min_pulse_width`` for the high and the low phase of PC, measured at
       both corners with worst-case data and load. A low phase that is too
       short leaves the nodes without precharge, and a high phase shorter than
       the discharge of the tall stack leaves the evaluation unfinished. Either
       gives Q = QB = 1 with setup and hold met.
   * - Verilog model
     - Both outputs go to X when data moves while PC is high.

The constraint bench measures setup, hold and both pulse widths at both
corners, tests a pulse just below each width, and shows the disturbance from a
data swap during evaluation. ``signoff`` does not simulate setup and hold for
a cell without storage. Its arcs check, by its description, works a cell at
each pulse width and disturbs it 30% short of it.

In a design, launch the data so that it changes only while PC is low.

Corners
-------

The Liberty files are characterised at two corners. Step 4 built them for
``ipv_tap``, ``ipv_inv_8``, ``ipv_buf_16`` and ``ipv_dbuf_2``. Step 5 adds
``ipv_dxor4_1``.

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

The CVSL cells are ratioed. In ``ipv_dbuf_2`` and ``ipv_dxor2_1`` the NMOS
tree must overpower a PMOS load that is still on, and in ``ipv_dxor4_1`` the
tree fights T1 or T2. At tt and ss both device types move together, so these
corners do not show the worst ratio. Slow NMOS with fast PMOS weakens the tree
against its load, and fast NMOS with slow PMOS is the worst case for T1 and T2
holding a precharged node.

The sign-off configuration therefore lists six more corners, the sf, fs and ff
models of the kit at both supply and temperature extremes.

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
and drives each input pair of a CVSL cell with complementary levels only. Each
cell must switch through every legal input vector at each corner. These
corners have no Liberty, and the FO4 figures stay at the two Liberty corners.
``ipv_dbuf_2`` passes at all eight corners in the ``signoff run`` of
``bash .ci/run`` on a fresh clone of commit a56088e.
``ipv_dxor4_1`` (step 5) and ``ipv_dxor2_1`` (step 12) are not built yet.

Characterisation
----------------

``python -m char`` characterises every cell of the sign-off configuration at
the two Liberty corners, and ``python -m char.liberty`` writes
``lib/ipvane_typ_1p20V_25C.lib`` and ``lib/ipvane_slow_1p08V_125C.lib``
through the ``liberty-parser`` package. ``make lib`` runs both into
``build/``, and ``make views`` copies the rebuilt files over the committed
ones. ``signoff`` holds the committed files equal to the rebuilt ones.

The characteriser simulates the netlist that ``signoff extract`` writes for
each cell, with the device-model header that ``signoff`` uses. Ports, pairs,
functions and areas come from the CDL, the Verilog model and the LEF. Each
cell at each corner is one ngspice process with one thread, in its own folder
under ``build/char``, and a pool runs one process per free core
(``make lib JOBS=2`` holds it to two). Each process sweeps the whole table in
one ``.control`` loop. Every point applies a rising and then a falling input
as a straight ramp, so one point gives both output edges of every arc. The
inputs of a pair switch together, with complementary ramps.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - Index values
     - Seven loads in equal ratios from one input of the same cell (FO1) to
       FO32, and seven input slews in equal ratios from half the fastest
       output transition at FO1 to 1.5 times the slowest at FO32. Two short
       pre-runs measure these, and every value is rounded to three significant
       figures, so a rebuild gives the same index.
   * - Delay and transition
     - 50% of the supply on input and output, and 20% to 80% for transitions,
       as in the kit's Liberty. The input slew is the 20% to 80% time of the
       ramp.
   * - Internal power
     - Energy from VDD during the output edge, less leakage, and for a rising
       output less the load's C V^2. The tables are in pJ. A differential
       cell's input edge switches both rails, so its two arcs share the
       edge's energy equally.
   * - Pin capacitance
     - The charge into the pin during its rise and its fall, over the swing,
       as the mean over the table points.
   * - Leakage
     - The power from every source, supply and inputs held high, in each legal
       static input state. The cell's leakage is the mean of its states.

The falling-output energy of ``ipv_inv_8`` is slightly negative at most table
points. The likely cause is charge that the rising input couples through the
PMOS gate capacitance into VDD, more than the short-circuit current draws.
``signoff``'s arcs check measures the same energy from its own runs and agrees
with the tables.

``python -m char.specify`` writes the ``specify`` block of each Verilog model
from the typical Liberty. Each delay is the cell_rise and cell_fall at the
middle index point of its tables, which the block's comment states.
