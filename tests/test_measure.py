import math

import pytest

from imprintflops import measure

VDD = 1.8


def ramp(start, stop, low, high, points=201, begin=0.0, end=1.0):
    time = [begin + (end - begin) * index / (points - 1) for index in range(points)]
    values = []
    for moment in time:
        if moment <= start:
            values.append(low)
        elif moment >= stop:
            values.append(high)
        else:
            values.append(low + (high - low) * (moment - start) / (stop - start))
    return time, values


# CROSSINGS AND DELAYS

def test_crossing_of_a_ramp():
    time, values = ramp(0.2, 0.4, 0.0, VDD)
    assert measure.crossing(time, values, VDD / 2, True, 0.0) == pytest.approx(0.3)
    assert measure.crossing(time, values, VDD / 2, False, 0.0) is None


def test_delay_between_two_ramps():
    time, source = ramp(0.2, 0.4, 0.0, VDD)
    _, target = ramp(0.5, 0.7, VDD, 0.0)
    assert measure.delay(time, source, target, VDD, True, False, 0.0, 1.0) == pytest.approx(0.3)


def test_delay_is_none_when_the_output_ends_at_the_wrong_level():
    time, source = ramp(0.2, 0.4, 0.0, VDD)
    _, target = ramp(0.5, 0.7, 0.0, 0.95 * VDD / 2 + 0.5)
    assert measure.delay(time, source, target, VDD, True, True, 0.0, 1.0) is None


def test_delay_takes_the_last_crossing_after_a_glitch():
    time, source = ramp(0.1, 0.2, 0.0, VDD)
    target = []
    for moment in time:
        if 0.3 <= moment < 0.35:
            target.append(VDD)
        elif moment >= 0.6:
            target.append(VDD)
        else:
            target.append(0.0)
    found = measure.delay(time, source, target, VDD, True, True, 0.0, 1.0)
    assert found == pytest.approx(0.6 - 0.15, abs=0.006)


def test_delay_fails_without_an_input_edge():
    time, source = ramp(2.0, 3.0, 0.0, VDD)
    _, target = ramp(0.5, 0.7, 0.0, VDD)
    with pytest.raises(measure.MeasureError):
        measure.delay(time, source, target, VDD, True, True, 0.0, 1.0)


def test_transition_from_20_to_80_percent():
    time, values = ramp(0.2, 0.8, 0.0, VDD)
    assert measure.transition(time, values, VDD, True, 0.0, 1.0) == pytest.approx(0.36)
    with pytest.raises(measure.MeasureError):
        measure.transition(time, values, VDD, False, 0.0, 1.0)


# INTEGRALS

def test_integral_of_a_constant_and_a_ramp():
    time, values = ramp(0.0, 1.0, 0.0, 2.0)
    assert measure.integral(time, values, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.integral(time, [3.0] * len(time), 0.25, 0.75) == pytest.approx(1.5)


def test_integral_outside_the_run_fails():
    time, values = ramp(0.0, 1.0, 0.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.integral(time, values, 0.5, 1.5)


# PUSH-OUT

def test_push_out_just_inside_and_just_past_ten_percent():
    assert not measure.pushed_out(1.099, 1.0)
    assert measure.pushed_out(1.101, 1.0)
    assert measure.pushed_out(None, 1.0)


def test_push_out_without_a_reference_fails():
    with pytest.raises(measure.MeasureError):
        measure.pushed_out(1.0, None)


# SEARCH

def steep(edge, width=0.05, fail_below=None):
    """Push-out of a flop whose delay grows as the offset nears the edge."""

    def trial(offset):
        if fail_below is not None and offset < fail_below:
            return None
        return width / max(offset - edge, 1e-6)

    return trial


def test_search_finds_the_ten_percent_offset():
    edge, width = 0.1, 0.05
    offset, trials = measure.search(steep(edge, width), 0.3, 0.1)
    assert offset == pytest.approx(edge + width / 0.1, abs=0.001)
    assert trials <= 16


def test_search_from_a_seed_past_the_limit():
    offset, _ = measure.search(steep(0.1, 0.05, fail_below=0.55), 0.5, 0.02)
    assert offset == pytest.approx(0.6, abs=0.001)


def test_search_just_either_side_of_the_limit():
    found_low, _ = measure.search(steep(0.1, 0.0495), 0.5, 0.02)
    found_high, _ = measure.search(steep(0.1, 0.0505), 0.5, 0.02)
    assert found_low == pytest.approx(0.595, abs=0.0006)
    assert found_high == pytest.approx(0.605, abs=0.0006)


def test_search_stops_at_the_lower_bound():
    offset, _ = measure.search(lambda offset: 0.0, 0.2, 0.1, lower=0.09)
    assert offset == 0.09


def test_search_fails_after_its_trial_count():
    with pytest.raises(measure.SearchError):
        measure.search(lambda offset: None, 0.2, 0.001, trials=6)


# WORST OF THE SIDE STATES

def test_greatest_in_both_orders():
    assert measure.greatest([0.30, 0.31], "delay") == 0.31
    assert measure.greatest([0.31, 0.30], "delay") == 0.31


@pytest.mark.parametrize("values", [[0.3, None], [math.nan, 0.3], []])
def test_greatest_fails_on_a_missing_figure(values):
    with pytest.raises(measure.MeasureError):
        measure.greatest(values, "delay")


def test_search_closes_in_on_a_pole():
    # sky130_fd_sc_hs__sdfxtp_1's SCD hold at ss rises like this, and a
    # false-position step that halved the kept end only once took 16 trials
    # and failed.
    def trial(offset):
        edge = -0.345
        return None if offset <= edge else 0.002856 / (offset - edge)

    offset, trials = measure.search(trial, -0.261, 0.08)
    assert offset == pytest.approx(-0.345 + 0.02856, abs=0.0005)
    assert trials <= 12
