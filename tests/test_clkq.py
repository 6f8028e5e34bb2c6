import sys
from functools import partial
from pathlib import Path

import pytest

from imprintflops import clkq, ngspice
from imprintflops.clkq import FigureError

import commands

CASES = Path(__file__).parent / "cases" / "clkq"
HEADER = [".param vdd=1.8", f".include {CASES / 'fake_flops.spice'}"]


def run_fake(cell, folder):
    output = ngspice.run(clkq.deck("* fake flop", {"dut": cell}, HEADER), folder)
    return clkq.figures(output, clkq.FIGURES + ("clk_charge_rise", "clk_charge_fall"))


# THE DECK

def test_committed_deck_is_the_generators():
    assert clkq.DECK.read_text() == clkq.bench_deck()


def test_deck_states_the_point():
    deck = clkq.bench_deck()
    assert "PULSE(0 {vdd} 1.6n 83.3333p 83.3333p" in deck
    assert "cload_dut q_dut 0 5f" in deck
    assert "xdut clk_dut d_dut 0 0 0 0 vdd_dut vdd_dut q_dut ifl_sdfq_1" in deck


# MEASUREMENTS ON IDEAL FLOPS

@pytest.mark.parametrize("cell, slower", [("fake_slow_rise", "tplh_ps"), ("fake_slow_fall", "tphl_ps")])
def test_imbalance_in_either_order(cell, slower, tmp_path):
    found = run_fake(cell, tmp_path)
    tplh, tphl = found["tplh_ps"], found["tphl_ps"]
    assert found[slower] == pytest.approx(300, abs=5)
    assert found["imbalance_pct"] == pytest.approx(abs(tplh - tphl) / ((tplh + tphl) / 2) * 100, rel=1e-4)
    assert found["imbalance_pct"] > 35


@pytest.mark.parametrize("cell, skew", [("fake_slow_rise", 20), ("fake_slow_fall", -20)])
def test_skew_keeps_its_sign(cell, skew, tmp_path):
    assert run_fake(cell, tmp_path)["clock_skew_ps"] == pytest.approx(skew, abs=0.5)


@pytest.mark.parametrize("cell, rise, fall", [("fake_slow_rise", 2, 1), ("fake_slow_fall", 1, 2)])
def test_clk_capacitance_is_the_mean_of_both_edges(cell, rise, fall, tmp_path):
    found = run_fake(cell, tmp_path)
    assert -found["clk_charge_rise"] / 1.8 * 1e15 == pytest.approx(rise, rel=1e-3)
    assert found["clk_charge_fall"] / 1.8 * 1e15 == pytest.approx(fall, rel=1e-3)
    assert found["clk_cap_ff"] == pytest.approx(1.5, rel=1e-3)


def test_failed_measure_fails_the_run(tmp_path):
    deck = clkq.deck("* fake flop without clock phases", {"dut": "fake_slow_rise"}, HEADER)
    deck = deck.replace("v(xdut.clk_p)", "v(xdut.nokit_net)")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        ngspice.run("* nothing\n.end\n", tmp_path)


# READING NGSPICE OUTPUT

def test_figures_are_read_from_meas_lines():
    text = (CASES / "meas_output.txt").read_text()
    assert clkq.figures(text, ("tplh_ps", "imbalance_pct")) == {"tplh_ps": 296.523, "imbalance_pct": 3.63406}


@pytest.mark.parametrize("name, message", [
    ("meas_output.txt", "no value for clock_skew_ps"),
    ("meas_failed.txt", "tphl_ps: unreadable value 'failed'"),
    ("meas_nan.txt", "tphl_ps: unreadable value 'nan'"),
    ("meas_twice.txt", "tplh_ps printed twice"),
    ("meas_empty_value.txt", "tphl_ps: unreadable value ''"),
])
def test_missing_or_garbled_figure_fails(name, message):
    with pytest.raises(FigureError, match=message):
        clkq.figures((CASES / name).read_text(), ("tplh_ps", "tphl_ps", "clock_skew_ps"))


def test_empty_output_fails():
    with pytest.raises(FigureError, match="no value for tplh_ps, tphl_ps"):
        clkq.figures("", ("tplh_ps", "tphl_ps"))


# RATIOS AND LEVELS

@pytest.mark.parametrize("ours, kit", [
    ((300, 200), (150, 100)),
    ((200, 300), (150, 100)),
    ((300, 200), (100, 150)),
    ((200, 300), (100, 150)),
])
def test_clkq_ratio_takes_the_worse_delay_of_each(ours, kit):
    assert clkq.clkq_ratio(*ours, *kit) == pytest.approx(2.0)


@pytest.mark.parametrize("ours, kit, ratio", [
    ((100, 60), (50, 60), 1.5),
    ((60, 100), (60, 50), 1.5),
    ((100, 60), (100, 30), 1.5),
])
def test_energy_ratio_is_the_mean_of_both_cycles(ours, kit, ratio):
    assert clkq.energy_ratio(*ours, *kit) == pytest.approx(ratio)


def levels(rise, hold_high, fall, hold_low):
    return {f"ours_q_end_{cycle}": level for cycle, level in
            zip((clkq.RISE, clkq.HOLD_HIGH, clkq.FALL, clkq.HOLD_LOW), (rise, hold_high, fall, hold_low))}


def test_q_levels_just_inside_pass():
    assert clkq.q_levels(levels(1.6201, 1.6201, 0.1799, 0.1799), "ours_", 1.8) == []


@pytest.mark.parametrize("cycle_levels, cycle", [
    ((1.6199, 1.8, 0, 0), clkq.RISE),
    ((1.8, 1.6199, 0, 0), clkq.HOLD_HIGH),
    ((1.8, 1.8, 0.1801, 0), clkq.FALL),
    ((1.8, 1.8, 0, 0.1801), clkq.HOLD_LOW),
])
def test_q_level_just_past_ten_percent_fails(cycle_levels, cycle):
    problems = clkq.q_levels(levels(*cycle_levels), "ours_", 1.8)
    assert len(problems) == 1 and f"end of cycle {cycle}" in problems[0]


# WRITING THE DECK

def write_deck(output, blocks=None):
    arguments = [sys.executable, "-m", "imprintflops.clkq", str(output)]
    return commands.run(arguments, blocks)


one_error = partial(commands.one_error, prefix="imprintflops clkq")


def test_command_writes_the_deck(tmp_path):
    result = write_deck(tmp_path / "benches" / "deck.sp")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "benches" / "deck.sp").read_text() == clkq.bench_deck()


def test_deck_that_is_a_folder_fails(tmp_path):
    (tmp_path / "deck.sp").mkdir()
    one_error(write_deck(tmp_path / "deck.sp"), "deck.sp: is a folder")


def test_deck_under_a_file_fails(tmp_path):
    (tmp_path / "file").write_text("")
    one_error(write_deck(tmp_path / "file" / "deck.sp"), "file is not a folder")


def test_cut_write_keeps_the_old_deck(tmp_path):
    output = tmp_path / "deck.sp"
    output.write_text("old\n")
    one_error(write_deck(output, blocks=1), "deck.sp: File too large")
    assert output.read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["deck.sp"]
