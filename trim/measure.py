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
