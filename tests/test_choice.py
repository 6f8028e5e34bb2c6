import re
from pathlib import Path

import pytest

from imprintflops import choice
from imprintflops.choice import Candidate, ChoiceError, Limits, beaten_by, choose

ROOT = Path(__file__).parent.parent
LIMITS_FILE = ROOT / "signoff" / "imprintflops.limits.toml"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
LIMITS = Limits(balance_pct=5.0, clk_cap_ff=3.01, corners=(TT, SS))
ORDERS = pytest.mark.parametrize("reverse", [False, True], ids=["given", "reversed"])


def candidate(name, imbalance=2.0, skew=20.0, clk_cap=2.9, clkq=1.1, energy=1.1, tt=None, ss=None):
    figures = {"tplh_ps": 200.0, "tphl_ps": 196.0, "imbalance_pct": imbalance, "clock_skew_ps": skew,
               "clk_cap_ff": clk_cap, "clkq_ratio": clkq, "energy_ratio": energy}
    return Candidate(name, {TT: {**figures, **(tt or {})}, SS: {**figures, **(ss or {})}})


def ordered(pair, reverse):
    return list(reversed(pair)) if reverse else list(pair)


# ONE STEP EACH, BOTH ORDERS
# The winner has the greater skew in every pair but the skew ones, so skew alone would pick the other.

PAIRS = {
    "balance margin": (candidate("win", imbalance=3.9, skew=30),
                       candidate("lose", imbalance=4.1, skew=10)),
    "clk bound": (candidate("win", clk_cap=3.00, skew=30),
                  candidate("lose", clk_cap=3.02, skew=10)),
    "kit reached": (candidate("win", clkq=0.99, energy=0.98, skew=30),
                    candidate("lose", clkq=1.01, energy=1.01, skew=10)),
    "least skew at kit": (candidate("win", clkq=0.99, energy=0.99, skew=18),
                          candidate("lose", clkq=0.95, energy=0.95, skew=22)),
    "worse ratio": (candidate("win", clkq=1.10, energy=1.05, skew=30),
                    candidate("lose", clkq=1.15, energy=1.05, skew=10)),
    "skew in band": (candidate("win", clkq=1.140, energy=1.0, skew=20),
                     candidate("lose", clkq=1.135, energy=1.0, skew=60)),
    "just inside band": (candidate("win", clkq=1.0, energy=1.119, skew=10),
                         candidate("lose", clkq=1.0, energy=1.10, skew=30)),
    "just outside band": (candidate("win", clkq=1.0, energy=1.10, skew=30),
                          candidate("lose", clkq=1.0, energy=1.121, skew=10)),
}


@ORDERS
@pytest.mark.parametrize("pair", PAIRS.values(), ids=PAIRS.keys())
def test_the_rule_picks_the_same_winner_in_either_order(pair, reverse):
    assert choose(ordered(pair, reverse), LIMITS).chosen.name == "win"


@ORDERS
def test_the_fallback_reports_the_shortfall_and_where(reverse):
    decision = choose(ordered(PAIRS["worse ratio"], reverse), LIMITS)
    assert not decision.kit_reached
    assert decision.worse_ratio == pytest.approx(1.10)
    assert decision.shortfall == pytest.approx(0.10)
    assert decision.worse_figure == f"clkq_ratio at {TT}"
    assert decision.band == ("win",)


@ORDERS
def test_equal_skew_goes_to_the_first_name(reverse):
    pair = (candidate("beta", skew=20), candidate("alpha", skew=20))
    assert choose(ordered(pair, reverse), LIMITS).chosen.name == "alpha"


# LIMIT EDGES

def test_exactly_at_the_margin_limit_is_eligible_and_just_past_is_not():
    pair = [candidate("at", ss={"imbalance_pct": 4.0}), candidate("past", ss={"imbalance_pct": 4.0001})]
    decision = choose(pair, LIMITS)
    assert decision.eligible == ("at",)
    assert f"imbalance_pct at {SS}" in decision.rejected["past"]


def test_exactly_at_the_clk_bound_is_eligible_and_just_past_is_not():
    pair = [candidate("at", tt={"clk_cap_ff": 3.01}), candidate("past", tt={"clk_cap_ff": 3.0101})]
    decision = choose(pair, LIMITS)
    assert decision.eligible == ("at",)
    assert f"clk_cap_ff at {TT}" in decision.rejected["past"]


# WORST CORNER PER CANDIDATE
# A's skew is worse at ss and B's at tt; the least tt skew would keep A.

@ORDERS
def test_the_worst_corner_is_taken_per_candidate(reverse):
    pair = (candidate("A", tt={"clock_skew_ps": 10}, ss={"clock_skew_ps": 40}),
            candidate("B", tt={"clock_skew_ps": 35}, ss={"clock_skew_ps": 20}))
    decision = choose(ordered(pair, reverse), LIMITS)
    assert (decision.chosen.name, decision.worst_skew_ps) == ("B", 35)


# REVIEW CASES

