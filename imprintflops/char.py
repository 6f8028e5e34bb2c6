import contextlib
import ctypes
import errno
import json
import multiprocessing
import multiprocessing.connection
import os
import shutil
import signal
import sys
import time as clock
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import clkq, measure
from .measure import MeasureError, ramp_time
from .ngspice import Session, SimulationError
from .output import OutputError, write_text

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


# WORKERS
# Each worker is a process of its own on a pipe. ProcessPoolExecutor cannot stop
# a worker in the middle of a job before Python 3.14, and multiprocessing.Pool
# waits for ever on a worker that has died.

STOP_SIGNALS = {signal.SIGINT, signal.SIGTERM}
STOP_WAIT = 2.0
PR_SET_PDEATHSIG = 1
WORKER_ERRORS = (CharacterisationError, SimulationError, MeasureError, OutputError, OSError)


class Stopped(BaseException):
    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number


def _stop(number, frame):
    for name in STOP_SIGNALS:
        signal.signal(name, signal.SIG_IGN)
    raise Stopped(number)


@contextlib.contextmanager
def stopping():
    """SIGINT and SIGTERM raise Stopped in the main thread, unless the process was started ignoring them."""
    handlers = {}
    for number in STOP_SIGNALS:
        if signal.getsignal(number) is not signal.SIG_IGN:
            handlers[number] = signal.signal(number, _stop)
    try:
        yield
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)


def _serve(connection, parent, work, initializer, initargs):
    # SIGINT from a terminal reaches the whole process group, and the parent ends its workers.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)

    # Linux sends SIGTERM to the worker when the parent dies, even by SIGKILL.
    # A parent that died before this call is seen in the parent process id.
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, int(signal.SIGTERM)) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:
        return

    if initializer is not None:
        initializer(*initargs)
    while True:
        try:
            task = connection.recv()
        except EOFError:
            return
        if task is None:
            return
        try:
            answer = ("done", work(task))
        except WORKER_ERRORS as error:
            connection.send(("failed", str(error)))
            return
        connection.send(answer)


def ending(code):
    if code is None:
        return "still running"
    if code < 0:
        return f"killed by {signal.Signals(-code).name}"
    return f"exit code {code}"


def gather(work, tasks, count, label=str, initializer=None, initargs=()):
    """The results of work on each task from count worker processes, which take the tasks in order.

    The first failure ends every worker and raises CharacterisationError."""
    context = multiprocessing.get_context("spawn")
    workers = {}
    results = []
    try:
        # SIGINT and SIGTERM wait while the workers start, so that no worker can
        # be started and missed by end_workers.
        mask = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
        try:
            for _ in range(min(count, len(tasks))):
                ours, theirs = context.Pipe()
                process = context.Process(target=_serve, args=(theirs, os.getpid(), work, initializer, initargs),
                                          daemon=True)
                process.start()
                theirs.close()
                workers[ours] = [process, None]
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, mask)

        waiting = list(reversed(tasks))
        while waiting or any(task is not None for _, task in workers.values()):
            for connection, worker in workers.items():
                if waiting and worker[1] is None:
                    worker[1] = waiting.pop()
                    try:
                        connection.send(worker[1])
                    except OSError:
                        raise CharacterisationError(stopped_worker(worker, label)) from None
            for connection in multiprocessing.connection.wait(list(workers)):
                worker = workers[connection]
                try:
                    kind, value = connection.recv()
                except (EOFError, OSError):
                    raise CharacterisationError(stopped_worker(worker, label)) from None
                if kind == "failed":
                    raise CharacterisationError(value)
                results.append(value)
                worker[1] = None

        for connection in workers:
            connection.send(None)
        for process, _ in workers.values():
            process.join(STOP_WAIT)
    finally:
        end_workers(workers)
    return results


def stopped_worker(worker, label):
    process, task = worker
    process.join(STOP_WAIT)
    during = f"during {label(task)}" if task is not None else "between jobs"
    return f"worker {process.pid} stopped {during} ({ending(process.exitcode)})"


