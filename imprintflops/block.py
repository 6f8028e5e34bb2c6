import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from imprintflops.access import AccessError, platform

SITE = "ifl_hs"
KIT_PREFIX = "sky130_fd_sc_hs__"
FILL_TYPE = "CORE_SPACER"
FLOP = "ifl_sdfq_1"
# OpenDB's name for DEF's FIXED
FIXED = "FIRM"
SCRIPT = Path(__file__).parent / "openroad" / "block.tcl"
SHOWN = 10

# A crash guard only: the 32-flop chain takes about a second.
TIMEOUT = 300

# The LEF and DEF parsers report their errors as ODB warnings.
ERROR = re.compile(r"\[ERROR |Error:|\[WARNING ODB-\d+\] (ERROR|error)\b")
NUMBER = r"(-?\d+)"
DESIGN = re.compile(r"block: design (\S+)")
UNITS = re.compile(r"block: units (\d+)")
AREA = re.compile(rf"block: (die|core) {NUMBER} {NUMBER} {NUMBER} {NUMBER}")
MASTER = re.compile(r"block: master (\S+) (\d+) (\d+) (\d+) (\S+)")
BOUNDS = rf"{NUMBER} {NUMBER} {NUMBER} {NUMBER}"
ROW = re.compile(rf"block: row (\S+) (\S+) (\S+) {BOUNDS}")
INSTANCES = re.compile(r"block: instances (\d+)")
INSTANCE = re.compile(rf"block: instance (\S+) (\S+) (\S+) (\S+) {BOUNDS}")
NETS = re.compile(r"block: nets (\d+)")
NET = re.compile(r"block: net (\S+) (\S+) (wire|none)")
MARKERS = re.compile(r"block: markers (\d+)")

COORDINATE = r"(-?\d+\.\d{4})"
VIOLATION = re.compile(r"violation type: (.+)")
SOURCES = re.compile(r"\tsrcs:(.*)")
COMMENT = re.compile(r"\tcomment: .*")
BOX = re.compile(rf"\tbbox = \({COORDINATE}, {COORDINATE}\) - \({COORDINATE}, {COORDINATE}\) on Layer (\S+)")


class BlockError(Exception):
    pass


@dataclass
class Master:
    instances: int
    width: int
    height: int
    type: str


@dataclass
class Row:
    site: str
    orientation: str
    box: tuple


@dataclass
class Instance:
    master: str
    status: str
    orientation: str
    box: tuple


@dataclass
class Net:
    type: str
    wired: bool


@dataclass
class Block:
    design: str = None
    units: int = None
    die: tuple = None
    core: tuple = None
    masters: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    instance_count: int = None
    instances: dict = field(default_factory=dict)
    net_count: int = None
    nets: dict = field(default_factory=dict)
    markers: int = None


@dataclass
class RowEnd:
    row: str
    side: str
    core_edge: bool
    instances: list


@dataclass
class Violation:
    type: str
    sources: str
    box: tuple
    layer: str


def bounds(groups):
    return tuple(int(value) for value in groups)


def parse(text):
    """The block from the lines that block.tcl prints."""
    block, done = Block(), False
    for line in text.splitlines():
        if not line.startswith("block:"):
            continue
        if done:
            raise BlockError(f"report line after the end: {line!r}")
        if line == "block: done":
            done = True
        elif (match := DESIGN.fullmatch(line)) and block.design is None:
            block.design = match.group(1)
        elif (match := UNITS.fullmatch(line)) and block.units is None and int(match.group(1)) > 0:
            block.units = int(match.group(1))
        elif (match := AREA.fullmatch(line)) and getattr(block, match.group(1)) is None:
            setattr(block, match.group(1), bounds(match.groups()[1:]))
        elif (match := MASTER.fullmatch(line)) and match.group(1) not in block.masters:
            name, instances, width, height, kind = match.groups()
            block.masters[name] = Master(int(instances), int(width), int(height), kind)
        elif (match := ROW.fullmatch(line)) and match.group(1) not in block.rows:
            block.rows[match.group(1)] = Row(match.group(2), match.group(3), bounds(match.groups()[3:]))
        elif (match := INSTANCES.fullmatch(line)) and block.instance_count is None:
            block.instance_count = int(match.group(1))
        elif ((match := INSTANCE.fullmatch(line)) and block.instance_count is not None
              and match.group(1) not in block.instances):
            name, master, status, orientation = match.groups()[:4]
            block.instances[name] = Instance(master, status, orientation, bounds(match.groups()[4:]))
        elif (match := NETS.fullmatch(line)) and block.net_count is None:
            block.net_count = int(match.group(1))
        elif (match := NET.fullmatch(line)) and block.net_count is not None and match.group(1) not in block.nets:
            block.nets[match.group(1)] = Net(match.group(2), match.group(3) == "wire")
        elif (match := MARKERS.fullmatch(line)) and block.markers is None:
            block.markers = int(match.group(1))
        else:
            raise BlockError(f"unparsed or repeated report line: {line!r}")
    names = ("design", "units", "die", "core", "instance_count", "net_count", "markers")
    missing = [name.replace("_count", "s") for name in names if getattr(block, name) is None]
    if missing or not done:
        raise BlockError(f"the report has no {', '.join(missing) or 'end'}")
    if len(block.instances) != block.instance_count:
        raise BlockError(f"the report lists {len(block.instances)} instances of {block.instance_count}")
    if len(block.nets) != block.net_count:
        raise BlockError(f"the report lists {len(block.nets)} signal nets of {block.net_count}")
    counted = Counter(instance.master for instance in block.instances.values())
    if counted != Counter({name: master.instances for name, master in block.masters.items()}):
        raise BlockError("the instances disagree with the master counts")
    return block


