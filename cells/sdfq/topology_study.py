import argparse
import itertools
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from imprintflops import char, choice, compare, size
from imprintflops.output import write_text

CELL = "ifl_sdfq_1"
KIT_CELL = "sky130_fd_sc_hs__sdfxtp_1"

GROUPS = size.FAMILIES["sdfq"].groups

# Factors that a drawn nfet of 0.42 um can take: one finger up to the 0.55 um strip, or two fingers of
# 0.36 um or more.
GRID = {
    "k1": (1.0, 1.3, 1.75),
    "k2": (1.0, 1.3, 2.0),
    "m": (1.0, 1.3, 2.0),
    "s": (1.0, 1.3, 2.0),
    "o": (1.0, 1.3),
}
TOPOLOGIES = ("five_stage", "slave_q", "clk_direct", "slave_q_clk_direct")
CHUNK = 16


# TOPOLOGIES

def slave_q(extraction):
    """Q from the slave node, with an inverter between the mux and the master gate to keep Q = D.

    The new inverter copies the master inverter's diffusion, and its output net carries no wiring."""
    for item in extraction.devices("out_n") + extraction.devices("out_p"):
        item.nets[1] = "slave"
    for item in extraction.devices("tgm_n") + extraction.devices("tgm_p"):
        item.nets = ["mux_o" if net == "mux_b" else net for net in item.nets]
    for source, name, rail, body in (("mst_n", "din_n", "VGND", "VNB"), ("mst_p", "din_p", "VPWR", "VPB")):
        model = extraction.devices(source)[0]
        extraction.transistors.append(size.Transistor(f"X{name}", ["mux_o", "mux_b", rail, body], model.model,
                                                      dict(model.parameters), name))
    return extraction


def clk_direct(extraction):
    """CLK on the slave gate's nfet, which then opens after no clock inverter."""
    for item in extraction.devices("tgs_n"):
        item.nets[1] = "CLK"
    return extraction


def topology(base, name):
    copy = size.scaled(base, {})
    if name in ("slave_q", "slave_q_clk_direct"):
        copy = slave_q(copy)
    if name in ("clk_direct", "slave_q_clk_direct"):
        copy = clk_direct(copy)
    return copy


# RUNS

def candidates(base):
    found = {}
    for name in TOPOLOGIES:
        rewired = topology(base, name)
        for point in itertools.product(*GRID.values()):
            factors = dict(zip(GRID, point))
            label = f"{name}__" + "_".join(f"{group}{factor:g}" for group, factor in factors.items())
            by_device = {device: factors[group] for group, devices in GROUPS.items() for device in devices}
            found[label.replace(".", "p")] = (name, factors, size.scaled(rewired, by_device))
    return found


# TABLE

def table(results):
    """The rule's choice within each topology and over all of them, as rows of an RST table."""
    limits = choice.limits(size.LIMITS, "sdfq")
    ran = {label: entry for label, entry in results.items()
           if not entry["failed"] and set(entry["corners"]) == set(limits.corners)}
    rows = []
    for name in TOPOLOGIES + ("all",):
        pool = [choice.Candidate(label, entry["corners"]) for label, entry in ran.items()
                if name in ("all", entry["topology"])]
        total = sum(1 for entry in results.values() if name in ("all", entry["topology"]))
        try:
            decision = choice.choose(pool, limits)
        except choice.ChoiceError:
            rows.append((name.replace("_", " "), f"0 of {total}", "none eligible", "", "", "", "", ""))
            continue
        figures = [decision.chosen.corners[corner] for corner in limits.corners]
        chosen = results[decision.chosen.name]
        rows.append((
            name if name == "all" else name.replace("_", " "),
            f"{len(decision.eligible)} of {total}",
            " ".join(f"{group}={factor:g}" for group, factor in chosen["factors"].items())
            + ("" if name != "all" else f" ({chosen['topology'].replace('_', ' ')})"),
            " / ".join(f"{figure['clkq_ratio']:.3f}" for figure in figures),
            " / ".join(f"{figure['energy_ratio']:.3f}" for figure in figures),
            " / ".join(f"{figure['clock_skew_ps']:.1f}" for figure in figures),
            " / ".join(f"{figure['imbalance_pct']:.2f}" for figure in figures),
            " / ".join(f"{figure['clk_cap_ff']:.2f}" for figure in figures),
        ))
    header = ("topology", "eligible", "chosen factors", "CLK to Q ratio tt / ss", "energy ratio tt / ss",
              "skew ps tt / ss", "imbalance % tt / ss", "CLK fF tt / ss")
    widths = [max(len(row[column]) for row in (header, *rows)) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="CLK to Q topology study of ifl_sdfq_1 on rewired extractions")
    parser.add_argument("--extracted", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--schematic", default=f"build/schematic/{CELL}.spice")
    parser.add_argument("--kit", default=f"build/kit/{KIT_CELL}.spice")
    parser.add_argument("--runs", default="build/size/study")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--output", default="build/size/study/results.json")
    parser.add_argument("--table", action="store_true", help="print the table of the results and run nothing")
    arguments = parser.parse_args(argv)
    if arguments.table:
        print(table(json.loads(Path(arguments.output).read_text())), end="")
        return 0

    base = size.name_devices(size.read_extraction(arguments.extracted, CELL), arguments.schematic)
    found = candidates(base)
    runs = Path(arguments.runs).resolve()
    jobs = []
    for corner in char.corners(char.LIMITS).values():
        header = compare.header_text(corner, os.environ["PDK_ROOT"])
        labels = list(found)
        for start in range(0, len(labels), CHUNK):
            chunk = labels[start:start + CHUNK]
            folder = runs / corner["name"] / f"chunk{start // CHUNK:03d}"
            netlist = folder / "candidates.spice"
            write_text(netlist, "".join(found[label][2].text(f"cand_{label}") for label in chunk))
            mapping = {size.KIT_LABEL: KIT_CELL} | {label: f"cand_{label}" for label in chunk}
            jobs.append((folder, corner, header, Path(arguments.kit).resolve(), mapping))

    results = {label: {"topology": found[label][0], "factors": found[label][1], "corners": {}, "failed": {}}
               for label in found}
    with ProcessPoolExecutor(arguments.workers) as pool:
        for (folder, corner, _, _, mapping), (figures, failed, kit) in zip(jobs, pool.map(run_study_chunk, jobs)):
            for label, values in figures.items():
                results[label]["corners"][corner["name"]] = values
            for label, reason in failed.items():
                results[label]["failed"][corner["name"]] = reason
            print(f"{folder.relative_to(runs)}: {len(figures)} ran, {len(failed)} failed, kit {kit}", flush=True)
    write_text(arguments.output, json.dumps(results, indent=1) + "\n")
    return 0


def run_study_chunk(arguments):
    folder, corner, header, kit, mapping = arguments
    return size.run_corner(folder, corner, header, [kit, folder / "candidates.spice"], mapping)


if __name__ == "__main__":
    sys.exit(main())
