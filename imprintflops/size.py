import itertools
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from imprintflops import choice, clkq, ngspice
from imprintflops.netlist import NetlistError, read_spice
from imprintflops.output import OutputError, write_text

# Magic names an nfet finger under 0.42 um special_nfet_01v8, which has models from 0.36 um.
SPECIAL_NFET = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", 0.42)
SCALED = ("w", "ad", "as", "pd", "ps")
KIT_LABEL = "kit"

PROJECT = Path(__file__).resolve().parent.parent
HDL21_PYTHON = PROJECT / ".venv-hdl21" / "bin" / "python"
LIMITS = PROJECT / "signoff" / "imprintflops.limits.toml"

# A crash guard only: a flop routes in about 65 s on one core.
STEP_TIMEOUT = 900

# A candidate tries the committed seed, then the others up to SEEDS.
SEEDS = 6


class SizeError(Exception):
    pass


# EXTRACTED NETLIST

@dataclass
class Transistor:
    name: str
    nets: list
    model: str
    parameters: dict
    device: str = ""

    @property
    def kind(self):
        return "pfet" if "pfet" in self.model else "nfet"

    def line(self):
        words = [self.name, *self.nets, self.model]
        words += [f"{key}={value:.6g}" for key, value in self.parameters.items()]
        return " ".join(words)


@dataclass
class Extraction:
    name: str
    ports: list
    transistors: list
    others: list = field(default_factory=list)

    def text(self, name=None):
        lines = [f".subckt {name or self.name} {' '.join(self.ports)}"]
        lines += [item.line() for item in self.transistors]
        lines += self.others
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def devices(self, name):
        found = [item for item in self.transistors if item.device == name]
        if not found:
            raise SizeError(f"{self.name}: no transistor of device {name}")
        return found


def read_extraction(path, cell):
    """The one flat subcircuit that signoff extract writes, with transistors kept editable."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SizeError(f"{path}: cannot read ({error.strerror})") from None
    found = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if found is not None:
                raise SizeError(f"{path}:{number}: a second .subckt")
            found = Extraction(words[1], words[2:], [])
        elif found is None:
            raise SizeError(f"{path}:{number}: {line!r} outside a .subckt")
        elif keyword == ".ends":
            break
        elif keyword.startswith("x") and len(words) > 6 and "=" not in words[5]:
            parameters = {}
            for word in words[6:]:
                key, equals, text = word.partition("=")
                try:
                    parameters[key.lower()] = float(text)
                except ValueError:
                    raise SizeError(f"{path}:{number}: unread word {word!r}") from None
                if not equals:
                    raise SizeError(f"{path}:{number}: unread word {word!r}")
            found.transistors.append(Transistor(words[0], words[1:5], words[5], parameters))
        elif keyword.startswith("c") and len(words) == 4:
            found.others.append(line.strip())
        else:
            raise SizeError(f"{path}:{number}: unread line {line!r}")
    else:
        raise SizeError(f"{path}: no .ends")
    if found.name != cell:
        raise SizeError(f"{path}: subcircuit {found.name}, not {cell}")
    return found


def name_devices(extraction, schematic_path):
    """Each extracted transistor named after its schematic device, by type, gate and channel nets."""
    try:
        circuit = read_spice(schematic_path, extraction.name)
    except NetlistError as error:
        raise SizeError(str(error)) from None
    keys = {}
    for device in circuit.devices.values():
        key = (device.kind, device.gate, frozenset((device.drain, device.source)))
        if key in keys:
            raise SizeError(f"{schematic_path}: {keys[key]} and {device.name} share type, gate and channel nets")
        keys[key] = device.name
    widths = {name: 0.0 for name in circuit.devices}
    for item in extraction.transistors:
        drain, gate, source, _ = item.nets
        key = (item.kind, gate, frozenset((drain, source)))
        if key not in keys:
            raise SizeError(f"{extraction.name}: {item.name} ({item.kind}, gate {gate}) is no device of the schematic")
        item.device = keys[key]
        widths[item.device] += item.parameters["w"]
    for name, device in circuit.devices.items():
        if abs(widths[name] - device.width) > 1e-6:
            raise SizeError(f"{extraction.name}: {name} extracted {widths[name]:.3f} um wide, drawn {device.width:.3f}")
    return extraction


# SCALED COPIES

def scaled(extraction, factors):
    """A copy with the named devices' w, ad, as and perimeters scaled and the wiring kept, as in the room study."""
    copy = replace(extraction, transistors=[replace(item, nets=list(item.nets), parameters=dict(item.parameters))
                                            for item in extraction.transistors])
    for device, factor in factors.items():
        if not math.isfinite(factor) or factor <= 0:
            raise SizeError(f"{device}: factor {factor} is not a finite positive number")
        for item in copy.devices(device):
            for key in SCALED:
                if key in item.parameters:
                    item.parameters[key] *= factor
            normal, special, below = SPECIAL_NFET
            if item.model in (normal, special):
                item.model = special if item.parameters["w"] < below - 1e-9 else normal
    return copy


