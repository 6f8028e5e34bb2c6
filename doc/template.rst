Row template
============

Every cell is drawn on one row template. Its numbers live only in
``imprintflops/template.py``, and the drawing step (``imprintflops/draw.py``)
and the tap (``imprintflops/tap.py``) read them from there. This note gives
each number once with the rule it comes from. Lengths are in um on Magic's
0.005 um grid (magscale 1 2), and the module refuses any length off it.
``template.check()`` tests each derivation below and finds no problem with
the present values.

Both cells are written as Magic .mag files. ``ifl_sdfq_1`` is drawn by
``imprintflops/draw.py`` from its stick, its schematic and this template.
``ifl_tap_1`` and the fills are drawn by ``imprintflops/tap.py`` and
``imprintflops/fill.py`` from the template alone. No
cell uses the gdstk path. Magic Tcl writes each cell's GDS and LEF from the
.mag.

Site, tracks and rails
----------------------

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - item
     - value
     - rule
   * - site
     - ``ifl_hs``, 0.48 x 3.33 um, CLASS CORE, SYMMETRY Y
     - one li1 pitch wide, the sky130hs row high. ``template.site_lef()``
       writes ``views/lef/site.lef``
   * - cell width
     - whole sites
     - a cell with n poly columns is n + 1 sites wide
   * - met1 tracks
     - horizontal, pitch 0.37 um, first at y = 0.185 um
     - the sky130hs platform's met1 tracks
   * - li1 tracks
     - vertical, pitch 0.48 um, first at x = 0.24 um
     - the platform's li1 tracks
   * - routing grid
     - nodes 0.24 um across and 0.185 um up, 18 steps over the row height
     - half of each pitch, so that poly columns, diffusion contacts and both
       kinds of track fall on nodes
   * - rails
     - met1 0.48 um wide, centred on y = 0 (VGND) and y = 3.33 um (VPWR)
     - the width of the platform's met1 followpins
   * - li1 under the rails
     - 0.17 um wide, a viali on every li1 track
     - li.1

Seven met1 tracks lie clear of the rails. The first signal track is at
y = 0.555 um and the last at 2.775 um. Each .mag carries FIXED_BBOX on the cell
boundary, LEFsite ``ifl_hs``, LEFsymmetry X Y, and LEFclass CORE (CORE WELLTAP
in the tap).

Poly grid
---------

Poly column c lies at x = 0.48 (c + 1) um, on a site boundary. A diffusion
contact between two gates then lies on an li1 track. The edge margins follow
from the rules, with diffusion and poly spacing halved at the cell edge.

.. list-table::
   :header-rows: 1
   :widths: 28 10 40 22

   * - quantity
     - um
     - from
     - bound
   * - contacted gate pitch
     - 0.42
     - poly.1a 0.15 + 2 x licon.11 0.05 + licon.1 0.17
     - at most the 0.48 pitch
   * - diffusion beyond an outer gate
     - 0.26
     - licon.11 + licon.1 + licon.5a 0.04
     - at least poly.7, 0.25
   * - diffusion to cell edge
     - 0.145
     - 0.48 less half a gate less 0.26
     - at least half of diff/tap.3, 0.135
   * - poly to cell edge
     - 0.405
     - 0.48 less half a gate
     - at least half of poly.2, 0.105
   * - one-column diffusion break
     - 0.29
     - 2 x 0.48 less a gate less 2 x 0.26
     - at least diff/tap.3, 0.27

Strips
------

- nfets stand on NDIFF_BOTTOM, y = 0.26 um. pfets hang from PDIFF_TOP,
  y = 3.07 um, its mirror image.
- NDIFF_BOTTOM is the first signal track plus half a licon plus licon.5a, less
  the narrowest finger of 0.42 um, so that every finger from 0.42 um holds a
  licon. The pfets mirror it.
- A signal contact keeps its licon as close to its rail as the rail's li1
  allows (li.3 from it, li.5 around the licon), on routing rows 2 and 3 for
  nfets and 15 and 16 for pfets, so that its li1 leaves the channel to the
  router. A supply contact centres its licons on its diffusion and runs li1
  to the rail. It gives up licons on the channel side rather than let its
  li1 reach halfway to the next row, where the router would not see it.
- The poly endcap (poly.8, 0.13 um) below the nfets ends 0.13 um above the
  cell edge, clear of half of poly.2.
- A poly contact sits on a routing node or halfway between two rows, wherever
  its licon keeps licon.14 (0.19 um) from ndiff and licon.9 with psdm.5a
  (0.235 um) from pdiff and its pad keeps poly.4 from the diffusion. Its li1
  lands along the column over two or three nodes (li.5 in y), or across it,
  0.33 um wide (li.5 in x).
- The widest finger is 0.55 um for nfets and 0.84 um for pfets, and the stick
  check fails a wider one. These two are set, not derived. The nfet strip
  reaches at most y = 0.81 um and the pfet strip down to 2.23 um.

