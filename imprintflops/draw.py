import concurrent.futures
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from imprintflops import mag, netlist, stick
from imprintflops import template as t
from imprintflops.route import Router, RouteError, Terminal, Choice

U = t.units

# GEOMETRY IN MAGIC UNITS
SITE = U(t.SITE_WIDTH)
HEIGHT = U(t.ROW_HEIGHT)
GX = U(t.GRID_X)
GY = U(t.GRID_Y)
ROWS = HEIGHT // GY
POLY_HALF = U(t.POLY_WIDTH) // 2
ENDCAP = U(t.POLY_ENDCAP)
POLY_DIFF = U(t.POLY_DIFF_SPACING)
POLY_SPACE = U(t.POLY_SPACING)
DIFF_END = U(t.DIFF_END)
LICON = U(t.LICON)
LICON_HALF = LICON // 2
LICON_PITCH = LICON + U(t.LICON_SPACING)
LICON_GATE = U(t.LICON_GATE_SPACING)
DIFF_ENCLOSURE = U(t.DIFF_LICON_ENCLOSURE_ONE_WAY)
LI_ENCLOSURE = U(t.LI_LICON_ENCLOSURE_ONE_WAY)
LI_HALF = U(t.LI_WIDTH) // 2
PAD_HALF_X = LICON_HALF + U(t.POLY_LICON_ENCLOSURE)
PAD_HALF_Y = LICON_HALF + U(t.POLY_LICON_ENCLOSURE_ONE_WAY)
PC_NDIFF = U(t.POLYCONT_DIFF_SPACING)
PC_PDIFF = U(t.POLYCONT_PDIFF_SPACING)
NDIFF_BOTTOM = U(t.NDIFF_BOTTOM)
PDIFF_TOP = U(t.PDIFF_TOP)
RAIL_HALF = U(t.RAIL_WIDTH) // 2
PAD_M1_X = LICON_HALF + U(t.MET1_MCON_ENCLOSURE_ONE_WAY)
PAD_M1_Y = LICON_HALF + U(t.MET1_MCON_ENCLOSURE)
# met1 wires are drawn as wide as an mcon pad is tall, so that a pad and a
# wire of one net never leave a notch between them.
MET1_HALF = PAD_M1_Y
NWELL_Y = U(t.NWELL_Y)
NWELL_TOP = U(t.NWELL_TOP)
IMPLANT_Y = U(t.IMPLANT_Y)

PAD_CENTRE_GAP = 2 * (LICON_HALF + U(t.POLY_LICON_ENCLOSURE_ONE_WAY)) + POLY_SPACE

SUPPLIES = {"nfet": "VGND", "pfet": "VPWR"}
SEEDS = tuple(range(1, 17))
BODIES = {"VPB", "VNB"}


class DrawError(Exception):
    pass