# DECK

def deck(title, header, netlists, labels):
    """One deck of a corner: the kit's flop and every candidate at the stated point, each under its label.

    labels maps a label to its subcircuit; the kit's label is KIT_LABEL and gets no internal figures."""
    includes = [f".include {header}"] + [f".include {path}" for path in netlists]
    lines = [title, *includes]
    for label, cell in labels.items():
        lines += ["", f"* {label.upper()}"] + [line.replace("{cell}", cell) for line in clkq.stimulus(label)]
    lines += ["", f".tran {clkq.STEP * 1e12:.6g}p {clkq.time(clkq.CYCLES)}"]
    for label in labels:
        prefix = f"{label}_"
        lines += ["", f"* {label.upper()} FIGURES"] + clkq.delays(label, prefix) + clkq.energy_figures(label, prefix)
        internal = clkq.clkq_figures(label, prefix)
        lines += internal if label != KIT_LABEL else [line for line in internal if "clk_c" in line]
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def names(labels):
    found = []
    for label in labels:
        prefix = f"{label}_"
        found += [f"{prefix}tplh_ps", f"{prefix}tphl_ps"] + [f"{prefix}{name}" for name in clkq.ENERGIES]
        found += [f"{prefix}q_end_{cycle}" for cycle in (clkq.RISE, clkq.HOLD_HIGH, clkq.FALL, clkq.HOLD_LOW)]
        found.append(f"{prefix}clk_cap_ff")
        if label != KIT_LABEL:
            found += [f"{prefix}imbalance_pct", f"{prefix}clock_skew_ps"]
    return found


def printed(output, wanted):
    """The named figures that ngspice printed, each once, as a number or as None where the measure failed."""
    found = {}
    for line in output.splitlines():
        match = clkq.FIGURE.match(line)
        if match is None or match.group(1).lower() not in wanted:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if name in found:
            raise SizeError(f"{name} printed twice")
        if word.lower() == "failed":
            found[name] = None
        elif clkq.REAL.fullmatch(word) and math.isfinite(float(word)):
            found[name] = float(word)
        else:
            raise SizeError(f"{name}: unreadable value {word!r} in {line.strip()!r}")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SizeError(f"no value for {', '.join(missing)}")
    return found


