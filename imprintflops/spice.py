import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    capacitors: list

    def capacitance(self, net=None):
        """Sum of the capacitors in farads, or of those on one net."""
        return sum(value for first, second, value in self.capacitors if net is None or net in (first, second))


def value(text, where):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise SpiceError(f"{where}: unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read(path, name=None):
    """The one subcircuit of a flat extracted netlist: MOS devices as X lines and capacitors."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read ({error.strerror})") from None
    circuit = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if ended:
            raise SpiceError(f"{where}: line after .ends: {line!r}")
        if keyword == ".subckt":
            if circuit is not None:
                raise SpiceError(f"{where}: a second .subckt")
            if len(words) < 3:
                raise SpiceError(f"{where}: .subckt without ports")
            circuit = Subcircuit(words[1], words[2:], [], [])
            continue
        if circuit is None:
            raise SpiceError(f"{where}: {line!r} outside a .subckt")
        if keyword == ".ends":
            ended = True
        elif keyword.startswith("x"):
            circuit.devices.append(device(words, where))
        elif keyword.startswith("c") and len(words) == 4:
            circuit.capacitors.append((words[1], words[2], value(words[3], where)))
        else:
            raise SpiceError(f"{where}: unread line {line!r}")
    if circuit is None:
        raise SpiceError(f"{path}: no .subckt")
    if not ended:
        raise SpiceError(f"{path}: {circuit.name} has no .ends")
    if name is not None and circuit.name != name:
        raise SpiceError(f"{path}: subcircuit {circuit.name}, not {name}")
    if not circuit.devices:
        raise SpiceError(f"{path}: {circuit.name} has no devices")
    return circuit


def device(words, where):
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) != 5:
        raise SpiceError(f"{where}: {words[0]} has {len(nets) - 1} terminals, not 4")
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise SpiceError(f"{where}: unread word {word!r}")
        parameters[key.lower()] = value(text, where)
    for key in ("w", "l"):
        if key not in parameters:
            raise SpiceError(f"{where}: {words[0]} has no {key}")
    return Device(words[0], *nets[:4], nets[4], parameters["w"], parameters["l"])


# NET MATCHING
# Nets are told apart by refining a colour for each net from the devices on it,
# starting from the port names, as an LVS tool does. Two netlists match when
# every colour class holds one net on each side and the devices agree under
# that mapping. Drain and source are interchangeable.

def signature(item, colour):
    return (item.model, round(item.width, 6), round(item.length, 6), colour[item.gate], colour[item.body],
            tuple(sorted((colour[item.drain], colour[item.source]), key=repr)))


def refine(circuit):
    nets = {net for item in circuit.devices for net in (item.drain, item.gate, item.source, item.body)}
    nets |= set(circuit.ports)
    colour = {net: ("port", net) if net in circuit.ports else ("inner",) for net in nets}
    for _ in range(len(nets) + 1):
        seen = {net: [] for net in nets}
        for item in circuit.devices:
            shape = signature(item, colour)
            seen[item.gate].append(("gate", shape))
            seen[item.body].append(("body", shape))
            seen[item.drain].append(("channel", shape))
            seen[item.source].append(("channel", shape))
        refined = {net: (colour[net], tuple(sorted(seen[net], key=repr))) for net in nets}
        names = {key: index for index, key in enumerate(sorted(set(refined.values()), key=repr))}
        if len(set(names.values())) == len(set(colour.values())):
            break
        colour = {net: ("port", net) if net in circuit.ports else ("class", names[refined[net]]) for net in nets}
    return colour


def compare(ours, theirs, capacitance_tolerance=0.01):
    """Differences between two flat netlists of one cell: ports, devices and their nets, total capacitance."""
    problems = []
    if ours.ports != theirs.ports:
        problems.append(f"ports {' '.join(ours.ports)} against {' '.join(theirs.ports)}")
    if len(ours.devices) != len(theirs.devices):
        problems.append(f"{len(ours.devices)} devices against {len(theirs.devices)}")

    # Both sides are refined together, so that equal structure gives equal colours.
    joined = Subcircuit("joined", [], [], [])
    for side, circuit in (("ours", ours), ("theirs", theirs)):
        ports = set(circuit.ports)
        for item in circuit.devices:
            nets = [net if net in ports else f"{side}/{net}" for net in (item.drain, item.gate, item.source, item.body)]
            joined.devices.append(Device(f"{side}/{item.name}", *nets, item.model, item.width, item.length))
    joined.ports = sorted(set(ours.ports) | set(theirs.ports))
    colour = refine(joined)
    classes = {}
    for net, key in colour.items():
        side = "theirs" if net.startswith("theirs/") else "ours"
        classes.setdefault(key, {"ours": [], "theirs": []})[side].append(net.split("/", 1)[-1])
    for key, members in sorted(classes.items(), key=repr):
        if key[0] == "port":
            continue
        if len(members["ours"]) != 1 or len(members["theirs"]) != 1:
            problems.append(f"nets {sorted(members['ours'])} do not map one to one onto {sorted(members['theirs'])}")

    shapes = {side: Counter(signature(item, colour) for item in joined.devices if item.name.startswith(side + "/"))
              for side in ("ours", "theirs")}
    names = {key: "/".join(members["ours"] or members["theirs"]) for key, members in classes.items()}
    for side, other in (("ours", "theirs"), ("theirs", "ours")):
        for shape, count in sorted((shapes[side] - shapes[other]).items(), key=repr):
            problems.append(f"{count} x {describe(shape, names)} only in {side}")

    total, their_total = ours.capacitance(), theirs.capacitance()
    if their_total <= 0 or abs(total - their_total) > capacitance_tolerance * their_total:
        problems.append(f"capacitance {total * 1e15:.4f} fF against {their_total * 1e15:.4f} fF")
    return problems


def describe(shape, names):
    model, width, length, gate, body, channel = shape
    return (f"{model} w={width} l={length} gate {names[gate]} body {names[body]} "
            f"channel {' '.join(names[net] for net in channel)}")
