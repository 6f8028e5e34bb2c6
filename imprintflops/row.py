from imprintflops import mag
from imprintflops import template as t

HEIGHT = t.HEIGHT_UNITS
GX = t.GRID_X_UNITS
RAIL_HALF = t.RAIL_HALF_UNITS
LI_HALF = t.LI_HALF_UNITS
LICON_HALF = t.LICON_HALF_UNITS
IMPLANT_Y = t.IMPLANT_Y_UNITS
RAIL_IMPLANT = t.RAIL_IMPLANT_UNITS


class DrawError(Exception):
    pass


# RAILS
def add_rails(cell):
    """met1 rails with li1 under them, joined by an mcon on every li1 track."""
    for row_y in (0, HEIGHT):
        cell.add("metal1", 0, row_y - RAIL_HALF, cell.width, row_y + RAIL_HALF)
        cell.add("locali", 0, row_y - LI_HALF, cell.width, row_y + LI_HALF)
        for i in range(1, cell.width // GX, 2):
            x = i * GX
            cell.add("viali", x - LICON_HALF, row_y - LICON_HALF, x + LICON_HALF, row_y + LICON_HALF)


def add_nwell(cell):
    cell.add("nwell", -t.NWELL_SIDE_UNITS, t.NWELL_Y_UNITS, cell.width + t.NWELL_SIDE_UNITS, t.NWELL_TOP_UNITS)


def add_rail_label(cell, port, index):
    row_y = 0 if port == "VGND" else HEIGHT
    use = "ground" if port == "VGND" else "power"
    cell.labels.append(mag.Label("metal1", (0, row_y - RAIL_HALF, cell.width, row_y + RAIL_HALF),
                                 port, index, direction="bidirectional", use=use))


# CELL PROPERTIES
def lef_properties(lef_class):
    return [("LEFclass", lef_class), ("LEFsite", t.SITE), ("LEFsymmetry", "X Y")]


def transistor_implants(width):
    """NSDM below the split and PSDM above it, each reaching past its rail."""
    return [("MASKHINTS_NSDM", f"0 {-RAIL_IMPLANT} {width} {IMPLANT_Y}"),
            ("MASKHINTS_PSDM", f"0 {IMPLANT_Y} {width} {HEIGHT + RAIL_IMPLANT}")]


# IMPLANT CHECK
def hints(cell, implant):
    for key, value in cell.properties:
        if key == f"MASKHINTS_{implant}":
            numbers = [int(v) for v in value.split()]
            return [tuple(numbers[n:n + 4]) for n in range(0, len(numbers), 4)]
    return []


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def inside(a, b):
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


def check_implants(cell):
    """Refuse a diffusion or tap under both implants, or under neither (DR2).

    Each shape, grown by the implant enclosure, must lie inside a mask hint of
    its own implant and clear of every hint of the other."""
    grow = t.units(t.IMPLANT_DIFF_ENCLOSURE)
    n_types = ("ndiff", "scnfet", "nsubdiff", "ndiffc", "nsubdiffcont")
    p_types = ("pdiff", "scpfet", "psubdiff", "pdiffc", "psubdiffcont")
    nsdm, psdm = hints(cell, "NSDM"), hints(cell, "PSDM")
    for layer in n_types + p_types:
        own, other = (nsdm, psdm) if layer in n_types else (psdm, nsdm)
        for x1, y1, x2, y2 in cell.shapes.get(layer, []):
            grown = (x1 - grow, y1 - grow, x2 + grow, y2 + grow)
            touches_own = any(overlaps(grown, rect) for rect in own)
            touches_other = any(overlaps(grown, rect) for rect in other)
            if touches_own and touches_other:
                raise DrawError(f"{cell.name}: {layer} at {x1} {y1} {x2} {y2} lies under both implants")
            if not any(inside(grown, rect) for rect in own):
                raise DrawError(f"{cell.name}: {layer} at {x1} {y1} {x2} {y2} lies under the wrong implant")