def figures(output, labels, vdd):
    """Each candidate's figures against the kit's from one deck's output. A candidate with a failed measure or a
    wrong Q level is left out with its reason; the kit's flop must pass."""
    found = printed(output, names(labels))
    result, failed, kit = {}, {}, None
    for label in [KIT_LABEL] + [label for label in labels if label != KIT_LABEL]:
        prefix = f"{label}_"
        mine = {name: value for name, value in found.items() if name.startswith(prefix)}
        broken = sorted(name for name, value in mine.items() if value is None)
        problems = [f"{', '.join(broken)} failed"] if broken else clkq.q_levels(mine, prefix, vdd)
        if problems and label == KIT_LABEL:
            raise SizeError(f"the kit's flop fails: {'; '.join(problems)}")
        if problems:
            failed[label] = "; ".join(problems)
            continue
        if label == KIT_LABEL:
            kit = {name: mine[prefix + name] for name in ("tplh_ps", "tphl_ps", "rise_fj", "fall_fj", "clk_cap_ff")}
            continue
        own = {name: mine[prefix + name] for name in
               ("tplh_ps", "tphl_ps", "imbalance_pct", "clock_skew_ps", "clk_cap_ff", "rise_fj", "fall_fj")}
        own["clkq_ratio"] = clkq.clkq_ratio(own["tplh_ps"], own["tphl_ps"], kit["tplh_ps"], kit["tphl_ps"])
        own["energy_ratio"] = clkq.energy_ratio(own["rise_fj"], own["fall_fj"], kit["rise_fj"], kit["fall_fj"])
        result[label] = own
    return result, failed, kit


def run_corner(folder, corner, header_text, netlists, labels):
    """One corner's deck in its own folder; the figures of every candidate and the kit."""
    folder = Path(folder).resolve()
    header = folder / "header.spice"
    try:
        write_text(header, header_text)
    except OutputError as error:
        raise SizeError(str(error)) from None
    text = deck(f"* sizing candidates against the kit at {corner['name']}", header,
                [Path(path).resolve() for path in netlists], labels)
    try:
        output = ngspice.run(text, folder, "size", measures_may_fail=True)
        return figures(output, labels, float(corner["vdd"]))
    except (ngspice.SimulationError, SizeError) as error:
        raise SizeError(f"{corner['name']}: {error}") from None



# FAMILIES
# Each group's levels are whole drawn widths in um, single fingers inside the strip of the row template, so that
# every candidate draws from the family's one stick at the same number of sites.

@dataclass(frozen=True)
class Family:
    cell: str
    kit_cell: str
    groups: dict
    levels: dict


def candidate_widths(family):
    """Every combination of the group levels, by name, as a width for each sized device."""
    found = {}
    for point in itertools.product(*(range(len(family.levels[group])) for group in family.groups)):
        name = "_".join(f"{group}{level}" for group, level in zip(family.groups, point))
        widths = {}
        for group, level in zip(family.groups, point):
            widths.update(dict(zip(family.groups[group], family.levels[group][level])))
        found[name] = widths
    return found


# Each group at the minimum and at 1.3 times it, which fills the strip. The output stage is two fingers a
# device. Three levels a group would draw 243 candidates instead of 32, at one or more routes of 65 s each.
# The slave gate's pfet takes pfet widths, because it alone lifts the slave node, which now drives the output
# stage. At nfet widths all 31 drawn candidates of the run of commit 112b023 missed the balance margin.
SINGLE = ((0.42, 0.64), (0.55, 0.84))
FAMILIES = {
    "sdfq": Family(
        cell="ifl_sdfq_1",
        kit_cell="sky130_fd_sc_hs__sdfxtp_1",
        groups={
            "k1": ("clk_n1", "clk_p1"),
            "k2": ("clk_n2", "clk_p2"),
            "m": ("mst_n", "mst_p"),
            "s": ("tgs_n", "tgs_p", "slv_n", "slv_p"),
            "o": ("out_n", "out_p"),
        },
        levels={
            "k1": SINGLE,
            "k2": SINGLE,
            "m": SINGLE,
            "s": tuple((n, p, n, p) for n, p in SINGLE),
            "o": ((0.84, 1.12), (1.10, 1.46)),
        },
    ),
}


# CANDIDATES

def sizing_text(widths, fingers, seed):
    lines = ["# Written by imprintflops size", f"seed = {seed}", "", "[width]"]
    lines += [f"{device} = {width:.3f}" for device, width in widths.items()]
    if fingers:
        lines += ["", "[fingers]"] + [f"{device} = {count}" for device, count in fingers.items()]
    return "\n".join(lines) + "\n"


