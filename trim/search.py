#!/usr/bin/env python3
"""Trim search in closed form."""

import argparse
import dataclasses
import os
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from trim import characterise, measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS_DECK = ROOT / "benches" / "levels.sp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEARCH_FIRES = 4
FIRED_CODES = (0, 7)  # the first two slots of the levels testbench, the ends of the range

# wafer sort, where the code is searched and fused
SORT_VDD = 1.08
SORT_TEMP = 25.0


class SearchError(RuntimeError):
    def __init__(self, message, rows=None):
        super().__init__(message)
        self.rows = rows or []


@dataclasses.dataclass
class Result:
    code: int
    lo: int
    hi: int
    rows: list

    found = 1


def decide(passing):
    """(code, lo, hi) for eight pass flags, or None when no code passes.

    The longest run of passing codes wins, the lowest on a tie. An even run takes the middle code
    away from its failing side: up when the run ends at code 7, down when it starts at code 0,
    down otherwise.
    """
    if len(passing) != 8:
        raise SearchError(f"expected 8 pass flags, got {len(passing)}")
    best = None
    start = None
    for code, ok in enumerate(list(passing) + [False]):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            if best is None or code - start > best[1] - best[0] + 1:
                best = (start, code - 1)
            start = None
    if best is None:
        return None
    lo, hi = best
    if (hi - lo) % 2 == 0:
        return (lo + hi) // 2, lo, hi
    if hi == 7:
        return (lo + hi + 1) // 2, lo, hi
    return (lo + hi) // 2, lo, hi


def fire_source(body, fires, slots):
    """The deck with Vfire firing `fires` pulses in each of its first `slots` code slots, and no others.

    A pulse of zero height still puts four breakpoints into the run, and each one restarts the time
    step, so the deck's repeated source is replaced by one that holds only the pulses that fire.
    """
    start = [n for n, line in enumerate(body) if re.match(r"\s*vfire\s", line, re.I)]
    if len(start) != 1:
        raise SearchError(f"{LEVELS_DECK.relative_to(ROOT)} must hold one Vfire source")
    end = start[0] + 1
    while end < len(body) and body[end].lstrip().startswith("+"):
        end += 1
    text = " ".join(line.lstrip().lstrip("+") for line in body[start[0]:end])
    pulse = re.compile(r"(\S+)n 0 (\S+)n \{vdd\*\(fires>=(\d+)\)\} (\S+)n \{vdd\*\(fires>=\d+\)\} (\S+)n 0 ")
    found = list(pulse.finditer(text))
    repeat = re.search(r"\s(\S+)n 0\)\s*r=0\s+td=(\S+)n\s*$", text)
    if [int(match[3]) for match in found] != list(range(1, len(found) + 1)) or len(found) < fires or not repeat:
        raise SearchError(f"Vfire in {LEVELS_DECK.relative_to(ROOT)} is not a repeated slot of pulses 1 to {fires}")
    slot, delay = float(repeat[1]), float(repeat[2])
    points = ["0 0"]
    for number in range(slots):
        shift = delay + number * slot
        for match in found[:fires]:
            rise, top, fall, low = (float(match[i]) + shift for i in (1, 2, 4, 5))
            points.append(f"{rise:g}n 0 {top:g}n {{vdd}} {fall:g}n {{vdd}} {low:g}n 0")
    return body[:start[0]] + ["Vfire fire 0 pwl(" + " ".join(points) + ")"] + body[end:]


def interpolated_loads(dc_levels, loads, fired):
    """Loaded levels at every code from those measured at the fired codes.

    The droop is the charge that the word lines take from the capacitor, which grows with the level,
    so it is interpolated linearly in the DC level between the fired codes.
    """
    low, high = sorted(fired, key=lambda code: dc_levels[code])
    span = dc_levels[high] - dc_levels[low]
    if span <= 0:
        raise SearchError("the fired codes give no span of DC level to interpolate over")
    droop_low, droop_high = dc_levels[low] - loads[low], dc_levels[high] - loads[high]
    return [level - (droop_low + (level - dc_levels[low]) / span * (droop_high - droop_low)) for level in dc_levels]


