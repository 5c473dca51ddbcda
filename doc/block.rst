Routed block
============

The routed block shows that the library places, routes and times in a real
design. It is an OpenROAD-flow-scripts design on the ``ihp-sg13g2`` platform
in ``block/``, in which our LEF, GDS and Liberty stand in place of the kit's
cells. ``signoff``'s routed check reads the result, and the project's own
scripts time it and measure its tap distance.

The design
----------

``block/ipvane_block.v`` is a structural netlist, so synthesis only links it.
It computes the parity of four groups of four differential inputs, with every
row cell of the library.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Instances
     - Cell
     - Role
   * - ``u_in0`` to ``u_in7``
     - ``ipv_dbuf_2``
     - Buffer the input pairs D0/D0B to D7/D7B
   * - ``u_xor0`` to ``u_xor3``
     - ``ipv_dxor4_1``
     - Parity of D0 to D3, D4 to D7, the even and the odd inputs
   * - ``u_out0`` to ``u_out3``
     - ``ipv_dbuf_2``
     - Drive each parity to the output pair P0/P0B to P3/P3B
   * - ``u_even0`` to ``u_even3``
     - ``ipv_inv_8``
     - Drive the inverted parity to E0 to E3
   * - ``u_pc_root``
     - ``ipv_buf_16``
     - Buffer the clock PC. Clock tree synthesis adds further ``ipv_buf_16``
       below it.
   * - ``u_s0``, ``u_s1``, ``u_s2``
     - ``ipv_inv_8``, ``ipv_buf_16``
     - A single-ended path from S to Y

The netlist holds no constant, and differential signals enter and leave as
port pairs. No two names differ only in case, because SPICE, and so the LVS
of the routed check, reads D0 and d0 as one net. The flow adds the taps and
the fill cells.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Use
   * - PC
     - Input
     - Clock. Its high phase evaluates the XOR4 cells and its low phase
       precharges them.
   * - D0/D0B to D7/D7B
     - Input
     - Data pairs, changed while PC is low
   * - S
     - Input
     - Single-ended input
   * - P0/P0B to P3/P3B
     - Output
     - Parity pairs, valid only from evaluation until PC falls. With both
       rails low, ``ipv_dbuf_2`` keeps its outputs on the circuit, while its
       Verilog model and Liberty function give both high. The output buffers
       are in that state in every precharge.
   * - E0 to E3
     - Output
     - Inverted parity, valid from evaluation until PC falls
   * - Y
     - Output
     - S, buffered

Running the block
-----------------

Run ``make block`` from the project's root. It needs ``FLOW_HOME``, the flow
folder of OpenROAD-flow-scripts, besides ``PDK_ROOT`` and ``PYTHON_EXE``, and
it builds the cells and their LEF first. Its run time is in the report.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Step
     - What it does
   * - ``python -m block.rows``
     - Writes ``build/block/rows.tcl``, the track pitches and the
       ``tapcell`` argument, from the row template
   * - The flow, ``make -C block finish``
     - Synthesis, floorplan with taps and power grid, placement, clock tree,
       routing, fill and the merged GDS, into ``build/block/``. Its log is
       ``build/block/flow.log``.
   * - ``block/sta.tcl``, once per corner
     - Times the routed netlist in OpenSTA with the extracted parasitics of
       ``6_final.spef``, at the typical and at the slow Liberty corner, into
       ``build/block/sta_typ.log`` and ``sta_slow.log``
   * - ``python -m block.taps``
     - Measures the largest distance from P+Activ to an NWell tie in the
       routed DEF
   * - ``python -m block.report``
     - Writes ``build/block/block.md`` and fails on negative slack, a tap
       distance over the template's, an antenna violation in the flow's last
       check after routing, or a row cell that the block lacks

You can also run the flow's own goals in ``block/``, for example
``make -C block print-PLACE_SITE``. Run ``make block`` first, because the
flow reads ``build/block/rows.tcl``.

``make reports`` writes the same report to ``reports/block.md``, from the
block of the sign-off run, naming the commit that made it.

Floorplan and flow settings
---------------------------

The core is 130 sites by 11 rows. Its lower left corner lies a whole number
of sites and rows from the die origin, because the flow's track offsets count
from the die origin and ``initialize_floorplan`` moves the core up to a whole
row. The platform's power grid needs at least 54 um of core in both
directions for its TopMetal1 and TopMetal2 straps, and the margin of 40 sites
keeps its ring's via stacks clear of the pins on the die's edge.