def step(command, folder, log, environment=None):
    """One tool of a candidate's build in its folder; SizeError with the log's last line when it fails."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=STEP_TIMEOUT,
                                env=environment, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SizeError(f"{command[0]} did not end within {STEP_TIMEOUT} s") from None
    except OSError as error:
        raise SizeError(f"{command[0]} cannot run ({error.strerror})") from None
    with open(log, "a") as file:
        file.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        last = (result.stderr or result.stdout).strip().splitlines()
        raise SizeError(f"{Path(command[0]).name} {command[1] if len(command) > 1 else ''} exited {result.returncode}"
                        f": {last[-1] if last else 'no output'}")


def build_candidate(arguments):
    """A candidate drawn and extracted in its own root, on the first of the seeds that routes: its extraction
    and seed, or the reason it has none."""
    root, family, source, widths, fingers, seeds = arguments
    root = Path(root)
    family_folder = root / "cells" / source.name
    log = root / "build.log"
    try:
        family_folder.mkdir(parents=True, exist_ok=True)
        log.write_text("")
        shutil.copy(source / f"{family.cell}.stick.toml", family_folder)
        write_text(family_folder / "sizing.toml", sizing_text(widths, fingers, seeds[0]))
        signoff = root / "signoff"
        if not signoff.is_symlink():
            signoff.symlink_to(PROJECT / "signoff")
        schematic = root / "build" / "schematic" / f"{family.cell}.spice"
        step([str(HDL21_PYTHON), str(PROJECT / "cells" / "write_schematic.py"), family.cell, str(schematic),
              "--sizing", str(family_folder / "sizing.toml")], root, log)
        step([sys.executable, "-m", "imprintflops", "check", family.cell, "--root", "."], root, log)

        # ROUTE
        for seed in seeds:
            write_text(family_folder / "sizing.toml", sizing_text(widths, fingers, seed))
            try:
                step([sys.executable, "-m", "imprintflops", "draw", family.cell, "--root", "."], root, log)
                break
            except SizeError as error:
                if "does not route" not in str(error):
                    raise
        else:
            raise SizeError(f"routes for no seed of {', '.join(map(str, seeds))}")

        step(["signoff", "extract", "signoff/imprintflops.toml", family.cell], root, log)
        extracted = root / "build" / "extracted" / f"{family.cell}.spice"
        return (name_devices(read_extraction(extracted, family.cell), schematic), seed), None
    except (OSError, OutputError, SizeError) as error:
        return None, str(error)


def read_sizing(path):
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise SizeError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not TOML ({error})") from None
    return data.get("width", {}), data.get("fingers", {}), data.get("seed")


def kit_netlist(family, folder):
    """The kit's flop extracted by our Magic script; sizing stops without it, because every ratio rests on it."""
    from imprintflops import kitbench
    from imprintflops.access import AccessError
    from imprintflops.extract import ExtractError

    path = Path(folder) / f"{family.kit_cell}.spice"
    try:
        kitbench.extract_kit(kitbench.kit_ports(), path)
    except (kitbench.BenchError, AccessError, ExtractError) as error:
        raise SizeError(f"the kit's netlist cannot be built, so no ratio can be measured: {error}") from None
    return path


def run_corner_job(arguments):
    return run_corner(*arguments)


def measure(runs, netlists, labels, workers):
    """Every candidate in one deck per corner, the corners side by side; choice candidates, failures and kit."""
    from imprintflops import char, compare

    corners = list(char.corners(char.LIMITS).values())
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizeError("PDK_ROOT is not set, so the models cannot be found")
    jobs = [(Path(runs) / corner["name"], corner, compare.header_text(corner, pdk_root), netlists, labels)
            for corner in corners]
    with ProcessPoolExecutor(max(1, min(workers, len(jobs)))) as pool:
        outcomes = list(pool.map(run_corner_job, jobs))
    figures, failed, kits = {}, {}, {}
    for corner, (found, broken, kit) in zip(corners, outcomes):
        kits[corner["name"]] = kit
        for label, values in found.items():
            figures.setdefault(label, {})[corner["name"]] = values
        for label, reason in broken.items():
            failed.setdefault(label, []).append(f"{corner['name']}: {reason}")
    candidates = [choice.Candidate(label, corners_of) for label, corners_of in figures.items() if label not in failed]
    return candidates, {label: "; ".join(reasons) for label, reasons in failed.items()}, kits


