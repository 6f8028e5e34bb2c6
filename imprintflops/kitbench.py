import math
import os
import sys
from pathlib import Path

from imprintflops import clkq, liberty, ngspice, spice
from imprintflops.access import AccessError, platform
from imprintflops.extract import ExtractError, extract
from imprintflops.liberty import LibertyError

CELL = "ifl_sdfq_1"
KIT_CELL = "sky130_fd_sc_hs__sdfxtp_1"
LIBERTY = "sky130_fd_sc_hs__tt_025C_1v80.lib"
GDS = "sky130_fd_sc_hs.gds"
LABELS = {"ours": CELL, "kit": KIT_CELL}



class BenchError(Exception):
    pass


def liberty_ports(path, cell):
    """A cell's port order from Liberty: inputs, then pg_pins, then outputs, each in the order of the file.

    This is the kit's own SPICE order (inputs, VGND VNB VPB VPWR, outputs)."""
    try:
        library = liberty.read(path)
    except LibertyError as error:
        raise BenchError(str(error)) from None
    found = library.subgroup("cell", cell)
    if found is None:
        raise BenchError(f"{path}: no cell {cell}")
    kinds = {"input": [], "pg_pin": [], "output": []}
    for group in found.groups:
        if group.kind == "pg_pin":
            kinds["pg_pin"].append(group.name)
        elif group.kind == "pin":
            direction = group.get("direction")
            if direction not in ("input", "output"):
                raise BenchError(f"{path}: {cell} pin {group.name} has no input or output direction")
            kinds[direction].append(group.name)
    if not kinds["input"] or not kinds["pg_pin"] or not kinds["output"]:
        raise BenchError(f"{path}: {cell} lacks inputs, pg_pins or outputs ({kinds})")
    return kinds["input"] + kinds["pg_pin"] + kinds["output"]


def kit_ports():
    return liberty_ports(platform() / "lib" / LIBERTY, KIT_CELL)


def extract_kit(ports, output):
    """The kit's flop extracted from the platform GDS by extract.tcl into output, with the stated ports."""
    return extract(platform() / "gds" / GDS, KIT_CELL, ports, output)


def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return [os.environ[name] for name in names]


def supply_voltage(text):
    """SIGNOFF_VDD in volts, which must be a finite positive number."""
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD is {text!r}, not a finite positive voltage")
    return vdd


def measure(folder, header, netlist, vdd):
    """Both cells' figures and the two ratios from one ngspice run at the corner of the header."""
    ports = kit_ports()
    if tuple(ports) != clkq.PORTS:
        raise BenchError(f"{KIT_CELL} ports {' '.join(ports)} in the sky130hs Liberty, "
                         f"not {' '.join(clkq.PORTS)} as the deck connects them")
    print(f"{KIT_CELL} ports, from the cell's pins and pg_pins in the sky130hs tt Liberty: {' '.join(ports)}")
    ours = spice.read(netlist, CELL)
    if tuple(ours.ports) != clkq.PORTS:
        raise BenchError(f"{netlist}: {CELL} ports {' '.join(ours.ports)}, not {' '.join(clkq.PORTS)}")
    kit_netlist = Path(folder) / f"{KIT_CELL}.spice"
    extract_kit(ports, kit_netlist)

    deck = clkq.deck(f"* {CELL} and {KIT_CELL} at the stated point",
                     LABELS, [f".include {header}", f".include {netlist}", f".include {kit_netlist}"], "energy")
    output = ngspice.run(deck, folder, "kit_sdfq_1")
    names = []
    for label in LABELS:
        names += [f"{label}_tplh_ps", f"{label}_tphl_ps"] + [f"{label}_{name}" for name in clkq.ENERGIES]
        names += [f"{label}_q_end_{cycle}" for cycle in (clkq.RISE, clkq.HOLD_HIGH, clkq.FALL, clkq.HOLD_LOW)]
    found = clkq.figures(output, names)
    problems = clkq.q_levels(found, "ours_", vdd) + clkq.q_levels(found, "kit_", vdd)
    if problems:
        raise BenchError("; ".join(problems))

    result = {name: value for name, value in found.items() if "_q_end_" not in name}
    result["clkq_ratio"] = clkq.clkq_ratio(found["ours_tplh_ps"], found["ours_tphl_ps"],
                                           found["kit_tplh_ps"], found["kit_tphl_ps"])
    result["energy_ratio"] = clkq.energy_ratio(found["ours_rise_fj"], found["ours_fall_fj"],
                                               found["kit_rise_fj"], found["kit_fall_fj"])
    return result


def main():
    try:
        folder, header, netlist, vdd = environment(["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
        result = measure(folder, header, netlist, supply_voltage(vdd))
    except (BenchError, AccessError, ExtractError, ngspice.SimulationError, spice.SpiceError, clkq.FigureError,
            ValueError) as error:
        print(f"kit_sdfq_1: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
