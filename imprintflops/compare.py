import math
import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from imprintflops import access, char, clkq, kitbench, lefsize, liberty, ngspice, spice
from imprintflops.extract import ExtractError
from imprintflops.output import OutputError, write_text
from imprintflops.views import liberty as liberty_view

CELL = kitbench.CELL
KIT_CELL = kitbench.KIT_CELL
NETLIST = Path("build/extracted") / f"{CELL}.spice"
LEF = Path("build/lef") / f"{CELL}.lef"
LIBERTY = "build/lib/imprintflops__{corner}.lib"
KIT_LIBERTY = "lib/sky130_fd_sc_hs__{corner}.lib"
KIT_LEF = "lef/sky130_fd_sc_hs_merged.lef"
RESULTS = "build/char/{corner}/" + CELL + ".json"
KIT_RESULTS = "build/kit/char/{corner}/" + KIT_CELL + ".json"
RUNS = Path("build/compare")
DOC = Path("doc/comparison.rst")
COMMAND = "imprintflops compare"

# The bench's stated point, in the Liberty units of ns and pF
SLEW = clkq.SLEW * 1e9
LOAD = clkq.LOAD * 1e12
CLOCK, DATA, OUTPUT = "CLK", "D", "Q"

# Places of a table point, in order of how far it lies from the grid
PLACES = ("grid", "between", "past")

TIME_UNITS = {"ps": 1.0, "ns": 1e3, "us": 1e6}
CAPACITANCE_UNITS = {"ff": 1.0, "pf": 1e3}

BENCH_ROWS = [
    ("CLK to Q tpLH (ps)", "tplh_ps", 1),
    ("CLK to Q tpHL (ps)", "tphl_ps", 1),
    ("cycle in which Q rises (fJ)", "rise_fj", 1),
    ("cycle in which Q falls (fJ)", "fall_fj", 1),
    ("cycle in which Q holds high (fJ)", "hold_high_fj", 1),
    ("cycle in which Q holds low (fJ)", "hold_low_fj", 1),
]
RATIOS = ("clkq_ratio", "energy_ratio")
LIBERTY_ROWS = [
    ("CLK to Q cell_rise (ps)", "cell_rise", 1),
    ("CLK to Q cell_fall (ps)", "cell_fall", 1),
    ("CLK capacitance (fF)", "clk_capacitance", 3),
    ("setup of D rising (ps)", "setup_rise", 1),
    ("setup of D falling (ps)", "setup_fall", 1),
    ("hold of D rising (ps)", "hold_rise", 1),
    ("hold of D falling (ps)", "hold_fall", 1),
]
CONSTRAINED = ("D", "SCD", "SCE")
EDGES = {"rise": "rising", "fall": "falling"}
ALIKE_ROWS = [
    ("CLK to Q rise (ps)", "cell_rise", 1),
    ("CLK to Q fall (ps)", "cell_fall", 1),
    ("Q rise slew (ps)", "rise_transition", 1),
    ("Q fall slew (ps)", "fall_transition", 1),
    *[(f"{check} of {pin} {EDGES[edge]} (ps)", f"{pin}_{check}_{edge}", 1)
      for pin in CONSTRAINED for check in ("setup", "hold") for edge in EDGES],
    ("minimum pulse width high (ps)", "pulse_high", 1),
    ("minimum pulse width low (ps)", "pulse_low", 1),
    ("CLK capacitance (fF)", "clk_capacitance", 3),
    ("CLK to Q rise internal energy (fJ)", "rise_energy", 2),
    ("CLK to Q fall internal energy (fJ)", "fall_energy", 2),
    ("CLK pin energy rise plus fall (fJ)", "clk_energy", 2),
    ("mean leakage (nW)", "leakage", 3),
]
AREA_DIGITS = 4
WIDTH = 79

# Liberty and LEF areas that differ by less than this, in um2, are one area
AREA_TOLERANCE = 1e-4


class CompareError(Exception):
    pass


# TABLE LOOKUP