# REPORT

def report(decision, candidates, failed, kits, widths, routed):
    corners = list(kits)
    lines = ["candidate " + " ".join(f"{corner}:tplh/tphl/ratio/energy/skew/imbalance/clk" for corner in corners)]
    for candidate in sorted(candidates, key=lambda item: item.name):
        mark = f" seed {routed[candidate.name]}" + (" chosen" if candidate.name == decision.chosen.name else "")
        values = []
        for corner in corners:
            figure = candidate.corners[corner]
            values.append(f"{figure['tplh_ps']:.1f}/{figure['tphl_ps']:.1f}/{figure['clkq_ratio']:.3f}/"
                          f"{figure['energy_ratio']:.3f}/{figure['clock_skew_ps']:.1f}/"
                          f"{figure['imbalance_pct']:.2f}/{figure['clk_cap_ff']:.3f}")
        lines.append(f"{candidate.name} {' '.join(values)}{mark}")
    lines += [f"{name} failed: {reason}" for name, reason in sorted(failed.items())]
    lines.append("")
    chosen = decision.chosen
    lines.append(f"chosen {chosen.name}: " + ", ".join(f"{device} {width:.3f}"
                                                       for device, width in widths[chosen.name].items()))
    if decision.kit_reached:
        lines.append(f"reaches the kit at both corners, worst skew {decision.worst_skew_ps:.1f} ps")
    else:
        lines.append(f"no candidate reaches the kit; worse ratio {decision.worse_ratio:.3f} ({decision.worse_figure}), "
                     f"{len(decision.band)} within {choice.BAND} of the least, worst skew {decision.worst_skew_ps:.1f} ps")
    for corner in corners:
        figure, kit = chosen.corners[corner], kits[corner]
        lines.append(f"{corner}: tplh {figure['tplh_ps']:.1f} ps, tphl {figure['tphl_ps']:.1f} ps, "
                     f"CLK {figure['clk_cap_ff']:.3f} fF against the kit's {kit['tplh_ps']:.1f} ps, "
                     f"{kit['tphl_ps']:.1f} ps, {kit['clk_cap_ff']:.3f} fF")
    return "\n".join(lines) + "\n"


# COMMAND

def main(arguments):
    if getattr(arguments, "neighbours", False):
        return neighbours_main(arguments)
    start = time.monotonic()
    try:
        if arguments.family not in FAMILIES:
            raise SizeError(f"no family {arguments.family} (families: {', '.join(FAMILIES)})")
        family = FAMILIES[arguments.family]
        limits = choice.limits(LIMITS, arguments.family)
        source = PROJECT / "cells" / arguments.family
        _, fingers, committed = read_sizing(source / "sizing.toml")
        seeds = tuple(dict.fromkeys([committed or 1, *range(1, SEEDS + 1)]))
        runs = Path(arguments.runs or f"build/size/{arguments.family}").resolve()
        workers = arguments.workers or len(os.sched_getaffinity(0))
        kit = kit_netlist(family, runs / "kit")

        # DRAWN CANDIDATES
        widths = candidate_widths(family)
        jobs = [(runs / name, family, source, widths[name], fingers, seeds) for name in widths]
        with ProcessPoolExecutor(workers) as pool:
            built = dict(zip(widths, pool.map(build_candidate, jobs)))
        failed = {name: reason for name, (_, reason) in built.items() if reason}
        drawn = {name: result[0] for name, (result, _) in built.items() if result}
        routed = {name: result[1] for name, (result, _) in built.items() if result}
        print(f"{len(drawn)} of {len(widths)} candidates drawn and extracted", flush=True)
        if not drawn:
            raise SizeError("no candidate was drawn: " + "; ".join(f"{name} {reason}" for name, reason in failed.items()))

        # ONE DECK PER CORNER
        netlist = runs / "candidates.spice"
        write_text(netlist, "".join(extraction.text(f"cand_{name}") for name, extraction in drawn.items()))
        labels = {KIT_LABEL: family.kit_cell} | {name: f"cand_{name}" for name in drawn}
        candidates, broken, kits = measure(runs / "decks", [kit, netlist], labels, workers)
        failed |= broken
        decision = choice.choose(candidates, limits)

        chosen = decision.chosen.name
        write_text(source / "sizing.toml", sizing_text(widths[chosen], fingers, routed[chosen]))
        text = report(decision, candidates, failed, kits, widths, routed)
        write_text(runs / "report.txt", text)
    except (SizeError, choice.ChoiceError, OutputError) as error:
        print(f"imprintflops size: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"imprintflops size: {len(widths)} candidates in {time.monotonic() - start:.0f} s on {workers} workers; "
          f"wrote {source.relative_to(PROJECT)}/sizing.toml")
    return 0


