import os
from pathlib import Path

import pytest

from imprintflops import clkq, ngspice, spice

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "extracted" / "ifl_sdfq_1.spice"
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# MODEL AT TT
# Oxide of sky130_fd_pr__nfet_01v8 and pfet_01v8, and the overlap of their tt
# bins that hold W = 0.55 and 0.84 um at L = 0.15 um (model.134 and model.89
# of the pm3 files, the same overlap as the bins of the minimum widths).
EPSILON_OX = 3.9 * 8.854e-12
OXIDE = {"sky130_fd_pr__nfet_01v8": 4.148e-9, "sky130_fd_pr__pfet_01v8": 4.23e-9}
OVERLAP = {"sky130_fd_pr__nfet_01v8": 2 * 2.449068e-10, "sky130_fd_pr__pfet_01v8": 2 * 5.248925e-11}

# CELL
# The CLK inverter (clk_n1, clk_p1) and the wiring on CLK in signoff's extraction.
CLK_GATES = [("sky130_fd_pr__nfet_01v8", 0.55, 0.15), ("sky130_fd_pr__pfet_01v8", 0.84, 0.15)]
WIRING = 0.538e-15

# Gate area with Cox, overlap per width on both sides, and wiring: 0.687 + 1.029 fF of channel,
# 0.269 + 0.088 fF of overlap and 0.538 fF of wiring.
ESTIMATE = sum(EPSILON_OX / OXIDE[model] * width * length * 1e-12 + OVERLAP[model] * width * 1e-6
               for model, width, length in CLK_GATES) + WIRING
TOLERANCE = 0.25


def agrees(estimate, measured):
    return abs(estimate - measured) <= TOLERANCE * measured


@pytest.mark.built
def test_estimate_rests_on_the_extracted_cell():
    netlist = spice.read(NETLIST, "ifl_sdfq_1")
    gates = sorted((item.model, item.width, item.length) for item in netlist.devices if item.gate == "CLK")
    assert gates == CLK_GATES
    assert netlist.capacitance("CLK") == pytest.approx(WIRING, rel=0.01)
    assert ESTIMATE == pytest.approx(2.611e-15, rel=1e-3)


@pytest.mark.built
def test_bench_clk_capacitance_agrees_with_the_estimate(tmp_path):
    header = [f".lib {LIBRARY} tt", ".temp 25", ".param vdd=1.8", f".include {NETLIST}"]
    output = ngspice.run(clkq.deck("* CLK capacitance at tt", {"dut": "ifl_sdfq_1"}, header), tmp_path)
    measured = clkq.figures(output, ["clk_cap_ff"])["clk_cap_ff"] * 1e-15
    assert agrees(ESTIMATE, measured), f"estimate {ESTIMATE * 1e15:.3f} fF, bench {measured * 1e15:.3f} fF"


@pytest.mark.parametrize("estimate, within", [
    (1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False), (2.0, False), (0.5, False),
])
def test_a_quarter_off_is_the_limit(estimate, within):
    assert agrees(estimate, 1.0) is within
