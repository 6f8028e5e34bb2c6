import json
import os
import re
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
