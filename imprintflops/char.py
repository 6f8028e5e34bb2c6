import json
import multiprocessing
import os
import shutil
import time as clock
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import clkq, measure
from .measure import MeasureError, ramp_time
from .ngspice import Session, SimulationError

LIMITS = Path("signoff/imprintflops.limits.toml")
EXTRACTED = Path("build/extracted")
RESULTS = Path("build/char")
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

STEP = 10e-12
CLOCK_SLEWS = [0.01, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5]
LOADS = [0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16]
CONSTRAINT_SLEWS = [0.05, 0.2, 0.8]
STATED_SLEW = clkq.SLEW * 1e9
STATED_LOAD = clkq.LOAD * 1e12
REFERENCE_OFFSET = 2.0
SEARCH_STEP = 0.01
FIRST_STEP = 0.1

# Floating stack nodes settle through leakage over microseconds, and the
# trapezoidal rule rings at long steps, so leakage runs 1 ms in Gear steps.
LEAKAGE_TIME = 1e6
LEAKAGE_STEP = 1e4
SUPPLY_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Flop:
    name: str
    clock: str
    output: str
    inputs: tuple

    def next_state(self, levels):
        return levels["SCD"] if levels["SCE"] else levels["D"]


CELLS = {"ifl_sdfq_1": Flop("ifl_sdfq_1", "CLK", "Q", ("CLK", "D", "SCD", "SCE"))}


