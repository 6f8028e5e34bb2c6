import functools
import os
import re
import shlex
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal, InvalidOperation
from pathlib import Path

KIT = "sky130A"
GRID = Decimal("0.005")
KINDS = ("nfet", "pfet")

# Magic layer types of a standard-cell transistor
LAYOUT_TYPES = {"nfet": "scnfet", "pfet": "scpfet"}

# Devices that Magic extracts for the narrowest standard-cell finger
MODEL_DEVICES = {
    "nfet": "sky130_fd_pr__special_nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}

# Every process corner must model each finger
MODEL_CORNERS = ("tt", "ss", "ff", "sf", "fs")


class RulesError(Exception):
    pass


@dataclass(frozen=True)
class Minima:
    length: float
    width: dict[str, float]


# PATHS

def _kit_files(root: Path) -> dict[str, Path]:
    tech = root / KIT / "libs.tech"
    return {
        "klayout_mr": tech / "klayout" / "drc" / f"{KIT}_mr.drc",
        "klayout_full": tech / "klayout" / "drc" / f"{KIT}.lydrc",
        "magic": tech / "magic" / f"{KIT}.tech",
        "models": tech / "combined" / "sky130.lib.spice",
    }


def _read(path: Path) -> str:
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise RulesError(f"{path}: cannot read ({error.strerror})") from None


def _number(text: str, path: Path, what: str) -> Decimal:
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise RulesError(f"{path}: {what} is not a number ({text!r})") from None
    if not value.is_finite() or value <= 0:
        raise RulesError(f"{path}: {what} is not a positive number ({text!r})")
    return value


def _text(value: Decimal) -> str:
    return f"{value.normalize():f}"


def _on_grid(value: Decimal) -> Decimal:
    # A minimum off the grid rounds up so that no drawn size falls under it.
    return (value / GRID).to_integral_value(ROUND_CEILING) * GRID


# KLAYOUT DECKS

_KLAYOUT_POLY = re.compile(
    r'^\s*poly\.width\(\s*([^,\s)]+)\s*(?:,\s*\w+\s*)?\)\.output\(\s*"poly\.1a"')
_KLAYOUT_STANDARD_CELL_GATE = re.compile(
    r'^\s*diff\.and\(areaid_sc\)\..*\.with_length\(\s*0\s*,\s*([^,\s)]+)\s*\)'
    r'\.output\(\s*"difftap\.2"')


def _klayout_rule(path: Path, pattern: re.Pattern, name: str) -> Decimal:
    values = {_number(match.group(1), path, name)
              for line in _read(path).splitlines()
              if (match := pattern.match(line))}
    if not values:
        raise RulesError(f"{path}: no {name} rule")
    if len(values) > 1:
        raise RulesError(
            f"{path}: {name} rules disagree ({', '.join(sorted(map(_text, values)))} um)")
    return values.pop()


# MAGIC TECHNOLOGY FILE

def _magic_sections(path: Path) -> dict[str, list[str]]:
    sections: dict[str, list[str]] = {}
    current = None
    pending = ""
    for raw in _read(path).splitlines():
        if raw.lstrip().startswith("#"):
            continue
        if raw.endswith("\\"):
            pending += raw[:-1] + " "
            continue
        line, pending = pending + raw, ""
        if current is None:
            if line.strip() in ("aliases", "cifoutput", "drc") and not line[0].isspace():
                current = line.strip()
                sections[current] = []
        elif line.strip() == "end" and not line[0].isspace():
            current = None
        else:
            sections[current].append(line.strip())
    for name in ("aliases", "cifoutput", "drc"):
        if name not in sections:
            raise RulesError(f"{path}: no {name} section")
    return sections


def _expand(types: str, aliases: dict[str, str], depth: int = 0) -> set[str]:
    names = set()
    for name in types.split(","):
        name = name.strip().lstrip("*")
        if name in aliases and depth < 16:
            names |= _expand(aliases[name], aliases, depth + 1)
        else:
            names.add(name)
    return names


def _magic_scale(path: Path, sections: dict[str, list[str]]) -> Decimal:
    # Magic measures drc distances in lambda over the drc scalefactor, and lambda is
    # the first output style's scalefactor.
    output = next((line.split() for line in sections["cifoutput"]
                   if line.split()[:1] == ["scalefactor"]), None)
    if output is None or len(output) < 3 or output[2] != "nanometers":
        raise RulesError(f"{path}: no cifoutput scalefactor in nanometers")
    drc = next((line.split() for line in sections["drc"]
                if line.split()[:1] == ["scalefactor"]), None)
    if drc is None or len(drc) != 2:
        raise RulesError(f"{path}: no drc scalefactor")
    nanometers = _number(output[1], path, "cifoutput scalefactor")
    return nanometers / _number(drc[1], path, "drc scalefactor") / 1000


def _magic_rules(path: Path, sections, keyword: str, why: str, types_field: int,
                 distance_field: int) -> list[tuple[set[str], Decimal]]:
    aliases = {}
    for line in sections["aliases"]:
        fields = line.split()
        if len(fields) == 2:
            aliases[fields[0]] = fields[1]
    scale = _magic_scale(path, sections)
    rules = []
    for line in sections["drc"]:
        if not line.startswith(keyword + " ") or why not in line:
            continue
        try:
            fields = shlex.split(line)
        except ValueError:
            raise RulesError(f"{path}: cannot parse rule {line!r}") from None
        if len(fields) <= max(types_field, distance_field):
            raise RulesError(f"{path}: cannot parse rule {line!r}")
        distance = _number(fields[distance_field], path, f"{keyword} rule {why}")
        rules.append((_expand(fields[types_field], aliases), distance * scale))
    return rules


def _magic_rule(path: Path, rules, layout_type: str, name: str) -> Decimal:
    values = {value for types, value in rules if layout_type in types}
    if not values:
        raise RulesError(f"{path}: no {name} rule on {layout_type}")
    if len(values) > 1:
        raise RulesError(f"{path}: {name} rules on {layout_type} disagree")
    return values.pop()


# MODEL LIBRARY

_DIRECTIVE = re.compile(
    r"^[ \t]*\.(include|inc|lib|endl|subckt)\b[ \t]*(\S*)[ \t]*(\S*)", re.M | re.I)
_BIN_LIMIT = re.compile(r"(?<![\w])(lmin|lmax|wmin|wmax)\s*=\s*([^\s]+)", re.I)


def _directives(path: Path, scanned: dict) -> tuple:
    if path not in scanned:
        scanned[path] = tuple(
            (match.group(1).lower(), match.group(2).strip("\"'"), match.group(3))
            for match in _DIRECTIVE.finditer(_read(path)))
    return scanned[path]


def _definitions(path: Path, section: str | None, found: dict[str, list[Path]],
                 scanned: dict, seen: set) -> None:
    if (path, section) in seen:
        return
    seen.add((path, section))
    inside = section is None
    opened = False
    for directive, first, second in _directives(path, scanned):
        if not inside:
            if directive == "lib" and not second and first.lower() == section:
                inside = opened = True
            continue
        if directive == "endl" and section is not None:
            break
        if directive in ("include", "inc"):
            _definitions((path.parent / first).resolve(), None, found, scanned, seen)
        elif directive == "lib" and second:
            _definitions((path.parent / first).resolve(), second.lower(), found, scanned,
                         seen)
        elif directive == "subckt":
            found.setdefault(first.lower(), []).append(path)
    if section is not None and not opened:
        raise RulesError(f"{path}: no .lib {section} section")


def _model_bins(path: Path, device: str) -> list[dict[str, Decimal]]:
    lines = _read(path).splitlines()
    start = next((index for index, line in enumerate(lines)
                  if [word.lower() for word in line.split()[:2]] == [".subckt", device]),
                 None)
    if start is None:
        raise RulesError(f"{path}: no .subckt {device}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].strip().lower().startswith(".ends")), None)
    if end is None:
        raise RulesError(f"{path}: .subckt {device} has no .ends")
    body = lines[start + 1:end]

    # Instance model
    instance = next((line.split() for line in body if line[:1] in ("m", "M")), None)
    if instance is None or len(instance) < 6:
        raise RulesError(f"{path}: .subckt {device} has no MOSFET instance")
    model = instance[5].lower()

    # Bin cards
    cards: list[tuple[str, list[str]]] = []
    card = None
    for line in body:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if card is not None:
                card.append(stripped[1:])
            continue
        words = stripped.split()
        card = None
        if (words[0].lower() == ".model" and len(words) >= 3
                and words[1].lower().startswith(model + ".")):
            card = [" ".join(words[2:])]
            cards.append((words[1], card))
    if not cards:
        raise RulesError(f"{path}: no model bins {model}.N in .subckt {device}")

    # Bin limits
    bins = []
    for name, card in cards:
        limits = {}
        for key, value in _BIN_LIMIT.findall(" ".join(card)):
            if key.lower() in limits:
                raise RulesError(f"{path}: bin {name} gives {key} twice")
            limits[key.lower()] = _number(value, path, f"{key} of bin {name}")
        missing = [key for key in ("lmin", "lmax", "wmin", "wmax") if key not in limits]
        if missing:
            raise RulesError(f"{path}: bin {name} has no {', '.join(missing)}")
        bins.append(limits)
    return bins


def _modelled_widths(library: Path, length: Decimal) -> dict[str, Decimal]:
    length_m = length * Decimal("1e-6")
    scanned: dict = {}
    bins_read: dict = {}
    widths: dict[str, Decimal] = {}
    for corner in MODEL_CORNERS:
        found: dict[str, list[Path]] = {}
        _definitions(library, corner, found, scanned, set())
        for kind in KINDS:
            device = MODEL_DEVICES[kind]
            files = found.get(device, [])
            if not files:
                raise RulesError(f"{library}: section {corner} includes no .subckt {device}")
            if len(files) > 1:
                raise RulesError(f"{library}: section {corner} defines {device} in "
                                 f"{len(files)} files")
            if (files[0], device) not in bins_read:
                bins_read[files[0], device] = _model_bins(files[0], device)
            bins = [limits for limits in bins_read[files[0], device]
                    if limits["lmin"] <= length_m < limits["lmax"]]
            if not bins:
                raise RulesError(f"{files[0]}: no {device} bin for L {_text(length)} um")
            smallest = min(limits["wmin"] for limits in bins) * Decimal("1e6")
            widths[kind] = max(widths.get(kind, smallest), smallest)
    return widths


# MINIMA

@functools.lru_cache(maxsize=None)
def _minima(root: str) -> Minima:
    files = _kit_files(Path(root))

    # L
    klayout_length = _klayout_rule(files["klayout_mr"], _KLAYOUT_POLY, "poly.1a")
    sections = _magic_sections(files["magic"])
    poly_rules = _magic_rules(files["magic"], sections, "width", "(poly.1a)", 1, 2)
    magic_lengths = {_magic_rule(files["magic"], poly_rules, LAYOUT_TYPES[kind], "poly.1a")
                     for kind in KINDS}
    if magic_lengths != {klayout_length}:
        raise RulesError(
            f"{files['klayout_mr']} and {files['magic']} disagree on poly.1a "
            f"({_text(klayout_length)} um against "
            f"{', '.join(sorted(map(_text, magic_lengths)))} um)")
    length = _on_grid(klayout_length)

    # Finger widths
    klayout_width = _klayout_rule(files["klayout_full"], _KLAYOUT_STANDARD_CELL_GATE,
                                  "difftap.2 areaid.sc gate width")
    width_rules = _magic_rules(files["magic"], sections, "edge4way",
                               "Transistor in standard cell width", 2, 3)
    modelled = _modelled_widths(files["models"], length)
    widths = {}
    for kind in KINDS:
        magic_width = _magic_rule(files["magic"], width_rules, LAYOUT_TYPES[kind],
                                  "standard cell transistor width")
        if magic_width != klayout_width:
            raise RulesError(
                f"{files['klayout_full']} and {files['magic']} disagree on the standard "
                f"cell {kind} width ({_text(klayout_width)} um against "
                f"{_text(magic_width)} um)")
        widths[kind] = float(_on_grid(max(klayout_width, modelled[kind])))
    return Minima(length=float(length), width=widths)


def device_minima(pdk_root: str | Path | None = None) -> Minima:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RulesError("PDK_ROOT is not set")
    return _minima(str(Path(pdk_root).resolve()))


# FINGERS

def _um(value: float) -> str:
    return f"{round(value, 4):g}"


def finger_errors(kind: str, width: float, fingers: int, length: float,
                  minima: Minima) -> list[str]:
    if kind not in minima.width:
        return [f"unknown device kind {kind!r}"]
    if not isinstance(fingers, int) or fingers < 1:
        return [f"finger count {fingers!r} is not a positive integer"]
    errors = []
    finger = width / fingers
    minimum = minima.width[kind]
    if finger < minimum - 1e-9:
        errors.append(f"finger {_um(finger)} um under the {kind} minimum {_um(minimum)} um")
    if abs(length - minima.length) > 1e-9:
        errors.append(f"L {_um(length)} um is not {_um(minima.length)} um")
    return errors
