Routed block
============

The first block is a scan chain of 16 ``ifl_sdfq_1``, placed and routed by
OpenROAD-flow-scripts on the sky130hs platform with our cells only. It shows
that the library abuts and routes in a real block, and ``signoff``'s routed
check runs DRC and LVS on its final GDS.

Design
------

``block/netlist.py`` writes the structural netlist, which the flow takes in
place of synthesis (``SYNTH_NETLIST_FILES``), so no synthesis chooses a cell.
``make block`` writes it with 16 flops.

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
   * - ``d[15:0]``
     - input
     - D of ``flop_N``
   * - ``scan_out``
     - output
     - Q of ``flop_15``

Q of each flop drives SCD of the next. The platform's tapcell script places
``ifl_tap_1`` and the filler step fills each gap with our fills, widest first.
``block/constraint.sdc`` sets a 10 ns clock and 2 ns port budgets, which the
flow times with the flop's tt Liberty.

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
     - 40, 0.60
     - 16 flops over 11 rows, with gaps for every fill width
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

With the flop's Liberty read, ``report_metrics`` ran in each of three runs of
``make block`` pinned to two cores, on the cells and libraries of commit
795599d, so the flow's own report is back. The first and the last report
gave the same figures, and the middle one was not kept.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - figure
     - value
   * - worst setup slack at 10 ns
     - 7.73 ns
   * - worst hold slack
     - 0.37 ns, ``flop_8`` to ``flop_9`` through SCD
   * - least clock period
     - 2.27 ns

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

``imprintflops block`` reads the final database in OpenROAD and fails on any
``sky130_fd_sc_hs__`` master, on any row whose site is not ``ifl_hs``, and on
any violation that OpenROAD's detailed-route checker finds in the database.
``make block`` runs it after the flow. ``tests/test_block.py`` runs it on
cases in ``tests/cases/block/``.

``signoff run`` then judges the block in its routed check: the block uses
every row cell as now drawn, and its GDS passes Magic's and KLayout's DRC and
LVS against the database's netlist. That check leaves out timing, antennas
and density.

Results
-------

From ``make test`` in the CI run of commit 5fec36b, on a clean clone pinned to
two cores. The flow is deterministic, and the stage databases' checksums were
the same in the runs before it.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - figure
     - value
   * - flops, rows
     - 16, 11 rows on ``ifl_hs`` (6 R0, 5 MX), 80 sites each
   * - die, core
     - 41.17 x 41.17 um, 38.40 x 36.63 um
   * - utilisation of the core, fills left out
     - 45.1 %
   * - masters in the final database
     - ``ifl_sdfq_1`` 16, ``ifl_tap_1`` 13, ``ifl_fill_8`` 47, ``ifl_fill_4``
       15, ``ifl_fill_2`` 15, ``ifl_fill_1`` 17, no kit master
   * - detailed route
     - 0 violations, 528 um of wire (met1 196, met2 230, met3 101), 186 vias
   * - ``imprintflops block`` on ``6_final.odb``
     - 0 violations
   * - ``signoff`` routed
     - passes: every row cell used as drawn, Magic and KLayout DRC clean.
       ``signoff run --only routed -v`` on the same database prints
       "lvs: 512 devices match"
   * - flow stages, s
     - synthesis 2, floorplan 8, placement 11, CTS 2, global route 4,
       detailed route 4, fill 4, merge 3, report 3, 41 in all
   * - ``make block`` with the flow's own overhead
     - 78 s