def corners(limits=LIMITS):
    try:
        with open(limits, "rb") as file:
            data = tomllib.load(file)
    except FileNotFoundError:
        raise CharacterisationError(f"{limits}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{limits}: not TOML ({error})") from None
    found = {}
    for corner in data.get("corner", []):
        try:
            found[corner["name"]] = {"name": corner["name"], "process": corner["process"],
                                     "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
        except (KeyError, TypeError, ValueError):
            raise CharacterisationError(f"{limits}: corner {corner.get('name', '?')} lacks name, process, "
                                        "vdd or temp") from None
    if not found:
        raise CharacterisationError(f"{limits}: no [[corner]]")
    return found


def subcircuit_ports(netlist, cell):
    """The ports of a subcircuit, over the + lines that continue its .subckt line."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"{netlist}: cannot be read ({error})") from None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            break
    else:
        raise CharacterisationError(f"{netlist} has no subcircuit {cell}")
    rest = lines[number + 1:]

    # Comment and blank lines may stand between continuation lines, as in ngspice.
    index = 0
    while index < len(rest) and rest[index].strip()[:1] in ("+", "*", ""):
        if rest[index].strip()[:1] == "+":
            words += rest[index].strip()[1:].split()
        index += 1

    depth = 1
    for line in rest[index:]:
        keyword = line.split()[0].lower() if line.split() else ""
        depth += (keyword == ".subckt") - (keyword == ".ends")
        if depth == 0:
            break
    else:
        raise CharacterisationError(f"{netlist}: {cell} has no .ends, so the netlist is cut short")

    ports = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    return ports


def checked_ports(flop, netlist, subcircuit):
    ports = subcircuit_ports(netlist, subcircuit)
    missing = set(flop.inputs + (flop.output,) + tuple(SUPPLY_PORTS)) - set(ports)
    if missing:
        raise CharacterisationError(f"{netlist}: {subcircuit} lacks the ports {' '.join(sorted(missing))}")
    return ports


def deck(flop, corner, netlist, pdk_root, subcircuit=None):
    subcircuit = subcircuit or flop.name
    ports = checked_ports(flop, netlist, subcircuit)
    nodes = [SUPPLY_PORTS.get(port, port.lower()) for port in ports]
    lines = [
        f"* imprintflops char {subcircuit} {corner['name']}",
        f'.lib "{Path(pdk_root) / MODELS}" {corner["process"]}',
        f'.include "{netlist.resolve()}"',
        f".temp {corner['temp']}",
        f"vsupply vdd 0 {corner['vdd']}",
    ]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in flop.inputs]
    lines += [
        f"xcell {' '.join(nodes)} {subcircuit}",
        f"cload {flop.output.lower()} 0 {STATED_LOAD}p",
        f".tran {STEP} 1n",
        ".end",
    ]
    return "\n".join(lines)


# STIMULUS

def pwl(start, edges, slew, vdd):
    full = ramp_time(slew) * 1e-9
    points = [(0.0, start * vdd)]
    level = start
    for moment, target in sorted(edges):
        if target == level:
            continue
        begin, end = moment * 1e-9 - full / 2, moment * 1e-9 + full / 2
        if begin <= points[-1][0]:
            raise CharacterisationError(f"edges {edges} overlap at slew {slew} ns")
        points += [(begin, level * vdd), (end, target * vdd)]
        level = target
    return "[ " + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points) + " ]"


class Bench:
    def __init__(self, session, flop, corner, subcircuit):
        self.session = session
        self.flop = flop
        self.subcircuit = subcircuit
        self.vdd = corner["vdd"]
        self.runs = 0

    def run(self, waves, load, stop, maximum_step=None):
        for pin in self.flop.inputs:
            start, edges, slew = waves[pin]
            self.session.command(f"alter @v{pin.lower()}[pwl] = {pwl(start, edges, slew, self.vdd)}")
        self.session.command(f"alter cload {load:.6g}p")
        names = [self.flop.output.lower(), "vsupply#branch"] + [pin.lower() for pin in self.flop.inputs]
        names += [f"v{pin.lower()}#branch" for pin in self.flop.inputs]
        self.runs += 1
        time, vectors = self.session.transient(STEP, stop * 1e-9, names, maximum_step and maximum_step * 1e-9)
        return Waves(time, vectors, self.vdd)


class Waves:
    def __init__(self, time, vectors, vdd):
        self.time = time
        self.vectors = vectors
        self.vdd = vdd

    def __getitem__(self, name):
        return self.vectors[name.lower()]

    def supply_energy(self, start, stop):
        current = [-value for value in self.vectors["vsupply#branch"]]
        return self.vdd * measure.integral(self.time, current, start * 1e-9, stop * 1e-9)

    def supply_current(self, start, stop):
        current = [-value for value in self.vectors["vsupply#branch"]]
        return measure.mean(self.time, current, start * 1e-9, stop * 1e-9)

    def charge(self, pin, start, stop):
        current = [-value for value in self.vectors[f"v{pin.lower()}#branch"]]
        return measure.integral(self.time, current, start * 1e-9, stop * 1e-9)

    def internal_energy(self, start, stop):
        quiet = 0.05
        before = self.supply_current(start - quiet, start)
        after = self.supply_current(stop - quiet, stop)
        leakage = self.vdd * (before + after) / 2 * (stop - start) * 1e-9
        return self.supply_energy(start, stop) - leakage

    def delay(self, source, target, source_rising, target_rising, after, before):
        value = measure.delay(self.time, self[source], self[target], self.vdd, source_rising, target_rising,
                              after * 1e-9, before * 1e-9)
        return None if value is None else value * 1e9

    def transition(self, target, rising, after, before):
        return measure.transition(self.time, self[target], self.vdd, rising, after * 1e-9, before * 1e-9) * 1e9

    def level(self, target, moment):
        return measure.value_at(self.time, self[target], moment * 1e-9) / self.vdd


def settle_time(slew, load):
    return 1.0 + 1.5 * ramp_time(slew) + 40 * load


# CLOCK TO Q

SIDE_STATES = [
    {"SCE": 0, "SCD": 0},
    {"SCE": 0, "SCD": 1},
    {"SCE": 1, "D": 0},
    {"SCE": 1, "D": 1},
]


def clock_to_q(bench, state, slew, load):
    flop = bench.flop
    data = "SCD" if state["SCE"] else "D"
    side = next(pin for pin in ("D", "SCD") if pin != data)
    half = settle_time(slew, load)
    full = ramp_time(slew)
    data_slew = STATED_SLEW
    rises = [0.3 + full, 0.3 + full + 2 * half, 0.3 + full + 4 * half]
    clock_edges = []
    for rise in rises:
        clock_edges += [(rise, 1), (rise + half, 0)]
    data_edges = [(rises[0] + half + 0.3, 1), (rises[1] + half + 0.3, 0)]
    waves = {
        flop.clock: (0, clock_edges[:-1], slew),
        data: (0, data_edges, data_slew),
        side: (state[side], [], data_slew),
        "SCE": (state["SCE"], [], data_slew),
    }
    stop = rises[2] + half
    result = bench.run(waves, load, stop)
    figures = {}
    for rise, rising, name in ((rises[1], True, "rise"), (rises[2], False, "fall")):
        before = rise + half - full / 2 - 0.01
        value = result.delay(flop.clock, flop.output, True, rising, rise - full, before)
        if value is None:
            raise CharacterisationError(f"{bench.subcircuit}: Q did not {name} at CLK slew {slew} ns, load {load} pF")
        if not measure.settled(result.time, result[flop.output], result.vdd, int(rising), before * 1e-9):
            raise CharacterisationError(f"{bench.subcircuit}: Q has not settled {before - rise:.2f} ns after CLK")
        energy = result.internal_energy(rise - full / 2 - 0.01, before)
        if rising:
            energy -= load * 1e-12 * result.vdd ** 2
        figures[f"cell_{name}"] = value
        figures[f"{name}_transition"] = result.transition(flop.output, rising, rise, before)
        figures[f"{name}_energy"] = energy * 1e12
    return figures


def clock_to_q_row(bench, slew):
    rows = {key: [] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                "rise_energy", "fall_energy")}
    for load in LOADS:
        states = [clock_to_q(bench, state, slew, load) for state in SIDE_STATES]
        for key in rows:
            rows[key].append(measure.greatest([figures[key] for figures in states], f"{key} at {slew}, {load}"))
    return rows


# CONSTRAINTS

@dataclass(frozen=True)
class Constraint:
    pin: str
    kind: str
    data_rising: bool
    levels: tuple

    @property
    def name(self):
        edge = "rise" if self.data_rising else "fall"
        stored = "".join(f"{pin}{level}" for pin, level in self.levels)
        return f"{self.pin}_{self.kind}_{edge}_{stored}"


def constraint_searches():
    searches = []
    for kind in ("setup_rising", "hold_rising"):
        for data_rising in (True, False):
            for pin, other in (("D", "SCD"), ("SCD", "D")):
                searches.append(Constraint(pin, kind, data_rising, ()))
            for stored in (0, 1):
                searches.append(Constraint("SCE", kind, data_rising, (("Q", stored),)))
    return searches


def constraint_states(search):
    """Levels before and after the data edge, and the level that edge B must store."""
    after_level = 1 if search.data_rising else 0
    before_level = 1 - after_level
    if search.pin in ("D", "SCD"):
        stored = after_level if search.kind == "setup_rising" else before_level
        other = "SCD" if search.pin == "D" else "D"
        fixed = {"SCE": int(search.pin == "SCD"), other: 1 - stored}
        return search.pin, before_level, after_level, fixed, stored
    stored = dict(search.levels)["Q"]
    selected_after = "SCD" if after_level else "D"
    selected_before = "D" if after_level else "SCD"
    if search.kind == "setup_rising":
        fixed = {selected_after: stored, selected_before: 1 - stored}
    else:
        fixed = {selected_before: stored, selected_after: 1 - stored}
    return "SCE", before_level, after_level, fixed, stored


def constraint_trial(bench, search, data_slew, clock_slew, offset):
    flop = bench.flop
    pin, before_level, after_level, fixed, stored = constraint_states(search)
    full_clock = ramp_time(clock_slew)
    full_data = ramp_time(data_slew)
    high = 1.0 + full_clock
    edge_a = 0.3 + full_clock
    edge_b = edge_a + high + 3.0 + full_clock + full_data
    settle = settle_time(clock_slew, STATED_LOAD)
    if search.kind == "setup_rising":
        data = (before_level, [(edge_b - offset, after_level)], data_slew)
        stop = edge_b + settle
    else:
        data = (after_level, [(edge_a + high + 0.3, before_level), (edge_b + offset, after_level)], data_slew)
        stop = edge_b + max(settle, offset + full_data)
    waves = {flop.clock: (0, [(edge_a, 1), (edge_a + high, 0), (edge_b, 1)], clock_slew), pin: data}
    for other, level in fixed.items():
        waves[other] = (level, [], data_slew)
    previous = 1 - stored
    if flop.next_state({name: (wave[0]) for name, wave in waves.items()}) != previous:
        raise CharacterisationError(f"{search.name}: edge A does not store {previous}")
    result = bench.run(waves, STATED_LOAD, stop)
    if round(result.level(flop.output, edge_b - full_clock)) != previous:
        raise CharacterisationError(f"{search.name}: Q is not at {previous} before the measured edge")
    return result.delay(flop.clock, flop.output, True, bool(stored), edge_b - full_clock, stop)


def push_out(reference):
    def share(value):
        if value is None:
            return None
        return value / reference - 1
    return share


def seed_from_neighbours(rows, row, column, first):
    """A plane through the points found before this one in the table, or the first guess."""
    if column and row:
        return rows[row][column - 1] + rows[row - 1][column] - rows[row - 1][column - 1], SEARCH_STEP
    if column:
        return rows[row][column - 1], SEARCH_STEP
    if row:
        return rows[row - 1][0], SEARCH_STEP
    return first, FIRST_STEP


def constraint_table(bench, search):
    rows = []
    first = 0.2 if search.kind == "setup_rising" else 0.0
    for row_index, data_slew in enumerate(CONSTRAINT_SLEWS):
        row = []
        rows.append(row)
        for column, clock_slew in enumerate(CONSTRAINT_SLEWS):
            seed, step = seed_from_neighbours(rows, row_index, column, first)
            reference = constraint_trial(bench, search, data_slew, clock_slew, REFERENCE_OFFSET)
            if reference is None:
                raise CharacterisationError(f"{search.name}: no CLK to Q with the data edge 2 ns away")
            share = push_out(reference)

            def trial(offset):
                return share(constraint_trial(bench, search, data_slew, clock_slew, offset))

            try:
                offset, _ = measure.search(trial, seed, step)
            except measure.SearchError as error:
                raise CharacterisationError(f"{search.name} at {data_slew}, {clock_slew} ns: {error}") from error
            row.append(offset)
    return rows


# PULSE WIDTH

def pulse_trial(bench, high, level, width):
    flop = bench.flop
    full = ramp_time(STATED_SLEW)
    settle = settle_time(STATED_SLEW, STATED_LOAD)
    edge_a = 0.3 + full
    if high:
        edge_b = edge_a + 1.0 + 2 * full + 2.0
        clock_edges = [(edge_a, 1), (edge_a + 1.0 + full, 0), (edge_b, 1), (edge_b + width, 0)]
        data_edges = [(edge_a + 1.0 + full + 0.5, level)]
        stop = edge_b + max(width, 0) + settle
    else:
        edge_b = edge_a + 3.0 + width
        clock_edges = [(edge_a, 1), (edge_b - width, 0), (edge_b, 1)]
        data_edges = [(edge_a + 0.5, level)]
        stop = edge_b + settle
    waves = {
        flop.clock: (0, clock_edges, STATED_SLEW),
        "D": (1 - level, data_edges, STATED_SLEW),
        "SCD": (0, [], STATED_SLEW),
        "SCE": (0, [], STATED_SLEW),
    }
    result = bench.run(waves, STATED_LOAD, stop)
    return result.delay(flop.clock, flop.output, True, bool(level), edge_b - full, stop)


def pulse_width(bench, high, level):
    reference = pulse_trial(bench, high, level, REFERENCE_OFFSET)
    if reference is None:
        raise CharacterisationError("no CLK to Q with a 2 ns pulse")
    share = push_out(reference)
    lower = ramp_time(STATED_SLEW) + 0.001
    try:
        offset, _ = measure.search(lambda width: share(pulse_trial(bench, high, level, width)), 0.2, FIRST_STEP,
                                   lower=lower)
    except measure.SearchError as error:
        raise CharacterisationError(f"pulse width {'high' if high else 'low'} storing {level}: {error}") from error
    return offset


# INPUT PINS

def input_pin(bench, pin, slew):
    flop = bench.flop
    full = ramp_time(slew)
    gap = settle_time(slew, STATED_LOAD)
    prepare = 0.3 + full
    rise = prepare + 2 * gap
    fall = rise + gap
    stop = fall + gap
    waves = {name: (0, [], STATED_SLEW) for name in flop.inputs}
    if pin == flop.clock:
        waves[pin] = (0, [(prepare, 1), (prepare + gap, 0), (rise, 1), (fall, 0)], slew)
    else:
        waves[flop.clock] = (0, [(prepare, 1), (prepare + gap, 0)], STATED_SLEW)
        waves[pin] = (0, [(rise, 1), (fall, 0)], slew)
    result = bench.run(waves, STATED_LOAD, stop)
    if round(result.level(flop.output, stop)) != 0 or round(result.level(flop.output, rise)) != 0:
        raise CharacterisationError(f"{pin}: Q switched while the pin was characterised")
    figures = {}
    for name, moment, end in (("rise", rise, fall), ("fall", fall, stop)):
        start, finish = moment - full / 2 - 0.01, end - full / 2 - 0.02
        figures[f"{name}_energy"] = result.internal_energy(start, finish) * 1e12
        charge = result.charge(pin, start, finish)
        figures[f"{name}_capacitance"] = abs(charge) / result.vdd * 1e12
    return figures


def input_pins(bench, pin):
    energies = {"slew": CLOCK_SLEWS, "rise": [], "fall": []}
    capacitance = None
    for slew in CLOCK_SLEWS:
        figures = input_pin(bench, pin, slew)
        energies["rise"].append(figures["rise_energy"])
        energies["fall"].append(figures["fall_energy"])
        if slew == STATED_SLEW:
            capacitance = figures
    return {
        "rise_capacitance": capacitance["rise_capacitance"],
        "fall_capacitance": capacitance["fall_capacitance"],
        "energy": energies,
    }


# LEAKAGE

def leakage_state(bench, state, stored):
    flop = bench.flop
    prepare = {"D": stored, "SCD": stored, "SCE": 0}
    waves = {}
    for pin in ("D", "SCD", "SCE"):
        edges = [(1.5, state[pin])] if state[pin] != prepare[pin] else []
        waves[pin] = (prepare[pin], edges, STATED_SLEW)
    waves[flop.clock] = (0, [(0.3, 1)] + ([] if state[flop.clock] else [(1.0, 0)]), STATED_SLEW)
    result = bench.run(waves, STATED_LOAD, LEAKAGE_TIME, LEAKAGE_STEP)
    if round(result.level(flop.output, LEAKAGE_TIME)) != stored:
        raise CharacterisationError(f"leakage: Q lost {stored} in state {state}")
    return result.vdd * -result["vsupply#branch"][-1] * 1e9


def when(state, pins):
    return "&".join(pin if state[pin] else f"!{pin}" for pin in pins)


def leakage(bench):
    pins = ("D", "SCD", "SCE", bench.flop.clock)
    entries = []
    bench.session.command("option method=gear")
    try:
        for code in range(16):
            state = {pin: (code >> (3 - index)) & 1 for index, pin in enumerate(pins)}
            values = [leakage_state(bench, state, stored) for stored in (0, 1)]
            entries.append({"when": when(state, pins), "value": sum(values) / 2, "stored": values})
    finally:
        bench.session.command("option method=trap")
    return entries


# JOBS

def jobs(flop):
    found = [("clock_to_q", slew) for slew in CLOCK_SLEWS]
    found += [("constraint", search) for search in constraint_searches()]
    found += [("pulse", (high, level)) for high in (True, False) for level in (0, 1)]
    found += [("leakage", None)]
    found += [("pin", pin) for pin in flop.inputs]
    return found


def run_job(bench, job):
    kind, argument = job
    if kind == "clock_to_q":
        return clock_to_q_row(bench, argument)
    if kind == "constraint":
        return constraint_table(bench, argument)
    if kind == "pulse":
        return pulse_width(bench, *argument)
    if kind == "leakage":
        return leakage(bench)
    if kind == "pin":
        return input_pins(bench, argument)
    raise CharacterisationError(f"unknown job {kind}")


_worker = {}


def _start_worker(folder, pdk_root):
    _worker["folder"] = Path(folder)
    _worker["pdk_root"] = pdk_root
    _worker["bench"] = None
    _worker["corner"] = None


def _work(task):
    flop_name, subcircuit, corner, netlist, index, job = task
    flop = CELLS[flop_name]
    if _worker["corner"] != corner["name"]:
        folder = _worker["folder"] / "run" / f"worker-{os.getpid()}"
        if _worker["bench"] is None:
            session = Session(folder / "ngspice.log")
        else:
            session = _worker["bench"].session
        text = deck(flop, corner, Path(netlist), _worker["pdk_root"], subcircuit)
        (folder / f"{corner['name']}.sp").write_text(text + "\n")
        session.load(text)
        _worker["bench"] = Bench(session, flop, corner, subcircuit)
        _worker["corner"] = corner["name"]
    bench = _worker["bench"]
    before = bench.runs
    try:
        result = run_job(bench, job)
    except (SimulationError, MeasureError, CharacterisationError) as error:
        raise CharacterisationError(f"{subcircuit} {corner['name']} {job[0]}: {error}") from error
    return corner["name"], index, result, bench.runs - before


def characterise(cell, corner_names=None, workers=None, pdk_root=None, results=RESULTS, extracted=EXTRACTED,
                 netlist=None, subcircuit=None):
    """Characterise the logic of cell on its extracted netlist, or on subcircuit of netlist (default: the cell)."""
    if cell not in CELLS:
        raise CharacterisationError(f"{cell} has no logic to characterise")
    flop = CELLS[cell]
    subcircuit = subcircuit or cell
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacterisationError("PDK_ROOT is not set")
    extracted_netlist = netlist is None
    netlist = Path(extracted) / f"{cell}.spice" if extracted_netlist else Path(netlist)
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist} is missing" + ("; run make extract" if extracted_netlist else ""))
    available = corners()
    names = corner_names or list(available)
    for name in names:
        if name not in available:
            raise CharacterisationError(f"corner {name} is not in {LIMITS}")
    checked_ports(flop, netlist, subcircuit)
    workers = workers or len(os.sched_getaffinity(0))
    tasks = []
    for name in names:
        tasks += [(cell, subcircuit, available[name], str(netlist), index, job)
                  for index, job in enumerate(jobs(flop))]

    # Each worker process keeps its session, so tasks go out in corner order.
    shutil.rmtree(Path(results) / "run", ignore_errors=True)
    start = clock.monotonic()
    context = multiprocessing.get_context("spawn")
    gathered = {name: {} for name in names}
    runs = {name: 0 for name in names}
    parts = {name: {} for name in names}
    with context.Pool(workers, initializer=_start_worker, initargs=(str(results), pdk_root), maxtasksperchild=None) as pool:
        for name, index, result, count in pool.imap_unordered(_work, tasks, chunksize=1):
            gathered[name][index] = result
            runs[name] += count
            kind = jobs(flop)[index][0]
            parts[name][kind] = parts[name].get(kind, 0) + count
    elapsed = clock.monotonic() - start

    written = []
    for name in names:
        data = assemble(flop, subcircuit, available[name], jobs(flop), gathered[name], runs[name])
        path = results_path(results, name, subcircuit)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1) + "\n")
        written.append((path, runs[name], parts[name]))
    return written, elapsed


def results_path(results, corner_name, subcircuit):
    return Path(results) / corner_name / f"{subcircuit}.json"


def assemble(flop, subcircuit, corner, job_list, gathered, runs):
    data = {
        "cell": subcircuit,
        "corner": {key: corner[key] for key in ("name", "process", "vdd", "temp")},
        "runs": runs,
        "pins": {},
        "clock_to_q": {"slew": CLOCK_SLEWS, "load": LOADS},
        "constraints": [],
        "min_pulse_width": {},
        "leakage": [],
    }
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")
    table = {key: [] for key in keys}
    searches = {}
    pulses = {}
    for index, (kind, argument) in enumerate(job_list):
        result = gathered[index]
        if kind == "clock_to_q":
            for key in keys:
                table[key].append(result[key])
        elif kind == "constraint":
            searches[argument] = result
        elif kind == "pulse":
            pulses.setdefault("high" if argument[0] else "low", []).append(result)
        elif kind == "leakage":
            data["leakage"] = [{"when": entry["when"], "value": entry["value"]} for entry in result]
        elif kind == "pin":
            data["pins"][argument] = result
    data["clock_to_q"].update(table)
    data["constraints"] = merge_constraints(searches)
    data["min_pulse_width"] = {side: measure.greatest(found, f"pulse width {side}") for side, found in pulses.items()}
    return data


def merge_constraints(searches):
    merged = {}
    for search, table in searches.items():
        key = (search.pin, search.kind)
        edge = "rise" if search.data_rising else "fall"
        entry = merged.setdefault(key, {"pin": search.pin, "type": search.kind, "data_slew": CONSTRAINT_SLEWS,
                                        "clock_slew": CONSTRAINT_SLEWS})
        if edge in entry:
            entry[edge] = [[max(a, b) for a, b in zip(row, other)] for row, other in zip(entry[edge], table)]
        else:
            entry[edge] = table
    for entry in merged.values():
        if "rise" not in entry or "fall" not in entry:
            raise CharacterisationError(f"{entry['pin']} {entry['type']} lacks a data edge")
    order = {("D", "setup_rising"): 0, ("D", "hold_rising"): 1, ("SCD", "setup_rising"): 2,
             ("SCD", "hold_rising"): 3, ("SCE", "setup_rising"): 4, ("SCE", "hold_rising"): 5}
    return [merged[key] for key in sorted(merged, key=lambda key: order[key])]


def main(arguments):
    try:
        written, elapsed = characterise(arguments.cell, arguments.corner, arguments.workers,
                                        results=arguments.results, netlist=arguments.netlist,
                                        subcircuit=arguments.subcircuit)
    except CharacterisationError as error:
        print(f"imprintflops char: {error}")
        return 1
    for path, runs, parts in written:
        counts = ", ".join(f"{kind} {count}" for kind, count in parts.items())
        print(f"{path}: {runs} runs ({counts})")
    subcircuit = arguments.subcircuit or arguments.cell
    print(f"imprintflops char: {subcircuit} in {elapsed:.0f} s")
    return 0
