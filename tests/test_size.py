import math
from pathlib import Path

import pytest

from imprintflops import choice, clkq, size

CASES = Path(__file__).parent / "cases" / "size"
CELL = "ifl_inv_9"
SCHEMATIC = CASES / "inverter_schematic.spice"
FAMILY = size.Family("ifl_inv_9", "nokit", {"i": ("inv_n", "inv_p")},
                     {"i": ((0.42, 1.12), (0.48, 1.28), (0.55, 1.4))})


def inverter(name="inverter_extracted.spice"):
    return size.name_devices(size.read_extraction(CASES / name, CELL), SCHEMATIC)


# EXTRACTION

def test_devices_are_named_after_the_schematic():
    assert [item.device for item in inverter().transistors] == ["inv_n", "inv_p", "inv_p"]


@pytest.mark.parametrize("name, message", [
    ("inverter_wrong_gate.spice", "is no device of the schematic"),
    ("inverter_wrong_width.spice", "inv_n extracted 0.500 um wide, drawn 0.420"),
    ("inverter_no_ends.spice", "no .ends"),
    ("inverter_garbled.spice", "unread word 'ad=0.1q92'"),
    ("missing.spice", "cannot read"),
])
def test_a_wrong_or_garbled_extraction_fails(name, message):
    with pytest.raises(size.SizeError, match=message):
        inverter(name)


def test_another_subcircuit_name_fails():
    with pytest.raises(size.SizeError, match="not ifl_inv_8"):
        size.read_extraction(CASES / "inverter_extracted.spice", "ifl_inv_8")


# SCALING

def test_scaling_multiplies_width_areas_and_perimeters_and_keeps_the_wiring():
    base = inverter()
    copy = size.scaled(base, {"inv_p": 1.5})
    before, after = base.transistors[1].parameters, copy.transistors[1].parameters
    for key in size.SCALED:
        assert after[key] == pytest.approx(before[key] * 1.5)
    assert copy.transistors[0].parameters == base.transistors[0].parameters
    assert copy.others == base.others


def test_a_copy_rewired_leaves_the_original_alone():
    base = inverter()
    copy = size.scaled(base, {})
    copy.transistors[0].nets[1] = "Y"
    assert base.transistors[0].nets[1] == "A"


def test_an_nfet_finger_scaled_under_042_becomes_the_special_nfet():
    assert size.scaled(inverter(), {"inv_n": 0.99}).transistors[0].model == "sky130_fd_pr__special_nfet_01v8"
    assert size.scaled(inverter(), {"inv_n": 1.0}).transistors[0].model == "sky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("factor", [0.0, -1.0, math.nan, math.inf])
def test_a_factor_that_is_not_finite_and_positive_fails(factor):
    with pytest.raises(size.SizeError, match="not a finite positive number"):
        size.scaled(inverter(), {"inv_n": factor})


def test_scaling_a_device_that_is_not_there_fails():
    with pytest.raises(size.SizeError, match="no transistor of device inv_x"):
        size.scaled(inverter(), {"inv_x": 1.2})


# OUTPUT

def test_a_failed_measure_reads_as_none():
    found = size.printed((CASES / "output_failed.txt").read_text(),
                         ["kit_tplh_ps", "kit_tphl_ps", "a_tplh_ps", "a_tphl_ps"])
    assert found["a_tphl_ps"] is None and found["a_tplh_ps"] == 260.0


@pytest.mark.parametrize("text, message", [
    ("a_tplh_ps = 1.0\na_tplh_ps = 2.0\n", "printed twice"),
    ("a_tplh_ps = nan\n", "unreadable value"),
    ("a_tplh_ps = 1.0\n", "no value for a_tphl_ps"),
])
def test_output_twice_garbled_or_short_fails(text, message):
    with pytest.raises(size.SizeError, match=message):
        size.printed(text, ["a_tplh_ps", "a_tphl_ps"])


