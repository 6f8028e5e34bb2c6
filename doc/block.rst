Routed block
============

The block is a scan chain of 32 ``ifl_sdfq_1``, placed and routed by
OpenROAD-flow-scripts on the sky130hs platform with our cells only, at a core
utilisation of 60 % or more and with one flop fixed at a row end. It shows that
the library abuts and routes in a block as dense as a real one, and
``signoff``'s routed check runs DRC and LVS on its final GDS.

Design
------

``block/netlist.py`` writes the structural netlist, which the flow takes in
place of synthesis (``SYNTH_NETLIST_FILES``), so no synthesis chooses a cell.
``make block`` writes it with ``BLOCK_FLOPS`` flops, 32, on every run, so that
``make block BLOCK_FLOPS=64`` builds a larger chain.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - port
     - direction
     - connects to
   * - ``clk``
     - input
     - CLK of every flop
   * - ``scan_enable``
     - input
     - SCE of every flop
   * - ``scan_in``
     - input
     - SCD of ``flop_0``
   * - ``d[31:0]``
     - input
     - D of ``flop_N``
   * - ``scan_out``
     - output
     - Q of ``flop_31``

Q of each flop drives SCD of the next. The platform's tapcell script places
``ifl_tap_1`` and the filler step fills each gap with our fills, widest first.
``block/constraint.sdc`` sets a 10 ns clock and 2 ns port budgets, which the
flow times with the flop's tt Liberty.

Row-end flop
------------

A flop that ends a row has no neighbour beyond its edge, so its n-well must
enclose its p-diffusion on its own (diff/tap.8, see "Row template" in
imprintflops architecture). Left to the placer, a flop ended 1 of 24 row ends
at 32 flops and none of 26 at 36 (the design review, DR21). The hook
``block/row_end_flop.tcl`` therefore places one flop before placement, so that
every block draws that case.

The platform's ``tapcell`` step (``-distance 14``) places taps like this:

- in the bottom and top rows, every 29 sites (13.92 um), the first 13.92 um
  from the row's start;
- in the other R0 rows every 58 sites (27.84 um), the first 13.92 um from the
  start, and in the other MX rows every 58 sites, the first 27.84 um from the
  start;
- no tap at a row's start, and the last tap where the pitch ends, so the room
  after it changes with the core width.

The hook runs as ``POST_TAPCELL_TCL``, after the taps and before placement. It
takes the first ``ifl_sdfq_1`` by name (``flop_0``), takes the lowest row whose
last tap leaves at least the flop's width to the right core edge, and places
the flop there against the edge in the row's orientation, FIXED. It fails the
flow when no row has the room. The placer and the detailed placer then work
around it.

Flow settings
-------------

``block/config.mk`` holds the design's settings. The platform's files are read
where they lie. ``make block`` runs the flow with ``WORK_HOME`` under
``build/block`` on the cores that ``nproc`` reports, and points KLayout's and
Yosys's own folders there too, so that nothing is written outside ``build/``.

.. list-table::
   :header-rows: 1
   :widths: 32 26 42

   * - variable
     - value
     - because
   * - ``PLACE_SITE``, ``TAP_CELL_NAME``
     - ``ifl_hs``, ``ifl_tap_1``, by ``override export``
     - the platform's config.mk is read after ours and sets both with a plain
       ``=`` (the design review, DR1)
   * - ``ADDITIONAL_LIBS``
     - ``build/lib/imprintflops__tt_025C_1v80.lib``
     - the flop's timing, and the tap and fills by area
   * - ``DONT_USE_CELLS``
     - ``sky130_fd_sc_hs__*``
     - no kit cell in the block
   * - ``FILL_CELLS``
     - our four fills
     - the kit's fills stand on the ``unit`` site. The platform sets this with
       ``?=``, so ours hold
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 60, 0.70
     - the density of a real block. 0.70 is the least target that global
       placement takes at this size: at 0.60 it warns (GPL-0302) and
       raises the target to 0.70
   * - ``POST_TAPCELL_TCL``
     - ``block/row_end_flop.tcl``
     - a flop always ends a row (see above)
   * - ``GDS_LAYER_MAP``
     - ``block/sky130.map``
     - see below
   * - the settings of the next table
     -
     - we have no buffer with a Liberty view yet

The flow needs a buffer and a clock buffer with Liberty views for port
buffering, timing-driven placement, ``repair_design``, CTS and
``repair_timing``. Until ``ifl_clkbuf_2`` and ``ifl_inv_1`` have them, the
block runs with the settings below, and the first block's clock is routed as
a plain net with no clock tree. Each setting is a row of ``signoff/pending``
that names the cell it waits for.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - setting
     - effect
   * - ``DONT_BUFFER_PORTS = 1``
     - no port buffers
   * - ``GPL_TIMING_DRIVEN = 0``
     - placement by wirelength only
   * - ``SKIP_CTS_REPAIR_TIMING = 1``, ``SKIP_INCREMENTAL_REPAIR = 1``
     - no timing repair
   * - ``PRE_RESIZE_TCL = block/no_repair_design.tcl``
     - ``repair_design`` does nothing
   * - ``PRE_CTS_TCL = block/no_clock_tree.tcl``
     - ``clock_tree_synthesis`` does nothing

Timing
------

The flow's own report of the run in Results, on the flop's tt Liberty:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - figure
     - value
   * - worst setup slack at 10 ns
     - 7.72 ns, ``flop_31`` to ``scan_out``
   * - worst hold slack
     - 0.37 ns, ``flop_24`` to ``flop_25`` through SCD
   * - least clock period
     - 2.28 ns

