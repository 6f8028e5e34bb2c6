import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from imprintflops import char, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
NETLIST = ROOT / "build" / "extracted" / "ifl_sdfq_1.spice"
CORNER = "tt_025C_1v80"
RESULTS = ROOT / "build" / "char" / CORNER / "ifl_sdfq_1.json"

pytestmark = pytest.mark.built


def results():
    if not RESULTS.is_file():
        pytest.fail(f"{RESULTS} is missing; run make char")
    return json.loads(RESULTS.read_text())


# SEPARATE TRANSIENT DECK

def run_point(tmp_path, slew, load):
    corner = char.corners()[CORNER]
    vdd = corner["vdd"]
    text = (CASES / "clock_to_q_point.sp").read_text().format(
        models=Path(os.environ["PDK_ROOT"]) / char.MODELS, process=corner["process"], netlist=NETLIST,
        temp=corner["temp"], vdd=vdd, slew=slew, load=load, half=vdd / 2, low=0.2 * vdd, high=0.8 * vdd)
    output = ngspice.run(text, tmp_path, "clock_to_q_point")
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE))
    names = ("rise_delay", "fall_delay", "rise_slew", "fall_slew")
    if any(name not in figures for name in names):
        pytest.fail(f"the separate deck printed no {' or '.join(name for name in names if name not in figures)}")
    return {name: float(figures[name]) * 1e9 for name in names}


