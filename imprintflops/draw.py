import concurrent.futures
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from imprintflops import mag, netlist, stick
from imprintflops import template as t
from imprintflops.output import OutputError, write_text
from imprintflops.route import LI, M1, POLY, Choice, Router, RouteError, Site, Terminal, rect_gap
from imprintflops.row import (DrawError, add_nwell, add_rail_label, add_rails, check_implants, inside,
                              lef_properties, transistor_implants)

U = t.units

# GEOMETRY IN MAGIC UNITS
SITE = t.SITE_UNITS
HEIGHT = t.HEIGHT_UNITS
GX = t.GRID_X_UNITS
GY = t.GRID_Y_UNITS
ROWS = t.ROWS
POLY_HALF = U(t.POLY_WIDTH) // 2
ENDCAP = U(t.POLY_ENDCAP)
POLY_DIFF = U(t.POLY_DIFF_SPACING)
POLY_SPACE = U(t.POLY_SPACING)
POLY_EDGE = POLY_SPACE // 2
DIFF_END = U(t.DIFF_END)
LICON = t.LICON_UNITS
LICON_HALF = t.LICON_HALF_UNITS
LICON_PITCH = LICON + U(t.LICON_SPACING)
LICON_GATE = U(t.LICON_GATE_SPACING)
DIFF_ENCLOSURE = U(t.DIFF_LICON_ENCLOSURE_ONE_WAY)
LI_ENCLOSURE = t.LI_ENCLOSURE_UNITS
LI_HALF = t.LI_HALF_UNITS
PAD_HALF_X = LICON_HALF + U(t.POLY_LICON_ENCLOSURE)
PAD_HALF_Y = LICON_HALF + U(t.POLY_LICON_ENCLOSURE_ONE_WAY)
PC_NDIFF = U(t.POLYCONT_DIFF_SPACING)
PC_PDIFF = U(t.POLYCONT_PDIFF_SPACING)
NPC_GROW = U(t.NPC_LICON_ENCLOSURE)
NPC_EDGE = NPC_GROW + U(t.NPC_SPACING) // 2
NDIFF_BOTTOM = U(t.NDIFF_BOTTOM)
PDIFF_TOP = U(t.PDIFF_TOP)
NWELL_Y = t.NWELL_Y_UNITS

# The L1M1_PR via of the sky130hs technology LEF: its mcon and its met1 pad
MCON_HALF = U(t.MCON) // 2
MCON_SPACE = U(t.MCON_SPACING)
ACCESS_PAD_HALF = (U(0.145), U(0.115))
MET1_PAD = (MCON_HALF + U(t.MET1_MCON_ENCLOSURE_ONE_WAY), MCON_HALF + U(t.MET1_MCON_ENCLOSURE))
# Inner met1 is drawn as tall as an mcon pad, so that a pad and a wire of
# one net never leave a notch between them.
MET1_HALF = MET1_PAD[1]
ACCESS_SPACING = U(t.MET1_SPACING)
FIRST_TRACK_ROW = 3
PIN_ROWS = 3
# Each pin's li1 bar is drawn wider, up to 0.41 um, as far as other nets'
# li1 leaves room. OpenROAD's check_drc flagged li1 spacing where its 0.17 um
# via pad filled a bar of an L-shaped pin next to a joint, and the kit's pins
# are single wide rectangles.
PIN_HALF = U(0.205)
PIN_WIDTH = U(0.33)
ACCESS_TRACKS = 2

SUPPLIES = {"nfet": "VGND", "pfet": "VPWR"}
BODIES = {"VPB", "VNB"}
CLOCKS = {"CLK"}
SEARCH_SEEDS = 16


gap = rect_gap


def partly_over(a, b):
    return a != b and a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def landing(site):
    x, y = (site.cut[0] + site.cut[2]) // 2, (site.cut[1] + site.cut[3]) // 2
    return square(x, y, LICON_HALF + LI_ENCLOSURE, LI_HALF)


