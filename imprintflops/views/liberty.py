import argparse
import json
import math
import sys
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from imprintflops import char
from imprintflops.lefsize import LefError, macro_pins, macro_size
from imprintflops.output import OutputError, write_text

LIBRARY = "imprintflops"
LIMITS = char.LIMITS
SUPPLY_TYPES = {"POWER": "primary_power", "GROUND": "primary_ground"}
GROUNDS = ("VGND", "VNB")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_energy", "fall_energy")
TEMPLATE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
    "energy": ("input_transition_time", "total_output_net_capacitance"),
    "input_energy": ("input_transition_time",),
}


class LibertyViewError(Exception):
    pass


@dataclass(frozen=True)
class Flop:
    clock: str
    inputs: tuple
    output: str
    next_state: str
    nextstate_type: dict
    test_signal: dict


SCAN_FLOP = Flop(
    clock="CLK",
    inputs=("D", "SCD", "SCE"),
    output="Q",
    next_state="(D&!SCE) | (SCD&SCE)",
    nextstate_type={"D": "data", "SCD": "scan_in", "SCE": "scan_enable"},
    test_signal={"SCD": "test_scan_in", "SCE": "test_scan_enable", "Q": "test_scan_out"},
)
FLOPS = {"ifl_sdfq_1": SCAN_FLOP}


# CORNERS

def corners(limits=LIMITS):
    try:
        return char.corners(limits)
    except char.CharacterisationError as error:
        raise LibertyViewError(str(error)) from None


# RESULTS READER

def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyViewError(f"{path}: no such file (imprintflops char writes it)") from None
    except UnicodeDecodeError as error:
        raise LibertyViewError(f"{path}: not text ({error.reason} at byte {error.start})") from None
    except OSError as error:
        raise LibertyViewError(f"{path}: {error.strerror}") from None
    if not text.strip():
        raise LibertyViewError(f"{path}: empty")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise LibertyViewError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    if not isinstance(data, dict):
        raise LibertyViewError(f"{path}: not a JSON object")
    return data


