import math

# UNITS
# Magic's internal unit at magscale 1 2. Every number below is in um and
# lies on this grid.
UNIT = 0.005


def units(length):
    value = round(length / UNIT)
    if abs(value * UNIT - length) > 1e-9:
        raise ValueError(f"{length} um is off the {UNIT} um grid")
    return value


# RULES
# sky130 rule values, named as in the kit's DRC decks.
POLY_WIDTH = 0.15                    # poly.1a
POLY_SPACING = 0.21                  # poly.2
POLY_DIFF_SPACING = 0.075            # poly.4
DIFF_OVERHANG = 0.25                 # poly.7
POLY_ENDCAP = 0.13                   # poly.8
DIFF_SPACING = 0.27                  # diff/tap.3
NWELL_PDIFF_ENCLOSURE = 0.18         # diff/tap.8
NWELL_NDIFF_SPACING = 0.34           # diff/tap.9
PTAP_NWELL_SPACING = 0.13            # diff/tap.11
IMPLANT_DIFF_ENCLOSURE = 0.125       # nsd.5a, psd.5a
LICON = 0.17                         # licon.1
LICON_SPACING = 0.17                 # licon.2
DIFF_LICON_ENCLOSURE = 0.04          # licon.5a
DIFF_LICON_ENCLOSURE_ONE_WAY = 0.06  # licon.5c
TAP_LICON_ENCLOSURE_ONE_WAY = 0.12   # licon.7
TAP_AREA = 0.07011                   # nsd.10b, psd.10b
POLY_LICON_ENCLOSURE = 0.05          # licon.8
POLY_LICON_ENCLOSURE_ONE_WAY = 0.08  # licon.8a
LICON_GATE_SPACING = 0.05            # licon.11, standard-cell gates
POLYCONT_DIFF_SPACING = 0.19         # licon.14
POLYCONT_PDIFF_SPACING = 0.235       # licon.9 with psdm.5a
LI_WIDTH = 0.17                      # li.1
LI_SPACING = 0.17                    # li.3
LI_LICON_ENCLOSURE_ONE_WAY = 0.08    # li.5
LI_AREA = 0.0561                     # li.6
MCON = 0.17                          # mcon.1
MCON_SPACING = 0.19                  # mcon.2
MET1_WIDTH = 0.14                    # met1.1
MET1_SPACING = 0.14                  # met1.2
MET1_MCON_ENCLOSURE = 0.03           # met1.4
MET1_MCON_ENCLOSURE_ONE_WAY = 0.06   # met1.5
MET1_AREA = 0.083                    # met1.6
NPC_LICON_ENCLOSURE = 0.1            # licon.5 in Magic's NPC rule
NPC_SPACING = 0.27                   # npc.1, npc.2
NPC_DIFF_LICON_SPACING = 0.09        # licon.4
TAP_DISTANCE = 15.0                  # signoff's tap distance for sky130

CONTACTED_GATE_PITCH = POLY_WIDTH + 2 * LICON_GATE_SPACING + LICON

# ROW
SITE = "ifl_hs"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.33
RAIL_WIDTH = 0.48
LI_RAIL_WIDTH = LI_WIDTH

# TRACKS
# met1 runs on the platform's horizontal tracks, li1 on its vertical ones.
MET1_PITCH = 0.37
MET1_OFFSET = 0.185
LI1_PITCH = 0.48
LI1_OFFSET = 0.24

# ROUTING GRID
# Nodes lie every half li1 pitch across and every half met1 pitch up, so
# that poly columns, diffusion contacts and met1 tracks all fall on nodes.
GRID_X = LI1_PITCH / 2
GRID_Y = MET1_PITCH / 2

# POLY COLUMNS
# Column c lies on the site boundary (c + 1) * SITE_WIDTH, so that every
# diffusion contact between two gates lies on an li1 track.
POLY_PITCH = SITE_WIDTH
POLY_OFFSET = SITE_WIDTH

# The diffusion beyond the outer gate of a strip holds one contact.
DIFF_END = LICON_GATE_SPACING + LICON + DIFF_LICON_ENCLOSURE
EDGE_DIFF_MARGIN = POLY_OFFSET - POLY_WIDTH / 2 - DIFF_END
EDGE_POLY_MARGIN = POLY_OFFSET - POLY_WIDTH / 2
BREAK_SPACING = 2 * POLY_PITCH - POLY_WIDTH - 2 * DIFF_END

# STRIPS
# nfets stand on one bottom line and pfets hang from one top line. The line
# lies so that a licon centred on the first signal track stays inside the
# narrowest finger, which lets an mcon land on every contact; it must also
# leave half of poly.2 below the poly endcap.
MIN_FINGER = 0.42
FIRST_SIGNAL_TRACK = MET1_OFFSET + MET1_PITCH
NDIFF_BOTTOM = FIRST_SIGNAL_TRACK + LICON / 2 + DIFF_LICON_ENCLOSURE - MIN_FINGER
PDIFF_TOP = ROW_HEIGHT - NDIFF_BOTTOM
STRIP_MAX_WIDTH = {"nfet": 0.55, "pfet": 0.84}