def test_one_table_point_against_a_separate_deck(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make extract")
    data = results()["clock_to_q"]
    row, column = char.CLOCK_SLEWS.index(0.2), char.LOADS.index(0.04)
    deck = run_point(tmp_path, 0.2, 0.04)
    table = {
        "rise_delay": data["cell_rise"][row][column],
        "fall_delay": data["cell_fall"][row][column],
        "rise_slew": data["rise_transition"][row][column],
        "fall_slew": data["fall_transition"][row][column],
    }
    for name, value in table.items():
        assert value == pytest.approx(deck[name], rel=0.01), name
    # A swapped edge would move each figure by more than the tolerance.
    assert abs(deck["rise_delay"] - deck["fall_delay"]) > 0.02 * deck["rise_delay"]
    assert abs(deck["rise_slew"] - deck["fall_slew"]) > 0.02 * deck["rise_slew"]


# HAND CALCULATION OF ENERGY
# Each switched node is charged once from the supply, so a pair of edges takes
# VDD^2 times the node's capacitance. A node's capacitance is its gates (Cox
# over the gate area and the overlap per width on both sides), its junctions
# at zero bias (cj over the area and cjsw over the perimeter) and its wiring in
# the extracted netlist. Model values are those of the tt bins of
# sky130_fd_pr__nfet_01v8 and pfet_01v8 and the tt junction parameters of the
# kit's combined models.
EPSILON_OX = 3.9 * 8.854e-12
OXIDE = {"nfet": 4.148e-9, "pfet": 4.23e-9}
OVERLAP = {"nfet": 2 * 2.449068e-10, "pfet": 2 * 5.248925e-11}
JUNCTION_AREA = {"nfet": 1.35e-3, "pfet": 0.7408e-3}
JUNCTION_PERIMETER = {"nfet": 3.67354204e-11, "pfet": 3.67354204e-11}
ENERGY_TOLERANCE = 0.35


def node_capacitance(netlist):
    found = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("X"):
            drain, gate, source, _, model = words[1:6]
            values = dict(word.split("=") for word in words[6:])
            kind = "nfet" if "nfet" in model else "pfet"
            width, length = float(values["w"]), float(values["l"])
            found[gate] = found.get(gate, 0) + (EPSILON_OX / OXIDE[kind] * width * length * 1e-12
                                                + OVERLAP[kind] * width * 1e-6)
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                found[net] = found.get(net, 0) + (JUNCTION_AREA[kind] * float(values[area]) * 1e-12
                                                  + JUNCTION_PERIMETER[kind] * float(values[perimeter]) * 1e-6)
        elif words[0].startswith("C"):
            for net in words[1:3]:
                found[net] = found.get(net, 0) + float(words[3])
    return found


def agrees(measured, estimate):
    return abs(measured - estimate) <= ENERGY_TOLERANCE * estimate


@pytest.mark.parametrize("measured, within", [(1.349, True), (1.351, False), (0.651, True), (0.649, False),
                                              (2.0, False), (0.5, False)])
def test_energy_tolerance_just_either_side(measured, within):
    assert agrees(measured, 1.0) is within


def test_clock_energy_from_the_clock_nodes():
    data = results()
    vdd = data["corner"]["vdd"]
    capacitance = node_capacitance(NETLIST)
    estimate = vdd ** 2 * (capacitance["clk_n"] + capacitance["clk_p"]) * 1e12
    energy = data["pins"]["CLK"]["energy"]
    measured = energy["rise"][0] + energy["fall"][0]
    assert agrees(measured, estimate), f"measured {measured * 1e3:.1f} fJ, hand calculation {estimate * 1e3:.1f} fJ"


def test_toggle_energy_from_the_slave_and_the_output():
    data = results()
    vdd = data["corner"]["vdd"]
    capacitance = node_capacitance(NETLIST)
    estimate = vdd ** 2 * (capacitance["slave"] + capacitance["slave_n"] + capacitance["Q"]) * 1e12
    table = data["clock_to_q"]
    clock_rise = data["pins"]["CLK"]["energy"]["rise"][0]
    measured = table["rise_energy"][0][0] + table["fall_energy"][0][0] - 2 * clock_rise
    assert agrees(measured, estimate), f"measured {measured * 1e3:.1f} fJ, hand calculation {estimate * 1e3:.1f} fJ"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_internal_energy_leaves_the_load_out(edge):
    # Were the load's C VDD^2 left in, or taken from the wrong edge, the energy
    # would change by VDD^2 over the table's loads.
    data = results()
    vdd = data["corner"]["vdd"]
    table = data["clock_to_q"]
    row = char.CLOCK_SLEWS.index(0.05)
    span = (table["load"][-1] - table["load"][0]) * vdd ** 2
    change = table[f"{edge}_energy"][row][-1] - table[f"{edge}_energy"][row][0]
    assert abs(change) < 0.15 * span, f"{edge} energy moves by {change / span:.2f} VDD^2 over the loads"


# DECKS THAT DO NOT LOAD
# Copies of the extracted netlist, each with one fault, through the command.

def bogus_model(text):
    return text.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_bogus ", 1)


def cut_in_the_middle(text):
    return text[:len(text) // 2]


@pytest.mark.parametrize("change, start", [
    (bogus_model, "ifl_sdfq_1 tt_025C_1v80: ngspice failed on the deck: Error: unknown subckt: xcell.x0 "),
    (cut_in_the_middle, "{copy}: ifl_sdfq_1 has no .ends, so the netlist is cut short"),
], ids=["bogus model", "cut in the middle"])
def test_a_netlist_that_does_not_load_is_one_line(tmp_path, change, start):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make extract")
    text = NETLIST.read_text()
    copy = tmp_path / "ifl_sdfq_1.spice"
    copy.write_text(change(text))
    assert copy.read_text() != text
    results = tmp_path / "results"
    process = subprocess.run(
        [sys.executable, "-m", "imprintflops", "char", "ifl_sdfq_1", "--corner", CORNER, "--workers", "2",
         "--netlist", str(copy), "--results", str(results)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    lines = process.stderr.splitlines()
    assert process.returncode == 1, process.stderr
    assert len(lines) == 1 and lines[0].startswith("imprintflops char: " + start.format(copy=copy))
    assert not (results / CORNER / "ifl_sdfq_1.json").exists()


def test_pdk_root_on_an_empty_folder_is_one_line(tmp_path):
    (tmp_path / "pdk").mkdir()
    process = subprocess.run(
        [sys.executable, "-m", "imprintflops", "char", "ifl_sdfq_1", "--corner", CORNER, "--netlist", str(NETLIST),
         "--results", str(tmp_path / "results")],
        cwd=ROOT, capture_output=True, text=True, timeout=60, env=dict(os.environ, PDK_ROOT=str(tmp_path / "pdk")))
    assert process.returncode == 1
    assert process.stderr.splitlines() == [f"imprintflops char: {tmp_path / 'pdk' / char.MODELS} is missing, "
                                           "so PDK_ROOT names no sky130A kit"]