def item(data, keys, where):
    value = data
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise LibertyViewError(f"{where}: no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    return value


def number(value, name, where, positive=False):
    """A finite number; a delay, slew, capacitance, pulse width or leakage must also be above zero."""
    # An integer past the float range has no float, and JSON reads NaN and Infinity as floats
    if isinstance(value, bool) or not isinstance(value, (int, float)) or abs(value) > sys.float_info.max \
            or not math.isfinite(value):
        raise LibertyViewError(f"{where}: {name} is {shown(value)}, not a number")
    if positive and value <= 0:
        raise LibertyViewError(f"{where}: {name} is {value!r}, not above zero")
    return float(value)


def shown(value):
    text = repr(value)
    return text if len(text) <= 40 else f"{text[:37]}..."


def vector(value, name, where, length=None, positive=False):
    if not isinstance(value, list) or not value:
        raise LibertyViewError(f"{where}: {name} is not a list of numbers")
    if length is not None and len(value) != length:
        raise LibertyViewError(f"{where}: {name} has {len(value)} values, not {length}")
    return [number(entry, f"{name}[{position}]", where, positive) for position, entry in enumerate(value)]


def grid(value, name, where):
    values = vector(value, name, where, positive=True)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyViewError(f"{where}: {name} does not increase")
    return values


def table(value, name, where, rows, columns, positive=False):
    if not isinstance(value, list) or len(value) != rows:
        size = len(value) if isinstance(value, list) else "no"
        raise LibertyViewError(f"{where}: {name} has {size} rows, not {rows}")
    return [vector(row, f"{name}[{position}]", where, columns, positive) for position, row in enumerate(value)]


def leakage_states(entries, pins, where):
    if not isinstance(entries, list):
        raise LibertyViewError(f"{where}: leakage is not a list")
    states, seen = [], set()
    for position, entry in enumerate(entries):
        when = item(entry, ["when"], f"{where}: leakage[{position}]")
        literals = str(when).split("&")
        named = [literal.lstrip("!") for literal in literals]
        if sorted(named) != sorted(pins) or any(literal.count("!") > 1 for literal in literals):
            raise LibertyViewError(f"{where}: leakage[{position}] when {when!r} does not name each of "
                                   f"{' '.join(pins)} once")
        state = frozenset(literals)
        if state in seen:
            raise LibertyViewError(f"{where}: leakage[{position}] repeats the state {when}")
        seen.add(state)
        states.append((when, number(item(entry, ["value"], where), f"leakage[{position}].value", where,
                                    positive=True)))
    if len(states) != 2 ** len(pins):
        raise LibertyViewError(f"{where}: leakage has {len(states)} states, not {2 ** len(pins)}")
    return states


def read_results(path, cell, corner_name, corner, flop=None):
    """Characterisation results of one flop at one corner, checked against the schema. flop gives the logic of a
    cell that is not one of ours."""
    where = str(path)
    data = load(path)
    flop = flop or FLOPS[cell]
    inputs = (flop.clock, *flop.inputs)

    if item(data, ["cell"], where) != cell:
        raise LibertyViewError(f"{where}: cell is {data['cell']!r}, not {cell}")
    if item(data, ["corner", "name"], where) != corner_name:
        raise LibertyViewError(f"{where}: corner is {data['corner']['name']!r}, not {corner_name}")
    for key in ("vdd", "temp"):
        value = number(item(data, ["corner", key], where), f"corner.{key}", where)
        if not math.isclose(value, corner[key], abs_tol=1e-9):
            raise LibertyViewError(f"{where}: corner.{key} is {value:g}, the limits give {corner[key]:g}")
    if item(data, ["corner", "process"], where) != corner["process"]:
        raise LibertyViewError(f"{where}: corner.process is {data['corner']['process']!r}, "
                               f"the limits give {corner['process']}")

    pins = {}
    if not isinstance(item(data, ["pins"], where), dict):
        raise LibertyViewError(f"{where}: pins is {shown(data['pins'])}, not an object of pins")
    if sorted(data["pins"]) != sorted(inputs):
        raise LibertyViewError(f"{where}: pins are {' '.join(sorted(data['pins']))}, not {' '.join(inputs)}")
    for pin in inputs:
        slew = grid(item(data, ["pins", pin, "energy", "slew"], where), f"pins.{pin}.energy.slew", where)
        pins[pin] = {
            "rise_capacitance": number(item(data, ["pins", pin, "rise_capacitance"], where),
                                       f"pins.{pin}.rise_capacitance", where, positive=True),
            "fall_capacitance": number(item(data, ["pins", pin, "fall_capacitance"], where),
                                       f"pins.{pin}.fall_capacitance", where, positive=True),
            "slew": slew,
            **{edge: vector(item(data, ["pins", pin, "energy", edge], where), f"pins.{pin}.energy.{edge}",
                            where, len(slew))
               for edge in ("rise", "fall")},
        }

    slew = grid(item(data, ["clock_to_q", "slew"], where), "clock_to_q.slew", where)
    load_grid = grid(item(data, ["clock_to_q", "load"], where), "clock_to_q.load", where)
    clock_to_q = {"slew": slew, "load": load_grid}
    for name in DELAY_TABLES + ENERGY_TABLES:
        clock_to_q[name] = table(item(data, ["clock_to_q", name], where), f"clock_to_q.{name}", where,
                                 len(slew), len(load_grid), positive=name in DELAY_TABLES)

    constraints = {}
    entries = item(data, ["constraints"], where)
    if not isinstance(entries, list):
        raise LibertyViewError(f"{where}: constraints is not a list")
    for position, entry in enumerate(entries):
        name = f"constraints[{position}]"
        pin, kind = item(entry, ["pin"], f"{where}: {name}"), item(entry, ["type"], f"{where}: {name}")
        if pin not in flop.inputs or kind not in CONSTRAINT_TYPES:
            raise LibertyViewError(f"{where}: {name} is {kind} on {pin}, not a constraint of {cell}")
        if (pin, kind) in constraints:
            raise LibertyViewError(f"{where}: {name} repeats {kind} on {pin}")
        data_slew = grid(item(entry, ["data_slew"], where), f"{name}.data_slew", where)
        clock_slew = grid(item(entry, ["clock_slew"], where), f"{name}.clock_slew", where)
        constraints[pin, kind] = {
            "data_slew": data_slew,
            "clock_slew": clock_slew,
            **{edge: table(item(entry, [edge], f"{where}: {name}"), f"{name}.{edge}", where,
                           len(data_slew), len(clock_slew))
               for edge in ("rise", "fall")},
        }
    for pin in flop.inputs:
        for kind in CONSTRAINT_TYPES:
            if (pin, kind) not in constraints:
                raise LibertyViewError(f"{where}: no {kind} constraint on {pin}")

    pulse = {edge: number(item(data, ["min_pulse_width", edge], where), f"min_pulse_width.{edge}", where,
                          positive=True)
             for edge in ("high", "low")}
    leakage = leakage_states(item(data, ["leakage"], where), inputs, where)
    return {"pins": pins, "clock_to_q": clock_to_q, "constraints": constraints, "pulse": pulse,
            "leakage": leakage}


# LIBERTY WRITER

def value_text(value):
    return f"{value:.6g}"


def list_text(values):
    return ", ".join(value_text(value) for value in values)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text if text else "")

    def simple(self, name, value):
        if isinstance(value, bool):
            text = "true" if value else "false"
        elif isinstance(value, str):
            text = f'"{value}"'
        else:
            text = value_text(value)
        self.line(f"{name} : {text};")

    def complex(self, name, *arguments):
        self.line(f"{name} ({', '.join(arguments)});")

    @contextmanager
    def group(self, kind, *names):
        self.line(f"{kind} ({', '.join(names)}) {{")
        self.depth += 1
        yield
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, indices, rows):
        with self.group(kind, f'"{template}"'):
            for number, index in enumerate(indices, 1):
                self.complex(f"index_{number}", f'"{list_text(index)}"')
            quoted = [f'"{list_text(row)}"' for row in rows]
            if len(quoted) == 1:
                self.complex("values", quoted[0])
                return
            self.line(f"values ({quoted[0]}, \\")
            pad = " " * len("values (")
            for row in quoted[1:-1]:
                self.line(f"{pad}{row}, \\")
            self.line(f"{pad}{quoted[-1]});")


