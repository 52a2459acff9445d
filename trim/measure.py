"""Read margin and write trip point from swept curves, and the sigma of a figure from its sensitivities."""

import math
import re

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class MeasureError(ValueError):
    pass


def interpolate(xs, ys, x):
    """Linear interpolation on increasing xs; x must lie inside."""
    low, high = 0, len(xs) - 1
    if not xs[low] <= x <= xs[high]:
        raise MeasureError(f"{x:g} lies outside {xs[low]:g} .. {xs[high]:g}")
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    span = xs[high] - xs[low]
    share = (x - xs[low]) / span if span else 0.0
    return ys[low] + share * (ys[high] - ys[low])


def lobes(sweep_in, out1, out2, points=2000):
    """Both lobes of the butterfly that inverter 1 (out1 against sweep_in) and inverter 2 (mirrored) draw.

    Returns (upper, lower): the side of the largest square that fits where curve 1 lies above
    curve 2 in the frame turned by 45 degrees, and where it lies below. A lobe that has closed
    comes out negative.
    """
    count = len(sweep_in)
    if count < 3 or len(out1) != count or len(out2) != count:
        raise MeasureError("transfer curves are short or of unequal length")
    root2 = math.sqrt(2.0)

    # turn both curves into the (u, v) frame; curve 2 is drawn with its axes swapped
    first = sorted(((x - y) / root2, (x + y) / root2) for x, y in zip(sweep_in, out1))
    second = sorted(((y - x) / root2, (x + y) / root2) for x, y in zip(sweep_in, out2))
    u1, v1 = [p[0] for p in first], [p[1] for p in first]
    u2, v2 = [p[0] for p in second], [p[1] for p in second]
    start, stop = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if stop <= start:
        raise MeasureError("the two curves share no range")

    # the vertical gap over a common grid, scaled to the square's side
    gaps = []
    for n in range(points + 1):
        u = min(stop, start + (stop - start) * n / points)
        gaps.append((interpolate(u1, v1, u) - interpolate(u2, v2, u)) / root2)
    return max(gaps), -min(gaps)


def fold_minimum(levels):
    """The first local minimum of a bitline level taken against a falling forced node, refined by a parabola.

    levels are equally spaced in the forced node. The minimum is the write trip point: the lowest
    bitline level at which the written node can still hold its old state.
    """
    if len(levels) < 3:
        raise MeasureError("fold sweep too short")
    for value in levels:
        if not math.isfinite(value):
            raise MeasureError("fold sweep holds a value that is not finite")
    for n in range(1, len(levels) - 1):
        before, here, after = levels[n - 1], levels[n], levels[n + 1]
        if here <= before and here < after:
            curvature = before - 2 * here + after
            return here - (before - after) ** 2 / (8 * curvature)
    raise MeasureError("the bitline level has no minimum inside the sweep")


def combined_sigma(deltas):
    """Root-sum-square of the shifts that one-sigma steps of independent terms cause."""
    if not deltas:
        raise MeasureError("no sensitivities")
    total = 0.0
    for delta in deltas:
        if not math.isfinite(delta):
            raise MeasureError("a sensitivity is not finite")
        total += delta * delta
    return math.sqrt(total)


def printed_values(log, wanted):
    """{name: float} from 'name = number' lines; a missing or garbled value raises."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)(?:\s+(?:at|from|targ|trig)=.*)?\s*$", line)
        if match and match[1].lower() in wanted:
            if not NUMBER.match(match[2]):
                raise MeasureError(f"{match[1]} reads {match[2]!r}")
            found[match[1].lower()] = float(match[2])
    missing = sorted(set(wanted) - set(found))
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return found


def crossing(times, values, level, rising, start=None):
    """Time of the first crossing of level in the given direction after start, interpolated
    linearly, or None when there is none."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform is short or its time and value columns differ in length")
    for n in range(1, len(times)):
        if start is not None and times[n] <= start:
            continue
        before, after = values[n - 1] - level, values[n] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found = times[n - 1] + share * (times[n] - times[n - 1])
            if start is None or found >= start:
                return found
    return None


def flip_time(times, word_line, node, word_line_level, node_level):
    """Time from the word line rising through word_line_level to the written node falling through
    node_level; math.inf when the node never falls. A word line that never rises raises."""
    start = crossing(times, word_line, word_line_level, True)
    if start is None:
        raise MeasureError("the word line never rises through its half level")
    end = crossing(times, node, node_level, False, start)
    return math.inf if end is None else end - start


def across_codes(found, codes=range(8)):
    """Values at every code from those at some codes, linear in the code between them. Codes
    outside the simulated ones take the line through the nearest two."""
    known = sorted(found)
    if len(known) < 2:
        raise MeasureError("at least two simulated codes are needed to interpolate")
    for code in known:
        if not math.isfinite(found[code]):
            raise MeasureError(f"the value at code {code} is not finite")
    result = []
    for code in codes:
        below = max([known[0]] + [other for other in known[:-1] if other <= code])
        above = min(other for other in known if other > below)
        share = (code - below) / (above - below)
        result.append(found[below] + share * (found[above] - found[below]))
    return result


def sample_sigma(values):
    """Standard deviation of samples, with n - 1 in the denominator."""
    if len(values) < 2:
        raise MeasureError("a sigma needs at least two samples")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError("a sample is not finite")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def butterfly_snm(in1, out1, in2, out2, supply, least_points=100):
    """Read SNM from the 45-degree sweep of the SNM testbench: the smaller lobe, over the points
    whose inputs lie between the rails."""
    if not len(in1) == len(out1) == len(in2) == len(out2):
        raise MeasureError("butterfly columns differ in length")
    gaps = [(a + b - c - d) / 2 for a, b, c, d in zip(in1, out1, in2, out2)
            if 0 <= a <= supply and 0 <= c <= supply]
    if len(gaps) < least_points:
        raise MeasureError("the butterfly has too few points between the rails")
    return min(max(gaps), -min(gaps))


def trip_point(sweep, q, qb, supply):
    """Write trip point from the write testbench's sweep, which pulls bl down over 0 .. 1,
    restores it over 1 .. 2 and pulls blb down over 2 .. 3: the smaller bitline level at a flip."""
    if not len(sweep) == len(q) == len(qb) or len(sweep) < 3:
        raise MeasureError("write sweep columns are short or differ in length")
    gap = [a - b for a, b in zip(q, qb)]
    if gap[0] <= 0:
        raise MeasureError("the cell did not start holding q high")
    first = crossing(sweep, gap, 0.0, False)
    second = None if first is None else crossing(sweep, gap, 0.0, True, first)
    if first is None or second is None or not (0 < first <= 1 and 2 < second <= 3):
        raise MeasureError("a side did not flip, or flipped outside its own part of the sweep")
    return min(supply * (1 - first), supply * (3 - second))