def end_workers(workers):
    processes = [process for process, _ in workers.values()]
    for process in processes:
        if process.is_alive():
            process.terminate()
    deadline = clock.monotonic() + STOP_WAIT
    for process in processes:
        process.join(max(0.0, deadline - clock.monotonic()))
        if process.is_alive():
            process.kill()
            process.join()
    for connection in workers:
        connection.close()


# CHARACTERISATION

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
        try:
            if _worker["bench"] is None:
                session = Session(folder / "ngspice.log")
            else:
                session = _worker["bench"].session
            text = deck(flop, corner, Path(netlist), _worker["pdk_root"], subcircuit)
            write_text(folder / f"{corner['name']}.sp", text + "\n")
            session.load(text)
        except WORKER_ERRORS as error:
            raise CharacterisationError(f"{subcircuit} {corner['name']}: {error}") from error
        _worker["bench"] = Bench(session, flop, corner, subcircuit)
        _worker["corner"] = corner["name"]
    bench = _worker["bench"]
    before = bench.runs
    try:
        result = run_job(bench, job)
    except (SimulationError, MeasureError, CharacterisationError) as error:
        raise CharacterisationError(f"{subcircuit} {corner['name']} {job[0]}: {error}") from error
    return corner["name"], index, result, bench.runs - before


def task_label(task):
    _, subcircuit, corner, _, _, job = task
    return f"{subcircuit} {corner['name']} {job[0]}"


def prepare_results(results, names):
    """The run folder emptied and a folder for each corner, before any simulation."""
    run = Path(results) / "run"
    try:
        if run.is_dir():
            shutil.rmtree(run)
        for folder in [run] + [Path(results) / name for name in names]:
            folder.mkdir(parents=True, exist_ok=True)
            if not os.access(folder, os.W_OK | os.X_OK):
                raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(folder))
    except OSError as error:
        raise CharacterisationError(f"results folder {results}: {error.filename or run}: {error.strerror}") from None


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
    models = Path(pdk_root) / MODELS
    if not models.is_file():
        raise CharacterisationError(f"{models} is missing, so PDK_ROOT names no sky130A kit")
    if workers is None:
        workers = len(os.sched_getaffinity(0))
    if workers < 1:
        raise CharacterisationError(f"{workers} workers; at least one is needed")
    tasks = []
    for name in names:
        tasks += [(cell, subcircuit, available[name], str(netlist), index, job)
                  for index, job in enumerate(jobs(flop))]
    prepare_results(results, names)

    # Each worker process keeps its session, so tasks go out in corner order.
    start = clock.monotonic()
    gathered = {name: {} for name in names}
    runs = {name: 0 for name in names}
    parts = {name: {} for name in names}
    for name, index, result, count in gather(_work, tasks, workers, task_label, _start_worker,
                                             (str(results), pdk_root)):
        gathered[name][index] = result
        runs[name] += count
        kind = jobs(flop)[index][0]
        parts[name][kind] = parts[name].get(kind, 0) + count
    elapsed = clock.monotonic() - start

    written = []
    for name in names:
        data = assemble(flop, subcircuit, available[name], jobs(flop), gathered[name], runs[name])
        path = results_path(results, name, subcircuit)
        try:
            write_text(path, json.dumps(data, indent=1) + "\n")
        except OutputError as error:
            raise CharacterisationError(str(error)) from None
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
    """The command: results or one named error line, exit 1; 128 plus the signal when stopped."""
    try:
        with stopping():
            written, elapsed = characterise(arguments.cell, arguments.corner, arguments.workers,
                                            results=arguments.results, netlist=arguments.netlist,
                                            subcircuit=arguments.subcircuit)
    except CharacterisationError as error:
        print(f"imprintflops char: {' '.join(str(error).splitlines())}", file=sys.stderr)
        return 1
    except Stopped as stop:
        print(f"imprintflops char: stopped by {stop}, workers ended", file=sys.stderr)
        return 128 + stop.number
    for path, runs, parts in written:
        counts = ", ".join(f"{kind} {count}" for kind, count in parts.items())
        print(f"{path}: {runs} runs ({counts})")
    subcircuit = arguments.subcircuit or arguments.cell
    print(f"imprintflops char: {subcircuit} in {elapsed:.0f} s")
    return 0