The clock enters at the port with no slew and no tree, so every flop sees it
at once and the table's fastest CLK slew applies.

The tie and buffer cells (``TIEHI_CELL_AND_PORT``, ``TIELO_CELL_AND_PORT``,
``MIN_BUF_CELL_AND_PORTS``, DR14) still name the platform's cells. The chain
has no constant and nothing is buffered, so neither is placed.

GDS layers
----------

The platform's KLayout technology file maps no LEF or DEF routing layer to a
GDS number in KLayout 0.30.8. The flow's first GDS carried every route and pin
on layers 1 to 12, which no deck reads, and ``signoff``'s LVS found the
clock, data and supply nets open at every flop. ``block/sky130.map`` maps
li1, met1 to met5 and their vias to the kit's drawing layers and pin labels to
the kit's label layers, and the flow reads it through ``GDS_LAYER_MAP``.

Checks
------

``imprintflops block`` reads a database in OpenROAD
(``imprintflops/openroad/block.tcl``), runs the detailed router's checker on
it, and fails on:

- any ``sky130_fd_sc_hs__`` master, and any row whose site is not ``ifl_hs``;
- any signal net without a wire. A database of the global-routing stage has
  guides but no wires, and once passed the check with zero violations;
- a block without a fixed ``ifl_sdfq_1`` that alone reaches a row's end at the
  core edge. Two instances that reach one row end (a tap beside the flop at
  the edge) fail on their own line;
- any violation that the checker finds.

It prints how many row ends a flop holds and which fixed flop ends a row at
the core edge. A report line that it cannot read, a count of instances or
nets that disagrees with the lines listed, a missing file, tool or section, a
crash and a time-out end in an error, never a pass. ``make block`` runs it on
``6_final.odb``.

``tests/test_block.py`` runs it on the DEF cases of
``tests/cases/block/cases.py`` and on report lines, and, after ``make block``
(``pytest -m built``), on the built block's databases: ``6_final.odb`` passes,
and ``5_1_grt.odb``, a copy with the wire of ``scan_enable`` taken out
(``unroute_net.tcl``) and copies with the row-end flop no longer fixed or one
site from the edge (``move_flop.tcl``) fail.

``signoff run`` then judges the block in its routed check: the block uses
every row cell as now drawn, and its GDS passes Magic's and KLayout's DRC and
LVS against the database's netlist. That check leaves out timing, antennas
and density.

Results
-------

From ``taskset -c 0,1 make block`` at commit 5bce45b, on the cells and
libraries that ``make`` built from that commit, with the n-well past the
cells' side edges and each pin one wide li1 rectangle.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - figure
     - value
   * - flops, rows
     - 32, 12 rows on ``ifl_hs`` (6 R0, 6 MX), 93 sites each
   * - die, core
     - 47.23 x 47.23 um, 44.64 x 39.96 um
   * - utilisation of the core, fills left out
     - 70.7 %
   * - masters in the final database
     - ``ifl_sdfq_1`` 32, ``ifl_tap_1`` 21, ``ifl_fill_8`` 23, ``ifl_fill_4``
       25, ``ifl_fill_2`` 11, ``ifl_fill_1`` 21, no kit master
   * - row ends that a flop holds
     - 3 of 24, among them ``flop_0``, fixed by the hook at the right end of
       ``ROW_1``
   * - detailed route
     - 0 violations, 1337 um of wire (met1 616, met2 573, met3 147), 348 vias
   * - ``imprintflops block`` on ``6_final.odb``
     - 67 signal nets, 0 without a wire, 0 violations
   * - flow stages, s
     - 53 in all, 10 of them detailed route

``signoff run signoff/imprintflops.toml --only routed -v`` on the same
database passed: every row cell is used as now drawn, LVS matched 1024
devices, and Magic's and KLayout's DRC found no violation. On the drawing of
commit 17cfca3, whose n-well stopped at the cell edges, the same check failed
on 8 diff/tap.8 markers at the right core edge inside ``flop_0``.

Pin shapes in larger blocks
---------------------------

The same chains, before and after the pins became one wide rectangle each,
with ``CORE_UTILIZATION`` 60 and the ``PLACE_DENSITY`` given, without the
row-end hook, on two cores. Before is the LEF of commit d2018c0, after that of
commit 335cef6. Each cell gives the li1 markers that ``imprintflops block``
found on ``6_final.odb``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 34 34

   * - flops
     - density
     - before
     - after
   * - 32
     - 0.60, 0.70, 0.80
     - 0, 0, 0
     - 0, 0, 0
   * - 64
     - 0.60
     - 1, SCE of ``flop_6``
     - detailed placement failed (DPL-0036)
   * - 64
     - 0.70
     - 0
     - 0
   * - 64
     - 0.80
     - 1, SCE
     - 0
   * - 128
     - 0.60, 0.80
     - 0, 0
     - 0, 0
   * - 128
     - 0.70
     - 0
     - global route failed: antenna repair placed the platform's diode, which
       stands on the kit's site (DPL-0033)

Each marker sat where the router's 0.17 um li1 via pad filled the bar of an
L-shaped SCE pin and stopped 0.07 um short of the joint with its leg. Magic
and KLayout flagged nothing there. The two runs that did not finish failed
before detailed routing, on placement at this density and on the platform's
antenna diode, which the block cannot use.
