from dataclasses import dataclass, field

from imprintflops.output import write_text

# PLANES
# Types that share a Magic plane, highest priority first. A type keeps only
# the area that no earlier type of its plane covers, so the written file has
# no overlaps, as Magic's own files have none.
PLANES = (
    ("nwell", "pwell"),
    ("ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont",
     "scnfet", "scpfet", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly"),
    ("ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali", "locali"),
    ("viali", "metal1"),
)

WRITE_ORDER = (
    "nwell", "pwell", "scnfet", "scpfet", "ndiff", "pdiff", "psubdiff", "nsubdiff",
    "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "poly", "polycont",
    "locali", "viali", "metal1",
)


@dataclass
class Label:
    layer: str
    rect: tuple
    text: str
    port: int
    direction: str
    use: str


@dataclass
class Cell:
    name: str
    width: int
    height: int
    shapes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    properties: list = field(default_factory=list)
    seed: int = None

    def add(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{self.name}: empty {layer} rectangle {x1} {y1} {x2} {y2}")
        self.shapes.setdefault(layer, []).append((x1, y1, x2, y2))


# REGIONS
def decompose(rects):
    """Cover the union of rectangles with disjoint ones: maximal horizontal
    runs on a compressed grid, merged upward where they line up."""
    if not rects:
        return []
    xs = sorted({x for r in rects for x in (r[0], r[2])})
    ys = sorted({y for r in rects for y in (r[1], r[3])})
    xi = {x: n for n, x in enumerate(xs)}
    yi = {y: n for n, y in enumerate(ys)}
    filled = [[False] * (len(xs) - 1) for _ in range(len(ys) - 1)]
    for x1, y1, x2, y2 in rects:
        for row in range(yi[y1], yi[y2]):
            line = filled[row]
            for column in range(xi[x1], xi[x2]):
                line[column] = True

    open_runs = {}
    result = []
    for row in range(len(ys) - 1):
        runs = []
        line = filled[row]
        column = 0
        while column < len(line):
            if line[column]:
                start = column
                while column < len(line) and line[column]:
                    column += 1
                runs.append((xs[start], xs[column]))
            else:
                column += 1
        next_open = {}
        for run in runs:
            if run in open_runs:
                next_open[run] = open_runs.pop(run)
            else:
                next_open[run] = ys[row]
        for (x1, x2), y1 in open_runs.items():
            result.append((x1, y1, x2, ys[row]))
        open_runs = next_open
    for (x1, x2), y1 in open_runs.items():
        result.append((x1, y1, x2, ys[-1]))
    return sorted(result, key=lambda r: (r[1], r[0], r[3], r[2]))


def subtract(rects, holes):
    if not holes:
        return decompose(rects)
    xs = sorted({x for r in rects + holes for x in (r[0], r[2])})
    ys = sorted({y for r in rects + holes for y in (r[1], r[3])})
    xi = {x: n for n, x in enumerate(xs)}
    yi = {y: n for n, y in enumerate(ys)}
    cells = set()
    for x1, y1, x2, y2 in rects:
        for row in range(yi[y1], yi[y2]):
            for column in range(xi[x1], xi[x2]):
                cells.add((row, column))
    for x1, y1, x2, y2 in holes:
        for row in range(yi[y1], yi[y2]):
            for column in range(xi[x1], xi[x2]):
                cells.discard((row, column))
    pieces = [(xs[c], ys[r], xs[c + 1], ys[r + 1]) for r, c in cells]
    return decompose(pieces)


CONTACTS = {"ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali"}


def resolve(cell):
    """Contacts may stack on one another; other types give way to them."""
    resolved = {}
    for plane in PLANES:
        covered = []
        for layer in plane:
            rects = cell.shapes.get(layer, [])
            if layer not in resolved:
                holes = [] if layer in CONTACTS else covered
                resolved[layer] = subtract(list(rects), list(holes)) if rects else []
            covered += rects
    return resolved


# WRITER
def write(cell, path=None):
    resolved = resolve(cell)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer in WRITE_ORDER:
        rects = resolved.get(layer)
        if not rects:
            continue
        lines.append(f"<< {layer} >>")
        lines += [f"rect {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in rects]
    if cell.labels:
        lines.append("<< labels >>")
        for label in cell.labels:
            x1, y1, x2, y2 = label.rect
            lines.append(f"flabel {label.layer} s {x1} {y1} {x2} {y2} 0 FreeSans 200 0 0 0 {label.text}")
            lines.append(f"port {label.port} nsew {label.use} {label.direction}")
    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {cell.width} {cell.height}")
    lines += [f"string {key} {value}" for key, value in cell.properties]
    lines.append("<< end >>")
    text = "\n".join(lines) + "\n"
    if path is not None:
        write_text(path, text)
    return text