# NEIGHBOURS
# CI draws only the chosen point. Its nearest neighbours, one level up or down in each group, are width-scaled
# copies of its extraction with the wiring kept, run with it in one deck per corner.

def chosen_levels(family, widths):
    """The level of each group that the committed widths give; SizeError off the grid."""
    levels = {}
    for group, devices in family.groups.items():
        found = [index for index, level in enumerate(family.levels[group])
                 if all(abs(widths.get(device, -1) - width) < 1e-6 for device, width in zip(devices, level))]
        if len(found) != 1:
            shown = ", ".join(f"{device} {widths.get(device)}" for device in devices)
            raise SizeError(f"{group}: {shown} is no level of the family's grid")
        levels[group] = found[0]
    return levels


def neighbours(family, levels):
    """Each neighbour's name and the factor of every device that differs from the chosen point."""
    found = {}
    for group, devices in family.groups.items():
        for offset, word in ((-1, "down"), (1, "up")):
            level = levels[group] + offset
            if not 0 <= level < len(family.levels[group]):
                continue
            here, there = family.levels[group][levels[group]], family.levels[group][level]
            found[f"{group}_{word}"] = {device: new / old for device, old, new in zip(devices, here, there)}
    return found


def neighbour_check(family, extracted, schematic, sizing, runs, workers=2):
    """The rule run on the chosen point and its scaled neighbours: the winner's name, or None when the chosen
    point wins, with the candidates and the kit's figures."""
    widths, _, _ = read_sizing(sizing)
    base = name_devices(read_extraction(extracted, family.cell), schematic)
    runs = Path(runs).resolve()
    kit = kit_netlist(family, runs / "kit")
    copies = {"chosen": base} | {name: scaled(base, factors)
                                 for name, factors in neighbours(family, chosen_levels(family, widths)).items()}
    netlist = runs / "candidates.spice"
    write_text(netlist, "".join(copy.text(f"cand_{name}") for name, copy in copies.items()))
    labels = {KIT_LABEL: family.kit_cell} | {name: f"cand_{name}" for name in copies}
    candidates, failed, kits = measure(runs / "decks", [kit, netlist], labels, workers)
    if "chosen" in failed:
        raise SizeError(f"the chosen point fails: {failed['chosen']}")
    limits = choice.limits(LIMITS, family.cell.split("_")[1])
    return choice.beaten_by("chosen", candidates, limits), candidates, kits


# The size deck holds every candidate and the kit's flop; the kit_sdfq_1 bench holds ours and the kit's alone.
SEPARATE_LIMIT_PS = 0.5