def segment(index, value, where):
    """The two grid positions whose line gives value, and whether value is on the grid, between or past it."""
    if not index:
        raise CompareError(f"{where}: empty index")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise CompareError(f"{where}: index {index} does not rise")
    for position, point in enumerate(index):
        if math.isclose(point, value, rel_tol=1e-9, abs_tol=1e-12):
            return position, position, "grid"
    if len(index) == 1:
        return 0, 0, "past"
    if value < index[0]:
        return 0, 1, "past"
    if value > index[-1]:
        return len(index) - 2, len(index) - 1, "past"
    upper = next(position for position, point in enumerate(index) if point > value)
    return upper - 1, upper, "between"


def weight(index, low, high, value):
    return 0.0 if low == high else (value - index[low]) / (index[high] - index[low])


def interpolate(index_1, index_2, rows, first, second, where="table"):
    """Value of a table at a point, bilinear between grid points and linear past the edge, as STA does."""
    row_low, row_high, row_place = segment(index_1, first, f"{where} index_1")
    column_low, column_high, column_place = segment(index_2, second, f"{where} index_2")
    row_weight = weight(index_1, row_low, row_high, first)
    column_weight = weight(index_2, column_low, column_high, second)

    def along_row(row):
        return (1 - column_weight) * rows[row][column_low] + column_weight * rows[row][column_high]

    value = (1 - row_weight) * along_row(row_low) + row_weight * along_row(row_high)
    return value, max(row_place, column_place, key=PLACES.index)


# LIBERTY FIGURES

@dataclass
class LibertyFigures:
    path: Path
    values: dict
    places: dict
    area: float


def unit_scales(library, where):
    """Factors from the library's time and capacitance units to ps and fF."""
    time_unit = library.get("time_unit")
    match = re.fullmatch(r"\s*(1|10|100)\s*(ps|ns|us)\s*", time_unit or "")
    if match is None:
        raise CompareError(f"{where}: time_unit {time_unit!r} is not one this comparison reads")
    time_scale = int(match.group(1)) * TIME_UNITS[match.group(2)]
    load_unit = library.complex_values("capacitive_load_unit")
    if len(load_unit) != 1 or len(load_unit[0]) != 2 or load_unit[0][1].lower() not in CAPACITANCE_UNITS:
        raise CompareError(f"{where}: capacitive_load_unit {load_unit} is not one this comparison reads")
    try:
        capacitance_scale = float(load_unit[0][0]) * CAPACITANCE_UNITS[load_unit[0][1].lower()]
    except ValueError:
        raise CompareError(f"{where}: capacitive_load_unit {load_unit[0]} has no number") from None
    return time_scale, capacitance_scale


def pin_group(cell, name, where):
    found = cell.subgroups("pin", name)
    if len(found) != 1:
        raise CompareError(f"{where}:{cell.line}: cell {cell.name} has {len(found)} pins {name}, not 1")
    return found[0]


def arc_group(pin, kind, related, where):
    found = [timing for timing in pin.subgroups("timing")
             if timing.get("timing_type") == kind and timing.get("related_pin") == related]
    if len(found) != 1:
        raise CompareError(f"{where}:{pin.line}: pin {pin.name} has {len(found)} {kind} arcs from {related}, not 1")
    return found[0]


def table_value(library, arc, kind, point, where):
    """A table of an arc at a point given by template variable, with where the point lies on its grid."""
    found = arc.subgroups(kind)
    if len(found) != 1:
        raise CompareError(f"{where}:{arc.line}: {len(found)} {kind} tables, not 1")
    group = found[0]
    templates = library.subgroups("lu_table_template", group.name)
    if len(templates) != 1:
        raise CompareError(f"{where}:{group.line}: {kind} names template {group.name!r}, "
                           f"which the library defines {len(templates)} times")
    template = templates[0]
    try:
        table = group.table()
    except liberty.LibertyError as error:
        raise CompareError(str(error)) from None
    indices = [table.index_1 or template.floats("index_1"), table.index_2 or template.floats("index_2")]
    variables = [template.get("variable_1"), template.get("variable_2")]
    if None in indices or set(variables) != set(point):
        raise CompareError(f"{where}:{group.line}: {kind} on template {group.name} indexes {variables}, "
                           f"not {sorted(point)}")
    if len(table.rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in table.rows):
        raise CompareError(f"{where}:{group.line}: {kind} values do not fill the grid of its template")
    return interpolate(indices[0], indices[1], table.rows, point[variables[0]], point[variables[1]],
                       f"{where}:{group.line}: {kind}")