Well and implants
-----------------

The n-well edge must lie at least diff/tap.9 (0.34 um) above the widest nfet,
y = 1.15 um, and diff/tap.8 (0.18 um) below the widest pfet, y = 2.05 um. We
put it halfway, at y = 1.6 um, and the implant split on the same line. The
n-well runs from there to the top edge of the VPWR rail (3.57 um), so that
flipped rows merge.

Across the row the n-well reaches 0.19 um past the left and right edges of
every cell, as in the kit's hs cells, and abutted cells' wells overlap. The
p-diffusion of a transistor cell starts 0.145 um inside its edge, so a cell
that ends a row with no neighbour still encloses it by 0.335 um, over
diff/tap.8 (0.18 um). A well flush with the edge left 0.145 um there, and
Magic found 80 diff/tap.8 errors where flops ended rows in a 64-flop block,
though every cell passed between taps and in abutment. ``template.check()``
fails an overhang under diff/tap.8 less the edge margin (0.035 um).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - cells
     - NSDM (y, um)
     - PSDM (y, um)
   * - transistor cells and fills
     - -0.19 to 1.6
     - 1.6 to 3.52
   * - ``ifl_tap_1``
     - -0.19 to 0.19, 1.98 to 3.14
     - 0.19 to 1.22, 3.14 to 3.52

Implants span the full cell width and are written as the mask hints
MASKHINTS_NSDM and MASKHINTS_PSDM. Magic adds a hint to the implant it derives
from the diffusion, so our edges reach the cell boundary and no sliver is
left between neighbours. Every cell's implants reach 0.19 um, half of nsdm.2
and psdm.2, past the centre line of each rail, as in the kit's hs cells.

In the tap the implants are reversed between the rails (the design review,
DR2) and stop short of the split by nsdm.1 and psdm.1 (0.38 um), so that a
tap's implant never meets a neighbour's implant of the same kind corner to
corner. Along each rail the tap keeps the implant of a transistor cell in a
band 0.19 um to either side of the rail's centre, so that every cell edge on
a row boundary carries the same implant. An earlier tap carried its reversed
implants up to the row edges. Where a tap in one row and a tap in the next
row met at one corner, their NSDM and their PSDM touched corner to corner
across the row boundary. ``signoff``'s abutment array showed this as nsdm.1,
nsdm.2, psdm.1 and psdm.2 faults once the fills were added to it.

The draw step refuses any diffusion or tap that, grown by nsd.5a and psd.5a
(0.125 um), lies under both implants or under the wrong one.

We also write parts of the nitride poly cut as a mask hint, MASKHINTS_NPC.
Magic grows each poly contact by 0.1 um into NPC and bridges gaps under
npc.2 (0.27 um) between two contacts in line. Two contacts that come that
close without lining up are left with a neck under npc.1 or a corner gap
under npc.2, which KLayout's deck reports. For each such pair we add the
bounding box of their two grown contacts, and again for boxes that come that
close to each other or to a contact, until no gap under npc.2 is left. The
draw step stops when a box comes within licon.4 (0.09 um) of a diffusion
contact. A poly contact also keeps its
grown NPC half of npc.2 from the cell edge, so that a mirrored neighbour's
NPC stays clear of it.

Routing
-------

The router (``imprintflops/route.py``) connects each net on li1 and poly,
with poly contacts, and on met1 only on the inner tracks that the cell's
stick lists under ``met1_tracks``, with mcons. All three layers share one
grid of nodes 0.24 um by 0.185 um, the li1 track pitch and half the met1
pitch. A net's nodes keep one node clear of every other net's on the same
layer, which gives li.3, poly.2 and met1.2 with the widths drawn.

It is a negotiated-congestion router. In each of at most 400 iterations
every net is routed again by a maze search from its fixed terminals
(diffusion contacts and gates) to a pin position, where it has one. A node
costs more the more other nets use it or its neighbours (the present cost,
1.3 times higher each iteration up to 50) and the more faults it has seen
(the history). A routing is accepted when it has no fault. The faults are
two nets within a node on one layer, poly beside another net's poly contact,
poly pads under poly.2, two horizontal li1 landings under li.3, mcons under
mcon.2, a net that meets itself only at a corner, and a pin short of access
(below). After 400 iterations the draw fails and names the nets still
crossing when the count was least.

The order in which nets are routed again is shuffled by the stick's
committed ``seed``. The search visits nodes in a fixed order and uses no
hashed iteration, so one seed gives one layout on every machine.
``imprintflops draw`` routes once, on the committed seed, and fails naming
the seed and the stick when it does not route (DR13).
``imprintflops draw CELL --search N`` tries seeds 1 to N on all cores, as a
development aid that no build calls. One draw of ``ifl_sdfq_1`` takes 65 s
on one core of this machine (``taskset -c 0``, seed 2, at commit f07baeb).

