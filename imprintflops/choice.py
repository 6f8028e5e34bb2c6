import math
import tomllib
from dataclasses import dataclass

FIGURES = ("tplh_ps", "tphl_ps", "imbalance_pct", "clock_skew_ps", "clk_cap_ff", "clkq_ratio", "energy_ratio")
RATIOS = ("clkq_ratio", "energy_ratio")
KIT = 1.0

# Imbalance margin in percentage points under the balance limit, and the width of the worse-ratio band
BALANCE_MARGIN = 1.0
BAND = 0.02


class ChoiceError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    corners: dict[str, dict[str, float]]


@dataclass(frozen=True)
class Limits:
    balance_pct: float
    clk_cap_ff: float
    corners: tuple[str, ...]


@dataclass(frozen=True)
class Decision:
    chosen: Candidate
    kit_reached: bool
    worse_ratio: float
    worse_figure: str
    worst_skew_ps: float
    band: tuple[str, ...]
    eligible: tuple[str, ...]
    rejected: dict[str, str]

    @property
    def shortfall(self):
        """How far the worse ratio lies over the kit's, 0 when the kit is reached."""
        return max(0.0, self.worse_ratio - KIT)


# LIMITS

def spec_max(data, path, name):
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise ChoiceError(f"{path}: {len(rows)} [[spec]] rows named {name}, not one")
    value = rows[0].get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ChoiceError(f"{path}: [[spec]] {name} has no numeric max")
    return float(value)


def limits(path, family):
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise ChoiceError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ChoiceError(f"{path}: not TOML ({error})") from None
    rows = data.get("corner")
    named = isinstance(rows, list) and all(isinstance(row, dict) and isinstance(row.get("name"), str) for row in rows)
    if not rows or not named:
        raise ChoiceError(f"{path}: no [[corner]] rows, or one without a name")
    corners = tuple(row["name"] for row in rows)
    if len(set(corners)) != len(corners):
        raise ChoiceError(f"{path}: a [[corner]] name given twice")
    return Limits(spec_max(data, path, f"{family}_1_balance"), spec_max(data, path, f"{family}_1_clk_cap"), corners)


# RULE

def check(candidates, limits):
    if not candidates:
        raise ChoiceError("no candidates")
    names = [candidate.name for candidate in candidates]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ChoiceError(f"candidates named twice: {', '.join(twice)}")
    for candidate in candidates:
        for corner in limits.corners:
            if corner not in candidate.corners:
                raise ChoiceError(f"{candidate.name}: no figures at {corner}")
            for figure in FIGURES:
                if figure not in candidate.corners[corner]:
                    raise ChoiceError(f"{candidate.name}: no {figure} at {corner}")
                value = candidate.corners[corner][figure]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ChoiceError(f"{candidate.name}: {figure} at {corner} is {value!r}, not a finite number")


def worst(candidate, corners, figures):
    """Greatest value of the figures over the corners, and where; the first in order wins a tie."""
    return max(((candidate.corners[corner][figure], f"{figure} at {corner}") for corner in corners
                for figure in figures), key=lambda pair: pair[0])


def rejection(candidate, limits):
    imbalance, imbalance_at = worst(candidate, limits.corners, ["imbalance_pct"])
    capacitance, capacitance_at = worst(candidate, limits.corners, ["clk_cap_ff"])
    reasons = []
    if imbalance > limits.balance_pct - BALANCE_MARGIN:
        reasons.append(f"{imbalance_at} is {imbalance:g} %, over {limits.balance_pct - BALANCE_MARGIN:g} %")
    if capacitance > limits.clk_cap_ff:
        reasons.append(f"{capacitance_at} is {capacitance:g} fF, over {limits.clk_cap_ff:g} fF")
    return " and ".join(reasons)


def choose(candidates, limits):
    candidates = tuple(candidates)
    check(candidates, limits)

    # ELIGIBILITY
    rejected = {candidate.name: rejection(candidate, limits) for candidate in candidates}
    rejected = {name: reason for name, reason in sorted(rejected.items()) if reason}
    eligible = sorted((candidate for candidate in candidates if candidate.name not in rejected),
                      key=lambda candidate: candidate.name)
    if not eligible:
        reasons = "; ".join(f"{name} {reason}" for name, reason in rejected.items())
        raise ChoiceError(f"no eligible candidate: {reasons}")

    # KIT OR BAND
    ratios = {candidate.name: worst(candidate, limits.corners, RATIOS) for candidate in eligible}
    pool = [candidate for candidate in eligible if ratios[candidate.name][0] <= KIT]
    if not pool:
        best = min(ratio for ratio, _ in ratios.values())
        pool = [candidate for candidate in eligible if ratios[candidate.name][0] <= best + BAND]

    # LEAST SKEW
    skews = {candidate.name: worst(candidate, limits.corners, ["clock_skew_ps"])[0] for candidate in pool}
    pool.sort(key=lambda candidate: (skews[candidate.name], candidate.name))
    chosen = pool[0]
    return Decision(chosen, ratios[chosen.name][0] <= KIT, *ratios[chosen.name], skews[chosen.name],
                    tuple(candidate.name for candidate in pool),
                    tuple(candidate.name for candidate in eligible), rejected)


def beaten_by(chosen_name, candidates, limits):
    """Name of the candidate the rule picks over chosen_name, or None when chosen_name wins."""
    candidates = tuple(candidates)
    if chosen_name not in [candidate.name for candidate in candidates]:
        raise ChoiceError(f"{chosen_name} is not among the candidates")
    winner = choose(candidates, limits).chosen.name
    return None if winner == chosen_name else winner
