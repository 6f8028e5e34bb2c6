import bisect
import math

PUSH_OUT = 0.10
RAMP_SHARE = 0.6


class MeasureError(ValueError):
    pass


def ramp_time(slew):
    return slew / RAMP_SHARE


def crossing(time, values, level, rising, after, before=None):
    start = max(1, bisect.bisect_left(time, after))
    for index in range(start, len(time)):
        if before is not None and time[index - 1] > before:
            break
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[index - 1] + (level - low) * (time[index] - time[index - 1]) / (high - low)
    return None


def last_crossing(time, values, level, after, before):
    found = None
    start = max(1, bisect.bisect_left(time, after))
    for index in range(start, len(time)):
        if time[index - 1] > before:
            break
        low, high = values[index - 1], values[index]
        if (low - level) * (high - level) < 0 or (high == level and low != level):
            found = time[index - 1] + (level - low) * (time[index] - time[index - 1]) / (high - low)
    return found


def _inside(time, moment):
    slack = 1e-6 * (time[-1] - time[0])
    if not time[0] - slack <= moment <= time[-1] + slack:
        raise MeasureError(f"{moment:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return min(max(moment, time[0]), time[-1])


def value_at(time, values, moment):
    moment = _inside(time, moment)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    index = bisect.bisect_left(time, moment)
    if time[index] == moment:
        return values[index]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def integral(time, values, start, stop):
    start, stop = _inside(time, start), _inside(time, stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [(start, value_at(time, values, start))]
    points += [(time[index], values[index]) for index in range(first, last)]
    points.append((stop, value_at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def delay(time, source, target, vdd, source_rising, target_rising, after, before):
    half = vdd / 2
    start = crossing(time, source, half, source_rising, after, before)
    if start is None:
        raise MeasureError("the input never crosses 50 %")
    end = last_crossing(time, target, half, start, before)
    if end is None or end < start:
        return None
    final = value_at(time, target, before)
    if (target_rising and final < 0.9 * vdd) or (not target_rising and final > 0.1 * vdd):
        return None
    return end - start


def transition(time, values, vdd, rising, after, before):
    low = crossing(time, values, 0.2 * vdd, rising, after, before)
    high = crossing(time, values, 0.8 * vdd, rising, after, before)
    if low is None or high is None:
        raise MeasureError("the output does not pass both 20 % and 80 %")
    return abs(high - low)


def settled(time, values, vdd, level, moment, share=0.01):
    return abs(value_at(time, values, moment) - level * vdd) <= share * vdd


def pushed_out(value, reference):
    if value is None:
        return True
    if reference is None or reference <= 0:
        raise MeasureError("the reference delay is missing")
    return value > reference * (1 + PUSH_OUT)


def greatest(values, label):
    present = [value for value in values if value is not None and math.isfinite(value)]
    if len(present) != len(values) or not present:
        raise MeasureError(f"{label}: a side state gave no figure")
    return max(present)


class SearchError(RuntimeError):
    pass


def search(trial, seed, step, lower=None, trials=16, tolerance=0.0005, width=0.0005):
    """Offset where push-out reaches PUSH_OUT; trial(offset) gives the push-out or None for a failure."""
    record = {"pass": None, "fail": None}
    count = 0

    def probe(offset):
        nonlocal count
        count += 1
        if count > trials:
            raise SearchError(f"no offset within {width * 1000:.1f} ps after {trials} trials")
        share = trial(offset)
        excess = None if share is None else share - PUSH_OUT
        side = "pass" if excess is not None and excess < 0 else "fail"
        record[side] = [offset, excess]
        return side, excess

    side, excess = probe(seed)
    if excess is not None and abs(excess) <= tolerance:
        return seed, count

    # BRACKET
    while record["pass"] is None or record["fail"] is None:
        if record["pass"] is None:
            offset = record["fail"][0] + step
        else:
            offset = record["pass"][0] - step
            if lower is not None and offset < lower:
                if record["pass"][0] <= lower:
                    return lower, count
                offset = lower
        step *= 2
        side, excess = probe(offset)
        if excess is not None and abs(excess) <= tolerance:
            return offset, count

    # FALSE POSITION
    # Illinois rule: each time a new point lands on the same side as the one
    # before it, the excess of the end kept on the other side is halved.
    weight = {name: record[name][1] for name in record}
    last = None
    while True:
        (pass_offset, pass_excess), (fail_offset, fail_excess) = record["pass"], record["fail"]
        if pass_offset - fail_offset <= width:
            if fail_excess is None:
                return pass_offset, count
            share = -pass_excess / (fail_excess - pass_excess)
            return pass_offset + share * (fail_offset - pass_offset), count
        if weight["fail"] is None:
            offset = (pass_offset + fail_offset) / 2
        else:
            share = -weight["pass"] / (weight["fail"] - weight["pass"])
            margin = width / 10
            offset = min(max(pass_offset + share * (fail_offset - pass_offset), fail_offset + margin),
                         pass_offset - margin)
        side, excess = probe(offset)
        if excess is not None and abs(excess) <= tolerance:
            return offset, count
        weight[side] = excess
        other = "fail" if side == "pass" else "pass"
        if side == last and weight[other] is not None:
            weight[other] /= 2
        last = side
