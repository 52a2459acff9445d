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


def fire_source(body, fires):
    """The deck with the pulses of Vfire past the first `fires` removed.

    A pulse of zero height still puts four breakpoints into the run, and each one restarts the time
    step, so the unused pulses cost about as much as the used ones.
    """
    start = [n for n, line in enumerate(body) if re.match(r"\s*vfire\s", line, re.I)]
    if len(start) != 1:
        raise SearchError(f"{LEVELS_DECK.relative_to(ROOT)} must hold one Vfire source")
    end = start[0] + 1
    while end < len(body) and body[end].lstrip().startswith("+"):
        end += 1
    text = " ".join(line.lstrip().lstrip("+") for line in body[start[0]:end])
    pulse = re.compile(r"(\S+n) 0 (\S+n) \{vdd\*\(fires>=(\d+)\)\} (\S+n) \{vdd\*\(fires>=\d+\)\} (\S+n) 0 ")
    numbers = [int(match[3]) for match in pulse.finditer(text)]
    if numbers != list(range(1, len(numbers) + 1)) or len(numbers) < fires:
        raise SearchError(f"Vfire in {LEVELS_DECK.relative_to(ROOT)} does not hold pulses 1 to {fires} in order")
    text = pulse.sub(lambda match: match[0] if int(match[3]) <= fires else "", text)
    return body[:start[0]] + [text] + body[end:]


def levels(folder, header, netlist, vdd=None, temp=None):
    """DC and loaded word-line levels per code, from the levels testbench at this run's nominal header."""
    if not LEVELS_DECK.is_file():
        raise SearchError(f"missing {LEVELS_DECK.relative_to(ROOT)}; the word-line levels cannot be taken")
    head = characterise.header_lines(header, vdd, temp)
    body = [line for line in LEVELS_DECK.read_text().splitlines()[1:]
            if not re.match(r"\s*\.include\s+\S*cells/", line, re.I)]
    # Four pulses reach the steady droop, because the capacitor recovers within a period; the levels
    # testbench prints the fourth and the tenth pulse's levels side by side.
    fires = [n for n, line in enumerate(body) if re.match(r"\s*\.param\s+fires\s*=", line, re.I)]
    if len(fires) != 1:
        raise SearchError(f"{LEVELS_DECK.relative_to(ROOT)} must set the parameter fires once")
    body[fires[0]] = f".param fires={SEARCH_FIRES}"
    body = fire_source(body, SEARCH_FIRES)
    stdcells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    deck = ["* word-line levels for the trim search"] + head + [f'.include "{stdcells}"', f'.include "{netlist}"'] + body
    log = characterise.run_log(folder, "levels", deck)
    names = [f"vwl_dc{code}" for code in characterise.CODES] + [f"vwl_load{code}" for code in characterise.CODES]
    found = measure.printed_values(log, names)
    return ([found[f"vwl_dc{code}"] for code in characterise.CODES],
            [found[f"vwl_load{code}"] for code in characterise.CODES])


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
