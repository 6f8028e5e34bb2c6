Netgen report reader
====================

``imprintflops lvsread REPORT --layout 1|2`` reads the report that ``netgen
-batch lvs`` writes and prints the device and net counts of both circuits,
the causes it found, and one class. A netgen report names neither input
file, so ``--layout`` says which circuit is the layout. Open and short swap
meaning with it.

.. code-block:: text

   $ imprintflops lvsread deleted_wire.out --layout 1
   layout     ifl_sdfq_1: 34 devices, 27 nets
   schematic  ifl_sdfq_1: 34 devices, 26 nets
   class: open

It exits 0 on a match, 1 on any other class and 2 without ``--layout`` or on
a report it cannot read. The ``signoff`` lvs check does not use it. The
reader is for LVS runs of our own, such as the cases below and blocks of our
cells.

What it reads
-------------

netgen compares each subcell first and the top last, so the last subcircuit
summary in the report is the top. The reader takes from it:

- the device classes of each circuit with their counts before parallel
  devices merge, and the numbers of devices and nets after it
- the result line, a match (unique or with symmetries) with or without port
  and property errors, or no match
- the nets with no matching net, with their fanout
- the pin table that follows, and whether netgen closed it or cut it short
- the final result, and whether property errors were found

A cell of the top is a class that was compared as a subcircuit earlier in
the report. The cell count is the number of such instances in the layout's
top.

The reader fails (exit 2), naming what it could not read, on an empty file,
a file that is not UTF-8, a missing subcircuit summary, pin table or result
line, a summary cut before its counts, a count that is not a number, a row it
cannot read, a final result that is missing or given twice, and two
comparisons of the top pair of circuits.

Classes
-------

The rules apply in this order. The first that holds gives the class.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - class
     - when
     - example (case, layout first)
   * - setup
     - A device class is in one circuit only. Or a closed pin table has a
       port of the layout that the schematic lacks, or more schematic ports
       missing from the layout than the layout has nets fewer. Or a net with
       no match is named by a label and reaches only transistor bodies. Or
       the top has two cells or more and the net difference is a multiple of
       the cell count, at least one per cell.
     - ``cdl_device_names``: nfet_01v8 and pfet_01v8 in the schematic only
   * - match
     - The final result is a match, the top's result is a unique match, and
       no property error was found.
     - ``clean_match``: 34 devices and 26 nets on both sides
   * - property
     - Property errors were found, or the top matched with property errors.
     - ``finger_removed``: out_n is 0.55 um in the layout and 1.10 um in the
       schematic
   * - open
     - The layout has more nets than the schematic.
     - ``deleted_wire``: 27 nets against 26
   * - short
     - The layout has fewer nets than the schematic.
     - ``rail_strap``: 25 nets against 26
   * - device
     - The net counts are equal and the device counts differ after parallel
       devices merge.
     - ``device_lost``: 33 devices against 34, 26 nets on both sides
   * - swap
     - The counts are equal and there is no match.
     - ``sce_scd_swap``: 34 devices and 26 nets on both sides

Open and short come before device because a short can put two devices in
parallel, and netgen then merges them. In ``signal_short`` Q is shorted to
slave_n, out_n merges with slv_n and out_p with slv_p, and the layout has 32
devices and 25 nets against 34 and 26. With device first, as the reader was
written at first, it read as device in both orders. A device lost from a
cell of ours leaves every net on some other device, so the net counts stay
equal (``device_lost``).

A net difference of exactly the cell count fits a setup fault in every cell
and as many opens or shorts, so the reader prints both, ``class: setup or
short``. A difference that is not a multiple of the cell count is never
setup by this rule, nor is any difference with one cell.

How netgen's behaviours are allowed for
---------------------------------------

Each behaviour was seen in the runs of the cases below.

- After a topology mismatch netgen pairs pins that are fine with the wrong
  ones (``VNB | VGND **Mismatch**`` in ``device_lost``). The reader never
  reads that verdict. It compares the sets of port names of the two columns.