def row_ends(block):
    """Each end of each row, with the instances of that row that reach it."""
    ends = []
    for name, row in block.rows.items():
        x0, y0, x1, y1 = row.box
        inside = sorted(key for key, instance in block.instances.items()
                        if instance.box[1] == y0 and instance.box[3] == y1
                        and instance.box[0] >= x0 and instance.box[2] <= x1)
        for side, index, core_index in (("left", 0, 0), ("right", 2, 2)):
            reaching = [key for key in inside if block.instances[key].box[index] == row.box[index]]
            ends.append(RowEnd(name, side, row.box[index] == block.core[core_index], reaching))
    return ends


def flop_ends(block, ends):
    """The ends that one flop holds alone."""
    return [end for end in ends if len(end.instances) == 1 and block.instances[end.instances[0]].master == FLOP]


def edge_flops(block, ends):
    """The ends at the core edge that one fixed flop holds alone."""
    return [end for end in flop_ends(block, ends)
            if end.core_edge and block.instances[end.instances[0]].status == FIXED]


def violations(text):
    """Each marker of the detailed router's checker, from the report that check_drc writes."""
    found, lines = [], iter(enumerate(text.splitlines(), 1))
    for number, line in lines:
        if not (head := VIOLATION.fullmatch(line)):
            raise BlockError(f"unparsed line {number} of the violation report: {line!r}")
        number, line = next(lines, (number + 1, ""))
        if not (sources := SOURCES.fullmatch(line)):
            raise BlockError(f"violation report line {number} is not its sources: {line!r}")
        number, line = next(lines, (number + 1, ""))
        if COMMENT.fullmatch(line):
            number, line = next(lines, (number + 1, ""))
        if not (box := BOX.fullmatch(line)):
            raise BlockError(f"violation report line {number} is not its box: {line!r}")
        found.append(Violation(head.group(1), sources.group(1).strip(),
                               tuple(float(value) for value in box.groups()[:4]), box.group(5)))
    return found


def run(database, lefs):
    """The block and the routing violations in a .odb, or in a .def read with the LEFs."""
    if not database.is_file():
        raise BlockError("no such file")
    if database.suffix not in (".odb", ".def"):
        raise BlockError("neither a .odb nor a .def")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise BlockError("openroad is not on PATH")
    environment = os.environ | {"BLOCK_DATABASE": str(database.resolve())}
    if database.suffix == ".def":
        tech_lef = platform() / "lef" / "sky130_fd_sc_hs.tlef"
        for path in (tech_lef, *lefs):
            if not path.is_file():
                raise BlockError(f"{path}: no such file")
        environment |= {
            "BLOCK_TECH_LEF": str(tech_lef.resolve()),
            "BLOCK_LEFS": "\n".join(str(path.resolve()) for path in lefs),
        }

    with tempfile.TemporaryDirectory(prefix="block-") as folder:
        log = Path(folder) / "openroad.log"
        report = Path(folder) / "violations.rpt"
        with open(log, "w") as output:
            try:
                result = subprocess.run(
                    [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)],
                    cwd=folder, stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT,
                    env=environment | {"BLOCK_REPORT": str(report)})
            except subprocess.TimeoutExpired:
                raise BlockError(f"openroad timed out after {TIMEOUT} s") from None
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if ERROR.match(line)]
        if result.returncode != 0 or errors:
            shown = errors or text.splitlines()[-5:]
            raise BlockError(f"openroad failed (exit {result.returncode}): " + " | ".join(shown))
        block = parse(text)
        if not report.is_file():
            raise BlockError("check_drc wrote no violation report")
        found = violations(report.read_text(errors="replace"))
    if len(found) != block.markers:
        raise BlockError(f"the violation report lists {len(found)} violations, the checker counted {block.markers}")
    warnings = sorted({line for line in text.splitlines() if line.startswith("[WARNING ODB-")})
    return block, found, warnings