def separate_differences(chosen, separate, limit_ps=SEPARATE_LIMIT_PS):
    """The corners and edges on which the chosen point's CLK to Q in the size deck and in a deck of its own
    differ by more than limit_ps."""
    problems = []
    for corner, figure in chosen.corners.items():
        if corner not in separate:
            raise SizeError(f"{corner}: no figures from the separate deck")
        try:
            found = {"size_tplh_ps": figure["tplh_ps"], "size_tphl_ps": figure["tphl_ps"],
                     "bench_tplh_ps": separate[corner]["ours_tplh_ps"],
                     "bench_tphl_ps": separate[corner]["ours_tphl_ps"]}
        except KeyError as error:
            raise SizeError(f"{corner}: no figure {error}") from None
        problems += [f"{corner}: {problem}" for problem in clkq.delay_differences(found, "size", "bench", limit_ps)]
    return problems


@dataclass
class NeighbourRun:
    winner: str | None
    candidates: list
    kits: dict
    separate: dict
    differences: list

    def lines(self):
        corners = list(self.kits)
        chosen = next(candidate for candidate in self.candidates if candidate.name == "chosen")
        lines = ["candidate " + " ".join(f"{corner}:ratio/energy/skew/imbalance/clk" for corner in corners)]
        for candidate in sorted(self.candidates, key=lambda item: item.name):
            values = []
            for corner in corners:
                figure = candidate.corners[corner]
                values.append(f"{figure['clkq_ratio']:.3f}/{figure['energy_ratio']:.3f}/"
                              f"{figure['clock_skew_ps']:.1f}/{figure['imbalance_pct']:.2f}/{figure['clk_cap_ff']:.3f}")
            lines.append(f"{candidate.name} {' '.join(values)}")
        for corner in corners:
            lines.append(f"{corner}: CLK to Q in the size deck {chosen.corners[corner]['tplh_ps']:.2f} / "
                         f"{chosen.corners[corner]['tphl_ps']:.2f} ps, in the kit_sdfq_1 bench "
                         f"{self.separate[corner]['ours_tplh_ps']:.2f} / {self.separate[corner]['ours_tphl_ps']:.2f} ps")
        return lines


def neighbour_run(family_name, runs=None, workers=None):
    """The committed point of the build against its scaled neighbours, and its CLK to Q against a deck of its
    own."""
    from imprintflops import compare

    if family_name not in FAMILIES:
        raise SizeError(f"no family {family_name} (families: {', '.join(FAMILIES)})")
    family = FAMILIES[family_name]
    build = PROJECT / "build"
    runs = Path(runs or build / "size" / family_name / "neighbours")
    workers = workers or len(os.sched_getaffinity(0))
    extracted = build / "extracted" / f"{family.cell}.spice"
    winner, candidates, kits = neighbour_check(
        family, extracted, build / "schematic" / f"{family.cell}.spice",
        PROJECT / "cells" / family_name / "sizing.toml", runs, workers)

    # SEPARATE DECK
    chosen = next(candidate for candidate in candidates if candidate.name == "chosen")
    try:
        separate = compare.bench({corner: compare.limit_corners()[corner] for corner in kits}, extracted,
                                 runs / "separate")
    except compare.CompareError as error:
        raise SizeError(f"separate deck: {error}") from None
    return NeighbourRun(winner, candidates, kits, separate, separate_differences(chosen, separate))


def neighbours_main(arguments):
    start = time.monotonic()
    try:
        run = neighbour_run(arguments.family, arguments.runs, arguments.workers)
    except (SizeError, NetlistError, choice.ChoiceError, OutputError) as error:
        print(f"imprintflops size: {error}", file=sys.stderr)
        return 1
    print("\n".join(run.lines()))
    elapsed = time.monotonic() - start
    if run.differences:
        print(f"imprintflops size: the size deck and the separate deck differ by more than {SEPARATE_LIMIT_PS} ps: "
              + "; ".join(run.differences), file=sys.stderr)
        return 1
    if run.winner:
        print(f"imprintflops size: neighbour {run.winner} wins over the committed point by the rule "
              f"({len(run.candidates) - 1} neighbours, {elapsed:.0f} s)", file=sys.stderr)
        return 1
    print(f"imprintflops size: the committed point wins over its {len(run.candidates) - 1} neighbours "
          f"({elapsed:.0f} s)")
    return 0
