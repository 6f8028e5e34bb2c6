import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# netgen writes "uniquely" or "with N symmetries", then port and property errors, if any
RESULT = re.compile(r"Netlists (?:match (?:uniquely|with \d+ symmetr(?:y|ies))( with port errors)?"
                    r"(?: (?:with|and) (property) errors)?|(do not) match)\.")
MATCHED = re.compile(r"Circuits match (?:uniquely|with \d+ symmetr(?:y|ies))\.")
PROPERTY_ERRORS = ("Property errors were found.", "The following cells had property errors:")
NO_PIN = re.compile(r"\(no pin, node is |\(no matching pin\)|\(no pins\)")
CLASS_ROW = re.compile(r"(\S+) \((\d+)(?:->(\d+))?\)")
MISMATCH = re.compile(r"\s*\*\*M[a-z]*\**$|\s*\*+$")
COUNT_ROW = re.compile(r"Number of (devices|nets): (\S+)")
FANOUT_ROW = re.compile(r"(\S+)/(\S+) = (\d+)")
RULE = re.compile(r"-{20,}")
BODY_PIN = "4"


class ReportError(Exception):
    pass


@dataclass
class Side:
    name: str
    classes: dict = field(default_factory=dict)
    devices: int = None
    nets: int = None
    pins: list = field(default_factory=list)
    unmatched_nets: dict = field(default_factory=dict)


@dataclass
class Comparison:
    line: int
    circuits: tuple
    result: str = None
    pins_complete: bool = None


@dataclass
class Reading:
    classes: list
    layout: Side
    schematic: Side
    causes: list
    notes: list


# REPORT READER

def columns(text, bar, line, what):
    # netgen writes each table in two columns of fixed width and cuts a long cell at the bar,
    # and a fanout such as nfet/(1|3) has a bar of its own, so we split at the header's bar
    if len(text) > bar and text[bar] != "|":
        raise ReportError(f"line {line}: {what} row without a column bar: {text.strip()!r}")
    return text[:bar].strip(), text[bar + 1:].strip()


def header(lines, index, what):
    if index >= len(lines):
        raise ReportError(f"line {index}: {what} ends before its circuit names")
    match = re.fullmatch(r"Circuit 1: (\S+)\s*\|Circuit 2: (\S+)\s*", lines[index])
    if not match:
        raise ReportError(f"line {index + 1}: {what} header {lines[index].strip()!r} names no two circuits")
    return match.group(1, 2), lines[index].index("|")


def class_cell(cell, side, line):
    cell = MISMATCH.sub("", cell)
    if not cell or cell == "(no matching element)":
        return
    count = COUNT_ROW.fullmatch(cell)
    if count:
        kind, value = count.groups()
        if not value.isdigit():
            raise ReportError(f"line {line}: number of {kind} {value!r} is not a count")
        setattr(side, kind, int(value))
        return
    match = CLASS_ROW.fullmatch(cell)
    if not match:
        raise ReportError(f"line {line}: cannot read summary cell {cell!r}")
    name, count = match.group(1, 2)
    side.classes[name] = int(count)


def read_summary(lines, index, comparisons, sides):
    circuits, bar = header(lines, index + 1, "subcircuit summary")
    left, right = Side(circuits[0]), Side(circuits[1])
    row = index + 2
    if row >= len(lines) or not lines[row].startswith("---"):
        raise ReportError(f"line {row + 1}: subcircuit summary of {circuits[0]} and {circuits[1]} has no rule")
    row += 1
    while row < len(lines) and not RULE.fullmatch(lines[row].strip()):
        left_cell, right_cell = columns(lines[row], bar, row + 1, "subcircuit summary")
        class_cell(left_cell, left, row + 1)
        class_cell(right_cell, right, row + 1)
        row += 1
    if row >= len(lines):
        raise ReportError(f"line {row}: subcircuit summary of {circuits[0]} and {circuits[1]} is cut short")
    for side in (left, right):
        for kind in ("devices", "nets"):
            if getattr(side, kind) is None:
                raise ReportError(f"line {row}: subcircuit summary of {circuits[0]} and {circuits[1]} "
                                  f"has no number of {kind} for {side.name}")
    comparisons.append(Comparison(index + 1, circuits))
    sides.append((left, right))
    return row + 1