class Templates:
    def __init__(self):
        self.names = {}

    def name(self, kind, indices):
        key = (kind, tuple(tuple(index) for index in indices))
        if key not in self.names:
            shape = "x".join(str(len(index)) for index in indices)
            taken = sum(1 for other in self.names if other[0] == kind and
                        [len(index) for index in other[1]] == [len(index) for index in indices])
            self.names[key] = f"{kind}_{shape}" + (f"_{taken + 1}" if taken else "")
        return self.names[key]

    def write(self, writer):
        for (kind, indices), name in self.names.items():
            group = "lu_table_template" if kind in ("delay", "constraint") else "power_lut_template"
            with writer.group(group, f'"{name}"'):
                for number, variable in enumerate(TEMPLATE_VARIABLES[kind], 1):
                    writer.simple(f"variable_{number}", variable)
                for number, index in enumerate(indices, 1):
                    writer.complex(f"index_{number}", f'"{list_text(index)}"')


def cell_supplies(lef, cell):
    pins = macro_pins(lef, cell)
    supplies = [(name, SUPPLY_TYPES[use]) for name, use in pins if use in SUPPLY_TYPES]
    signals = [name for name, use in pins if use not in SUPPLY_TYPES]
    return sorted(supplies), signals


def write_pg_pins(writer, supplies):
    for name, kind in supplies:
        with writer.group("pg_pin", f'"{name}"'):
            writer.simple("pg_type", kind)
            writer.simple("voltage_name", name)


def write_related_supplies(writer):
    writer.simple("related_ground_pin", "VGND")
    writer.simple("related_power_pin", "VPWR")


