Design review findings
======================

The design review found eighteen faults in the plan. We list each by its number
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
     - ``override export`` for both in ``block/config.mk``.
     - ``imprintflops block`` on the block's final database in ``make
       block``, which fails on any ``sky130_fd_sc_hs__`` master, any row
       not on ``ifl_hs`` or any routing violation.
       ``tests/test_block.py`` runs it on a kit master, a row on ``unit``, a
       violation and a missing or garbled database, each of which fails.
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
     - ``imprintflops lvsread`` (``doc/lvsread.rst``). ``tests/test_lvsread.py``
       runs each of the sixteen cases of ``tests/cases/lvs`` through netgen
       in both orders, among them a deleted wire, a strap and missing body
       pins, and reads the deleted wire's report with each side as the
       layout. A run without ``--layout`` exits 2.
   * - DR6
     - Ranking by imbalance first keeps a candidate at 0.8 % and 31 ps skew
       over one at 0.9 % and 18 ps that meets both rows.
     - wrong result
     - Among candidates within the balance limit at both corners with a
       stated margin and within the CLK capacitance bound, keep the least
       worst-corner skew.
     - ``imprintflops/choice.py``, with ``tests/test_choice.py`` (a
       candidate just past the margin and just past the CLK bound, and
       unequal skews in both orders). ``imprintflops size sdfq`` and the
       neighbour run of ``make test`` use it.
   * - DR7
     - The hs flop cannot go through ``signoff extract``, so the ss
       comparison would set two extraction flows side by side.
     - wrong result
     - Both cells extracted by one Magic script with the same settings, one
       bench at tt and ss. The tt Liberty column stays as a second source.
     - ``imprintflops/magic/extract.tcl`` extracts both cells and
       ``tests/test_extract_script.py`` holds it to ``signoff extract``. The
       kit_sdfq_1 bench runs both at tt and ss, and ``doc/comparison.rst``
       keeps the tt Liberty column.
   * - DR8
     - 28 constraint arcs a corner on 7 x 7 tables with ten bisection steps
       come to 27,440 trials, about 73 minutes against a 12-minute line.
     - blocks the release
     - 3 x 3 constraint tables, a secant search seeded from the neighbouring
       point, and run counts written before the code. Release 2 is recounted
       before drives are added.
     - ``imprintflops char`` searches 3 x 3 tables from a plane through the
       points found before each. ``doc/characterisation.rst`` counted the
       runs before the code and gives the measured 1,388 and 1,360 runs a
       corner.
   * - DR9
     - One session per corner per candidate loads the models each time,
       about 19 s a candidate, up to 9 minutes for release 2.
     - costly
     - All candidates of a family in one deck per corner, each a renamed
       subcircuit, so the models load once per corner.
     - ``imprintflops/size.py`` writes one deck a corner with the kit's flop
       and every candidate, each under its own subcircuit name, and
       ``tests/test_size.py`` checks the deck. ``doc/sizing/sdfq.rst`` gives
       the run.
   * - DR10
     - OpenROAD warns ODB-0220 on the NOWIREEXTENSIONATPIN line of every LEF
       that Magic writes, and VPB and VNB have no shape once the wells leave
       the ports.
     - blocks the release
     - ``finish.tcl`` drops the line. ``signoff run --only lef`` refused the
       kit's met1 squares for VPB and VNB ("PIN VNB is off its net's met1"),
       so the two have no shapes and are the test's only exception.
     - ``tests/test_lef_openroad.py`` reads every committed LEF into
       OpenROAD with the hs technology LEF and fails on any warning.
   * - DR11
     - Pin access gated after the seed search, before a LEF exists, stops a
       build that a later seed would pass.
     - blocks the release
     - The router counts a pin short of an mcon site on two met1 tracks as a
       fault, and the draw checks it again before it accepts a route.
       ``imprintflops access`` confirms it on the LEF after Magic. Fault
       builds leave it out.
     - ``tests/test_draw.py`` (a pin one node past the limit and at it),
       ``tests/test_access.py``, and ``make test``, which runs the access
       target on every row cell.
   * - DR12
     - The sizing fallback kept the fastest candidate and dropped energy,
       CLK capacitance and skew.
     - wrong result
     - Within the balance and CLK capacitance bounds, keep the least worse
       ratio to the kit at the worse corner, then the least skew. Sizing
       fails without the kit's netlist.
     - ``imprintflops/choice.py`` ranks by the worse of both ratios at the
       worse corner, and ``tests/test_choice.py`` holds it in both orders.
       ``imprintflops size`` stops with "the kit's netlist cannot be built"
       (``tests/test_size.py``).
   * - DR13
     - The CI budget left out drawing and redrawing, each a 16-seed search.
     - costly
     - Every build routes once on the seed committed with the stick or with
       the fault's patch, and fails naming the seed when it does not route.
       The budget has lines for drawing, pin access and redraws.
     - ``tests/test_draw.py`` (a seed that does not route is named). Times
       pinned to two cores are in each closing note.
   * - DR14
     - The sky130hs config.mk overrides the tie and buffer cells after the
       design's config, and repair_tie_fanout silently finds no tie.
     - wrong setting
     - ``override export`` for TIEHI, TIELO and MIN_BUF in the block's config,
       and the block test checks the floorplan log for our tie cell.
     - Partly built. The block test, ``imprintflops block`` with
       ``tests/test_block.py``, fails on any kit master in the final
       database, so a kit tie or buffer placed by the flow fails it. The
       overrides and the log check wait for ``ifl_tie_1`` and
       ``ifl_clkbuf_2`` (step 8), and ``signoff/pending`` lists each.
   * - DR15
     - No horizontal poly jumper fits between gate columns whose poly runs
       straight through the channel.
     - blocks the release
     - n and p gates are separate poly that the router may join in the
       channel or leave apart, poly contacts may sit anywhere in the channel
       and halfway between rows, and a cell may take two inner met1 tracks
       kept clear of its pins. ``ifl_sdfq_1`` takes tracks 2 and 6.
     - ``make`` draws ``ifl_sdfq_1`` and ``signoff run`` passes drc and lvs
       on it. The met1 row stays in ``signoff/pending``.
   * - DR16
     - An exact router cannot prove a stick unroutable in the CI budget.
     - costly
     - We did not adopt an exact router. A CP-SAT model, tried during the
       issue and not committed, was still undecided on the whole flop after
       30 minutes. The negotiated router fails after 400 iterations,
       reported as no routing with the nets still crossing, never as a proof.
     - ``tests/test_draw.py`` (an unroutable cell fails naming the seed and
       the nets).
   * - DR17
     - CP-SAT gives different layouts on different machines.
     - blocks the release
     - The router has no solver. Its only randomness is Python's
       ``random.Random`` on the committed seed, and it iterates in a fixed
       order.
     - ``tests/test_draw.py`` draws the same text in two processes with
       different string hashing, and ``[[rebuilt]]`` compares the committed
       .mag with the one built in CI.
   * - DR18
     - Counting only diffusion contacts missed the crossings that gates
       force.
     - wrong result
     - Gates count on the channel ring, and each forced pair is printed with
       the poly that could carry it. A pair with none fails.
     - ``tests/test_check.py``: sce_n against mux_b, Q against mux_b (two
       nets that drive no gate), and a crossing with no poly.