def number(group, name, where):
    value = group.get(name)
    if value is None:
        raise CompareError(f"{where}:{group.line}: {group.kind} {group.name} has no {name}")
    try:
        return float(value)
    except ValueError:
        raise CompareError(f"{where}:{group.line}: {group.kind} {group.name}: {name} {value!r} is no number") from None


def liberty_figures(path, cell_name):
    """CLK to Q, CLK capacitance, setup and hold of D at the stated point, in ps and fF, and the area."""
    path = Path(path)
    where = str(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such file")
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise CompareError(str(error)) from None
    time_scale, capacitance_scale = unit_scales(library, where)
    cells = library.subgroups("cell", cell_name)
    if len(cells) != 1:
        raise CompareError(f"{where}: {len(cells)} cells named {cell_name}, not 1")
    cell = cells[0]

    values, places = {}, {}
    delay_point = {"input_net_transition": SLEW, "total_output_net_capacitance": LOAD}
    arc = arc_group(pin_group(cell, OUTPUT, where), "rising_edge", CLOCK, where)
    for kind in ("cell_rise", "cell_fall"):
        value, places[kind] = table_value(library, arc, kind, delay_point, where)
        values[kind] = value * time_scale
    values["clk_capacitance"] = number(pin_group(cell, CLOCK, where), "capacitance", where) * capacitance_scale
    constraint_point = {"constrained_pin_transition": SLEW, "related_pin_transition": SLEW}
    data = pin_group(cell, DATA, where)
    for check in ("setup", "hold"):
        arc = arc_group(data, f"{check}_rising", CLOCK, where)
        for edge in ("rise", "fall"):
            value, places[f"{check}_{edge}"] = table_value(library, arc, f"{edge}_constraint", constraint_point, where)
            values[f"{check}_{edge}"] = value * time_scale
    return LibertyFigures(path, values, places, number(cell, "area", where))


# CHARACTERISED ALIKE

def grid_position(index, value, where):
    for position, point in enumerate(index):
        if math.isclose(point, value, rel_tol=1e-9, abs_tol=1e-12):
            return position
    raise CompareError(f"{where} {index} does not hold the stated {value:g}")


def characterised(path, cell, corner_name, corner, maker):
    """One cell's characterisation at the stated point, in ps, fF, fJ and nW."""
    path = Path(path)
    where = str(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such file; run {maker}")
    try:
        results = liberty_view.read_results(path, cell, corner_name, corner, liberty_view.SCAN_FLOP)
    except liberty_view.LibertyViewError as error:
        raise CompareError(str(error)) from None

    # The results are in ns, pF, pJ and nW
    delay = results["clock_to_q"]
    row = grid_position(delay["slew"], SLEW, f"{where}: clock_to_q.slew")
    column = grid_position(delay["load"], LOAD, f"{where}: clock_to_q.load")
    values = {key: delay[key][row][column] * 1e3 for key in liberty_view.DELAY_TABLES + liberty_view.ENERGY_TABLES}
    for (pin, kind), entry in results["constraints"].items():
        name = f"{where}: {kind} of {pin}"
        data_row = grid_position(entry["data_slew"], SLEW, f"{name}: data_slew")
        clock_column = grid_position(entry["clock_slew"], SLEW, f"{name}: clock_slew")
        for edge in EDGES:
            values[f"{pin}_{kind.removesuffix('_rising')}_{edge}"] = entry[edge][data_row][clock_column] * 1e3
    for side in ("high", "low"):
        values[f"pulse_{side}"] = results["pulse"][side] * 1e3
    clock = results["pins"][CLOCK]
    values["clk_capacitance"] = (clock["rise_capacitance"] + clock["fall_capacitance"]) / 2 * 1e3
    position = grid_position(clock["slew"], SLEW, f"{where}: pins.{CLOCK}.energy.slew")
    values["clk_energy"] = (clock["rise"][position] + clock["fall"][position]) * 1e3
    leakage = [value for _, value in results["leakage"]]
    values["leakage"] = sum(leakage) / len(leakage)
    return values


def span(values, digits):
    low, high = f"{min(values):.{digits}f}", f"{max(values):.{digits}f}"
    return low if low == high else f"{low} to {high}"


def ratios(alike, keys):
    found = []
    for corner, (ours, kit) in alike.items():
        for key in keys:
            if kit[key] <= 0:
                raise CompareError(f"{corner}: the kit's {key} is {kit[key]:g}, so ours has no ratio to it")
            found.append(ours[key] / kit[key])
    return found


def differences(alike, keys):
    return [ours[key] - kit[key] for ours, kit in alike.values() for key in keys]


def findings(alike, corner_labels):
    """What the table shows, over every corner: ratios of ours to the kit's, and differences of constraints."""
    constraints = {check: [f"{pin}_{check}_{edge}" for pin in CONSTRAINED for edge in EDGES]
                   for check in ("setup", "hold")}
    where = " and ".join(corner_labels[corner] for corner in alike)
    return [
        f"At {where}, our CLK to Q delays are {span(ratios(alike, ('cell_rise', 'cell_fall')), 2)} times the kit's "
        f"and our Q slews {span(ratios(alike, ('rise_transition', 'fall_transition')), 2)} times.",
        f"Our setup times less the kit's are {span(differences(alike, constraints['setup']), 1)} ps, our hold times "
        f"less the kit's {span(differences(alike, constraints['hold']), 1)} ps, and our minimum pulse widths less "
        f"the kit's {span(differences(alike, ('pulse_high', 'pulse_low')), 1)} ps.",
        f"Our CLK capacitance is {span(ratios(alike, ('clk_capacitance',)), 2)} times the kit's, our CLK pin energy "
        f"{span(ratios(alike, ('clk_energy',)), 2)} times, our CLK to Q internal energy "
        f"{span(ratios(alike, ('rise_energy', 'fall_energy')), 2)} times and our mean leakage "
        f"{span(ratios(alike, ('leakage',)), 2)} times.",
    ]


def characterised_alike(corners, results=RESULTS, kit_results=KIT_RESULTS):
    """Ours and the kit's characterisation at each corner."""
    return {name: (characterised(results.format(corner=name), CELL, name, corner, "make char"),
                   characterised(kit_results.format(corner=name), KIT_CELL, name, corner, "make kit"))
            for name, corner in corners.items()}


# SAME BENCH

def limit_corners(limits=char.LIMITS):
    try:
        return char.corners(limits)
    except char.CharacterisationError as error:
        raise CompareError(str(error)) from None


def header_text(corner, pdk_root):
    return "\n".join([
        f"* {corner['name']}",
        f'.lib "{Path(pdk_root) / char.MODELS}" {corner["process"]}',
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ])


def bench_corner(corner, netlist, runs, pdk_root):
    """The kit_sdfq_1 bench at one corner, in its own run folder."""
    # ngspice runs in the folder, so every path the bench writes into its deck must be absolute
    folder = (Path(runs) / corner["name"]).resolve()
    header = folder / "header.spice"
    try:
        write_text(header, header_text(corner, pdk_root))
        return kitbench.measure(folder, header, Path(netlist).resolve(), float(corner["vdd"]))
    except (kitbench.BenchError, ExtractError, ngspice.SimulationError, spice.SpiceError,
            clkq.FigureError, OutputError) as error:
        raise CompareError(f"{corner['name']}: {error}") from None


def bench(corners, netlist=NETLIST, runs=RUNS):
    """Both cells in one deck at each corner, the corners side by side in processes of their own."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CompareError("PDK_ROOT is not set, so the models cannot be found")
    if not Path(netlist).is_file():
        raise CompareError(f"{netlist}: no such file; run make extract")
    workers = max(1, min(len(corners), len(os.sched_getaffinity(0))))
    with ProcessPoolExecutor(workers) as pool:
        futures = {name: pool.submit(bench_corner, corner, netlist, runs, pdk_root)
                   for name, corner in corners.items()}
        return {name: future.result() for name, future in futures.items()}


# RUN

def run_state(root="."):
    """HEAD's commit and the files that differ from it, leaving out the document this run writes."""
    def git(*arguments):
        try:
            result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, timeout=60)
        except FileNotFoundError:
            raise CompareError("git is not on PATH") from None
        if result.returncode != 0:
            raise CompareError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "HEAD").strip()
    changes = [line[3:] for line in git("status", "--porcelain", "--untracked-files=all").splitlines()]
    return commit, [path for path in changes if path != str(DOC)]