def output(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def deck_values(kit_q_high=1.8, candidate_q_high=1.8, tphl="2.6e+02"):
    values = {}
    for label in (size.KIT_LABEL, "a"):
        high = kit_q_high if label == size.KIT_LABEL else candidate_q_high
        values |= {f"{label}_tplh_ps": "2.0e+02", f"{label}_tphl_ps": tphl if label == "a" else "2.1e+02",
                   f"{label}_clk_cap_ff": "2.5"}
        values |= {f"{label}_{name}": "90" for name in clkq.ENERGIES}
        values |= {f"{label}_q_end_{clkq.RISE}": high, f"{label}_q_end_{clkq.HOLD_HIGH}": high,
                   f"{label}_q_end_{clkq.FALL}": 0, f"{label}_q_end_{clkq.HOLD_LOW}": 0}
    values |= {"a_imbalance_pct": "3", "a_clock_skew_ps": "20"}
    return values


def test_figures_give_both_ratios_against_the_kit():
    found, failed, kit = size.figures(output(deck_values()), {size.KIT_LABEL: "nokit", "a": "cand_a"}, 1.8)
    assert not failed and kit["tphl_ps"] == 210.0
    assert found["a"]["clkq_ratio"] == pytest.approx(260 / 210)
    assert found["a"]["energy_ratio"] == pytest.approx(1.0)


def test_a_candidate_with_a_failed_measure_or_a_wrong_q_is_left_out():
    labels = {size.KIT_LABEL: "nokit", "a": "cand_a"}
    _, failed, _ = size.figures(output(deck_values(tphl="failed")), labels, 1.8)
    assert failed == {"a": "a_tphl_ps failed"}
    _, failed, _ = size.figures(output(deck_values(candidate_q_high=1.0)), labels, 1.8)
    assert "not high" in failed["a"]


def test_a_kit_that_fails_stops_the_sizing():
    with pytest.raises(size.SizeError, match="the kit's flop fails"):
        size.figures(output(deck_values(kit_q_high=1.0)), {size.KIT_LABEL: "nokit", "a": "cand_a"}, 1.8)


def test_the_deck_measures_the_kit_without_its_internal_nodes():
    text = size.deck("* title", "header.spice", ["kit.spice"], {size.KIT_LABEL: "nokit", "a": "cand_a"})
    assert "xkit.clk_n" not in text and "kit_clk_cap_ff" in text and "a_clock_skew_ps" in text


# GRID AND NEIGHBOURS

def test_candidates_cover_every_level():
    widths = size.candidate_widths(FAMILY)
    assert list(widths) == ["i0", "i1", "i2"] and widths["i1"] == {"inv_n": 0.48, "inv_p": 1.28}


def test_neighbours_stop_at_the_ends_of_the_grid():
    assert list(size.neighbours(FAMILY, {"i": 0})) == ["i_up"]
    middle = size.neighbours(FAMILY, {"i": 1})
    assert list(middle) == ["i_down", "i_up"] and middle["i_up"]["inv_n"] == pytest.approx(0.55 / 0.48)


def test_widths_off_the_grid_fail():
    assert size.chosen_levels(FAMILY, {"inv_n": 0.48, "inv_p": 1.28}) == {"i": 1}
    with pytest.raises(size.SizeError, match="no level of the family's grid"):
        size.chosen_levels(FAMILY, {"inv_n": 0.48, "inv_p": 1.12})


def test_sizing_text_reads_back(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(size.sizing_text({"inv_n": 0.48, "inv_p": 1.28}, {"inv_p": 2}, 3))
    assert size.read_sizing(path) == ({"inv_n": 0.48, "inv_p": 1.28}, {"inv_p": 2}, 3)


def test_garbled_or_missing_sizing_fails():
    with pytest.raises(size.SizeError, match="not TOML"):
        size.read_sizing(CASES / "sizing_garbled.toml")
    with pytest.raises(size.SizeError, match="cannot read"):
        size.read_sizing(CASES / "missing.toml")


# SEPARATE DECK

def chosen_at(tplh, tphl):
    return choice.Candidate("chosen", {"tt": {"tplh_ps": tplh, "tphl_ps": tphl}})


@pytest.mark.parametrize("size_ps, bench_ps, problems", [
    (200.0, 200.49, 0), (200.49, 200.0, 0), (200.0, 200.51, 1), (200.51, 200.0, 1),
])
@pytest.mark.parametrize("edge", ["tplh", "tphl"])
def test_separate_deck_just_inside_and_past_half_a_picosecond(size_ps, bench_ps, problems, edge):
    figures = {"tplh": (210.0, 210.0), "tphl": (220.0, 220.0)}
    figures[edge] = (size_ps, bench_ps)
    chosen = chosen_at(figures["tplh"][0], figures["tphl"][0])
    separate = {"tt": {"ours_tplh_ps": figures["tplh"][1], "ours_tphl_ps": figures["tphl"][1]}}
    found = size.separate_differences(chosen, separate)
    assert len(found) == problems
    assert all(item.startswith(f"tt: {edge}_ps") for item in found)


def test_swapped_edges_in_the_separate_deck_are_caught():
    separate = {"tt": {"ours_tplh_ps": 220.0, "ours_tphl_ps": 210.0}}
    assert len(size.separate_differences(chosen_at(210.0, 220.0), separate)) == 2


@pytest.mark.parametrize("separate, message", [
    ({}, "tt: no figures from the separate deck"),
    ({"tt": {"ours_tplh_ps": 210.0}}, "tt: no figure 'ours_tphl_ps'"),
])
def test_separate_deck_without_a_corner_or_a_figure_fails(separate, message):
    with pytest.raises(size.SizeError, match=message):
        size.separate_differences(chosen_at(210.0, 220.0), separate)
