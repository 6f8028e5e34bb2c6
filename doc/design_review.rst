Design review findings
======================

The design review found nine faults in the plan. We list each by its number
there, with its severity, our fix and the test or run that covers it. A
finding whose part is not built yet names that part of the architecture's
order of work.

.. list-table::
   :header-rows: 1
   :widths: 7 30 11 28 24

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The sky130hs config.mk, read after the design's, sets PLACE_SITE and
       TAP_CELL_NAME with a plain ``=``, so rows use the kit's site and tap.
     - blocks the release
     - ``override export`` for both in the design's config.
     - Not built yet, the routed block. Its test fails on any
       ``sky130_fd_sc_hs__`` master or any row not on ``ifl_hs``.
   * - DR2
     - A tap under the transistor cells' implant hints gets both implants,
       and Magic's DRC reads the n-tap as a p-tap (diff/tap.11).
     - blocks the release
     - Implant edges per kind of cell, reversed in the tap (see the row
       template). The draw step refuses any tap or diffusion under both
       implants.
     - ``check_implants`` in the draw step, with ``tests/test_draw.py``
       (straddling, wrong-implant and tap cases). ``signoff run`` in CI
       judges drc and abutment of ``ifl_tap_1`` beside ``ifl_sdfq_1``.
   * - DR3
     - Hdl21 writes the cell as ``.SUBCKT 42_`` and every instance with an
       extra ``x``.
     - blocks the release
     - The writer sets the subcircuit name to the cell name. The stick check
       removes exactly one ``x`` per level.
     - ``tests/test_schematic.py`` on real Hdl21 output and
       ``tests/test_netlist.py``.
   * - DR4
     - Width minima gated the device, not the finger, and the nfet floor of
       0.42 um rested on a false premise.
     - wrong result
     - ``imprintflops/rules.py`` computes the minima from the kit at run
       time and gates every finger, nfet 0.36 um, pfet 0.42 um. No step
       simulates a schematic with an nfet finger under 0.42 um.
     - ``tests/test_rules.py``, fingers at 0.35, 0.36, 0.41 and
       0.42 um, and missing or garbled kit files.
   * - DR5
     - netgen's pin verdict depends on the circuit order, and the report
       names neither input, so no precedence of classes fits both orders.
     - wrong result
     - ``--layout 1|2`` is required (exit 2 without it). Ports, device
       classes and counts come from both circuits, never from netgen's
       verdict.
     - Not built yet, the netgen report reader. Every case runs in both
       orders.
   * - DR6
     - Ranking by imbalance first keeps a candidate at 0.8 % and 31 ps skew
       over one at 0.9 % and 18 ps that meets both rows.
     - wrong result
     - Among candidates within the balance limit at both corners with a
       stated margin and within the CLK capacitance bound, keep the least
       worst-corner skew.
     - Not built yet, sizing. The neighbour test uses the same rule.
   * - DR7
     - The hs flop cannot go through ``signoff extract``, so the ss
       comparison would set two extraction flows side by side.
     - wrong result
     - Both cells extracted by one Magic script with the same settings, one
       bench at tt and ss. The tt Liberty column stays as a second source.
     - Not built yet, the comparison with sky130hs.
   * - DR8
     - 28 constraint arcs a corner on 7 x 7 tables with ten bisection steps
       come to 27,440 trials, about 73 minutes against a 12-minute line.
     - blocks the release
     - 3 x 3 constraint tables, a secant search seeded from the neighbouring
       point, and run counts written before the code. Release 2 is recounted
       before drives are added.
     - Not built yet, characterisation.
   * - DR9
     - One session per corner per candidate loads the models each time,
       about 19 s a candidate, up to 9 minutes for release 2.
     - costly
     - All candidates of a family in one deck per corner, each a renamed
       subcircuit, so the models load once per corner.
     - Not built yet, sizing.

Second review of the plan
-------------------------

A second review of the plan brought three cases found by reading the plan and
the specification.
Nothing was simulated for them. Each falls in a part that is not built yet,
so we adopt a rule for that part and list the case as pending.

.. list-table::
   :header-rows: 1
   :widths: 7 36 37 20

   * - case
     - failing case
     - rule we adopt
     - state
   * - 1
     - In ``ifl_edfq_1``, an enable edge near CLK whose right result is that
       Q keeps its value gives no Q edge, so the 10 % growth of CLK to Q has
       nothing to measure. This is 4 of the 12 arcs.
     - For arcs where Q must hold, bisect on the stored value and require the
       slave storage node to move by less than a stated share of VDD.
       Recount the trials against the budget of the design review, DR8.
     - not built yet, listed in ``signoff/pending``
   * - 2
     - Sizing never weighs CLK to Q or energy, and no limit holds either to
       the hs cells, so a slower cell can win on skew and sign off.
     - Before ranking by skew (the design review, DR6), sizing requires CLK
       to Q and energy per clock no worse than the hs cell's in the
       comparison bench at both corners. Any shortfall goes on
       ``signoff/pending``.
     - not built yet, listed in ``signoff/pending``
   * - 3
     - A layout missing one transistor whose nets still reach other devices
       has fewer devices but equal nets, ports and device classes, and no
       class of the reader fits.
     - The reader gets a class ``device`` for unequal device counts with
       equal nets and matching ports and device classes. A case with one
       transistor removed runs in both orders.
     - not built yet, listed in ``signoff/pending``