@ORDERS
def test_less_skew_wins_over_less_imbalance(reverse):
    pair = (candidate("A", imbalance=0.8, skew=31, clkq=0.97, energy=0.97),
            candidate("B", imbalance=0.9, skew=18, clkq=0.97, energy=0.97))
    assert choose(ordered(pair, reverse), LIMITS).chosen.name == "B"


def kit_200_ps(name, delay, energy, clk_cap, skew):
    return candidate(name, clkq=delay / 200, energy=energy, clk_cap=clk_cap, skew=skew,
                     tt={"tplh_ps": delay, "tphl_ps": delay}, ss={"tplh_ps": delay, "tphl_ps": delay})


@ORDERS
def test_the_fast_candidate_over_the_clk_bound_loses(reverse):
    pair = (kit_200_ps("A", 196, 1.06, 2.9, 15), kit_200_ps("C", 190, 1.25, 3.4, 28))
    decision = choose(ordered(pair, reverse), LIMITS)
    assert decision.chosen.name == "A"
    assert "clk_cap_ff" in decision.rejected["C"]


@ORDERS
def test_the_fast_candidate_within_the_clk_bound_loses_on_energy(reverse):
    pair = (kit_200_ps("A", 196, 1.06, 2.9, 15), kit_200_ps("C'", 190, 1.25, 3.0, 28))
    decision = choose(ordered(pair, reverse), LIMITS)
    assert (decision.chosen.name, decision.eligible) == ("A", ("A", "C'"))
    assert decision.worse_figure == f"energy_ratio at {TT}"


# REFUSED INPUT

@pytest.mark.parametrize("candidates, message", [
    ([Candidate("A", {TT: candidate("A").corners[TT]})], f"A: no figures at {SS}"),
    ([candidate("A", ss={"clkq_ratio": None})], f"A: clkq_ratio at {SS} is None"),
    ([Candidate("A", {TT: candidate("A").corners[TT], SS: {}})], f"A: no tplh_ps at {SS}"),
    ([candidate("A", tt={"imbalance_pct": float("nan")})], f"A: imbalance_pct at {TT} is nan"),
    ([candidate("A", ss={"clock_skew_ps": float("inf")})], f"A: clock_skew_ps at {SS} is inf"),
    ([], "no candidates"),
    ([candidate("A"), candidate("B"), candidate("A")], "named twice: A"),
    ([candidate("A", ss={"imbalance_pct": 4.5}), candidate("B", tt={"clk_cap_ff": 3.2})],
     f"A imbalance_pct at {SS} is 4.5 %, over 4 %; B clk_cap_ff at {TT} is 3.2 fF, over 3.01 fF"),
], ids=["missing corner", "none figure", "missing figure", "nan", "infinite", "empty", "duplicate", "none eligible"])
def test_refused_input_names_the_cause(candidates, message):
    with pytest.raises(ChoiceError, match=re.escape(message)):
        choose(candidates, LIMITS)


# LIMITS FILE

def test_the_limits_file_gives_the_sdfq_bounds_and_both_corners():
    assert choice.limits(LIMITS_FILE, "sdfq") == Limits(5.0, 3.01, (TT, SS))


def test_a_limits_file_without_the_balance_row_fails(tmp_path):
    rows = LIMITS_FILE.read_text().split("[[spec]]\n")
    kept = [row for row in rows if 'name = "sdfq_1_balance"' not in row]
    assert len(kept) == len(rows) - 1
    (tmp_path / "limits.toml").write_text("[[spec]]\n".join(kept))
    with pytest.raises(ChoiceError, match=re.escape("0 [[spec]] rows named sdfq_1_balance")):
        choice.limits(tmp_path / "limits.toml", "sdfq")


@pytest.mark.parametrize("text, message", [
    ('[[corner]\nname = "tt"\n', "not TOML"),
    ('[[corner]]\nname = "tt"\n[[spec]]\nname = "sdfq_1_balance"\nmax = "5"\n', "sdfq_1_balance has no numeric max"),
    ('[[spec]]\nname = "sdfq_1_balance"\nmax = 5\n', re.escape("no [[corner]] rows")),
], ids=["garbled", "not a number", "no corner"])
def test_a_broken_limits_file_fails(tmp_path, text, message):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(ChoiceError, match=message):
        choice.limits(tmp_path / "limits.toml", "sdfq")


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(ChoiceError, match="cannot read"):
        choice.limits(tmp_path / "limits.toml", "sdfq")


# NEIGHBOUR TEST

def test_beaten_by_is_none_when_the_chosen_point_wins():
    assert beaten_by("chosen", [candidate("chosen", skew=15), candidate("wider", skew=22)], LIMITS) is None


def test_beaten_by_names_the_neighbour_that_wins():
    assert beaten_by("chosen", [candidate("chosen", skew=22), candidate("wider", skew=15)], LIMITS) == "wider"


def test_beaten_by_fails_without_the_chosen_point():
    with pytest.raises(ChoiceError, match="chosen is not among the candidates"):
        beaten_by("chosen", [candidate("wider"), candidate("narrower")], LIMITS)
