import argparse
import math
import re
import sys
from pathlib import Path

from imprintflops.output import OutputError, write_text

# STATED POINT
# A clock cycle is PERIOD long and holds one D edge, one CLK rise and one CLK
# fall, each a straight ramp of SLEW from 20 to 80 %, so that each cycle's
# supply energy is complete within it.
PERIOD = 4e-9
SLEW = 50e-12
RAMP = SLEW / 0.6
LOAD = 5e-15
D_EDGE = 0.1
CLK_RISE = 0.4
CLK_FALL = 0.8
STEP = 5e-12

# CYCLES
# D is low in the first cycle, so that its CLK rise sets Q low from any start.
SETTLE, RISE, HOLD_HIGH, FALL, HOLD_LOW = range(5)
CYCLES = 5

PORTS = ("CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q")
FIGURES = ("tplh_ps", "tphl_ps", "imbalance_pct", "clock_skew_ps", "clk_cap_ff")
ENERGIES = ("rise_fj", "fall_fj", "hold_high_fj", "hold_low_fj")
DECK = Path(__file__).parent.parent / "benches" / "clkq_ifl_sdfq_1.sp"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
REAL = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class FigureError(Exception):
    pass


def time(cycle, share=0.0):
    return f"{(cycle + share) * PERIOD * 1e9:.6g}n"


def stimulus(label):
    """Sources, cell instance and load of one cell, on nets and sources named after the label."""
    d_times = [0, (RISE + D_EDGE) * PERIOD, (RISE + D_EDGE) * PERIOD + RAMP,
               (FALL + D_EDGE) * PERIOD, (FALL + D_EDGE) * PERIOD + RAMP]
    d_levels = ["0", "0", "{vdd}", "{vdd}", "0"]
    d_wave = " ".join(f"{moment * 1e9:.6g}n {level}" for moment, level in zip(d_times, d_levels))
    high = (CLK_FALL - CLK_RISE) * PERIOD - RAMP
    return [
        f"vsupply_{label} vdd_{label} 0 {{vdd}}",
        f"vclk_{label} clk_{label} 0 PULSE(0 {{vdd}} {time(0, CLK_RISE)} {RAMP * 1e12:.6g}p {RAMP * 1e12:.6g}p "
        f"{high * 1e9:.6g}n {time(1)})",
        f"vdata_{label} d_{label} 0 PWL({d_wave})",
        f"* {' '.join(PORTS)}",
        f"x{label} clk_{label} d_{label} 0 0 0 0 vdd_{label} vdd_{label} q_{label} {{cell}}",
        f"cload_{label} q_{label} 0 {LOAD * 1e15:.6g}f",
    ]


def delays(label, prefix):
    clk, q = f"v(clk_{label})", f"v(q_{label})"
    return [
        f".meas tran {prefix}tplh trig {clk} val='vdd/2' rise=1 td={time(RISE)} "
        f"targ {q} val='vdd/2' rise=1 td={time(RISE)}",
        f".meas tran {prefix}tphl trig {clk} val='vdd/2' rise=1 td={time(FALL)} "
        f"targ {q} val='vdd/2' fall=1 td={time(FALL)}",
        f".meas tran {prefix}tplh_ps param='{prefix}tplh*1e12'",
        f".meas tran {prefix}tphl_ps param='{prefix}tphl*1e12'",
    ]