def levels(folder, header, netlist, vdd=None, temp=None):
    """DC and loaded word-line levels per code, from the levels testbench at this run's nominal header."""
    if not LEVELS_DECK.is_file():
        raise SearchError(f"missing {LEVELS_DECK.relative_to(ROOT)}; the word-line levels cannot be taken")
    head = characterise.header_lines(header, vdd, temp)
    body = [line for line in LEVELS_DECK.read_text().splitlines()[1:]
            if not re.match(r"\s*\.include\s+\S*cells/", line, re.I)]
    # Fire four pulses at the two end codes only. Four pulses reach the steady droop, because the
    # capacitor recovers within a period, and the codes between are interpolated.
    fires = [n for n, line in enumerate(body) if re.match(r"\s*\.param\s+fires\s*=", line, re.I)]
    if len(fires) != 1:
        raise SearchError(f"{LEVELS_DECK.relative_to(ROOT)} must set the parameter fires once")
    body[fires[0]] = f".param fires={SEARCH_FIRES}"
    body = fire_source(body, SEARCH_FIRES, len(FIRED_CODES))
    stdcells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    deck = ["* word-line levels for the trim search"] + head + [f'.include "{stdcells}"', f'.include "{netlist}"'] + body
    log = characterise.run_log(folder, "levels", deck)
    names = [f"vwl_dc{code}" for code in characterise.CODES] + [f"vwl_load{code}" for code in characterise.CODES]
    found = measure.printed_values(log, names)
    dc_levels = [found[f"vwl_dc{code}"] for code in characterise.CODES]
    loads = [found[f"vwl_load{code}"] for code in characterise.CODES]
    return dc_levels, interpolated_loads(dc_levels, loads, FIRED_CODES)


def search(folder=None, header=None, netlist=None, vdd=None, temp=None, levels_given=None):
    """Characterise every code and return the Result; raise SearchError when no code passes."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SearchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set, or given")
    folder = pathlib.Path(folder or pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "search")
    try:
        found_levels = levels_given or levels(folder, header, netlist, vdd, temp)
        if not (len(found_levels) == 2 and all(len(side) == 8 for side in found_levels)):
            raise SearchError("levels need eight dc and eight loaded values")
        rows = characterise.characterise(folder, header, netlist, found_levels, vdd, temp)
    except (characterise.CharacteriseError, measure.MeasureError) as error:
        raise SearchError(str(error)) from None
    decision = decide([row.passes for row in rows])
    if decision is None:
        raise SearchError("no code passes", rows)
    return Result(*decision, rows)


def report(rows, result=None):
    for row in rows:
        print(f"vwl_dc{row.code} = {row.vwl_dc:.4f}")
        print(f"vwl_load{row.code} = {row.vwl_load:.4f}")
        print(f"snm{row.code}_mv = {row.snm * 1e3:.2f}")
        print(f"snm{row.code}_sigma_mv = {row.snm_sigma * 1e3:.2f}")
        print(f"wtp{row.code}_mv = {row.wtp * 1e3:.2f}")
        print(f"wtp{row.code}_sigma_mv = {row.wtp_sigma * 1e3:.2f}")
        print(f"pass{row.code} = {int(row.passes)}")
    if result:
        print(f"lo = {result.lo}")
        print(f"hi = {result.hi}")
        print(f"code = {result.code}")
        print("found = 1")
    else:
        print("found = 0")


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-form trim search for the run's corner")
    parser.add_argument("--vdd", type=float, help="supply in V, with the corner's process")
    parser.add_argument("--temp", type=float, help="temperature in C, with the corner's process")
    parser.add_argument("--folder", help="where the characterisation runs (default $SIGNOFF_DIR/search)")
    arguments = parser.parse_args(argv)
    try:
        result = search(arguments.folder, vdd=arguments.vdd, temp=arguments.temp)
    except SearchError as error:
        print(f"search failed: {error}", file=sys.stderr)
        report(error.rows)
        return 1
    report(result.rows, result)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"search_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
