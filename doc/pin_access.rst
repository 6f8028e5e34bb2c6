Pin access
==========

A block router must reach every signal pin of a cell from met1 or above. We
measure that on the finished LEF with OpenROAD's detailed router, the same one
that routes the block. ``make test`` fails a cell with a signal pin that the
router reaches on fewer than two access points.

How we measure
--------------

``imprintflops access CELL`` reads the sky130hs technology LEF and our views,
``build/lef/site.lef`` and ``build/lef/CELL.lef``. ``--lef`` replaces the two
views, so that a kit cell can be measured from the platform's merged LEF, and
``--macro`` names a macro other than CELL. For each orientation that a row
gives a cell, R0 and MX, one OpenROAD run on one thread:

- places the cell alone, four sites in from the left and one row up, in a die
  that is the cell plus eight sites wide and three rows of the cell's own site
  high
- makes the platform's tracks by sourcing its ``make_tracks.tcl`` where it
  lies, and sets the signal layers to met1 to met5
- gives every signal pin its own net, as the detailed router looks for access
  only on pins with a net. VPWR, VGND, VPB, VNB and any other pin of USE POWER
  or GROUND is not counted
- runs ``pin_access`` and counts, pin by pin, the access points that it stored
  in the database

A pin with no access point at all stops ``pin_access`` with DRT-0073. The
command then runs that orientation again with the pin off its net and reports
zero for it. It prints a table of access points by pin and orientation. It
exits 1, naming the pin and the orientation, when a signal pin has fewer than
two in either orientation, and 2 when it cannot run: no openroad, a missing or
unreadable LEF, an OpenROAD error, a report line it cannot read, or a run past
its 600 s crash guard. Each call keeps its runs in its own temporary folder.

The router tries the positions on a pin kind by kind, the cheapest first (on
a track, half-way between tracks, centred, at the pin's edge, next to the pin),
and stops at the first kind that gives the pin three points apart, its default
minimum for a standard-cell pin (``pin_access -min_access_points``). A count
of three or more therefore says that the pin can be reached, not how many
tracks reach it, while a count of one or two means that every kind was tried.
In the test cell ``ifl_case_clear`` pin A gets three points, on the met1 track
over its middle and half-way to the tracks on either side. In
``ifl_case_two``, whose obstruction covers that middle track, it gets two
others, on the tracks at the pin's ends. We read those coordinates in a
separate OpenROAD run of the same cases that printed each point.

``make test`` runs ``build/access/CELL.ok`` for every cell after the build and
before ``signoff run``. The fault builds of ``signoff/imprintflops.toml`` call
the draw and Magic directly and do not run it.

Results
-------

Each column below is one run of the command on this machine, with OpenROAD
26Q2 and the build of the commit named.

- ``sky130_fd_sc_hs__sdfxtp_1``: ``imprintflops access
  sky130_fd_sc_hs__sdfxtp_1 --lef
  $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef``, at commit
  91990f7492c56a7d0786f86ec329b2f79988c7ed, on the kit's site ``unit``.
- ``ifl_sdfq_1`` at 91990f7: ``make`` and then ``imprintflops access
  ifl_sdfq_1``, at commit 91990f7492c56a7d0786f86ec329b2f79988c7ed, on our
  site ``ifl_hs``. This is the first drawing, which routed on met1 inside
  the cell.
- ``ifl_sdfq_1`` at 335cef6: the same commands at commit 335cef6, the
  24-site drawing with met1 on inner tracks 2 and 6 only, each pin one wide
  li1 rectangle and alone in its LEF port.
- ``ifl_sdfq_1`` at 89889dc: ``make access`` at commit 89889dc, the sized
  26-site drawing with Q from the slave node (``doc/sizing/sdfq.rst``).

=====  ========  ========  ===========  ===========  ===========  ===========  ===========  ===========
pin    sdfxtp_1  sdfxtp_1  ifl_sdfq_1   ifl_sdfq_1   ifl_sdfq_1   ifl_sdfq_1   ifl_sdfq_1   ifl_sdfq_1
       R0        MX        91990f7 R0   91990f7 MX   335cef6 R0   335cef6 MX   89889dc R0   89889dc MX
=====  ========  ========  ===========  ===========  ===========  ===========  ===========  ===========
CLK    3         3         0            0            6            6            6            6
D      5         5         0            0            6            6            6            6
SCD    8         8         0            0            6            6            6            6
SCE    7         7         8            8            6            6            6            6
Q      7         7         8            8            6            6            8            8
=====  ========  ========  ===========  ===========  ===========  ===========  ===========  ===========

The met1 inside the first ifl_sdfq_1 left CLK, D and SCD no access point,
and the command exited 1 for them. The drawing of commit 7ebc251, whose
ports held each pin's whole li1 net, had 3 to 8 a pin. The present drawing
had 6 a pin, all of them on the pin's one rectangle, and the sized drawing
of commit 89889dc has 6 a pin and 8 on Q. Every count is the same in R0 and MX, as the
met1 and li1 tracks map onto themselves under MX. ``ifl_tap_1`` has no
signal pins, and the command says so and passes.

To bring the ifl_sdfq_1 columns up to date after a redraw, run ``make`` and
``imprintflops access ifl_sdfq_1``, copy its two columns into the table, and
name the commit.
