import re
import sys
from pathlib import Path


class LefError(Exception):
    pass


def macro_body(path, macro):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LefError(f"{path}: cannot read ({error.strerror})") from None
    start = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$", text, re.MULTILINE)
    if start is None:
        raise LefError(f"{path}: no MACRO {macro}")
    end = re.search(rf"^\s*END\s+{re.escape(macro)}\s*$", text[start.end():], re.MULTILINE)
    if end is None:
        raise LefError(f"{path}: MACRO {macro} has no END")
    return text[start.end():start.end() + end.start()]


def macro_size(path, macro):
    """Width and height in um of one MACRO of a LEF file."""
    body = macro_body(path, macro)
    sizes = re.findall(r"^\s*SIZE\b(.*)$", body, re.MULTILINE)
    if len(sizes) != 1:
        raise LefError(f"{path}: MACRO {macro} has {len(sizes)} SIZE lines")
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s+BY\s+([0-9]*\.?[0-9]+)\s*;\s*", sizes[0])
    if match is None:
        raise LefError(f"{path}: MACRO {macro}: unreadable SIZE{sizes[0]}")
    return float(match.group(1)), float(match.group(2))


def macro_pins(path, macro):
    """Name and USE of each PIN of one MACRO, in the order of the file."""
    body = macro_body(path, macro)
    pins = []
    pin = re.compile(r"^[ \t]*PIN[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+(\S+)[ \t]*$", re.MULTILINE | re.DOTALL)
    for match in pin.finditer(body):
        name, inside, closing = match.groups()
        if closing != name:
            raise LefError(f"{path}: MACRO {macro}: PIN {name} closed by END {closing}")
        uses = re.findall(r"^[ \t]*USE[ \t]+(\w+)[ \t]*;", inside, re.MULTILINE)
        pins.append((name, uses[0] if len(uses) == 1 else "SIGNAL"))
    if not pins:
        raise LefError(f"{path}: MACRO {macro} has no PIN")
    return pins


def area_within(ours, theirs):
    """Our cell's row area against a kit cell's, both from LEF SIZE."""
    width, height = macro_size(*ours)
    kit_width, kit_height = macro_size(*theirs)
    area, kit_area = round(width * height, 6), round(kit_width * kit_height, 6)
    return area <= kit_area, area, kit_area


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python -m imprintflops.lefsize LEF MACRO KIT_LEF KIT_MACRO", file=sys.stderr)
        return 2
    try:
        within, area, kit_area = area_within(argv[0:2], argv[2:4])
    except LefError as error:
        print(f"lefsize: {error}", file=sys.stderr)
        return 2
    print(f"{argv[1]} {area:.4f} um2, {argv[3]} {kit_area:.4f} um2: {'within' if within else 'larger'}")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