def read_net_mismatches(lines, index, left, right):
    _, bar = header(lines, index + 1, "net mismatches")
    row, current = index + 2, None
    while row < len(lines):
        text = lines[row]
        if text.startswith(("Netlists ", "DEVICE mismatches", "Subcircuit ")):
            break
        if text.strip() and not RULE.fullmatch(text.strip()):
            left_cell, right_cell = columns(text, bar, row + 1, "net mismatch")
            if left_cell.startswith("Net: ") or right_cell.startswith("Net: ") or "(no matching net)" in text:
                current = None
                if right_cell == "(no matching net)":
                    current = (left, left_cell[len("Net: "):])
                elif left_cell == "(no matching net)":
                    current = (right, right_cell[len("Net: "):])
                if current:
                    current[0].unmatched_nets[current[1]] = []
            elif current:
                cell = left_cell if current[0] is left else right_cell
                if cell:
                    fanout = FANOUT_ROW.fullmatch(cell)
                    if not fanout:
                        raise ReportError(f"line {row + 1}: cannot read fanout {cell!r} of net {current[1]}")
                    current[0].unmatched_nets[current[1]].append(fanout.group(1, 2))
        row += 1
    return row


def read_pins(lines, index, comparison, left, right):
    _, bar = header(lines, index + 1, "pin table")
    row = index + 2
    if row >= len(lines) or not lines[row].startswith("---"):
        raise ReportError(f"line {row + 1}: pin table of {comparison.circuits[0]} has no rule")
    row += 1
    while row < len(lines):
        text = lines[row].strip()
        if RULE.fullmatch(text):
            comparison.pins_complete = True
            return row + 1
        if text.startswith("Cell pin lists"):
            comparison.pins_complete = False
            return row
        left_cell, right_cell = columns(lines[row], bar, row + 1, "pin")
        for cell, side in ((left_cell, left), (right_cell, right)):
            name = MISMATCH.sub("", cell)
            if name and not NO_PIN.match(name):
                side.pins.append(name)
        row += 1
    raise ReportError(f"line {row}: pin table of {comparison.circuits[0]} is cut short")


def final_result(lines, index):
    rest = lines[index].strip()[len("Final result:"):].strip()
    row = index + 1
    while not rest and row < len(lines):
        rest, row = lines[row].strip(), row + 1
    if not rest:
        raise ReportError(f"line {index + 1}: final result has no text")
    return rest


def read(text):
    if not text.strip():
        raise ReportError("the report is empty")
    lines = text.splitlines()
    comparisons, sides, finals, property_errors = [], [], [], False

    index = 0
    while index < len(lines):
        stripped = lines[index].strip()
        if stripped == "Subcircuit summary:":
            index = read_summary(lines, index, comparisons, sides)
            continue
        if stripped.startswith("NET mismatches:") and comparisons:
            index = read_net_mismatches(lines, index, *sides[-1])
            continue
        result = RESULT.fullmatch(stripped)
        if result and comparisons and comparisons[-1].result is None:
            ports, properties, differ = result.groups()
            comparisons[-1].result = ("no match" if differ else "property" if properties
                                      else "ports" if ports else "match")
        elif stripped == "Subcircuit pins:":
            circuits, _ = header(lines, index + 1, "pin table")
            owner = [number for number, comparison in enumerate(comparisons) if comparison.circuits == circuits]
            if owner:
                index = read_pins(lines, index, comparisons[owner[-1]], *sides[owner[-1]])
                continue
        elif stripped.startswith("Final result:"):
            finals.append(final_result(lines, index))
        elif stripped in PROPERTY_ERRORS:
            property_errors = True
        index += 1

    if not comparisons:
        raise ReportError("no subcircuit summary")
    if len(finals) != 1:
        raise ReportError(f"{len(finals)} final results where one is expected")
    top = comparisons[-1]
    for comparison in comparisons[:-1]:
        if comparison.circuits == top.circuits:
            raise ReportError(f"two top-level comparisons of {top.circuits[0]} and {top.circuits[1]}, "
                              f"at lines {comparison.line} and {top.line}")
    if top.result is None:
        raise ReportError(f"the comparison of {top.circuits[0]} and {top.circuits[1]} has no result line")
    if top.pins_complete is None:
        raise ReportError(f"the comparison of {top.circuits[0]} and {top.circuits[1]} has no pin table")

    cells = {name for comparison in comparisons[:-1] for name in comparison.circuits}
    return top, sides[-1], cells, finals[0], property_errors