def gap(a, b):
    """Square-metric distance between two rectangles; zero when they touch."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return max(dx, dy)


@dataclass
class Contact:
    net: str
    kind: str
    node: int
    rows: tuple
    licons: list
    patch: tuple


@dataclass
class Group:
    column: int
    net: str
    kinds: tuple
    base: tuple
    gate_ends: dict = field(default_factory=dict)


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

    A signal contact centres one licon on the first or last signal track,
    where an mcon may then stack on it. The li covers every licon by li.5
    along the column."""
    low, high = span
    supply = net == SUPPLIES[kind]
    enclosure = DIFF_ENCLOSURE if end else U(t.DIFF_LICON_ENCLOSURE)
    bottom, top = low + enclosure, high - enclosure
    if top - bottom < LICON:
        raise DrawError(f"{net}: no room for a diffusion contact between {low} and {high}")
    track = 3 if kind == "nfet" else ROWS - 3
    on_track = track * GY - LICON_HALF
    starts = []
    if not supply and bottom <= on_track and on_track + LICON <= top:
        starts.append(on_track)
        step = -LICON_PITCH if kind == "nfet" else LICON_PITCH
        y = on_track + step
        while bottom <= y and y + LICON <= top:
            starts.append(y)
            y += step
    else:
        count = (top - bottom - LICON) // LICON_PITCH + 1
        used = LICON + LICON_PITCH * (count - 1)
        first = bottom + (top - bottom - used) // 2
        starts = [first + n * LICON_PITCH for n in range(count)]
    starts.sort()
    licons = [(licon_x - LICON_HALF, y, licon_x + LICON_HALF, y + LICON) for y in starts]

    need_low, need_high = starts[0] - LI_ENCLOSURE, starts[-1] + LICON + LI_ENCLOSURE
    rows = [k for k in range(0, ROWS + 1)
            if (k * GY + LI_HALF > need_low and k * GY - LI_HALF < need_high) or low <= k * GY <= high]
    first, last = min(rows), max(rows)
    if supply and kind == "nfet":
        first = 0
    if supply and kind == "pfet":
        last = ROWS
    lowest = 0 if supply and kind == "nfet" else 2
    highest = ROWS if supply and kind == "pfet" else ROWS - 2
    if first < lowest or last > highest:
        raise DrawError(f"{net}: contact from {low} to {high} reaches past the rows it may use")
    patch = (min(node_x - LI_HALF, licon_x - LICON_HALF), first * GY - LI_HALF,
             max(node_x + LI_HALF, licon_x + LICON_HALF), last * GY + LI_HALF)
    return tuple(range(first, last + 1)), licons, patch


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
        self.groups = []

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

        gates = {}
        for diffusion in self.placement.diffusions:
            for gate in diffusion.gates:
                gates.setdefault(gate.column, {})[diffusion.kind] = gate
        for column, by_kind in sorted(gates.items()):
            n_gate, p_gate = by_kind.get("nfet"), by_kind.get("pfet")
            ends = {}
            for kind, gate in by_kind.items():
                low, high = gate_range(kind, U(gate.width))
                ends[kind] = (low - ENDCAP, high + ENDCAP)
            if n_gate and p_gate and n_gate.net == p_gate.net:
                self.groups.append(Group(column, n_gate.net, ("nfet", "pfet"),
                                         (ends["nfet"][0], ends["pfet"][1]), ends))
                continue
            for kind, gate in by_kind.items():
                self.groups.append(Group(column, gate.net, (kind,), ends[kind], {kind: ends[kind]}))

    def pad_allowed(self, group, row, side=0, across=True):
        """Static legality of a poly contact on the gate's column or, beside a
        break or the cell edge, on the contact column next to it.

        A contact across sits on a row, and its li reaches the nodes on both
        sides, which gives li.5 across and lets an mcon stack on it. A contact
        along sits between two rows, whose li squares give li.5 along the
        column; it takes less room beside it but no mcon."""
        x = column_x(group.column)
        if side:
            beyond = group.column + side
            if any(g.column == beyond for g in self.groups):
                return None
            x += side * GX
        centre = row * GY if across else row * GY + GY // 2
        licon = (x - LICON_HALF, centre - LICON_HALF, x + LICON_HALF, centre + LICON_HALF)
        pad = (x - PAD_HALF_X, centre - PAD_HALF_Y, x + PAD_HALF_X, centre + PAD_HALF_Y)
        if pad[0] < POLY_SPACE // 2 or pad[2] > self.width - POLY_SPACE // 2:
            return None
        npc_margin = U(t.NPC_LICON_ENCLOSURE) + U(t.NPC_SPACING) // 2
        if licon[0] < npc_margin or licon[2] > self.width - npc_margin:
            return None
        if "nfet" in group.kinds and "pfet" in group.kinds:
            if not (group.gate_ends["nfet"][1] <= pad[1] and pad[3] <= group.gate_ends["pfet"][0]):
                return None
            span = group.base
        elif "nfet" in group.kinds:
            if pad[1] < group.base[1]:
                return None
            span = (group.base[0], pad[3])
        else:
            if pad[3] > group.base[0]:
                return None
            span = (pad[1], group.base[1])
        gate_x = column_x(group.column)
        stub = None
        if side:
            stub = (min(gate_x, x) - POLY_HALF, pad[1], max(gate_x, x) + POLY_HALF, pad[3])
        for kind, rects in self.diff_rects.items():
            limit = PC_NDIFF if kind == "nfet" else PC_PDIFF
            for rect in rects:
                if gap(licon, rect) < limit or gap(pad, rect) < POLY_DIFF:
                    return None
                if stub is not None and gap(stub, rect) < POLY_DIFF:
                    return None
        return span, pad, licon, stub

    def route(self, seed):
        router = Router(self.nodes, ROWS, seed=seed)
        nets = {}

        def terminal_list(net):
            return nets.setdefault(net, [])

        for supply in ("VGND", "VPWR"):
            terminal_list(supply)

        for contact in self.contacts:
            nodes = [("li", contact.node, row) for row in contact.rows]
            terminal_list(contact.net).append(Terminal([Choice(nodes, {"contact": contact})]))
            for licon in contact.licons:
                router.licons.append(licon)

        choices = {}
        for group in self.groups:
            i = column_x(group.column) // GX
            found = []
            for row in range(1, ROWS - 1):
                for side in (0, -1, 1):
                    for across in (True, False):
                        allowed = self.pad_allowed(group, row, side, across)
                        if allowed is None:
                            continue
                        span, pad, licon, stub = allowed
                        if across:
                            nodes = [("li", i + side + step, row) for step in (-1, 0, 1)]
                        else:
                            nodes = [("li", i + side, row), ("li", i + side, row + 1)]
                        found.append(Choice(nodes, {"group": group, "span": span, "pad": pad,
                                                    "licon": licon, "stub": stub}))
            choices[id(group)] = found

        # Split the band of a column with two gate nets, so that its two poly
        # contacts can never come closer than poly.2 allows.
        for column in {group.column for group in self.groups}:
            split = [g for g in self.groups if g.column == column and len(g.kinds) == 1]
            if len(split) != 2:
                continue
            lower, upper = sorted(split, key=lambda g: g.kinds != ("nfet",))
            low, high = choices[id(lower)], choices[id(upper)]
            if not low or not high:
                continue
            centre = lambda choice: (choice.info["pad"][1] + choice.info["pad"][3]) // 2
            line = (min(centre(c) for c in low) + max(centre(c) for c in high) - PAD_CENTRE_GAP) // 2
            choices[id(lower)] = [c for c in low if centre(c) <= line]
            choices[id(upper)] = [c for c in high if centre(c) >= line + PAD_CENTRE_GAP]

        for group in self.groups:
            if not choices[id(group)]:
                raise DrawError(f"{self.placement.cell}: gate of {group.net} in column {group.column} has no room for a poly contact")
            terminal_list(group.net).append(Terminal(choices[id(group)], poly=(group.column, group)))
            router.poly.setdefault(group.column, []).append((group, group.base))

        for index, port in enumerate(self.circuit.ports):
            if port in BODIES or port in SUPPLIES.values():
                continue
            choices = []
            for i in range(1, self.nodes, 2):
                for row in range(3, ROWS - 4, 2):
                    choices.append(Choice([("li", i, row), ("li", i, row + 1), ("li", i, row + 2)], {"pin": port}))
            terminal_list(port).append(Terminal(choices, pin=True))

        self.router = router
        router.route(nets, rail_nets={"VGND": 0, "VPWR": ROWS})

    def emit(self):
        cell = self.cell
        width = self.width

        add_rails(cell)

        # contacts
        for contact in self.contacts:
            layer = "ndiffc" if contact.kind == "nfet" else "pdiffc"
            for licon in contact.licons:
                cell.add(layer, *licon)
            cell.add("locali", *contact.patch)

        # poly, poly contacts
        for column, entries in self.router.poly.items():
            for group, span in entries:
                x = column_x(column)
                gate_spans = sorted(group.gate_ends.values())
                covered = sorted(gate_range(kind, self.gate_width(group, kind)) for kind in group.kinds)
                low = span[0]
                for gate_low, gate_high in covered:
                    if gate_low > low:
                        cell.add("poly", x - POLY_HALF, low, x + POLY_HALF, gate_low)
                    low = gate_high
                if span[1] > low:
                    cell.add("poly", x - POLY_HALF, low, x + POLY_HALF, span[1])
        for pad, licon, stub in self.router.pads:
            cell.add("poly", *pad)
            cell.add("polycont", *licon)
            if stub is not None:
                cell.add("poly", *stub)

        # wires
        for layer, i, k, net in self.router.owned():
            if layer == "li" and k in (0, ROWS):
                continue
            x, y = i * GX, k * GY
            if layer == "li":
                cell.add("locali", x - LI_HALF, y - LI_HALF, x + LI_HALF, y + LI_HALF)
            else:
                cell.add("metal1", x - MET1_HALF, y - MET1_HALF, x + MET1_HALF, y + MET1_HALF)
        for layer, (i1, k1), (i2, k2) in self.router.segments():
            if layer == "li" and k1 == k2 and k1 in (0, ROWS):
                continue
            half = LI_HALF if layer == "li" else MET1_HALF
            name = "locali" if layer == "li" else "metal1"
            x1, x2 = sorted((i1 * GX, i2 * GX))
            y1, y2 = sorted((k1 * GY, k2 * GY))
            cell.add(name, x1 - half, y1 - half, x2 + half, y2 + half)
        for layer, i, k, net in self.router.owned():
            if layer == "li" and k in (0, ROWS - 1):
                continue
            corners = ((layer, i + 1, k), (layer, i, k + 1), (layer, i + 1, k + 1))
            if all(self.router.owner.get(corner) == net for corner in corners):
                name = "locali" if layer == "li" else "metal1"
                cell.add(name, i * GX, k * GY, (i + 1) * GX, (k + 1) * GY)
        for i, k in self.router.vias:
            x, y = i * GX, k * GY
            cell.add("viali", x - LICON_HALF, y - LICON_HALF, x + LICON_HALF, y + LICON_HALF)
            cell.add("metal1", x - PAD_M1_X, y - PAD_M1_Y, x + PAD_M1_X, y + PAD_M1_Y)

        # nitride poly cut
        # Magic grows each poly contact into NPC and bridges gaps under npc.2,
        # which leaves a neck under npc.1 between two contacts that come close
        # without lining up. We draw the bounding box of every such pair as an
        # NPC mask hint, clear of the diffusion licons by licon.4.
        grow = U(t.NPC_LICON_ENCLOSURE)
        reach = 2 * grow + U(t.NPC_SPACING)
        squares = sorted((l[0] - grow, l[1] - grow, l[2] + grow, l[3] + grow) for _, l, _ in self.router.pads)
        fills = []
        for index, first in enumerate(squares):
            for second in squares[index + 1:]:
                dx = max(first[0], second[0]) - min(first[2], second[2])
                dy = max(first[1], second[1]) - min(first[3], second[3])
                aligned = first[0] == second[0] or first[1] == second[1]
                if dx < reach - 2 * grow and dy < reach - 2 * grow and not aligned:
                    fills.append((min(first[0], second[0]), min(first[1], second[1]),
                                  max(first[2], second[2]), max(first[3], second[3])))
        spacing = U(t.NPC_DIFF_LICON_SPACING)
        for fill in fills:
            for contact in self.contacts:
                for licon in contact.licons:
                    if gap(fill, licon) < spacing:
                        raise DrawError(f"{cell.name}: NPC between poly contacts at {fill} comes within licon.4 of a {contact.net} contact")
        if fills:
            cell.properties.append(("MASKHINTS_NPC", " ".join(f"{x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in mag.decompose(fills))))

        # wells, implants
        cell.add("nwell", 0, NWELL_Y, width, NWELL_TOP)
        cell.add("pwell", 0, 0, width, NWELL_Y - U(t.NWELL_NDIFF_SPACING))

        # labels
        ports = list(self.circuit.ports)
        for index, port in enumerate(ports, start=1):
            if port in ("VGND", "VPWR"):
                add_rail_label(cell, port, index)
            elif port == "VPB":
                cell.labels.append(mag.Label("nwell", (GX - LICON_HALF, HEIGHT - LICON_HALF, GX + LICON_HALF, HEIGHT + LICON_HALF),
                                             port, index, direction="bidirectional", use="power"))
            elif port == "VNB":
                cell.labels.append(mag.Label("pwell", (GX - LICON_HALF, 0, GX + LICON_HALF, LICON_HALF),
                                             port, index, direction="bidirectional", use="ground"))
            else:
                i, k = self.router.pins[port]
                x = i * GX
                direction = "output" if self.is_output(port) else "input"
                cell.labels.append(mag.Label("locali", (x - LI_HALF, k * GY - LI_HALF, x + LI_HALF, (k + 2) * GY + LI_HALF),
                                             port, index, direction=direction, use="signal"))

        cell.properties += [
            ("LEFclass", "CORE"),
            ("LEFsite", t.SITE),
            ("LEFsymmetry", "X Y"),
            ("MASKHINTS_NSDM", f"0 0 {width} {IMPLANT_Y}"),
            ("MASKHINTS_PSDM", f"0 {IMPLANT_Y} {width} {HEIGHT}"),
        ]
        check_implants(cell)

    def gate_width(self, group, kind):
        for diffusion in self.placement.diffusions:
            if diffusion.kind != kind:
                continue
            for gate in diffusion.gates:
                if gate.column == group.column:
                    return U(gate.width)
        raise DrawError(f"no {kind} gate in column {group.column}")

    def is_output(self, port):
        for diffusion in self.placement.diffusions:
            if port in diffusion.nets:
                return True
        return False


def add_rails(cell):
    """met1 rails with li1 under them, joined by an mcon on every li1 track."""
    for row_y in (0, HEIGHT):
        cell.add("metal1", 0, row_y - RAIL_HALF, cell.width, row_y + RAIL_HALF)
        cell.add("locali", 0, row_y - LI_HALF, cell.width, row_y + LI_HALF)
        for i in range(1, cell.width // GX, 2):
            x = i * GX
            cell.add("viali", x - LICON_HALF, row_y - LICON_HALF, x + LICON_HALF, row_y + LICON_HALF)


def add_rail_label(cell, port, index):
    row_y = 0 if port == "VGND" else HEIGHT
    use = "ground" if port == "VGND" else "power"
    cell.labels.append(mag.Label("metal1", (0, row_y - RAIL_HALF, cell.width, row_y + RAIL_HALF),
                                 port, index, direction="bidirectional", use=use))


def hints(cell, implant):
    for key, value in cell.properties:
        if key == f"MASKHINTS_{implant}":
            numbers = [int(v) for v in value.split()]
            return [tuple(numbers[n:n + 4]) for n in range(0, len(numbers), 4)]
    return []


def check_implants(cell):
    """Refuse a diffusion or tap under both implants, or under neither (DR2).

    Each shape, grown by the implant enclosure, must lie inside a mask hint of
    its own implant and clear of every hint of the other."""
    grow = U(t.IMPLANT_DIFF_ENCLOSURE)
    n_types = ("ndiff", "scnfet", "nsubdiff", "ndiffc", "nsubdiffcont")
    p_types = ("pdiff", "scpfet", "psubdiff", "pdiffc", "psubdiffcont")
    nsdm, psdm = hints(cell, "NSDM"), hints(cell, "PSDM")
    for layer in n_types + p_types:
        own, other = (nsdm, psdm) if layer in n_types else (psdm, nsdm)
        for x1, y1, x2, y2 in cell.shapes.get(layer, []):
            grown = (x1 - grow, y1 - grow, x2 + grow, y2 + grow)
            touches_own = any(gap_overlap(grown, rect) for rect in own)
            touches_other = any(gap_overlap(grown, rect) for rect in other)
            if touches_own and touches_other:
                raise DrawError(f"{cell.name}: {layer} at {x1} {y1} {x2} {y2} lies under both implants")
            if not any(inside(grown, rect) for rect in own):
                raise DrawError(f"{cell.name}: {layer} at {x1} {y1} {x2} {y2} lies under the wrong implant")


def gap_overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def inside(a, b):
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


# SEEDS
# The negotiation can end with a few nets still crossing for one shuffle
# seed and route for another. We try the seeds in order, as many at once as
# there are cores, and keep the lowest that routes, so the result does not
# depend on the number of cores.
def drawn_with(placement, circuit, seed):
    drawing = Drawing(placement, circuit)
    drawing.build_devices()
    try:
        drawing.route(seed)
    except RouteError as error:
        return None, str(error)
    drawing.emit()
    drawing.cell.seed = seed
    return drawing.cell, None


def draw_with_seeds(placement, circuit):
    errors = {}
    workers = max(1, min(len(os.sched_getaffinity(0)), len(SEEDS)))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        outcomes = pool.map(drawn_with, [placement] * len(SEEDS), [circuit] * len(SEEDS), SEEDS)
        for seed, (cell, error) in zip(SEEDS, outcomes):
            if cell is not None:
                pool.shutdown(cancel_futures=True)
                return cell
            errors[seed] = error
    raise RouteError(f"{placement.cell}: no seed of {SEEDS[0]} to {SEEDS[-1]} routes; seed {SEEDS[-1]}: {errors[SEEDS[-1]]}")


# ENTRY POINTS
def find_stick(root, cell):
    found = sorted(Path(root).glob(f"cells/*/{cell}.stick.toml"))
    if not found:
        raise DrawError(f"{root}/cells/*/{cell}.stick.toml: no stick for {cell}")
    return found[0]


def draw(root, cell):
    stick_path = find_stick(root, cell)
    schematic = Path(root) / "build" / "schematic" / f"{cell}.spice"
    if not schematic.exists():
        raise DrawError(f"{schematic}: missing schematic (run make schematics)")
    circuit = netlist.read_spice(schematic, cell)
    placement = stick.place(stick.load(stick_path), circuit)
    return draw_with_seeds(placement, circuit)


def write_atomically(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
    with os.fdopen(handle, "w") as out:
        out.write(text)
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)


def main(arguments):
    root = Path(arguments.root)
    try:
        if arguments.cell == "ifl_tap_1":
            from imprintflops import tap
            cell = tap.draw()
        else:
            cell = draw(root, arguments.cell)
    except (DrawError, RouteError, netlist.NetlistError, stick.StickError) as error:
        print(f"imprintflops draw: {error}", file=sys.stderr)
        return 1
    output = root / "build" / "mag" / f"{arguments.cell}.mag"
    write_atomically(output, mag.write(cell))
    seed = f", routing seed {cell.seed}" if cell.seed is not None else ""
    print(f"{output}: {cell.width * t.UNIT:.2f} x {cell.height * t.UNIT:.2f} um{seed}")
    return 0