def write_input_pin(writer, templates, name, results, flop):
    pin = results["pins"][name]
    with writer.group("pin", f'"{name}"'):
        writer.simple("direction", "input")
        writer.simple("clock", name == flop.clock)
        writer.simple("capacitance", (pin["rise_capacitance"] + pin["fall_capacitance"]) / 2)
        writer.simple("rise_capacitance", pin["rise_capacitance"])
        writer.simple("fall_capacitance", pin["fall_capacitance"])

        # The pin is characterised up to the least of the largest slews of its tables
        largest = [pin["slew"][-1]]
        if name == flop.clock:
            largest.append(results["clock_to_q"]["slew"][-1])
            largest += [entry["clock_slew"][-1] for entry in results["constraints"].values()]
        else:
            largest += [results["constraints"][name, kind]["data_slew"][-1] for kind in CONSTRAINT_TYPES]
        writer.simple("max_transition", min(largest))

        if name != flop.clock:
            writer.simple("nextstate_type", flop.nextstate_type[name])
        write_related_supplies(writer)

        template = templates.name("input_energy", [pin["slew"]])
        with writer.group("internal_power"):
            writer.table("rise_power", template, [pin["slew"]], [pin["rise"]])
            writer.table("fall_power", template, [pin["slew"]], [pin["fall"]])

        # Pulse widths go in a timing group, which signoff's arcs check simulates; it does not simulate the
        # min_pulse_width_high and _low attributes of the hs library.
        if name == flop.clock:
            with writer.group("timing"):
                writer.simple("related_pin", flop.clock)
                writer.simple("timing_type", "min_pulse_width")
                writer.table("rise_constraint", "scalar", [], [[results["pulse"]["high"]]])
                writer.table("fall_constraint", "scalar", [], [[results["pulse"]["low"]]])

        for kind in CONSTRAINT_TYPES if name != flop.clock else ():
            entry = results["constraints"][name, kind]
            indices = [entry["data_slew"], entry["clock_slew"]]
            template = templates.name("constraint", indices)
            with writer.group("timing"):
                writer.simple("related_pin", flop.clock)
                writer.simple("timing_type", kind)
                writer.table("rise_constraint", template, indices, entry["rise"])
                writer.table("fall_constraint", template, indices, entry["fall"])


def write_output_pin(writer, templates, results, flop):
    arcs = results["clock_to_q"]
    indices = [arcs["slew"], arcs["load"]]
    with writer.group("pin", f'"{flop.output}"'):
        writer.simple("direction", "output")
        writer.simple("function", "IQ")
        writer.simple("max_capacitance", arcs["load"][-1])
        write_related_supplies(writer)
        with writer.group("timing"):
            writer.simple("related_pin", flop.clock)
            writer.simple("timing_type", "rising_edge")
            writer.simple("timing_sense", "non_unate")
            template = templates.name("delay", indices)
            for name in DELAY_TABLES:
                writer.table(name, template, indices, arcs[name])
        with writer.group("internal_power"):
            writer.simple("related_pin", flop.clock)
            template = templates.name("energy", indices)
            writer.table("rise_power", template, indices, arcs["rise_energy"])
            writer.table("fall_power", template, indices, arcs["fall_energy"])


def write_test_cell(writer, flop):
    with writer.group("test_cell"):
        with writer.group("ff", '"IQ"', '"IQ_N"'):
            writer.simple("clocked_on", flop.clock)
            writer.simple("next_state", flop.inputs[0])
        for name in (flop.clock, *flop.inputs):
            with writer.group("pin", f'"{name}"'):
                writer.simple("direction", "input")
                if name in flop.test_signal:
                    writer.simple("signal_type", flop.test_signal[name])
        with writer.group("pin", f'"{flop.output}"'):
            writer.simple("direction", "output")
            writer.simple("function", "IQ")
            writer.simple("signal_type", flop.test_signal[flop.output])


def write_flop(writer, templates, cell, area, supplies, results):
    flop = FLOPS[cell]
    with writer.group("cell", f'"{cell}"'):
        writer.simple("area", area)
        writer.simple("cell_leakage_power",
                      sum(value for _, value in results["leakage"]) / len(results["leakage"]))
        for when, value in results["leakage"]:
            with writer.group("leakage_power"):
                writer.simple("when", when)
                writer.simple("value", value)
        with writer.group("ff", '"IQ"', '"IQ_N"'):
            writer.simple("clocked_on", flop.clock)
            writer.simple("next_state", flop.next_state)
        write_pg_pins(writer, supplies)
        for name in (flop.clock, *flop.inputs):
            write_input_pin(writer, templates, name, results, flop)
        write_output_pin(writer, templates, results, flop)
        write_test_cell(writer, flop)