# WELL AND IMPLANTS
# The n-well edge and the implant split lie halfway between the widest
# strips' limits.
NWELL_LOW = NDIFF_BOTTOM + STRIP_MAX_WIDTH["nfet"] + NWELL_NDIFF_SPACING
NWELL_HIGH = PDIFF_TOP - STRIP_MAX_WIDTH["pfet"] - NWELL_PDIFF_ENCLOSURE
NWELL_Y = round((NWELL_LOW + NWELL_HIGH) / 2 / UNIT) * UNIT
NWELL_TOP = ROW_HEIGHT + RAIL_WIDTH / 2
# The n-well reaches past both side edges as far as in the kit's hs cells, so
# that a cell ending a row still encloses its p-diffusion by diff/tap.8.
NWELL_SIDE = 0.19
IMPLANT_Y = NWELL_Y
IMPLANT_SPACING = 0.38               # nsdm.1, psdm.1
IMPLANT_WIDTH = 0.38                 # nsdm.2, psdm.2
# Every cell's implants reach past the rail's centre line by half of nsdm.2
# and psdm.2, as in the kit's hs cells, so that a tap's rail band is whole in
# a lone cell and meets its neighbours' implants edge to edge.
RAIL_IMPLANT = IMPLANT_WIDTH / 2

# TAP CELL
# A p-tap on VGND at the bottom and an n-tap on VPWR at the top, one
# contact wide, with the implants reversed.
TAP_WIDTH_SITES = 1
TAP_DIFF_WIDTH = LICON
TAP_PITCH = 2 * TAP_DISTANCE - 2 * SITE_WIDTH
# The tap's reversed implants stop short of the split by nsdm.1 and psdm.1,
# so that they never meet a neighbour's implant of the same kind corner to
# corner. Along each rail the tap keeps the implant of a transistor cell in a
# band of RAIL_IMPLANT to either side of the rail's centre, so that every
# cell edge on a row boundary carries the same implant. The taps stand inside
# the reversed implants.
TAP_PSDM_TOP = IMPLANT_Y - IMPLANT_SPACING
TAP_NSDM_BOTTOM = IMPLANT_Y + IMPLANT_SPACING


# IN MAGIC UNITS
# The drawing steps work in integer units of the 0.005 um grid.
SITE_UNITS = units(SITE_WIDTH)
HEIGHT_UNITS = units(ROW_HEIGHT)
GRID_X_UNITS = units(GRID_X)
GRID_Y_UNITS = units(GRID_Y)
ROWS = HEIGHT_UNITS // GRID_Y_UNITS
RAIL_HALF_UNITS = units(RAIL_WIDTH) // 2
LI_HALF_UNITS = units(LI_WIDTH) // 2
LICON_UNITS = units(LICON)
LICON_HALF_UNITS = LICON_UNITS // 2
LI_ENCLOSURE_UNITS = units(LI_LICON_ENCLOSURE_ONE_WAY)
NWELL_Y_UNITS = units(NWELL_Y)
NWELL_TOP_UNITS = units(NWELL_TOP)
NWELL_SIDE_UNITS = units(NWELL_SIDE)
IMPLANT_Y_UNITS = units(IMPLANT_Y)
RAIL_IMPLANT_UNITS = units(RAIL_IMPLANT)

def check():
    problems = []
    if SITE_WIDTH + 1e-9 < CONTACTED_GATE_PITCH:
        problems.append(f"site {SITE_WIDTH} um under the contacted gate pitch {CONTACTED_GATE_PITCH:.3f} um")
    if NDIFF_BOTTOM - POLY_ENDCAP + 1e-9 < POLY_SPACING / 2:
        problems.append("poly endcap closer to the cell edge than half of poly.2")
    if DIFF_END + 1e-9 < DIFF_OVERHANG:
        problems.append("diffusion end shorter than poly.7")
    if EDGE_DIFF_MARGIN + 1e-9 < DIFF_SPACING / 2:
        problems.append("diffusion closer to the cell edge than half of diff/tap.3")
    if EDGE_POLY_MARGIN + 1e-9 < POLY_SPACING / 2:
        problems.append("poly closer to the cell edge than half of poly.2")
    if BREAK_SPACING + 1e-9 < DIFF_SPACING:
        problems.append("a one-column diffusion break is narrower than diff/tap.3")
    if NWELL_LOW > NWELL_HIGH + 1e-9:
        problems.append("the strips leave no room for the n-well edge")
    if EDGE_DIFF_MARGIN + NWELL_SIDE + 1e-9 < NWELL_PDIFF_ENCLOSURE:
        problems.append("a cell ending a row leaves its p-diffusion short of diff/tap.8")
    if (ROW_HEIGHT / 2 - RAIL_WIDTH / 2) < MET1_SPACING:
        problems.append("rails too wide for the row")
    for length in (SITE_WIDTH, ROW_HEIGHT, GRID_X, GRID_Y, NWELL_Y, round(NDIFF_BOTTOM, 6), round(PDIFF_TOP, 6)):
        units(length)
    if not math.isclose(MET1_OFFSET, GRID_Y) or not math.isclose(LI1_OFFSET, GRID_X):
        problems.append("tracks off the routing grid")
    return problems


def site_lef():
    return (
        "# Generated by imprintflops.template; do not edit.\n"
        "VERSION 5.7 ;\n"
        f"SITE {SITE}\n"
        "  SYMMETRY Y ;\n"
        "  CLASS CORE ;\n"
        f"  SIZE {SITE_WIDTH:.3f} BY {ROW_HEIGHT:.3f} ;\n"
        f"END {SITE}\n"
        "END LIBRARY\n"
    )
