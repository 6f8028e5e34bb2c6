import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from imprintflops.output import OutputError, write_text

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
DEVICE_PREFIX = "sky130_fd_pr__"
NUMBER_PARAMETERS = ("w", "l", "nf", "m", "mult")
LAYOUT_PARAMETERS = ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")
TOKEN = re.compile(r"\s*([^\s'=]+='[^']*'|[^\s'=]+=[^\s'=]+|[^\s'=]+)")


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    line: int
    devices: list = field(default_factory=list)


# SPICE READER

def tokens(text, where, line):
    found, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CdlError(f"{where}:{line}: cannot read {text[position:].strip()!r}")
        found.append((match.group(1), line))
        position = match.end()
    return found


def statements(text, where):
    result = []
    for line, content in enumerate(text.splitlines(), 1):
        stripped = content.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise CdlError(f"{where}:{line}: continuation line with nothing to continue")
            result[-1].extend(tokens(stripped[1:], where, line))
        else:
            result.append(tokens(stripped, where, line))
    return result


def number(value, name, where, line):
    try:
        result = float(value)
    except ValueError:
        result = math.nan
    if not math.isfinite(result) or result <= 0:
        raise CdlError(f"{where}:{line}: {name}={value!r} is not a plain positive number")
    return result


def read_device(statement, where):
    (name, line), *rest = statement
    if not name.startswith("x") or len(name) < 2:
        raise CdlError(f"{where}:{line}: {name} is not an instance name that the netlister writes")

    positional, parameters, model_line = [], {}, line
    for token, token_line in rest:
        key, equals, value = token.partition("=")
        if not equals:
            if parameters:
                raise CdlError(f"{where}:{token_line}: {name}: {token} follows the parameters")
            positional.append(token)
            model_line = token_line
            continue
        key = key.lower()
        if key not in NUMBER_PARAMETERS + LAYOUT_PARAMETERS:
            raise CdlError(f"{where}:{token_line}: {name}: unknown parameter {key}")
        if key in NUMBER_PARAMETERS:
            parameters[key] = number(value.strip("'"), key, where, token_line)
        if key == "nf" and parameters[key] != 1:
            raise CdlError(f"{where}:{token_line}: {name}: nf={value}, fingers belong to the stick")

    if len(positional) != 5:
        raise CdlError(f"{where}:{line}: {name}: {' '.join(positional)} is not 4 nodes and a model")
    *nodes, model = positional
    if not model.startswith(DEVICE_PREFIX):
        raise CdlError(f"{where}:{model_line}: {name}: {model} is not a {DEVICE_PREFIX} device")
    for key in ("w", "l"):
        if key not in parameters:
            raise CdlError(f"{where}:{line}: {name}: no {key}")

    return Device(name[1:], nodes, model, parameters, line)


def read_spice(path):
    path = Path(path)
    where = str(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CdlError(f"{where}: no such file") from None
    except UnicodeDecodeError as error:
        raise CdlError(f"{where}: not text ({error.reason} at byte {error.start})") from None
    except OSError as error:
        raise CdlError(f"{where}: {error.strerror}") from None

    subcircuits, current = [], None
    for statement in statements(text, where):
        (keyword, line), *rest = statement
        arguments = [token for token, _ in rest]
        if keyword.upper() == ".SUBCKT":
            if current:
                raise CdlError(f"{where}:{line}: .SUBCKT inside .SUBCKT {current.name}")
            if not arguments or any("=" in argument for argument in arguments):
                raise CdlError(f"{where}:{line}: .SUBCKT needs a name and ports only")
            current = Subcircuit(arguments[0], arguments[1:], line)
        elif keyword.upper() == ".ENDS":
            if not current:
                raise CdlError(f"{where}:{line}: .ENDS without .SUBCKT")
            if arguments and arguments != [current.name]:
                raise CdlError(f"{where}:{line}: .ENDS {' '.join(arguments)} closes {current.name}")
            subcircuits.append(current)
            current = None
        elif keyword[0] in "xX":
            if not current:
                raise CdlError(f"{where}:{line}: {keyword} outside .SUBCKT")
            current.devices.append(read_device(statement, where))
        else:
            raise CdlError(f"{where}:{line}: cannot read {keyword}")

    if current:
        raise CdlError(f"{where}:{current.line}: .SUBCKT {current.name} has no .ENDS")
    if not subcircuits:
        raise CdlError(f"{where}: no .SUBCKT")
    return subcircuits


# CDL WRITER

def directions(subcircuit, where):
    supply = [port in SUPPLIES for port in subcircuit.ports]
    if "VGND" not in subcircuit.ports or "VPWR" not in subcircuit.ports:
        raise CdlError(f"{where}:{subcircuit.line}: {subcircuit.name} lacks VGND or VPWR")
    first = supply.index(True)
    last = len(supply) - 1 - supply[::-1].index(True)
    if not all(supply[first:last + 1]):
        raise CdlError(f"{where}:{subcircuit.line}: {subcircuit.name}: ports "
                       f"{' '.join(subcircuit.ports)} are not in the order inputs, supplies, outputs")
    return ["I"] * first + ["P"] * (last + 1 - first) + ["O"] * (len(supply) - 1 - last)


def value(amount):
    return f"{amount:.12g}"


def device_card(device):
    # We write M cards with the kit's short model names, as the kit's own CDL does, because CDL-based
    # LVS, such as the KLayout deck of the flow's sky130hd platform, names devices without sky130_fd_pr__.
    model = device.model[len(DEVICE_PREFIX):]
    parameters = device.parameters
    return (f"M{device.name} {' '.join(device.nodes)} {model} m={value(parameters.get('m', 1))} "
            f"w={value(parameters['w'])} l={value(parameters['l'])} "
            f"mult={value(parameters.get('mult', 1))}")


def cdl_text(subcircuits, source):
    where = str(source)
    lines = [f"* Generated by imprintflops.views.cdl from {Path(source).name}"]
    for subcircuit in subcircuits:
        pins = zip(subcircuit.ports, directions(subcircuit, where))
        lines += [
            "",
            f".SUBCKT {subcircuit.name} {' '.join(subcircuit.ports)}",
            "*.PININFO " + " ".join(f"{port}:{direction}" for port, direction in pins),
            *(device_card(device) for device in subcircuit.devices),
            f".ENDS {subcircuit.name}",
        ]
    return "\n".join(lines) + "\n"


def convert(spice, cdl):
    write_text(cdl, cdl_text(read_spice(spice), spice))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imprintflops.views.cdl",
                                     description="write the CDL view from a SPICE schematic")
    parser.add_argument("spice")
    parser.add_argument("cdl")
    arguments = parser.parse_args(argv)
    try:
        convert(arguments.spice, arguments.cdl)
    except (CdlError, OutputError) as error:
        print(f"imprintflops cdl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