Second review of the plan
-------------------------

A second review of the plan brought three cases found by reading the plan and
the specification.
Nothing was simulated for them. Each fell in a part that was not built yet,
so we adopted a rule for that part. Cases 2 and 3 are built. Case 1 stays
listed as pending.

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
     - built in ``imprintflops/choice.py`` and run by ``imprintflops size``
       (``doc/sizing/sdfq.rst``). No drawn candidate reaches the kit, and
       the shortfall stands in ``signoff/pending``
   * - 3
     - A layout missing one transistor whose nets still reach other devices
       has fewer devices but equal nets, ports and device classes, and no
       class of the reader fits.
     - The reader gets a class ``device`` for unequal device counts with
       equal nets and matching ports and device classes. A case with one
       transistor removed runs in both orders.
     - built in ``imprintflops/lvsread.py``. ``device_lost`` (33 devices
       against 34, 26 nets on both sides) reads as device in both orders in
       ``tests/test_lvsread.py``

Third review of the plan
------------------------

The third review read the changed plan of the row template, the writers,
sizing, the reader and the block against the requirements and brought four
faults. We take its fixes. DR21 is built with the dense block, DR20 and DR22
with sizing, and DR19 with the netgen report reader.

.. list-table::
   :header-rows: 1
   :widths: 7 30 11 28 24

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR19
     - One layout nfet drawn as two fingers with one deleted. netgen prints
       a unique match with property errors, and a reader that keys on the
       final result calls it a match.
     - wrong result
     - A match needs a final match and no property error. The cases hold one
       parallel finger removed and one device lost, each in both orders.
     - ``imprintflops lvsread``. The cases ``finger_removed`` (property)
       and ``device_lost`` and ``block_device_lost`` (device) run in both
       orders in ``tests/test_lvsread.py``, which also reads a matching
       report with "Property errors were found." added as property.
   * - DR20
     - No candidate reaches the kit, and ranking by the worse ratio and then
       skew keeps 1.135 at 60 ps over 1.140 at 20 ps.
     - wrong result
     - Candidates within 0.02 of the least worse ratio count as equal, and
       the least worst-corner skew decides among them. The neighbour test
       uses the same band.
     - ``imprintflops/choice.py``, with a pair just inside and one just
       outside 0.02 in ``tests/test_choice.py``. The neighbour run uses the
       same function.
   * - DR21
     - Left to the placer, a flop ended 1 of 24 row ends at 32 flops and
       none of 26 at 36, so a test that demands one fails a clean block.
     - fails a correct block
     - A ``POST_TAPCELL_TCL`` hook places one flop, FIXED, against the core
       edge of a row with room after its tap, and the block test checks
       that instance.
     - ``block/`` and ``imprintflops block`` in ``make block``, with
       ``tests/test_block.py``
   * - DR22
     - Ten drawn sizing neighbours a family and 7.5 constraint trials a
       point overrun CI on two cores.
     - blocks CI
     - CI draws only the chosen point and builds the neighbours as
       width-scaled copies of its extraction. Characterisation is counted at
       7.5 trials a point.
     - the count in ``doc/characterisation.rst``. ``make neighbours`` in
       ``make test`` builds the neighbours from the chosen point's
       extraction, and its time on two cores is in ``doc/sizing/sdfq.rst``.
