import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__special_nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
}

# Control lines that add no device and no connection
IGNORED = {".end", ".include", ".inc", ".lib", ".endl", ".option", ".options", ".temp"}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.I)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple[str, ...]
    devices: dict[str, Device]

    def nets(self) -> set[str]:
        nets = set(self.ports)
        for device in self.devices.values():
            nets.update((device.drain, device.gate, device.source, device.body))
        return nets


@dataclass
class _Card:
    line: int
    name: str
    nodes: list[str]
    model: str
    parameters: dict[str, str]


@dataclass
class _Subcircuit:
    name: str
    line: int
    ports: list[str]
    cards: list[_Card] = field(default_factory=list)


# LINES

def _logical_lines(path: Path) -> list[tuple[int, str]]:
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read ({error})") from None
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            first, previous = lines[-1]
            lines[-1] = (first, previous + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def _tokens(path: Path, number: int, line: str) -> list[str]:
    # Quoted and braced values keep their spaces
    tokens: list[str] = []
    current = ""
    closing = None
    for character in line:
        if closing:
            current += character
            if character == closing:
                closing = None
        elif character in "'\"":
            current += character
            closing = character
        elif character == "{":
            current += character
            closing = "}"
        elif character.isspace():
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if closing:
        raise NetlistError(f"{path}:{number}: {closing} missing at the end of the line")
    if current:
        tokens.append(current)

    # key = value written with spaces
    joined: list[str] = []
    index = 0
    while index < len(tokens):
        token = tokens[index]
        following = tokens[index + 1] if index + 1 < len(tokens) else None
        if token == "=":
            if not joined or following is None:
                raise NetlistError(f"{path}:{number}: '=' without a key and a value")
            joined[-1] += "=" + following
            index += 2
        elif token.startswith("="):
            if not joined:
                raise NetlistError(f"{path}:{number}: {token!r} has no key")
            joined[-1] += token
            index += 1
        elif token.endswith("="):
            if following is None:
                raise NetlistError(f"{path}:{number}: {token!r} has no value")
            joined.append(token + following)
            index += 2
        else:
            joined.append(token)
            index += 1
    return joined


def _split_parameters(path: Path, number: int,
                      tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    positional: list[str] = []
    parameters: dict[str, str] = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            key = key.lower()
            if not key or not value:
                raise NetlistError(f"{path}:{number}: cannot parse parameter {token!r}")
            if key in parameters:
                raise NetlistError(f"{path}:{number}: parameter {key} given twice")
            parameters[key] = value
        elif parameters:
            raise NetlistError(f"{path}:{number}: {token!r} follows the parameters")
        else:
            positional.append(token)
    return positional, parameters


# VALUES

def _number(path: Path, number: int, key: str, text: str) -> float:
    value = text
    if len(value) >= 2 and (value[0], value[-1]) in (("'", "'"), ('"', '"'), ("{", "}")):
        value = value[1:-1].strip()
    match = _NUMBER.match(value)
    if not match:
        raise NetlistError(f"{path}:{number}: {key}={text} is not a number")
    suffix = match.group(2).lower()
    scale = 1.0
    if suffix:
        prefix = next((name for name in ("meg", "mil") if suffix.startswith(name)),
                      suffix[0])
        if prefix not in SCALES:
            raise NetlistError(f"{path}:{number}: {key}={text} has an unknown suffix")
        scale = SCALES[prefix]
    return float(match.group(1)) * scale


def _micrometres(path: Path, number: int, key: str, text: str) -> float:
    value = _number(path, number, key, text)
    if value <= 0:
        raise NetlistError(f"{path}:{number}: {key}={text} is not positive")
    # The kit's models take w and l in um, while CDL writes metres (0.42u). A value
    # under 1e-3 can only be metres.
    if value < 1e-3:
        value *= 1e6
    return value


def _multiplier(path: Path, number: int, key: str, parameters: dict[str, str]) -> float:
    if key not in parameters:
        return 1.0
    value = _number(path, number, key, parameters[key])
    if value <= 0 or value != int(value):
        raise NetlistError(f"{path}:{number}: {key}={parameters[key]} is not a positive "
                           f"whole number")
    return value


# PARSING

def _parse(path: Path) -> dict[str, _Subcircuit]:
    subcircuits: dict[str, _Subcircuit] = {}
    current: _Subcircuit | None = None
    for number, line in _logical_lines(path):
        tokens = _tokens(path, number, line)
        keyword = tokens[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2 or "=" in tokens[1]:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            ports, parameters = _split_parameters(path, number, tokens[2:])
            if parameters:
                raise NetlistError(f"{path}:{number}: parameters of .subckt {tokens[1]} "
                                   f"are not supported")
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{path}:{number}: .subckt {tokens[1]} lists a port twice")
            if tokens[1].lower() in subcircuits:
                raise NetlistError(f"{path}:{number}: .subckt {tokens[1]} defined twice")
            current = _Subcircuit(tokens[1], number, ports)
            subcircuits[tokens[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != current.name.lower()):
                raise NetlistError(f"{path}:{number}: {line!r} does not end "
                                   f".subckt {current.name}")
            current = None
        elif keyword in IGNORED:
            if current is not None:
                raise NetlistError(f"{path}:{number}: {tokens[0]} inside .subckt {current.name}")
        elif keyword.startswith("."):
            raise NetlistError(f"{path}:{number}: unsupported control line {tokens[0]}")
        elif keyword[0] in "xm":
            if current is None:
                raise NetlistError(f"{path}:{number}: instance {tokens[0]} outside a .subckt")
            positional, parameters = _split_parameters(path, number, tokens[1:])
            if "/" in positional:
                # CDL puts a slash before the cell
                slash = positional.index("/")
                nodes, rest = positional[:slash], positional[slash + 1:]
                if len(rest) != 1:
                    raise NetlistError(f"{path}:{number}: cannot parse instance {tokens[0]}")
                model = rest[0]
            else:
                if not positional:
                    raise NetlistError(f"{path}:{number}: instance {tokens[0]} has no model")
                nodes, model = positional[:-1], positional[-1]
            current.cards.append(_Card(number, tokens[0], nodes, model, parameters))
        else:
            raise NetlistError(f"{path}:{number}: unknown card {tokens[0]}")
    if current is not None:
        raise NetlistError(f"{path}:{current.line}: .subckt {current.name} has no .ends")
    return subcircuits


# FLATTENING

def _instance_name(card: _Card) -> str:
    # Hdl21's netlister puts one x before each instance name (DR3). M cards keep
    # their whole name.
    if card.name[0] in "xX":
        return card.name[1:]
    return card.name


def _flatten(path: Path, subcircuits: dict[str, _Subcircuit], subcircuit: _Subcircuit,
             prefix: str, connections: dict[str, str], devices: dict[str, Device],
             lines: dict[str, int], active: tuple[str, ...]) -> None:
    def net(name: str) -> str:
        return connections.get(name, prefix + name)

    for card in subcircuit.cards:
        name = prefix + _instance_name(card)
        if not _instance_name(card):
            raise NetlistError(f"{path}:{card.line}: instance {card.name} has no name after its x")
        model = card.model.lower()

        if model in MODELS:
            if len(card.nodes) != 4:
                raise NetlistError(f"{path}:{card.line}: {card.name} has {len(card.nodes)} "
                                   f"pins, {card.model} has 4 (d g s b)")
            for key in ("w", "l"):
                if key not in card.parameters:
                    raise NetlistError(f"{path}:{card.line}: {card.name} has no {key}")
            width = _micrometres(path, card.line, "w", card.parameters["w"])
            length = _micrometres(path, card.line, "l", card.parameters["l"])
            width *= _multiplier(path, card.line, "mult", card.parameters)
            width *= _multiplier(path, card.line, "m", card.parameters)
            if "nf" in card.parameters:
                _multiplier(path, card.line, "nf", card.parameters)
            if name in devices:
                raise NetlistError(f"{path}:{card.line}: device {name} also at line {lines[name]}")
            drain, gate, source, body = (net(node) for node in card.nodes)
            devices[name] = Device(name, MODELS[model], card.model, drain, gate, source, body,
                                   width, length)
            lines[name] = card.line
        elif card.name[0] in "mM":
            raise NetlistError(f"{path}:{card.line}: {card.name} has model {card.model}, "
                               f"not one of {', '.join(MODELS)}")
        elif model in subcircuits:
            child = subcircuits[model]
            if child.name.lower() in active:
                raise NetlistError(f"{path}:{card.line}: {card.name} instantiates "
                                   f"{child.name} inside itself")
            if card.parameters:
                raise NetlistError(f"{path}:{card.line}: parameters on subcircuit instance "
                                   f"{card.name} are not supported")
            if len(card.nodes) != len(child.ports):
                raise NetlistError(f"{path}:{card.line}: {card.name} has {len(card.nodes)} "
                                   f"pins, {child.name} has {len(child.ports)}")
            inner = {port: net(node) for port, node in zip(child.ports, card.nodes)}
            _flatten(path, subcircuits, child, name + "_", inner, devices, lines,
                     active + (child.name.lower(),))
        elif model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{path}:{card.line}: {card.name} has model {card.model}, "
                               f"not one of {', '.join(MODELS)}")
        else:
            raise NetlistError(f"{path}:{card.line}: {card.name} refers to unknown "
                               f"subcircuit {card.model}")


def read_spice(path, cell) -> Circuit:
    path = Path(path)
    subcircuits = _parse(path)
    top = subcircuits.get(cell.lower())
    if top is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    devices: dict[str, Device] = {}
    _flatten(path, subcircuits, top, "", {port: port for port in top.ports}, devices, {},
             (top.name.lower(),))
    return Circuit(top.name, tuple(top.ports), devices)