def deck(title, cells, header=(), figures="clkq"):
    """A deck of the stated point: the clkq bench's figures of one cell, or the delays, cycle energies and Q
    levels of each cell (labelled by its key) with "energy"."""
    lines = [title, *header]
    for label, cell in cells.items():
        lines += ["", f"* {label.upper()}"]
        lines += [line.replace("{cell}", cell) for line in stimulus(label)]
    lines += ["", f".tran {STEP * 1e12:.6g}p {time(CYCLES)}"]
    for label in cells:
        prefix = f"{label}_" if figures == "energy" else ""
        lines += ["", f"* {label.upper()} FIGURES"] + delays(label, prefix)
        if figures == "clkq":
            lines += clkq_figures(label)
        else:
            lines += energy_figures(label, prefix)
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def clkq_figures(label, prefix=""):
    clk_n, clk_p = f"v(x{label}.clk_n)", f"v(x{label}.clk_p)"
    return [
        f".meas tran {prefix}imbalance_pct param='abs({prefix}tplh-{prefix}tphl)/(0.5*({prefix}tplh+{prefix}tphl))*100'",
        "* internal clock phases after the CLK rise of the rising cycle",
        f".meas tran {prefix}clk_n_fall when {clk_n}='vdd/2' fall=1 td={time(RISE)}",
        f".meas tran {prefix}clk_p_rise when {clk_p}='vdd/2' rise=1 td={time(RISE)}",
        f".meas tran {prefix}clock_skew_ps param='({prefix}clk_p_rise-{prefix}clk_n_fall)*1e12'",
        "* CLK charge over swing on both edges of the cycle in which Q holds low. ngspice counts a source's",
        "* current from + to - through it, so the charge that vclk gives on the rise is negative.",
        f".meas tran {prefix}clk_charge_rise integ i(vclk_{label}) from={time(HOLD_LOW, CLK_RISE)} "
        f"to={time(HOLD_LOW, CLK_FALL)}",
        f".meas tran {prefix}clk_charge_fall integ i(vclk_{label}) from={time(HOLD_LOW, CLK_FALL)} "
        f"to={time(HOLD_LOW + 1)}",
        f".meas tran {prefix}clk_cap_ff param='({prefix}clk_charge_fall-{prefix}clk_charge_rise)/2/vdd*1e15'",
    ]


def energy_figures(label, prefix):
    lines = ["* supply energy of each cycle. ngspice counts a source's current from + to - through it, so the",
             "* charge that vsupply gives is negative."]
    for name, cycle in zip(ENERGIES, (RISE, FALL, HOLD_HIGH, HOLD_LOW)):
        charge = f"{prefix}charge_{name.removesuffix('_fj')}"
        lines += [
            f".meas tran {charge} integ i(vsupply_{label}) from={time(cycle)} to={time(cycle + 1)}",
            f".meas tran {prefix}{name} param='-vdd*{charge}*1e15'",
        ]
    for cycle in (RISE, HOLD_HIGH, FALL, HOLD_LOW):
        lines.append(f".meas tran {prefix}q_end_{cycle} find v(q_{label}) at={time(cycle + 1)}")
    return lines


# READING
def figures(text, names):
    """The named figures that ngspice printed as "name = number", each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None or match.group(1).lower() not in names:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if name in found:
            raise FigureError(f"{name} printed twice")
        if REAL.fullmatch(word) is None or not math.isfinite(float(word)):
            raise FigureError(f"{name}: unreadable value {word!r} in {line.strip()!r}")
        found[name] = float(word)
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"no value for {', '.join(missing)}")
    return found


def q_levels(found, prefix, vdd):
    """Q must end the rising and holding-high cycles above 90 % and the others below 10 % of VDD."""
    problems = []
    for cycle, high in ((RISE, True), (HOLD_HIGH, True), (FALL, False), (HOLD_LOW, False)):
        level = found[f"{prefix}q_end_{cycle}"]
        if (level < 0.9 * vdd) if high else (level > 0.1 * vdd):
            problems.append(f"{prefix}Q is {level:.3f} V at the end of cycle {cycle}, not {'high' if high else 'low'}")
    return problems


def delay_differences(found, first, second, limit_ps):
    """The CLK to Q edges on which two labelled cells of one deck differ by more than limit_ps."""
    problems = []
    for edge in ("tplh_ps", "tphl_ps"):
        ours, theirs = found[f"{first}_{edge}"], found[f"{second}_{edge}"]
        if abs(ours - theirs) > limit_ps:
            problems.append(f"{edge}: {first} {ours:.3f} against {second} {theirs:.3f}")
    return problems


# RATIOS
def clkq_ratio(tplh, tphl, kit_tplh, kit_tphl):
    """Worse of our CLK to Q delays over the worse of the kit's."""
    return max(tplh, tphl) / max(kit_tplh, kit_tphl)


def energy_ratio(rise, fall, kit_rise, kit_fall):
    """Mean over the rising and falling cycles of our supply energy over the kit's."""
    return (rise / kit_rise + fall / kit_fall) / 2


def bench_deck():
    return deck("* Generated by imprintflops/clkq.py (python -m imprintflops.clkq); do not edit", {"dut": "ifl_sdfq_1"})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imprintflops.clkq", description="write the clkq bench's deck")
    parser.add_argument("output", nargs="?", default=DECK, help=f"deck (default {DECK.relative_to(DECK.parents[1])})")
    arguments = parser.parse_args(argv)
    try:
        write_text(arguments.output, bench_deck())
    except OutputError as error:
        print(f"imprintflops clkq: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