def with_conflicts(sites):
    """Pairs of sites that cannot both be drawn: poly pads closer than
    poly.2, mcons closer than mcon.2, and an mcon partly over a licon; and
    pairs of horizontal li landings closer than li.3."""
    conflicts = {site.key: [] for site in sites}
    landing_conflicts = {site.key: [] for site in sites}
    ordered = sorted(sites, key=lambda site: site.cut[0])
    reach = max(POLY_SPACE, MCON_SPACE) + 2 * PAD_HALF_X
    for index, first in enumerate(ordered):
        for second in ordered[index + 1:]:
            if second.cut[0] - first.cut[2] > reach:
                break
            kinds = {first.key[0], second.key[0]}
            if kinds == {"poly"}:
                clash = gap(first.pad, second.pad) < POLY_SPACE
                if (not clash and "horizontal" in first.landings and "horizontal" in second.landings
                        and gap(landing(first), landing(second)) < U(t.LI_SPACING)):
                    landing_conflicts[first.key].append(("horizontal", second.key, "horizontal"))
                    landing_conflicts[second.key].append(("horizontal", first.key, "horizontal"))
            elif kinds == {"mcon"}:
                clash = gap(first.cut, second.cut) < MCON_SPACE
            else:
                clash = partly_over(first.cut, second.cut)
            if clash:
                conflicts[first.key].append(second.key)
                conflicts[second.key].append(first.key)
    return [replace(site, conflicts=tuple(conflicts[site.key]), landing_conflicts=tuple(landing_conflicts[site.key]))
            for site in sites]


def bridges(rects, spacing):
    """Fills between two rectangles that face each other across a gap
    narrower than spacing."""
    found = set()
    for index, a in enumerate(rects):
        for b in rects[index + 1:]:
            for axis in (0, 1):
                other = 1 - axis
                low, high = max(a[other], b[other]), min(a[other + 2], b[other + 2])
                if high <= low:
                    continue
                first, second = (a, b) if a[axis] <= b[axis] else (b, a)
                gap_low, gap_high = first[axis + 2], second[axis]
                if 0 < gap_high - gap_low < spacing:
                    rect = [0, 0, 0, 0]
                    rect[axis], rect[axis + 2] = gap_low, gap_high
                    rect[other], rect[other + 2] = low, high
                    found.add(tuple(rect))
    return sorted(found)


def npc_fills(squares, spacing):
    """Bounding boxes that close every gap under spacing between the grown
    poly contacts and the boxes themselves."""
    fills = []
    while True:
        shapes = squares + fills
        added = None
        for index, first in enumerate(shapes):
            for number, second in enumerate(shapes[index + 1:], start=index + 1):
                dx = max(first[0], second[0]) - min(first[2], second[2])
                dy = max(first[1], second[1]) - min(first[3], second[3])
                if dx >= spacing or dy >= spacing:
                    continue
                box = (min(first[0], second[0]), min(first[1], second[1]),
                       max(first[2], second[2]), max(first[3], second[3]))
                if box in (first, second) or any(inside(box, fill) for fill in fills):
                    continue
                in_line = first[0] == second[0] and first[2] == second[2] or first[1] == second[1] and first[3] == second[3]
                if number < len(squares) and in_line:
                    continue
                added = box
                break
            if added:
                break
        if added is None:
            return fills
        fills = [fill for fill in fills if not inside(fill, added)] + [added]