These settings in ``block/config.mk`` are facts of the flow rather than
choices.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Setting
     - Why
   * - ``SC_LEF`` holds only the site LEF, and the cell LEF go in
       ``ADDITIONAL_LEFS``
     - The flow passes ``SC_LEF`` to a single ``read_lef``.
   * - ``override export`` of ``PLACE_SITE``, ``MIN_BUF_CELL_AND_PORTS``,
       ``ABC_DRIVER_CELL`` and the four result folders
     - The platform and the flow set them with a plain ``=`` after the
       design's file is read.
   * - ``SKIP_REPAIR_TIE_FANOUT = 1``
     - No tie cell exists yet, and floorplanning would look up the kit's.
   * - ``GPL_TIMING_DRIVEN = 0``
     - Timing-driven placement calls ``remove_buffers``. In a run with it,
       both ``ipv_buf_16`` of the netlist went, and clock tree synthesis then
       found no net ``pc_root``.
   * - ``DONT_BUFFER_PORTS = 1``
     - In a run with port buffering, the flow put an ``ipv_buf_16`` on each
       rail of every pair and on every other port, 30 in all, so each pair
       reached its cell through two separate buffers, and detailed placement
       then failed for want of room.
   * - ``CTS_ARGS`` with ``-clk_nets pc_root``
     - From the PC port, ``clock_tree_synthesis`` follows the clock through
       the clock buffer into ``ipv_dxor4_1``, whose PC to Q arc is
       combinational, and crashes (signal 11 in
       ``TritonCTS::separateMacroRegSinks``). Naming the clock buffer's net
       stops it there. The other arguments are the flow's own.
   * - ``MAKE_TRACKS = block/tracks.tcl``
     - Metal1 tracks at the template's pin pitch and Metal2 tracks at the
       site centres. The upper layers keep the platform's tracks.
   * - ``TAPCELL_TCL = block/tapcell.tcl``
     - ``cut_rows``, then ``tapcell`` with ``ipv_tap`` and half the
       template's reach rounded down to a whole number of sites
   * - ``FILL_CELLS = ipv_fill_2 ipv_fill_1``
     - Every gap is filled, because a gap of two sites leaves NWells too
       close (NW.b) and a wider one leaves NWell without a tie.
   * - ``NUM_CORES = 2``
     - The router's result may follow its thread count, so a fixed count
       keeps the block the same on every machine.

Timing
------

``block/constraint.sdc`` holds the timing contract of ``ipv_dxor4_1`` at
block level. PC has a period of 3.0 ns and a high phase of 2.0 ns, the longer
phase, because it holds the evaluation and the output buffers up to the latch
that reads them. Data is launched elsewhere by PC falling and reaches the
ports 0.3 to 0.5 ns after the edge. The outputs go to a latch that closes
when PC falls, with a setup of 0.1 ns. The SDC then calls
``ipvane_dxor4_nochange`` with both Liberty files, which holds the data pins
still while PC is high and checks both phases of PC against the widths
(:doc:`cells`).

``block/sta.tcl`` times one corner a run, because the procedure takes the
phases at PC from every corner that OpenSTA holds. It reads the routed
netlist, the parasitics and the SDC, reports how many drivers lack
parasitics, and prints the worst setup and hold slack. Hold includes the
non-change data checks.

``tests/test_block_sta.py`` compares the script's figures with a hand
calculation from the Liberty tables, on one ``ipv_dxor4_1`` between ports
with every slew on a table point. With the block's waveform the data pins
are the worst setup path, and with a high phase of 0.7 ns the outputs are.

Tap distance
------------

LU.a of the SG13G2 Layout Rules, section 7.2.2, limits the space from any
point of P+Activ in NWell to an NWell tie, and the row template states it as
``[tap] distance_um``. Until the decks' ``tap.distance`` rule exists,
``block/taps.py`` measures it on the routed DEF. It places each cell's GDS by
its DEF orientation, merges NWell over the block, and for every P+Activ
polygon finds the farthest point from the nearest tie in the same NWell. It
fails on a distance over the limit and on a P+Activ with no tie in its NWell.
``tests/test_taps.py`` holds a row at the limit, which passes, and the same
row with its tap one site farther, which fails.

Sign-off
--------

``signoff/ipvane.toml`` points its ``[routed]`` section at
``build/block/6_final.odb`` and ``6_final.gds``. The routed check confirms
that the block uses every cell as it is now drawn, and runs the kit's DRC and
an LVS of the whole block. It does not check the block's timing, antennas or
density. The report covers the first two, and nothing checks the density of
the block.

Results
-------

``reports/block.md`` holds the figures of the last recorded run: the instance
count per cell, the core and die size, the flow's run time, the worst setup
and hold slack at both corners, the largest tap distance and the antenna
violations after routing.