- netgen cuts the pin table short in some runs (``missing_body_pins_cell``
  with the layout first, ``rail_strap`` with the schematic first) and then
  prints "Cell pin lists are equivalent." The reader compares ports only in a
  table that netgen closed with its rule line, and says so in a note
  otherwise.
- The same fault ends in "Netlists do not match." in one order and in "Top
  level cell failed pin matching." in the other (``rail_strap``,
  ``block_deleted_wire``). The class comes from the counts and names, not
  from the last line.
- Magic drops a port that a short joins to another. Its extraction of
  ifl_sdfq_1 with a met1 strap from VPWR to VGND has no VGND port. A port
  missing from the layout is therefore no setup cause while the layout has
  at least that many nets fewer.
- Two inputs swapped under other port names (``inputs_swapped``) give a
  unique match and a failed pin table. That reads as swap.
- One parallel finger removed merges to a device of the wrong width, a
  property error with a final match (the design review, DR19).
- Plain model names on one side and ``sky130_fd_pr__`` names on the other
  give 162 nets against 162 in one order and 26 against 136 in the other.
  Only the class names in the summary show the cause.
- Escaped brackets match uniquely and then fail the pin table, ``D[0]``
  against ``D\[0\]``. The reader names the ports that differ only by their
  escapes.
- A hierarchical run compares each subcell first. A subcell that does not
  match is flattened, and the top is compared again as transistors
  (``block_device_lost``, 132 devices against 136). The last comparison
  counts.

Cases
-----

``tests/cases/lvs/`` holds one folder a case, with ``layout.spice``,
``schematic.spice`` and ``case.toml`` (the top cells, the expected class and
counts). ``tests/cases/lvs/write_cases.py`` writes all of them from the
committed CDL view of ifl_sdfq_1. The layout side is written the way Magic
extracts the cell: ``sky130_fd_pr__`` devices named X0 onwards, the output
fingers apart, and internal nets named after a corner of their shape. Block
cases are a scan chain of four flops, ``ifl_chain``.

``tests/test_lvsread.py`` runs ``netgen -batch lvs`` with the kit's
``sky130A_setup.tcl`` on every case in both orders, reads each report with
the right ``--layout``, and holds the class and counts to ``case.toml``. A
case that the reader gets wrong stays in as a strict xfail, listed in
``signoff/pending``. One case is such a listed miss (below).

Classes read in the run of ``tests/test_lvsread.py`` on netgen 1.5.321:

.. list-table::
   :header-rows: 1
   :widths: 24 44 16 16

   * - case
     - fault
     - layout first
     - schematic first
   * - clean_match
     - none
     - match
     - match
   * - missing_body_pins
     - block whose netlist leaves each flop's VPB and VNB on a net of its own
       (13 nets against 21)
     - setup
     - setup
   * - missing_body_pins_cell
     - schematic without VPB and VNB, bodies on the rails (26 nets against 24)
     - setup
     - setup
   * - escaped_brackets
     - block with ``D\[0\]`` in the schematic
     - setup
     - setup
   * - cdl_device_names
     - schematic from the CDL view
     - setup
     - setup
   * - deleted_wire
     - drain of din_p cut from mux_o
     - open
     - open
   * - rail_strap
     - VGND strapped to VPWR, VGND port dropped
     - short
     - short
   * - sce_scd_swap
     - SCE and SCD gates swapped in the scan mux stack
     - swap
     - swap
   * - device_lost
     - fbm_n1 missing
     - device
     - device
   * - finger_removed
     - one finger of out_n missing
     - property
     - property
   * - inputs_swapped
     - block with D[0] and D[1] swapped
     - swap
     - swap
   * - signal_short
     - Q shorted to slave_n, two pairs of devices merged
     - short
     - short
   * - layout_without_ports
     - block whose layout top has no ports
     - setup
     - setup
   * - layout_without_ports_strap
     - block without layout ports and with VGND strapped to VPWR
     - setup
     - short (listed miss)
   * - block_deleted_wire
     - block with the scan wire into the third flop cut
     - open
     - open
   * - block_device_lost
     - block whose layout flop lacks fbm_n1
     - device
     - device