def write_physical(writer, cell, area, supplies):
    with writer.group("cell", f'"{cell}"'):
        writer.simple("area", area)
        write_pg_pins(writer, supplies)


def library_text(corner_name, corner, cells, char, lef):
    templates, body = Templates(), Writer()
    body.depth = 1
    voltages = {}
    for cell in cells:
        lef_file = Path(lef) / f"{cell}.lef"
        try:
            width, height = macro_size(lef_file, cell)
            supplies, signals = cell_supplies(lef_file, cell)
        except LefError as error:
            raise LibertyViewError(str(error)) from None
        except UnicodeDecodeError as error:
            raise LibertyViewError(f"{lef_file}: not text ({error.reason} at byte {error.start})") from None
        area = round(width * height, 6)
        for name, _ in supplies:
            voltages[name] = 0.0 if name in GROUNDS else corner["vdd"]
        body.line("")
        if cell in FLOPS:
            results = read_results(Path(char) / corner_name / f"{cell}.json", cell, corner_name, corner)
            write_flop(body, templates, cell, area, supplies, results)
        elif not signals:
            write_physical(body, cell, area, supplies)
        else:
            raise LibertyViewError(f"{lef_file}: {cell} has signal pins {' '.join(signals)} "
                                   "and no function in imprintflops.views.liberty")

    head = Writer()
    head.line(f"/* Generated by imprintflops.views.liberty from the results in {Path(char) / corner_name} "
              f"and the LEFs in {lef}; do not edit */")
    with head.group("library", f'"{LIBRARY}__{corner_name}"'):
        head.complex("technology", '"cmos"')
        head.simple("delay_model", "table_lookup")
        head.simple("time_unit", "1ns")
        head.simple("voltage_unit", "1V")
        head.simple("current_unit", "1mA")
        head.simple("pulling_resistance_unit", "1kohm")
        head.simple("leakage_power_unit", "1nW")
        head.complex("capacitive_load_unit", "1", '"pf"')
        head.simple("nom_process", 1.0)
        head.simple("nom_voltage", corner["vdd"])
        head.simple("nom_temperature", corner["temp"])
        with head.group("operating_conditions", f'"{corner_name}"'):
            head.simple("process", 1.0)
            head.simple("voltage", corner["vdd"])
            head.simple("temperature", corner["temp"])
        head.simple("default_operating_conditions", corner_name)
        for name in sorted(voltages):
            head.complex("voltage_map", f'"{name}"', value_text(voltages[name]))
        for edge in ("rise", "fall"):
            head.simple(f"input_threshold_pct_{edge}", 50.0)
            head.simple(f"output_threshold_pct_{edge}", 50.0)
            head.simple(f"slew_lower_threshold_pct_{edge}", 20.0)
            head.simple(f"slew_upper_threshold_pct_{edge}", 80.0)
        head.simple("slew_derate_from_library", 1.0)
        templates.write(head)
        head.lines += body.lines
    return "\n".join(head.lines) + "\n"


def write_library(corner_name, output, cells, results="build/char", lef="build/lef", limits=LIMITS):
    twice = sorted({cell for cell in cells if cells.count(cell) > 1})
    if twice:
        raise LibertyViewError(f"{' '.join(twice)} named twice; a library holds each cell once")
    found = corners(limits)
    if corner_name not in found:
        raise LibertyViewError(f"{limits}: no corner {corner_name} (corners: {' '.join(found)})")
    text = library_text(corner_name, found[corner_name], cells, results, lef)
    write_text(output, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imprintflops.views.liberty",
                                     description="write one corner's Liberty from the characterisation results")
    parser.add_argument("corner")
    parser.add_argument("output")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--char", default="build/char", help="folder of CORNER/CELL.json (default build/char)")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef (default build/lef)")
    parser.add_argument("--limits", default=LIMITS, help=f"corners (default {LIMITS})")
    arguments = parser.parse_args(argv)
    try:
        write_library(arguments.corner, arguments.output, arguments.cells, arguments.char, arguments.lef,
                      arguments.limits)
    except (LibertyViewError, OutputError) as error:
        print(f"imprintflops liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