def default_lefs(root):
    """The platform's cells, then our site and cells as the flow built them."""
    ours = root / "build" / "lef"
    return [platform() / "lef" / "sky130_fd_sc_hs_merged.lef", ours / "site.lef",
            *sorted(path for path in ours.glob("*.lef") if path.name != "site.lef")]


def limited(lines, total, what):
    if total > SHOWN:
        return lines[:SHOWN] + [f"and {total - SHOWN} more {what}"]
    return lines


def failures(block, found):
    """Each reason the block fails, as a line."""
    lines = []
    for name, master in sorted(block.masters.items()):
        if name.startswith(KIT_PREFIX):
            lines.append(f"kit master {name} has {master.instances} instance{'' if master.instances == 1 else 's'}")
    for name, row in block.rows.items():
        if row.site != SITE:
            lines.append(f"row {name} is on site {row.site}, not {SITE}")
    if not block.rows:
        lines.append("no rows")
    if not block.masters:
        lines.append("no instances")

    unwired = sorted(name for name, net in block.nets.items() if not net.wired)
    lines += limited([f"signal net {name} has no wire" for name in unwired], len(unwired), "signal nets without a wire")

    ends = row_ends(block)
    for end in ends:
        if len(end.instances) > 1:
            lines.append(f"{', '.join(end.instances)} all reach the {end.side} end of row {end.row}")
    if block.rows and block.instances and not edge_flops(block, ends):
        lines.append(f"no fixed {FLOP} ends a row at the core edge")

    shown = []
    for violation in found:
        x0, y0, x1, y1 = violation.box
        shown.append(f"routing violation {violation.type} on {violation.layer} at ({x0:g}, {y0:g}) - ({x1:g}, {y1:g}) "
                     f"from {violation.sources or 'no source'}")
    lines += limited(shown, len(found), "routing violations")
    return lines


def size(block, rect):
    return f"{(rect[2] - rect[0]) / block.units:.2f} x {(rect[3] - rect[1]) / block.units:.2f} um"


def summary(block, found):
    lines = []
    if block.masters:
        width = max(len("master"), *(len(name) for name in block.masters))
        lines.append(f"{'master':<{width}} instances")
        for name, master in sorted(block.masters.items()):
            lines.append(f"{name:<{width}} {master.instances:>9}")

    sites = dict.fromkeys(row.site for row in block.rows.values())
    orientations = Counter(row.orientation for row in block.rows.values())
    if block.rows:
        lines.append(f"{len(block.rows)} row{'' if len(block.rows) == 1 else 's'} on {', '.join(sites)}: "
                     + ", ".join(f"{count} {name}" for name, count in orientations.items()))
        ends = row_ends(block)
        lines.append(f"{len(flop_ends(block, ends))} of {len(ends)} row ends hold a flop")
        for end in edge_flops(block, ends):
            lines.append(f"{end.instances[0]} fixed at the {end.side} core edge in row {end.row}")
    else:
        lines.append("no rows")

    lines.append(f"die {size(block, block.die)}, core {size(block, block.core)}")

    core_area = (block.core[2] - block.core[0]) * (block.core[3] - block.core[1])
    if block.rows and core_area > 0:
        cells = sum(master.instances * master.width * master.height
                    for master in block.masters.values() if master.type != FILL_TYPE)
        filled = sum(master.instances * master.width * master.height for master in block.masters.values())
        lines.append(f"utilisation {100 * cells / core_area:.1f} % without fills, {100 * filled / core_area:.1f} % "
                     "with them")
    unwired = sum(not net.wired for net in block.nets.values())
    lines.append(f"{len(block.nets)} signal nets, {unwired} without a wire")
    lines.append(f"violations = {len(found)}")
    return lines


def main(arguments):
    database = Path(arguments.database)
    try:
        lefs = [Path(path) for path in arguments.lef or []]
        if lefs and database.suffix == ".odb":
            raise BlockError("--lef is for a .def only, a .odb holds its own LEFs")
        if not lefs and database.suffix == ".def":
            lefs = default_lefs(Path(arguments.root))
        block, found, warnings = run(database, lefs)
    except (BlockError, AccessError) as error:
        print(f"imprintflops block: {database}: {error}", file=sys.stderr)
        return 2
    for warning in warnings:
        print(f"openroad: {warning}", file=sys.stderr)

    print(f"{block.design} in {database}")
    print("\n".join(summary(block, found)))
    failed = failures(block, found)
    for line in failed:
        print(f"{block.design}: {line}")
    return 1 if failed else 0