# CLASSES

def minted(name):
    return "#" in name


def body_nets(side):
    return sorted(name for name, fanout in side.unmatched_nets.items()
                  if fanout and not minted(name) and all(pin == BODY_PIN and "fet" in kind for kind, pin in fanout))


def setup_causes(layout, schematic, top):
    causes = []

    only_layout = sorted(set(layout.classes) - set(schematic.classes))
    only_schematic = sorted(set(schematic.classes) - set(layout.classes))
    if only_layout or only_schematic:
        causes.append(f"device classes differ: {' '.join(only_layout) or 'none'} only in the layout, "
                      f"{' '.join(only_schematic) or 'none'} only in the schematic")

    if top.pins_complete:
        pins_layout, pins_schematic = set(layout.pins), set(schematic.pins)
        extra = sorted(pins_layout - pins_schematic)
        missing = sorted(pins_schematic - pins_layout)
        shorted = max(0, schematic.nets - layout.nets)
        if extra or len(missing) > shorted:
            escaped = {name.replace("\\", "") for name in missing} & set(extra)
            kind = "ports differ by escaped brackets" if escaped else "ports differ"
            causes.append(f"{kind}: {' '.join(extra) or 'none'} only in the layout, "
                          f"{' '.join(missing) or 'none'} only in the schematic")

    for side, name in ((layout, "layout"), (schematic, "schematic")):
        bodies = body_nets(side)
        if bodies:
            causes.append(f"body nets {' '.join(bodies)} of the {name} have no counterpart")

    return causes


def cell_count(layout, cells):
    return sum(count for name, count in layout.classes.items() if name in cells)


def classify(layout, schematic, top, cells, final, property_errors):
    causes = setup_causes(layout, schematic, top)
    notes = []
    if top.pins_complete is False:
        notes.append("netgen cut the top pin table short, so ports were not compared")

    difference = abs(layout.nets - schematic.nets)
    count_reading = "open" if layout.nets > schematic.nets else "short"
    count = cell_count(layout, cells)
    if count >= 2 and difference >= count and difference % count == 0:
        causes.append(f"the net difference {difference} is a multiple of the {count} cells")
        if difference == count:
            return ["setup", count_reading], causes, notes

    if causes:
        return ["setup"], causes, notes
    if MATCHED.fullmatch(final) and not property_errors and top.result == "match":
        return ["match"], causes, notes
    if property_errors or top.result == "property":
        return ["property"], causes, notes
    if difference:
        return [count_reading], causes, notes
    if layout.devices != schematic.devices:
        return ["device"], causes, notes
    return ["swap"], causes, notes


def read_report(path, layout_number):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise ReportError(f"cannot read ({error.strerror})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ReportError(f"not UTF-8 text (byte {error.start})") from None

    top, (first, second), cells, final, property_errors = read(text)
    layout, schematic = (first, second) if layout_number == 1 else (second, first)
    classes, causes, notes = classify(layout, schematic, top, cells, final, property_errors)
    return Reading(classes, layout, schematic, causes, notes)


def main(arguments):
    if arguments.layout is None:
        print("imprintflops lvsread: --layout 1|2 is required, because a netgen report names neither input",
              file=sys.stderr)
        return 2
    try:
        reading = read_report(arguments.report, arguments.layout)
    except ReportError as error:
        print(f"imprintflops lvsread: {arguments.report}: {error}", file=sys.stderr)
        return 2

    for role, side in (("layout", reading.layout), ("schematic", reading.schematic)):
        print(f"{role:<10} {side.name}: {side.devices} devices, {side.nets} nets")
    for cause in reading.causes:
        print(f"cause: {cause}")
    for note in reading.notes:
        print(f"note: {note}")
    print(f"class: {' or '.join(reading.classes)}")
    return 0 if reading.classes == ["match"] else 1