The same test also reads edited copies of six reports: a two-cell top one,
two, three and four nets apart (short, setup or short, short, setup), a
one-cell top one net apart (short), the deleted wire with each side as the
layout (open, short), the strap with its net counts made equal (setup, as
VGND is then missing from the layout with no short to explain it), the
unmatched body nets with unlabelled names (open), the block without layout
ports (no port named for the layout), a match with property errors, a match
with symmetries and a failed subcell. Reports cut in the summary, with a
count that is not a number, with bytes that are not UTF-8, without a final
result, summary or pin table, and with the top compared twice each fail.

The listed miss has two faults at once. With the schematic first netgen
cuts the pin table short after one row, so the reader cannot see that the
layout has no ports, and the strap alone reads as short. With the layout
first it reads setup. Both faults are there, and the reader prints one class.

A routed block
--------------

We ran netgen on the 32-flop scan chain of ``make block`` in the
development build, outside the test, and read the reports with the reader of
commit c1e8536. The layout side is Magic's
hierarchical extraction of the block's final GDS, the schematic side the
netlist that OpenROAD writes from the final database with power pins
(``write_verilog -include_pwr_gnd``), read after the Hdl21 SPICE cells. Every
ifl_sdfq_1 subcell matched uniquely. The top has 32 devices, as Magic writes
no subcircuit for the fills and taps, and netgen flattens their empty cells
on the schematic side.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - run
     - nets, layout : schematic
     - layout first
     - schematic first
   * - extracted with ``port makeall``
     - 69 : 69
     - match
     - match
   * - extracted without it, so the top has no ports
     - 69 : 69
     - setup
     - setup
   * - with ``port makeall``, CDL views as the schematic cells
     - 4965 : 4965 (layout first), 613 : 4352 (schematic first)
     - setup
     - setup
   * - with ``port makeall``, one met2 run of q[5] deleted
     - 70 : 69
     - open
     - open
   * - with ``port makeall``, a met1 strap between the rails
     - 68 : 69
     - short
     - short
   * - without ports, the met2 run deleted
     - 70 : 69
     - setup
     - setup
   * - without ports, the strap
     - 68 : 69
     - setup
     - short

The flow's GDS carries the top's pin names as text only, so Magic writes no
ports without ``port makeall``. The last row led to the listed miss above.
Those runs also showed the reader naming netgen's "(no pins)" row as a port
of the layout. It now reads it as no pin, and
``test_layout_without_pins_names_no_port`` holds it there.

Real extractions of our faults
------------------------------

We also read the reports of three faults on real extractions, outside the
test. Magic's ``ext2spice lvs`` of ifl_sdfq_1 drawn with the rail_strap and
the deleted_wire patches of commit 85859f0, against the schematic of the
build, and the extraction of the built cell by ``signoff extract``, its
capacitors left out, against the schematic that the missing_body_pins patch
writes. They read short (25 nets against 26), open (27 against 26) and
setup (VPB and VNB only in the layout) in both orders.

Faults
------

Four faults of ``signoff/imprintflops.toml`` go with the reader. Each is a
patch in ``tests/faults`` whose first lines say it is a deliberate test bug,
and each build routes at most once, on the committed seed.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - fault
     - patch
     - must fail
   * - rail_strap
     - ``imprintflops draw`` adds a met1 strap 0.14 um wide up the left edge
       of ifl_sdfq_1 from VGND to VPWR
     - ``lvs`` of ifl_sdfq_1
   * - deleted_wire
     - ``imprintflops draw`` leaves out one li1 node of a straight signal
       run, and the steps on either side of it (on seed 1, sce_n at 0.24,
       0.74 um)
     - ``lvs`` of ifl_sdfq_1
   * - missing_body_pins
     - the schematic writer turns VPB and VNB into inner nets
     - ``lvs`` of ifl_sdfq_1
   * - reader_escapes_cdl_names
     - the reader takes the escapes off port names and the kit's prefix off
       device classes before it compares them
     - the ``escaped_brackets`` and ``cdl_device_names`` cases of
       ``tests/test_lvsread.py``

A single step left out of a wire is bridged again by the drawing's notch
fill, which is why the deleted wire takes out a whole node.
