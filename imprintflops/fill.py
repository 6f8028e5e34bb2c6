from imprintflops import mag
from imprintflops import template as t
from imprintflops.row import (DrawError, add_nwell, add_rail_label, add_rails, check_implants, lef_properties,
                              transistor_implants)

HEIGHT = t.HEIGHT_UNITS
PORTS = ("VGND", "VPWR")
SITES = (1, 2, 4, 8)


def sites_of(name):
    prefix = "ifl_fill_"
    if name.startswith(prefix) and name[len(prefix):] in {str(sites) for sites in SITES}:
        return int(name[len(prefix):])
    raise DrawError(f"{name}: not a fill cell (ifl_fill_N with N in {', '.join(map(str, SITES))})")


def draw(name):
    width = t.SITE_UNITS * sites_of(name)
    cell = mag.Cell(name, width, HEIGHT)

    add_rails(cell)

    # well and implants
    # Both implants run the full width, as in a transistor cell, so that the
    # row's NSDM and PSDM stay whole across a fill.
    add_nwell(cell)

    for index, port in enumerate(PORTS, start=1):
        add_rail_label(cell, port, index)
    cell.properties += lef_properties("CORE SPACER") + transistor_implants(width)
    check_implants(cell)
    return cell