# DOCUMENT

def simple_table(header, rows):
    table = [header, *rows]
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(row):
        return " ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule, ""]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), WIDTH, break_on_hyphens=False) + [""]


def section(title):
    return [title, "-" * len(title), ""]


def labels(corners):
    """Each corner's process as its column label, or its name where two corners share a process."""
    processes = [corner["process"] for corner in corners.values()]
    if len(set(processes)) < len(processes):
        return {name: name for name in corners}
    return {name: corner["process"] for name, corner in corners.items()}


def place_sentence(who, places):
    if "past" in places:
        return (f"{who} tables end before this point, so we extrapolate linearly from the last two grid points, "
                "as STA does.")
    if "between" in places:
        return (f"{who} tables do not hold this point, so we interpolate bilinearly between the four grid points "
                "around it, as STA does.")
    return f"{who} tables hold this point."


def run_sentence(commit, changes):
    state = f"with uncommitted changes to {', '.join(changes)}" if changes else "with no uncommitted changes"
    return f"This note is the output of ``{COMMAND}``, run on commit {commit} {state}."


def document(commit, changes, corners, benches, libraries, missing, alike, areas, kit_lef):
    """The comparison note. benches, libraries and alike map corner names to the bench's figures, to our and the
    kit's LibertyFigures and to our and the kit's characterised figures, missing names the corners without a
    platform Liberty, and areas holds each cell's LEF width and height."""
    label = labels(corners)
    lines = [f".. Generated by {COMMAND} (imprintflops/compare.py); do not edit", "",
             "Comparison with sky130hs", "========================", ""]
    lines += paragraph(f"We compare {CELL} with its nearest hs cell, {KIT_CELL}, in one bench that runs both "
                       "cells, in the two Liberty files, in the results of one characteriser, and in area.",
                       run_sentence(commit, changes))

    lines += section("Same bench")
    lines += paragraph(f"The kit_sdfq_1 bench extracts {KIT_CELL} from the platform GDS with "
                       f"``imprintflops/magic/extract.tcl`` and runs it beside ``{NETLIST.as_posix()}`` in one deck "
                       f"at each corner of the limits file ({', '.join(corners)}), with a CLK slew of "
                       f"{SLEW * 1e3:g} ps and {LOAD * 1e3:g} fF on Q. Each energy is the supply energy of one "
                       "clock cycle. The note Characterisation checks gives the bench in its section Benches.")
    header = ["figure"] + [f"{label[corner]} {who}" for corner in benches for who in ("ours", "kit")]
    rows = [[name] + [f"{benches[corner][f'{who}_{key}']:.{digits}f}" for corner in benches for who in ("ours", "kit")]
            for name, key, digits in BENCH_ROWS]
    lines += simple_table(header, rows)
    lines += paragraph("``clkq_ratio`` is the worse of our two delays over the worse of the kit's, and "
                       "``energy_ratio`` the mean over the rising and falling cycles of our energy over the kit's. "
                       "Above 1, ours is the slower or draws more.")
    lines += simple_table(["ratio"] + [label[corner] for corner in benches],
                          [[name] + [f"{benches[corner][name]:.3f}" for corner in benches] for name in RATIOS])

    lines += section("Liberty")
    area_differs = any(abs(figures.area - width * height) > AREA_TOLERANCE
                       for pair in libraries.values()
                       for figures, (width, height) in zip(pair, (areas["ours"], areas["kit"])))
    sentences = []
    if libraries:
        first = next(iter(libraries.values()))
        ours = [place for pair in libraries.values() for place in pair[0].places.values()]
        kits = [place for pair in libraries.values() for place in pair[1].places.values()]
        sentences += [f"Ours comes from ``{first[0].path.as_posix()}`` and the kit's from the platform's "
                      f"``{first[1].path.name}``, each read where it lies. CLK to Q is at the point above, and the "
                      "setup and hold of D at the same slew on D and on CLK.",
                      place_sentence("Our", ours), place_sentence("The kit's", kits)]
        if "past" not in ours + kits:
            sentences.append("Past a table's edge we would extrapolate linearly from the last two grid points, "
                             "as STA does.")
    if missing:
        sentences.append(f"The platform ships no Liberty at {', '.join(missing)}, so this section has no column "
                         "there.")
    lines += paragraph(*sentences)
    if libraries:
        header = ["figure"] + [f"{label[corner]} {who}" for corner in libraries for who in ("ours", "kit")]
        rows = [[name] + [f"{figures.values[key]:.{digits}f}" for pair in libraries.values() for figures in pair]
                for name, key, digits in LIBERTY_ROWS]
        if area_differs:
            rows.append(["area (um2)"] + [f"{figures.area:.{AREA_DIGITS}f}"
                                          for pair in libraries.values() for figures in pair])
        lines += simple_table(header, rows)

    lines += section("Characterised alike")
    lines += paragraph(f"``make kit`` extracts {KIT_CELL} from the platform GDS with "
                       "``imprintflops/magic/extract.tcl``, as the bench does, and characterises it with "
                       "``imprintflops char``, which measures it as it measures ours, at each corner of the limits "
                       f"file. Ours comes from ``{RESULTS.format(corner='CORNER')}`` and the kit's from "
                       f"``{KIT_RESULTS.format(corner='CORNER')}``. ``{COMMAND}`` fails, naming the file, where "
                       "either is missing.")
    lines += paragraph(f"Every figure is at a CLK slew of {SLEW * 1e3:g} ps and {LOAD * 1e3:g} fF on Q, and each "
                       f"constraint at {SLEW * 1e3:g} ps on the data pin and on CLK, a point of both tables. The "
                       "note Characterisation gives the definitions. Setup and hold are to CLK rising, for a rising "
                       "and a falling data edge, and SCE's are the greater of the two stored levels. Internal "
                       "energy is the supply energy less leakage and, where Q rises, the load's C VDD². The CLK pin "
                       "energy is that of one rise and one fall of CLK with Q held, and leakage the mean over the 16 "
                       "input states.")
    header = ["figure"] + [f"{label[corner]} {who}" for corner in alike for who in ("ours", "kit")]
    rows = [[name] + [f"{figures[key]:.{digits}f}" for pair in alike.values() for figures in pair]
            for name, key, digits in ALIKE_ROWS]
    lines += simple_table(header, rows)
    lines += paragraph(*findings(alike, label))

    lines += section("Area")
    sentences = [f"From the SIZE of each cell's LEF macro, ours in ``{LEF.as_posix()}`` and the kit's in the "
                 f"platform's ``{Path(kit_lef).name}``."]
    if libraries:
        sentences.append("The Liberty areas above differ from these." if area_differs
                         else "Each Liberty above gives the same area.")
    lines += paragraph(*sentences)
    rows = [[name, f"{width:.2f}", f"{height:.2f}", f"{width * height:.{AREA_DIGITS}f}"]
            for name, (width, height) in ((CELL, areas["ours"]), (KIT_CELL, areas["kit"]))]
    lines += simple_table(["cell", "width (um)", "height (um)", "area (um2)"], rows)
    return "\n".join(lines[:-1]) + "\n"


# COMMAND

def compare():
    commit, changes = run_state()
    corners = limit_corners()
    try:
        platform = access.platform()
    except access.AccessError as error:
        raise CompareError(str(error)) from None

    libraries, missing = {}, []
    for name in corners:
        kit_liberty = platform / KIT_LIBERTY.format(corner=name)
        if not kit_liberty.exists():
            missing.append(name)
            continue
        libraries[name] = (liberty_figures(LIBERTY.format(corner=name), CELL), liberty_figures(kit_liberty, KIT_CELL))
    kit_lef = platform / KIT_LEF
    try:
        areas = {"ours": lefsize.macro_size(LEF, CELL), "kit": lefsize.macro_size(kit_lef, KIT_CELL)}
    except lefsize.LefError as error:
        raise CompareError(str(error)) from None

    alike = characterised_alike(corners)
    benches = bench(corners)
    text = document(commit, changes, corners, benches, libraries, missing, alike, areas, kit_lef)
    write_text(DOC, text)
    return text


def main(arguments):
    try:
        text = compare()
    except (CompareError, kitbench.BenchError, OutputError) as error:
        print(f"imprintflops compare: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"wrote {DOC}")
    return 0