def square(x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    return (x - half_x, y - half_y, x + half_x, y + half_y)


@dataclass
class Contact:
    net: str
    kind: str
    node: int
    rows: tuple
    licons: list
    patch: tuple


@dataclass
class GateShape:
    column: int
    kind: str
    net: str
    node: int
    rows: tuple
    rect: tuple


# PLACEMENT GEOMETRY
def column_x(column):
    return t.units(t.POLY_OFFSET) + SITE * column


def gate_range(kind, width):
    if kind == "nfet":
        return NDIFF_BOTTOM, NDIFF_BOTTOM + width
    return PDIFF_TOP - width, PDIFF_TOP


def diffusion_shapes(diffusion):
    """Diffusion, transistor and contact-position geometry of one strip piece."""
    kind = diffusion.kind
    diff_type = "ndiff" if kind == "nfet" else "pdiff"
    fet_type = "scnfet" if kind == "nfet" else "scpfet"
    xs = [column_x(g.column) for g in diffusion.gates]
    widths = [U(g.width) for g in diffusion.gates]
    shapes = []
    positions = []

    for x, width in zip(xs, widths):
        low, high = gate_range(kind, width)
        shapes.append((fet_type, (x - POLY_HALF, low, x + POLY_HALF, high)))

    low, high = gate_range(kind, widths[0])
    shapes.append((diff_type, (xs[0] - POLY_HALF - DIFF_END, low, xs[0] - POLY_HALF, high)))
    positions.append((xs[0] - POLY_HALF - LICON_GATE - LICON_HALF, xs[0] - SITE // 2, (low, high), True))

    for index in range(len(xs) - 1):
        left, right = xs[index], xs[index + 1]
        narrow = min(widths[index], widths[index + 1])
        low, high = gate_range(kind, narrow)
        shapes.append((diff_type, (left + POLY_HALF, low, right - POLY_HALF, high)))
        if widths[index] != widths[index + 1]:
            wide_low, wide_high = gate_range(kind, max(widths[index], widths[index + 1]))
            extra = (wide_low, low) if kind == "pfet" else (high, wide_high)
            if widths[index] > widths[index + 1]:
                x1, x2 = left + POLY_HALF, right - POLY_HALF - POLY_DIFF
            else:
                x1, x2 = left + POLY_HALF + POLY_DIFF, right - POLY_HALF
            shapes.append((diff_type, (x1, extra[0], x2, extra[1])))
        positions.append(((left + right) // 2, (left + right) // 2, (low, high), False))

    low, high = gate_range(kind, widths[-1])
    shapes.append((diff_type, (xs[-1] + POLY_HALF, low, xs[-1] + POLY_HALF + DIFF_END, high)))
    positions.append((xs[-1] + POLY_HALF + LICON_GATE + LICON_HALF, xs[-1] + SITE // 2, (low, high), True))
    return shapes, positions


def contact_geometry(net, kind, licon_x, node_x, span, end):
    """Rows of li nodes a diffusion contact owns and the licons they cover.

    A signal contact keeps its licons as close to the rail as the rail's li
    allows, so that its li leaves the channel free. A supply contact
    centres its licons on the diffusion and runs its li to the rail. The li
    covers every licon by li.5 along the column."""
    low, high = span
    supply = net == SUPPLIES[kind]
    enclosure = DIFF_ENCLOSURE if end else U(t.DIFF_LICON_ENCLOSURE)
    bottom, top = low + enclosure, high - enclosure
    if top - bottom < LICON:
        raise DrawError(f"{net}: no room for a diffusion contact between {low} and {high}")
    count = (top - bottom - LICON) // LICON_PITCH + 1
    used = LICON + LICON_PITCH * (count - 1)
    if supply:
        first = bottom + (top - bottom - used) // 2
        starts = [first + n * LICON_PITCH for n in range(count)]
    elif kind == "nfet":
        first = max(bottom, LI_HALF + U(t.LI_SPACING) + LI_ENCLOSURE)
        starts = [first] if first + LICON <= top else []
    else:
        last = min(top, HEIGHT - LI_HALF - U(t.LI_SPACING) - LI_ENCLOSURE)
        starts = [last - LICON] if last - LICON >= bottom else []
    if not starts:
        raise DrawError(f"{net}: no room for a diffusion contact clear of the rail between {low} and {high}")

    # A supply contact gives up licons on the channel side rather than let
    # its li reach halfway into the next row
    while supply and len(starts) > 1:
        reach_low, reach_high = starts[0] - LI_ENCLOSURE, starts[-1] + LICON + LI_ENCLOSURE
        if kind == "pfet" and reach_low < -(-reach_low // GY) * GY - LI_HALF:
            starts = starts[1:]
        elif kind == "nfet" and reach_high > reach_high // GY * GY + LI_HALF:
            starts = starts[:-1]
        else:
            break
    licons = [(licon_x - LICON_HALF, y, licon_x + LICON_HALF, y + LICON) for y in starts]

    need_low, need_high = starts[0] - LI_ENCLOSURE, starts[-1] + LICON + LI_ENCLOSURE
    if supply and kind == "nfet":
        need_low = 0
    if supply and kind == "pfet":
        need_high = HEIGHT
    rows = [k for k in range(0, ROWS + 1) if need_low <= k * GY <= need_high]
    first, last = min(rows), max(rows)

    # Toward the channel the contact takes every row its li reaches
    if kind == "pfet" and need_low < first * GY - LI_HALF:
        first -= 1
    if kind == "nfet" and need_high > last * GY + LI_HALF:
        last += 1
    lowest = 0 if supply and kind == "nfet" else 2
    highest = ROWS if supply and kind == "pfet" else ROWS - 2
    if first < lowest or last > highest:
        raise DrawError(f"{net}: contact from {low} to {high} reaches past the rows it may use")
    patch = (min(node_x - LI_HALF, licon_x - LICON_HALF), min(need_low, first * GY - LI_HALF),
             max(node_x + LI_HALF, licon_x + LICON_HALF), max(need_high, last * GY + LI_HALF))
    return tuple(range(first, last + 1)), licons, patch


def gate_shape(column, kind, net, width):
    """The gate's poly across its strip, out to the first node from which
    poly may leave it."""
    x = column_x(column)
    low, high = gate_range(kind, width)
    if kind == "nfet":
        end = -(-(high + ENDCAP - POLY_HALF) // GY)
        rows = tuple(range(max(0, (low - ENDCAP) // GY), end + 1))
        rect = (x - POLY_HALF, low - ENDCAP, x + POLY_HALF, max(high + ENDCAP, end * GY + POLY_HALF))
    else:
        end = (low - ENDCAP + POLY_HALF) // GY
        rows = tuple(range(end, min(ROWS, -(-(high + ENDCAP) // GY)) + 1))
        rect = (x - POLY_HALF, min(low - ENDCAP, end * GY - POLY_HALF), x + POLY_HALF, high + ENDCAP)
    return GateShape(column, kind, net, x // GX, rows, rect), end


# DRAWING
class Drawing:
    def __init__(self, placement, circuit):
        self.placement = placement
        self.circuit = circuit
        self.columns = placement.columns
        self.width = SITE * (self.columns + 1)
        self.nodes = self.width // GX
        self.cell = mag.Cell(placement.cell, self.width, HEIGHT)
        self.diff_rects = {"nfet": [], "pfet": []}
        self.contacts = []
        self.gates = []
        self.gate_ends = {}

    def terminals(self):
        count = {}
        for diffusion in self.placement.diffusions:
            for net in diffusion.nets:
                count[net] = count.get(net, 0) + 1
            for gate in diffusion.gates:
                count[gate.net] = count.get(gate.net, 0) + 1
        for port in self.circuit.ports:
            count[port] = count.get(port, 0) + 1
        return count

    def build_devices(self):
        count = self.terminals()
        for diffusion in self.placement.diffusions:
            shapes, positions = diffusion_shapes(diffusion)
            for layer, rect in shapes:
                self.cell.add(layer, *rect)
                self.diff_rects[diffusion.kind].append(rect)
            for net, (licon_x, node_x, span, end) in zip(diffusion.nets, positions):
                if count[net] < 2:
                    continue
                rows, licons, patch = contact_geometry(net, diffusion.kind, licon_x, node_x, span, end)
                self.contacts.append(Contact(net, diffusion.kind, node_x // GX, rows, licons, patch))
            for gate in diffusion.gates:
                shape, end = gate_shape(gate.column, diffusion.kind, gate.net, U(gate.width))
                self.gates.append(shape)
                self.gate_ends[(shape.node, diffusion.kind)] = end

    # LEGAL POLY
    def clear_of_diffusion(self, rect, spacing):
        return all(gap(rect, other) >= spacing for rects in self.diff_rects.values() for other in rects)

    def inside_for_poly(self, rect):
        return (rect[0] >= POLY_EDGE and rect[2] <= self.width - POLY_EDGE
                and rect[1] >= POLY_EDGE and rect[3] <= HEIGHT - POLY_EDGE)

    def legal_poly(self):
        fixed = {(gate.node, k) for gate in self.gates for k in gate.rows}
        nodes = set()
        for i in range(1, self.nodes):
            for k in range(1, ROWS):
                rect = square(i * GX, k * GY, POLY_HALF)
                if (i, k) not in fixed and self.inside_for_poly(rect) and self.clear_of_diffusion(rect, POLY_DIFF):
                    nodes.add((i, k))
        edges = set()
        for i, k in nodes:
            for di, dk in ((1, 0), (0, 1)):
                other = (i + di, k + dk)
                if other not in nodes:
                    continue
                x1, y1, x2, y2 = i * GX, k * GY, other[0] * GX, other[1] * GY
                rect = (x1 - POLY_HALF, y1 - POLY_HALF, x2 + POLY_HALF, y2 + POLY_HALF)
                if self.clear_of_diffusion(rect, POLY_DIFF):
                    edges.add(((i, k), other))

        # Each gate leaves its strip along its own column
        for gate in self.gates:
            end = self.gate_ends[(gate.node, gate.kind)]
            beyond = (gate.node, end + 1 if gate.kind == "nfet" else end - 1)
            if beyond in nodes:
                edges.add((min((gate.node, end), beyond), max((gate.node, end), beyond)))

        sites = []
        for i in range(1, self.nodes):
            for half in range(2, 2 * ROWS - 1):
                site = self.site(i, half, nodes)
                if site is not None:
                    sites.append(site)
        return nodes, edges, sites

    def mcon_sites(self, rows):
        """mcons on the cell's inner met1 rows, where the mcon stacks exactly
        on a diffusion licon or keeps clear of every one."""
        licons = [licon for contact in self.contacts for licon in contact.licons]
        sites = []
        for k in rows:
            for i in range(1, self.nodes):
                cut = square(i * GX, k * GY, MCON_HALF)
                if any(partly_over(cut, licon) for licon in licons):
                    continue
                sites.append(Site(("mcon", i, k), cut, square(i * GX, k * GY, *MET1_PAD), (),
                                  {"mcon": ((i, k),)}, metal=((i, k),)))
        return sites

    def site(self, i, half, nodes):
        """A poly contact centred on node column i, on a row or halfway
        between two rows, where its licon keeps licon.14 (licon.9 beside
        pdiff) and its pad poly.4 from the diffusion."""
        k = half // 2
        x, y = i * GX, half * GY // 2
        poly = ((i, k),) if half % 2 == 0 else ((i, k), (i, k + 1))
        if not all(point in nodes for point in poly):
            return None
        licon = square(x, y, LICON_HALF)
        pad = square(x, y, PAD_HALF_X, PAD_HALF_Y)
        if pad[0] < POLY_EDGE or pad[2] > self.width - POLY_EDGE:
            return None
        if licon[0] < NPC_EDGE or licon[2] > self.width - NPC_EDGE:
            return None
        if not self.clear_of_diffusion(pad, POLY_DIFF):
            return None
        if any(gap(licon, rect) < PC_NDIFF for rect in self.diff_rects["nfet"]):
            return None
        if any(gap(licon, rect) < PC_PDIFF for rect in self.diff_rects["pfet"]):
            return None
        if half % 2 == 0:
            landings = {"vertical": ((i, k - 1), (i, k), (i, k + 1)), "horizontal": ((i, k),)}
        else:
            landings = {"vertical": ((i, k), (i, k + 1))}
        landings = {name: points for name, points in landings.items()
                    if all(1 <= a <= self.nodes - 1 and 1 <= b <= ROWS - 1 for a, b in points)}
        near, corners = [], []
        for a in range(i - 2, i + 3):
            for b in range(k - 3, k + 5):
                if (a, b) in poly or gap(square(a * GX, b * GY, POLY_HALF), pad) >= POLY_SPACE:
                    continue
                near.append((a, b))
                if all(a != c and b != d for c, d in poly):
                    corners.append((a, b))
        return Site(("poly", i, half), licon, pad, poly, landings, tuple(near), tuple(corners))

    # ROUTING
    def route(self, seed, met1_rows=()):
        poly_nodes, poly_edges, sites = self.legal_poly()
        sites = with_conflicts(sites + self.mcon_sites(met1_rows))
        self.sites = {site.key: site for site in sites}
        nets = {}
        fixed = {}

        for supply, row in (("VGND", 0), ("VPWR", ROWS)):
            for i in range(self.nodes + 1):
                fixed[(LI, i, row)] = supply

        for contact in self.contacts:
            points = [(LI, contact.node, k) for k in contact.rows]
            for point in points:
                if fixed.get(point, contact.net) != contact.net:
                    raise DrawError(f"{self.cell.name}: {contact.net} contact at node {contact.node} "
                                    f"overlaps {fixed[point]}")
                fixed[point] = contact.net
            nets.setdefault(contact.net, []).append(Terminal([Choice(points)], f"contact at node {contact.node}"))

        for gate in self.gates:
            points = [(POLY, gate.node, k) for k in gate.rows]
            for point in points:
                fixed[point] = gate.net
            nets.setdefault(gate.net, []).append(Terminal([Choice(points)], f"{gate.kind} gate in column {gate.column}"))

        for port in self.circuit.ports:
            if port in BODIES or port in SUPPLIES.values():
                continue
            choices = []
            for i in range(1, self.nodes, 2):
                for k in range(FIRST_TRACK_ROW, ROWS - FIRST_TRACK_ROW - 1, 2):
                    choices.append(Choice([(LI, i, k + step) for step in range(PIN_ROWS)], {"pin": (i, k)}))
            nets.setdefault(port, []).append(Terminal(choices, f"pin {port}"))

        self.check_gate_room(poly_nodes, poly_edges, sites)
        signals = {net: terminals for net, terminals in nets.items()
                   if net not in SUPPLIES.values() and len(terminals) > 1}
        router = Router(self.nodes, ROWS, poly_nodes, poly_edges, sites, met1_rows,
                        self.access_faults if met1_rows else None)
        self.routing = router.route(signals, fixed, seed)
        self.pins = {net: choice.info["pin"] for net, choices in self.routing.taken.items()
                     for choice in choices if "pin" in choice.info}
        missing = [port for port in self.circuit.ports
                   if port not in BODIES and port not in SUPPLIES.values() and port not in self.pins]
        if missing:
            raise DrawError(f"{self.cell.name}: no pin for {', '.join(missing)}")
        self.check_access()

    def rails(self):
        half = t.RAIL_HALF_UNITS
        return [(0, -half, self.width, half), (0, HEIGHT - half, self.width, HEIGHT + half)]

    def check_gate_room(self, poly_nodes, poly_edges, sites):
        """Each gate reaches a poly contact site on poly that no other gate holds."""
        joined = {}
        for a, b in poly_edges:
            joined.setdefault(a, []).append(b)
            joined.setdefault(b, []).append(a)
        contacted = {point for site in sites if site.key[0] == "poly" for point in site.poly}
        for gate in self.gates:
            end = self.gate_ends[(gate.node, gate.kind)]
            start = (gate.node, end + 1 if gate.kind == "nfet" else end - 1)
            reached, frontier = set(), [start] if start in poly_nodes else []
            while frontier:
                point = frontier.pop()
                if point in reached:
                    continue
                reached.add(point)
                frontier.extend(joined.get(point, ()))
            own = {(gate.node, k) for k in gate.rows}
            if not (reached | own) & contacted:
                raise DrawError(f"{self.cell.name}: gate of {gate.net} in column {gate.column} has no room "
                                f"for a poly contact")

    def access_sites(self, port, pin, metal):
        """The met1 tracks on which the pin's li1 keeps an mcon with its pad
        clear of the rails and of other nets' met1, and the met1 nodes in the
        way of the others."""
        i, k = pin
        blockers = [(None, rect) for rect in self.rails()]
        for node, nets in metal.items():
            if nets - {port}:
                blockers.append((node, square(node[0] * GX, node[1] * GY, MET1_PAD[0], MET1_HALF)))
                for di in (-1, 1):
                    other = metal.get((node[0] + di, node[1]))
                    if other and other & nets - {port}:
                        x1, x2 = sorted((node[0] * GX, (node[0] + di) * GX))
                        blockers.append((node, (x1, node[1] * GY - MET1_HALF, x2, node[1] * GY + MET1_HALF)))
        clear, blocking = [], set()
        for row in range(k, k + PIN_ROWS, 2):
            pads = (square(i * GX, row * GY, *ACCESS_PAD_HALF), square(i * GX, row * GY, *reversed(ACCESS_PAD_HALF)))
            near = [[node for node, rect in blockers if gap(pad, rect) < ACCESS_SPACING] for pad in pads]
            if any(not nodes for nodes in near):
                clear.append(row)
            else:
                blocking |= {node for nodes in near for node in nodes if node is not None}
        return clear, blocking

    def access_faults(self, metal, pins):
        faults = []
        for port, pin in sorted(pins.items()):
            clear, blocking = self.access_sites(port, pin, metal)
            if len(clear) < ACCESS_TRACKS:
                faults.append((port, sorted(blocking)))
        return faults

    def check_access(self):
        """Every signal pin keeps an mcon and its met1 pad on two met1 tracks,
        clear of the rails and of other nets' met1 (DR11)."""
        metal = {}
        for (layer, i, k), net in self.routing.owner.items():
            if layer == M1:
                metal.setdefault((i, k), set()).add(net)
        for port in sorted(self.pins):
            clear, _ = self.access_sites(port, self.pins[port], metal)
            if len(clear) < ACCESS_TRACKS:
                raise DrawError(f"{self.cell.name}: pin {port} has an mcon site on {len(clear)} met1 "
                                f"track(s), fewer than {ACCESS_TRACKS}")

    # SHAPES
    def emit(self):
        cell = self.cell
        width = self.width
        owner = self.routing.owner
        drawn = {}

        def put(name, net, rect):
            cell.add(name, *rect)
            drawn.setdefault((name, net), []).append(tuple(rect))

        add_rails(cell)

        # contacts
        for contact in self.contacts:
            layer = "ndiffc" if contact.kind == "nfet" else "pdiffc"
            for licon in contact.licons:
                cell.add(layer, *licon)
            put("locali", contact.net, contact.patch)

        # gates
        fixed_poly = set()
        for gate in self.gates:
            cell.add("poly", *gate.rect)
            fixed_poly |= {(gate.node, k) for k in gate.rows}

        # wires
        for layer, name, half in ((LI, "locali", LI_HALF), (POLY, "poly", POLY_HALF), (M1, "metal1", MET1_HALF)):
            for (node_layer, i, k), net in sorted(owner.items()):
                if node_layer != layer:
                    continue
                if layer == LI and k in (0, ROWS):
                    continue
                if layer == POLY and (i, k) in fixed_poly:
                    continue
                put(name, net, square(i * GX, k * GY, half))
            for (node_layer, i, k), net in sorted(owner.items()):
                if node_layer != layer:
                    continue
                for di, dk in ((1, 0), (0, 1)):
                    other = (layer, i + di, k + dk)
                    if owner.get(other) != net:
                        continue
                    if layer == LI and not dk and k in (0, ROWS):
                        continue
                    if layer == POLY and (i, k) in fixed_poly and (i + di, k + dk) in fixed_poly:
                        continue
                    x1, y1, x2, y2 = i * GX, k * GY, (i + di) * GX, (k + dk) * GY
                    put(name, net, (x1 - half, y1 - half, x2 + half, y2 + half))
                if layer == LI and k in (0, ROWS - 1):
                    continue
                corners = ((layer, i + 1, k), (layer, i, k + 1), (layer, i + 1, k + 1))
                if all(owner.get(corner) == net for corner in corners):
                    put(name, net, (i * GX, k * GY, (i + 1) * GX, (k + 1) * GY))

        # poly contacts
        for via in self.routing.vias:
            site = self.sites[via.site]
            if via.site[0] == "mcon":
                cell.add("viali", *site.cut)
                put("metal1", via.net, site.pad)
                continue
            put("poly", via.net, site.pad)
            cell.add("polycont", *site.cut)
            if via.landing == "horizontal":
                put("locali", via.net, landing(site))
        # wide pins
        self.pin_rects = {}
        for port in sorted(self.pins):
            self.pin_rects[port] = self.pin_rect(port, drawn)
            put("locali", port, self.pin_rects[port])

        # Shapes of one net closer than their layer's spacing leave a notch
        spacing = {"locali": U(t.LI_SPACING), "poly": POLY_SPACE, "metal1": U(t.MET1_SPACING)}
        for (name, net), rects in sorted(drawn.items()):
            for bridge in bridges(rects, spacing[name]):
                cell.add(name, *bridge)

        # nitride poly cut
        # Magic grows each poly contact into NPC and bridges a gap under
        # npc.2 between two contacts in line, but leaves a neck under npc.1
        # between two that come close without lining up, and a corner gap
        # under npc.2. We draw the bounding box of every such pair as an NPC
        # mask hint, and again for hints that come close to each other or to
        # a contact, clear of the diffusion licons by licon.4.
        squares = sorted((l[0] - NPC_GROW, l[1] - NPC_GROW, l[2] + NPC_GROW, l[3] + NPC_GROW)
                         for l in (self.sites[v.site].cut for v in self.routing.vias if v.site[0] == "poly"))
        fills = npc_fills(squares, U(t.NPC_SPACING))
        spacing = U(t.NPC_DIFF_LICON_SPACING)
        for fill in fills:
            for contact in self.contacts:
                for licon in contact.licons:
                    if gap(fill, licon) < spacing:
                        raise DrawError(f"{cell.name}: NPC between poly contacts at {fill} comes within licon.4 "
                                        f"of a {contact.net} contact")
        if fills:
            cell.properties.append(("MASKHINTS_NPC", " ".join(f"{x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in mag.decompose(fills))))

        # wells, implants
        add_nwell(cell)
        cell.add("pwell", 0, 0, width, NWELL_Y - U(t.NWELL_NDIFF_SPACING))

        # labels
        for index, port in enumerate(self.circuit.ports, start=1):
            if port in ("VGND", "VPWR"):
                add_rail_label(cell, port, index)
            elif port == "VPB":
                cell.labels.append(mag.Label("nwell", (GX - LICON_HALF, HEIGHT - LICON_HALF, GX + LICON_HALF, HEIGHT + LICON_HALF),
                                             port, index, direction="bidirectional", use="power"))
            elif port == "VNB":
                cell.labels.append(mag.Label("pwell", (GX - LICON_HALF, 0, GX + LICON_HALF, LICON_HALF),
                                             port, index, direction="bidirectional", use="ground"))
            else:
                direction = "output" if self.is_output(port) else "input"
                use = "clock" if port in CLOCKS else "signal"
                cell.labels.append(mag.Label("locali", self.pin_rects[port], port, index, direction=direction, use=use))

        cell.properties += lef_properties("CORE") + transistor_implants(width)
        check_implants(cell)

    def pin_rect(self, port, drawn):
        """The pin's bar, widened to each side up to PIN_HALF from its track
        while it keeps li.3 from every other net's li1 and half of it from
        the cell's edges."""
        i, k = self.pins[port]
        x = i * GX
        y1, y2 = k * GY - LI_HALF, (k + PIN_ROWS - 1) * GY + LI_HALF
        left = right = PIN_HALF
        spacing = U(t.LI_SPACING)
        for (name, net), rects in drawn.items():
            if name != "locali" or net == port:
                continue
            for rect in rects:
                if rect[1] >= y2 + spacing or rect[3] <= y1 - spacing:
                    continue
                if rect[2] <= x - LI_HALF:
                    left = min(left, x - rect[2] - spacing)
                elif rect[0] >= x + LI_HALF:
                    right = min(right, rect[0] - x - spacing)
        edge = U(t.LI_SPACING) // 2
        left, right = min(left, x - edge), min(right, self.width - edge - x)
        rect = (x - max(left, LI_HALF), y1, x + max(right, LI_HALF), y2)
        if rect[2] - rect[0] < PIN_WIDTH:
            raise DrawError(f"{self.cell.name}: pin {port} has room for {(rect[2] - rect[0]) * t.UNIT:.3f} um "
                            f"of li1, under {PIN_WIDTH * t.UNIT:.2f} um")
        return rect

    def is_output(self, port):
        return any(port in diffusion.nets for diffusion in self.placement.diffusions)


# SEEDS
def drawn_with(placement, circuit, seed, met1_rows=()):
    drawing = Drawing(placement, circuit)
    drawing.build_devices()
    try:
        drawing.route(seed, met1_rows)
        drawing.emit()
    except (RouteError, DrawError) as error:
        return None, str(error)
    drawing.cell.seed = seed
    return drawing.cell, None


def search_seeds(placement, circuit, count, met1_rows=()):
    """Route with seeds 1 to count, as many at once as there are cores, and
    report each; a development aid, never part of a build."""
    seeds = list(range(1, count + 1))
    workers = max(1, min(len(os.sched_getaffinity(0)), len(seeds)))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(drawn_with, [placement] * len(seeds), [circuit] * len(seeds), seeds,
                                 [met1_rows] * len(seeds)))
    return [(seed, error) for seed, (_, error) in zip(seeds, outcomes)]


# ENTRY POINTS
def met1_rows(loaded):
    return tuple(2 * track + 1 for track in loaded.met1_tracks)


def find_stick(root, cell):
    found = sorted(Path(root).glob(f"cells/*/{cell}.stick.toml"))
    if not found:
        raise DrawError(f"{root}/cells/*/{cell}.stick.toml: no stick for {cell}")
    return found[0]


def load(root, cell):
    stick_path = find_stick(root, cell)
    schematic = Path(root) / "build" / "schematic" / f"{cell}.spice"
    if not schematic.exists():
        raise DrawError(f"{schematic}: missing schematic (run make schematics)")
    circuit = netlist.read_spice(schematic, cell)
    loaded = stick.load(stick_path)
    return loaded, stick.place(loaded, circuit), circuit


def draw(root, cell):
    loaded, placement, circuit = load(root, cell)
    seed = loaded.seed or 1
    result, error = drawn_with(placement, circuit, seed, met1_rows(loaded))
    if result is None:
        raise RouteError(f"{cell}: seed {seed} of {loaded.path} does not route; {error}")
    return result


def main(arguments):
    root = Path(arguments.root)
    try:
        if getattr(arguments, "search", None):
            loaded, placement, circuit = load(root, arguments.cell)
            for seed, error in search_seeds(placement, circuit, arguments.search, met1_rows(loaded)):
                print(f"{arguments.cell}: seed {seed}: {error or 'routes'}")
            return 0
        if arguments.cell == "ifl_tap_1":
            from imprintflops import tap
            cell = tap.draw()
        elif arguments.cell.startswith("ifl_fill_"):
            from imprintflops import fill
            cell = fill.draw(arguments.cell)
        else:
            cell = draw(root, arguments.cell)
    except (DrawError, RouteError, netlist.NetlistError, stick.StickError) as error:
        print(f"imprintflops draw: {error}", file=sys.stderr)
        return 1
    output = root / "build" / "mag" / f"{arguments.cell}.mag"
    try:
        write_text(output, mag.write(cell))
    except OutputError as error:
        print(f"imprintflops draw: {error}", file=sys.stderr)
        return 1
    seed = f", routing seed {cell.seed}" if cell.seed is not None else ""
    print(f"{output}: {cell.width * t.UNIT:.2f} x {cell.height * t.UNIT:.2f} um{seed}")
    return 0
