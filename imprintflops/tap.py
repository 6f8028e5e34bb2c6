from imprintflops import mag
from imprintflops import template as t
from imprintflops.row import add_nwell, add_rail_label, add_rails, check_implants, lef_properties

U = t.units
HEIGHT = t.HEIGHT_UNITS
LICON = t.LICON_UNITS
LICON_HALF = t.LICON_HALF_UNITS
LI_HALF = t.LI_HALF_UNITS
LI_ENCLOSURE = t.LI_ENCLOSURE_UNITS

NAME = "ifl_tap_1"
PORTS = ("VGND", "VPWR")

RAIL_IMPLANT = t.RAIL_IMPLANT_UNITS


def tap_length():
    """One licon, enclosed by licon.7 along the column, on a tap long enough
    for nsd.10b and psd.10b."""
    width = U(t.TAP_DIFF_WIDTH)
    length = LICON + 2 * U(t.TAP_LICON_ENCLOSURE_ONE_WAY)
    while width * length * t.UNIT * t.UNIT < t.TAP_AREA:
        length += 2
    return length


def draw():
    width = t.SITE_UNITS * t.TAP_WIDTH_SITES
    cell = mag.Cell(NAME, width, HEIGHT)
    x = width // 2
    half_tap = U(t.TAP_DIFF_WIDTH) // 2
    length = tap_length()

    add_rails(cell)

    # p-tap on VGND
    # Each tap sits just clear of its rail's implant band by nsd.5a and psd.5a.
    bottom = RAIL_IMPLANT + U(t.IMPLANT_DIFF_ENCLOSURE)
    centre = bottom + length // 2
    cell.add("psubdiff", x - half_tap, bottom, x + half_tap, bottom + length)
    cell.add("psubdiffcont", x - LICON_HALF, centre - LICON_HALF, x + LICON_HALF, centre + LICON_HALF)
    cell.add("locali", x - LI_HALF, 0, x + LI_HALF, centre + LICON_HALF + LI_ENCLOSURE)

    # n-tap on VPWR
    top = HEIGHT - bottom
    centre = top - length // 2
    cell.add("nsubdiff", x - half_tap, top - length, x + half_tap, top)
    cell.add("nsubdiffcont", x - LICON_HALF, centre - LICON_HALF, x + LICON_HALF, centre + LICON_HALF)
    cell.add("locali", x - LI_HALF, centre - LICON_HALF - LI_ENCLOSURE, x + LI_HALF, HEIGHT)

    # well
    add_nwell(cell)

    for index, port in enumerate(PORTS, start=1):
        add_rail_label(cell, port, index)
    cell.properties += lef_properties("CORE WELLTAP") + [
        ("MASKHINTS_NSDM", f"0 {-RAIL_IMPLANT} {width} {RAIL_IMPLANT} "
                           f"0 {U(t.TAP_NSDM_BOTTOM)} {width} {HEIGHT - RAIL_IMPLANT}"),
        ("MASKHINTS_PSDM", f"0 {RAIL_IMPLANT} {width} {U(t.TAP_PSDM_TOP)} "
                           f"0 {HEIGHT - RAIL_IMPLANT} {width} {HEIGHT + RAIL_IMPLANT}"),
    ]
    check_implants(cell)
    return cell