We chose this router over an exact model. During this issue we wrote a
CP-SAT model of the same grid (OR-Tools 9.15, not committed) and used it on
pieces of the stick. It proved some pieces unroutable, but on the whole flop
it was still undecided after 30 minutes at 26 sites, which
no CI budget holds (DR16), and its answer depends on the number of workers
(DR17). The same model showed which pieces route: the kit's form of the scan
mux (select device next to the mux output) and latches whose clocked
feedback device sits next to the storage node. The schematic and the stick
now use both.

Two things made the negotiated router converge where the first one did
not. A stalled run is no longer started again from nothing: in a run on the
26-site flop a restart threw away a state two faults from a routing, and the
same seed routed once restarts were removed. And the diffusion contacts sit
at the rails (Strips, above), which leaves the channel rows to the router.

The shapes follow the nodes. Each node is drawn as a square of its layer's
width and each pair of neighbours of one net as a bar. Where two shapes of
one net face each other across a gap under their layer's spacing (a wide
li1 landing beside a wire, for example) the draw fills the gap, so that
Magic sees no notch.

Met1 inside a cell
------------------

The goal is met1 in the rails only. ``ifl_sdfq_1`` does not close on li1 and
poly alone: its stick lists tracks 2 and 6 (y = 0.925 and 2.405 um), the
most a cell may take, and ``signoff/pending`` keeps the row with its
figures. Tracks 1, 3, 4, 5 and 7 stay free over the whole cell.

Pins
----

A signal pin is li1 on an li1 track, three grid nodes tall (0.54 um of li1),
so that it covers two met1 track crossings. Its crossings lie between the
first and the last signal track. The router holds, and the draw checks again
before it accepts a route, that at least two of them keep an mcon with the
sky130hs L1M1_PR pad clear of the rails and of every other net's met1 by
met1.2 (DR11).

After routing, the draw widens each pin's bar to each side, up to 0.41 um in
all, as far as li.3 to other nets' li1 and half of li.3 to the cell's edges
allow, and fails a pin narrower than 0.33 um. The pin's label covers the
widened rectangle. The LEF's port is that one rectangle, written by Magic's
``lef write -pinonly``, and the rest of the net's li1 is among the
obstructions, as in the kit's hs LEF. With the whole net in the port,
OpenROAD's ``check_drc`` flagged li1 spacing in dense blocks where the
router's 0.17 um via pad filled a bar of an L-shaped pin 0.07 um from the
joint of two of its rectangles. Magic and KLayout flagged nothing there. CLK
carries USE CLOCK, as in the kit's LEF.

``imprintflops access`` then counts OpenROAD's access points on the LEF
(``doc/pin_access.rst``). VGND and VPWR are the met1 rails. VPB is
labelled on the n-well and VNB on the p-well.

In the LEF, VPB and VNB have no shapes. The sky130hs technology LEF has no
well layers, and OpenROAD drops a port that names one, so
``imprintflops/magic/finish.tcl`` keeps the wells out of every port. The
kit's hs LEF draws the two as met1 squares in the rail corners, which
``signoff``'s lef check refuses here ("off its net's met1"), as the metal
under them belongs to VPWR and VGND.

Tap cell
--------

.. list-table::
   :header-rows: 1
   :widths: 22 36 42

   * - item
     - value
     - rule
   * - width
     - one site
     -
   * - p-tap
     - VGND, from y = 0.315 to 0.735 um
     - nsd.5a and psd.5a (0.125 um) clear of the VGND rail's implant band
   * - n-tap
     - VPWR, from y = 2.595 to 3.015 um
     - the same, below the VPWR rail's band
   * - each tap
     - 0.17 x 0.42 um, one licon
     - licon.7 (0.12 um) at each end, and 0.0714 um2 over nsd.10b and psd.10b
       (0.07011 um2)
   * - n-well
     - 0.025 um past both sides
     - diff/tap.10 (0.18 um) around the n-tap in a lone cell
   * - tap pitch
     - 29.04 um (60.5 sites)
     - twice ``signoff``'s tap distance for sky130 (15 um) less two sites. A
       point midway between taps lies 14.52 um from either tap's centre

Fill cells
----------

``ifl_fill_1``, ``ifl_fill_2``, ``ifl_fill_4`` and ``ifl_fill_8`` are 1, 2, 4
and 8 sites wide. Each has the rails with their li1 and mcons, the n-well and
both implant hints of a transistor cell, and nothing else. Their schematic has
the ports VGND and VPWR only, as the tap's has, because a fill has no device
and so no body. The LEF class is CORE SPACER.

A fill's n-well is on no net, so Magic writes it as an obstruction in the LEF.
``finish.tcl`` drops well layers from the obstructions, as it does from the
ports, because OpenROAD warns on a layer that the sky130hs technology LEF does
not have.
