"""Write cliffs of the weakest cell, in normal mode and in STRESS."""

import dataclasses
import math

from trim import measure, timing

# Bisection of the trip point between 0 V, where no cell flips, and HIGHEST_TRIP_POINT, which must
# flip. Eight halvings leave a bracket of 1 mV, and its middle is taken.
HIGHEST_TRIP_POINT = 0.256
HALVINGS = 8

MODES = {"normal": "weak", "stress": "stress"}


class ScreenError(RuntimeError):
    pass


def passes(flip_ns, limit_ns):
    """Whether a flip time meets its limit: within the pulse, or at all where the limit is math.inf."""
    if math.isnan(flip_ns) or math.isnan(limit_ns):
        raise ScreenError("a flip time or its limit is missing")
    return flip_ns <= limit_ns if math.isfinite(limit_ns) else math.isfinite(flip_ns)


def trip_points(folder, header, netlist, rows, limits, vdd=None, temp=None, name="cliff",
                halvings=HALVINGS, highest=HIGHEST_TRIP_POINT):
    """{(mode, code): V} the smallest trip point whose weakest cell, written in mode ("normal" or
    "stress"), flips within limits[(mode, code)] ns (math.inf: at all, which timing.FLIP_RUN_NS
    stands for).

    Each step runs one deck that holds every asked cell. The weakest cell's trip point (wtp less
    three sigma) is moved to the step's value by a source in series with its written bitline, so
    the cell's currents stay those of the weakest cell."""
    by_code = {row.code: row for row in rows}
    unknown = [key for key in limits if key[0] not in MODES or key[1] not in by_code]
    if unknown or not limits:
        raise ScreenError(f"no weakest cell for {unknown[0] if unknown else 'any mode or code'}")
    kinds = tuple(kind for mode, kind in MODES.items() if any(key[0] == mode for key in limits))
    codes = sorted({code for _, code in limits})
    chosen = [by_code[code] for code in codes]

    def run(points, step):
        offsets = {(MODES[mode], code): by_code[code].wtp - 3 * by_code[code].wtp_sigma - point
                   for (mode, code), point in points.items()}
        found = timing.flip_times(folder, header, netlist, chosen, vdd, temp, kinds, f"{name}{step}", offsets)
        return {key: passes(found[(MODES[key[0]], key[1])], limits[key]) for key in points}

    low = {key: 0.0 for key in limits}
    high = {key: highest for key in limits}
    if not all(run(high, "_top").values()):
        missed = [key for key, flipped in run(high, "_top").items() if not flipped]
        raise ScreenError(f"the weakest cell in {missed[0][0]} writes at code {missed[0][1]} "
                          f"fails even at a trip point of {highest * 1e3:g} mV")
    for step in range(halvings):
        middle = {key: (low[key] + high[key]) / 2 for key in limits}
        for key, flipped in run(middle, step).items():
            if flipped:
                high[key] = middle[key]
            else:
                low[key] = middle[key]
    return {key: (low[key] + high[key]) / 2 for key in limits}


def with_cliffs(folder, header, netlist, rows, vdd=None, temp=None, codes=None):
    """rows with cliff and stress_cliff in V at every code: the smallest trip point whose weakest
    cell flips within the flip window in a normal write and in STRESS. With codes, only those codes
    are simulated and the others are interpolated linearly in the code (measure.across_codes),
    which cuts the runs' cost in proportion; every code is simulated by default."""
    simulated = sorted(codes) if codes is not None else [row.code for row in rows]
    if len(simulated) < 2 or any(code not in [row.code for row in rows] for code in simulated):
        raise ScreenError(f"cannot interpolate the cliffs from codes {simulated}")
    limits = {(mode, code): math.inf for code in simulated for mode in MODES}
    found = trip_points(folder, header, netlist, rows, limits, vdd, temp)
    try:
        normal = measure.across_codes({code: found[("normal", code)] for code in simulated}, [row.code for row in rows])
        stress = measure.across_codes({code: found[("stress", code)] for code in simulated}, [row.code for row in rows])
    except measure.MeasureError as error:
        raise ScreenError(str(error)) from None
    return [dataclasses.replace(row, cliff=cliff, stress_cliff=stress_cliff)
            for row, cliff, stress_cliff in zip(rows, normal, stress)]


def cold_shift(warm, cold, code):
    """The weakest cell's loss of trip point from the warm rows to the cold ones at code, in V."""
    found = []
    for rows in (warm, cold):
        row = [row for row in rows if row.code == code]
        if len(row) != 1:
            raise ScreenError(f"no single row for code {code}")
        weakest = row[0].wtp - 3 * row[0].wtp_sigma
        if not math.isfinite(weakest):
            raise ScreenError(f"code {code} has no finite trip point")
        found.append(weakest)
    return found[0] - found[1]


def screen_margin(passing_warm, shift, cold_threshold):
    """The screen's margin in V: the warm trip point of the weakest cell that passes STRESS, less its
    cold shift, over the smallest trip point that a normal write flips within its pulse when cold."""
    for value in (passing_warm, shift, cold_threshold):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ScreenError("the screen's margin needs three finite trip points")
    return passing_warm - shift - cold_threshold
