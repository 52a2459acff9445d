#!/usr/bin/env python3
"""Trim search in closed form."""

import argparse
import dataclasses
import fcntl
import hashlib
import math
import os
import pathlib
import pickle
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from trim import characterise, measure, timing  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS_DECK = ROOT / "benches" / "levels.sp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEARCH_FIRES = 3
LEVELS_STEP_NS, LEVELS_MAX_STEP_NS = 2.0, 10.0
FIRED_CODES = (0, 7)  # the first two slots of the levels testbench, the ends of the range
LEVELGEN = ROOT / "cells" / "wl_levelgen.sp"

# wafer sort, where the code is searched and fused
SORT_VDD = 1.08
SORT_TEMP = 25.0

# The decision simulates the weakest cell's flips only where a code passes the static margins with a
# write margin (trip point less three sigma) below this, and the STRESS pulse and split only where
# that cell then flips in STRESS. In the full search at the five corners and at sort on every process
# (`make search-full` at commit 1fe1402, schematic with the extracted bank), STRESS failed only codes
# with write margins of 66.3 mV or less. Every cell above 74 mV flipped within 0.67 of the STRESS
# pulse (0.60 at 74.7 mV at ss and sort, 0.66 at 96.8 mV at ff and sort, 0.61 at 97.7 mV at sf and
# sort), and no latch split at any code fell below 117 mV against the 72 mV needed (`make search-full` at
# commit 438712a).
TIMED_WRITE_MARGIN = 0.090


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
    tau: float = math.nan
    passing: list = None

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


def vfire_source(body):
    """(first line, line after the last, text) of the levels testbench's one Vfire source, with its
    continuation lines joined."""
    start = [n for n, line in enumerate(body) if re.match(r"\s*vfire\s", line, re.I)]
    if len(start) != 1:
        raise SearchError(f"{LEVELS_DECK.relative_to(ROOT)} must hold one Vfire source")
    end = start[0] + 1
    while end < len(body) and body[end].lstrip().startswith("+"):
        end += 1
    return start[0], end, " ".join(line.lstrip().lstrip("+") for line in body[start[0]:end])


def fire_source(body, fires, slots):
    """The deck with Vfire firing `fires` pulses in each of its first `slots` code slots, and no others.

    A pulse of zero height still puts four breakpoints into the run, and each one restarts the time
    step, so the deck's repeated source is replaced by one that holds only the pulses that fire.
    """
    start, end, text = vfire_source(body)
    pulse = re.compile(r"(\S+)n 0 (\S+)n \{vdd\*\(fires>=(\d+)\)\} (\S+)n \{vdd\*\(fires>=\d+\)\} (\S+)n 0 ")
    found = list(pulse.finditer(text))
    if [int(match[3]) for match in found] != list(range(1, len(found) + 1)) or len(found) < fires:
        raise SearchError(f"Vfire in {LEVELS_DECK.relative_to(ROOT)} is not a repeated slot of pulses 1 to {fires}")
    slot, delay = slot_timing(body)
    points = ["0 0"]
    for number in range(slots):
        shift = delay + number * slot
        for match in found[:fires]:
            rise, top, fall, low = (float(match[i]) + shift for i in (1, 2, 4, 5))
            points.append(f"{rise:g}n 0 {top:g}n {{vdd}} {fall:g}n {{vdd}} {low:g}n 0")
    return body[:start] + ["Vfire fire 0 pwl(" + " ".join(points) + ")"] + body[end:]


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
    dc_levels, loads, _ = levels_and_tau(folder, header, netlist, vdd, temp)
    return dc_levels, loads


def recovery_lines(body):
    """Control lines that time the recovery of VWL after the last pulse fired at the first code,
    where the level generator's resistance is highest, as tau_ns: the time in which VWL makes up
    all but 1/e of its droop."""
    source = next((line for line in body if line.lower().startswith("vfire")), "")
    times = [float(value) for value in re.findall(r"(\S+?)n\b", source)]
    if len(times) < 4 * SEARCH_FIRES:
        raise SearchError("the fired pulses of the first code are missing")
    start = times[4 * SEARCH_FIRES - 1] + 0.2
    return [f"meas tran vwl_end0 find v(vwl) at={start:g}n",
            "let tau_target = vwl_dc0 - (vwl_dc0 - vwl_end0) * exp(-1)",
            f"meas tran t_tau when v(vwl)=$&tau_target rise=1 from={start:g}n to=440n",
            f"let tau_ns = 1e9 * (t_tau - {start:g}e-9)",
            "print tau_ns"]


def coarser_run(body):
    """The deck with longer steps allowed in its idle stretches than the testbench's own run takes.
    The levels move by under 0.05 mV, and the run takes about a quarter less time."""
    runs = [n for n, line in enumerate(body) if re.match(r"\s*tran\s+\S+\s+\S+\s+0\s+\S+\s*$", line, re.I)]
    if len(runs) != 1:
        raise SearchError(f"{LEVELS_DECK.relative_to(ROOT)} must hold one tran with a maximum step")
    body = list(body)
    body[runs[0]] = re.sub(r"^(\s*tran\s+)\S+(\s+\S+\s+0\s+)\S+", rf"\g<1>{LEVELS_STEP_NS:g}n\g<2>{LEVELS_MAX_STEP_NS:g}n",
                           body[runs[0]])
    return body


def tap_nodes(levelgen_text, netlist_text, bank="xbank"):
    """{code: node} of the string tap that each code's switch connects to VWL, named as in the
    levels testbench, for the codes whose tap is a node of the string (not the supply).

    The level generator's schematic gives each code's tap. In an extracted bank the generator's
    nodes are flattened as xlevel_NAME, in the schematic they sit in the instance xlevel."""
    taps = {int(match[1]): match[2] for match in re.finditer(r"(?im)^\s*XMS(\d)\s+vwl\s+on\d_n\s+(\S+)\s", levelgen_text)}
    if sorted(taps) != list(characterise.CODES):
        raise SearchError(f"{LEVELGEN.relative_to(ROOT)} must give one tap switch for each of the eight codes")
    nodes = {}
    for code, tap in taps.items():
        if tap.lower() == "vdd":
            continue
        if re.search(rf"(?i)\bxlevel_{tap}\b", netlist_text):
            nodes[code] = f"{bank}.xlevel_{tap}"
        elif re.search(r"(?im)^\s*xlevel\s", netlist_text) or re.search(r"(?im)^\s*\.include\s+\S*wl_levelgen", netlist_text):
            nodes[code] = f"{bank}.xlevel.{tap}"
        else:
            raise SearchError(f"the netlist holds no node of tap {tap} of the level generator")
    return nodes


def slot_timing(body):
    """(slot_ns, delay_ns) of the levels testbench's repeated Vfire source: one code slot, and the
    start of the first slot."""
    _, _, text = vfire_source(body)
    repeat = re.search(r"\s(\S+)n 0\)\s*r=0\s+td=(\S+)n\s*$", text)
    if not repeat:
        raise SearchError(f"Vfire in {LEVELS_DECK.relative_to(ROOT)} is not a repeated slot")
    return float(repeat[1]), float(repeat[2])


def fired_only(body, taps, stop_ns):
    """The deck stopped at stop_ns, after its fired slots. Their codes keep the levels that the
    testbench measures; every other code takes its DC level from its tap of the string while the
    first fired code is selected, because the string carries the same current at every code and
    an unselected tap carries no load. This leaves out the six unfired slots, about two fifths of
    the run, and moves no level by more than 0.2 mV."""
    dc = {int(match[1]): match[2] for line in body
          for match in [re.match(r"\s*meas tran vwl_dc(\d) find v\(vwl\) at=(\S+)\s*$", line, re.I)] if match}
    if sorted(dc) != list(characterise.CODES):
        raise SearchError(f"{LEVELS_DECK.relative_to(ROOT)} must take the DC level of each code")
    runs = [n for n, line in enumerate(body) if re.match(r"\s*tran\s+\S+\s+\S+n\s", line, re.I)]
    if len(runs) != 1:
        raise SearchError(f"{LEVELS_DECK.relative_to(ROOT)} must hold one tran")
    saves = [n for n, line in enumerate(body) if re.match(r"\s*save\s", line, re.I)]
    if len(saves) != 1:
        raise SearchError(f"{LEVELS_DECK.relative_to(ROOT)} must save its vectors on one line")
    kept = []
    for n, line in enumerate(body):
        if n == saves[0]:
            line += " " + " ".join(f"v({node})" for code, node in sorted(taps.items()) if code not in FIRED_CODES)
        if n == runs[0]:
            line = re.sub(r"^(\s*tran\s+\S+\s+)\S+n", rf"\g<1>{stop_ns:g}n", line)
        code = re.match(r"\s*\.?meas tran vwl_(?:load|fourth|dc)(\d)\s", line, re.I)
        if code and int(code[1]) not in FIRED_CODES:
            number = int(code[1])
            if line.lower().lstrip().startswith("meas tran vwl_dc"):
                if number not in taps:
                    raise SearchError(f"code {number} has neither a fired slot nor a tap of the string")
                kept.append(f"meas tran vwl_dc{number} find v({taps[number]}) at={dc[FIRED_CODES[0]]}")
            continue
        kept.append(line)
    return kept


def levels_and_tau(folder, header, netlist, vdd=None, temp=None):
    """levels(), and the time constant of VWL at the first code in ns."""
    if not LEVELS_DECK.is_file():
        raise SearchError(f"missing {LEVELS_DECK.relative_to(ROOT)}; the word-line levels cannot be taken")
    head = characterise.header_lines(header, vdd, temp)
    body = [line for line in LEVELS_DECK.read_text().splitlines()[1:]
            if not re.match(r"\s*\.include\s+\S*cells/", line, re.I)]
    # Fire three pulses at the two end codes only, and stop after their slots. The capacitor
    # recovers within a period, so the third pulse's level lies within 0.15 mV of the fourth's
    # (ss, code 0; 0.05 mV or less at codes 4 to 7), and the codes between are interpolated; their
    # DC levels come from the string's taps.
    fires = [n for n, line in enumerate(body) if re.match(r"\s*\.param\s+fires\s*=", line, re.I)]
    if len(fires) != 1:
        raise SearchError(f"{LEVELS_DECK.relative_to(ROOT)} must set the parameter fires once")
    body[fires[0]] = f".param fires={SEARCH_FIRES}"
    slot, delay = slot_timing(body)
    body = fire_source(body, SEARCH_FIRES, len(FIRED_CODES))
    end = [n for n, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(end) != 1:
        raise SearchError(f"{LEVELS_DECK.relative_to(ROOT)} must hold one control section")
    body[end[0]:end[0]] = recovery_lines(body)
    body = coarser_run(body)
    if not LEVELGEN.is_file() or not pathlib.Path(netlist).is_file():
        raise SearchError("the level generator's schematic and the netlist are needed to name the string's taps")
    taps = tap_nodes(LEVELGEN.read_text(), pathlib.Path(netlist).read_text())
    body = fired_only(body, taps, delay + len(FIRED_CODES) * slot)
    stdcells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    deck = ["* word-line levels for the trim search"] + head + [f'.include "{stdcells}"', f'.include "{netlist}"'] + body
    log = characterise.run_log(folder, "levels", deck)
    names = [f"vwl_dc{code}" for code in characterise.CODES] + [f"vwl_load{code}" for code in FIRED_CODES]
    found = measure.printed_values(log, names + ["tau_ns"])
    dc_levels = [found[f"vwl_dc{code}"] for code in characterise.CODES]
    loads = {code: found[f"vwl_load{code}"] for code in FIRED_CODES}
    if not found["tau_ns"] > 0:
        raise SearchError(f"VWL recovers with a time constant of {found['tau_ns']:g} ns")
    return dc_levels, interpolated_loads(dc_levels, loads, FIRED_CODES), found["tau_ns"]


def with_timing(rows, flips, loop, splits):
    """rows with their flip times, and the STRESS pulse and split (given in mV, kept in V like the
    margins) interpolated over the codes from the simulated ones."""
    stress = measure.across_codes({code: figures["pulse_stress"] for code, figures in loop.items()})
    if max(stress) >= timing.FLIP_WINDOW_NS:
        raise SearchError(f"a STRESS pulse of {max(stress):g} ns outlasts the window of the write flips")
    split = [value / 1e3 for value in measure.across_codes(splits)]
    return [dataclasses.replace(row, flip=flip, flip_weak=weak, flip_stress=weak_stress, pulse_stress=stress[row.code],
                                split=split[row.code])
            for row, (flip, weak, weak_stress) in zip(rows, flips)]


def run_inputs(folder, header, netlist):
    """(folder, header, netlist) of a search, each from the run's environment where not given."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SearchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set, or given")
    return pathlib.Path(folder or pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "search"), header, netlist


def characterised(folder=None, header=None, netlist=None, vdd=None, temp=None, levels_given=None, nominal=True):
    """(rows, tau_ns): the figures of every code and the time constant of VWL, before any decision.
    Without nominal the write flip of the nominal cell, which no criterion uses, is left out."""
    folder, header, netlist = run_inputs(folder, header, netlist)
    try:
        found_levels = levels_given or levels_and_tau(folder, header, netlist, vdd, temp)
        if not (len(found_levels) == 3 and all(len(side) == 8 for side in found_levels[:2])):
            raise SearchError("levels need eight dc and eight loaded values and a time constant")
        rows = characterise.characterise(folder, header, netlist, found_levels[:2], vdd, temp)
        flips = timing.flips(folder, header, netlist, rows, vdd, temp, nominal)
        loop = timing.loop(folder, header, netlist, found_levels[1], vdd=vdd, temp=temp)
        splits = timing.splits(folder, header, netlist, found_levels[1],
                               {code: figures["edges"] for code, figures in loop.items()}, vdd=vdd, temp=temp)
        return with_timing(rows, flips, loop, splits), found_levels[2]
    except (characterise.CharacteriseError, measure.MeasureError, timing.TimingError) as error:
        raise SearchError(str(error)) from None


def search(folder=None, header=None, netlist=None, vdd=None, temp=None, levels_given=None):
    """Characterise every code and return the Result; raise SearchError when no code passes."""
    rows, tau = characterised(folder, header, netlist, vdd, temp, levels_given, nominal=False)
    passing = [row.passes for row in rows]
    decision = decide(passing)
    if decision is None:
        raise SearchError("no code passes", rows)
    return Result(*decision, rows, tau, passing)


def write_margin(row):
    return row.wtp - 3 * row.wtp_sigma


def static_passes(row):
    return row.snm - 3 * row.snm_sigma > 0 and write_margin(row) > 0


def checked(rows):
    """rows, once they hold the eight codes in order with finite static margins, and the weakest
    cell's flip in STRESS at every code that flip_codes names."""
    if [getattr(row, "code", None) for row in rows] != list(characterise.CODES):
        raise SearchError("the decision needs one row for each of the eight codes, in order")
    for row in rows:
        static = (row.vwl_load, row.snm, row.snm_sigma, row.wtp, row.wtp_sigma)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in static):
            raise SearchError(f"code {row.code} lacks a static margin or its sigma")
    for code in flip_codes(rows):
        flip = rows[code].flip_stress
        if not isinstance(flip, (int, float)) or math.isnan(flip) or flip <= 0:
            raise SearchError(f"code {code} lacks the weakest cell's flip time in STRESS")
    return rows


def flip_codes(rows):
    """Codes whose weakest cell's STRESS flip the decision needs: they pass the static margins with
    a write margin below TIMED_WRITE_MARGIN. Above it the weakest cell flipped in STRESS in every
    run that set TIMED_WRITE_MARGIN, so there it passes on its static margins. Where any code needs
    it, the flip is simulated at every code (with_weak_flips)."""
    return [row.code for row in rows if static_passes(row) and write_margin(row) < TIMED_WRITE_MARGIN]


def timed_codes(rows):
    """Codes whose STRESS pulse and split the decision needs: flip codes whose weakest cell flips
    in STRESS. A cell that never flips fails whatever the pulse."""
    rows = checked(rows)
    return [code for code in flip_codes(rows) if math.isfinite(rows[code].flip_stress)]


def screened(rows):
    """Pass flags of the cheap decision. A code passes on its static margins alone, unless it is a
    flip code, whose weakest cell must also flip, or a timed code, which must also meet both timing
    criteria."""
    timed = timed_codes(rows)
    flipped = flip_codes(rows)
    flags = []
    for row in rows:
        if row.code in timed:
            if not (math.isfinite(row.pulse_stress) and math.isfinite(row.split)):
                raise SearchError(f"code {row.code} needs its STRESS pulse and split, and they were not simulated")
            flags.append(row.passes)
        elif row.code in flipped:
            flags.append(False)  # its weakest cell never flips in STRESS
        else:
            flags.append(static_passes(row))
    return flags


def as_screened(rows):
    """rows as the cheap decision holds them: no nominal flip, no weakest cell's flips unless a code
    needs them, and no STRESS pulse or split unless a code needs them."""
    timed = timed_codes(rows)
    flipped = flip_codes(rows)
    return [dataclasses.replace(row, flip=math.nan, **({} if flipped else {"flip_weak": math.nan, "flip_stress": math.nan}),
                                **({} if timed else {"pulse_stress": math.nan, "split": math.nan}))
            for row in rows]


def screen_mismatch(rows):
    """How many of code, lo and hi the cheap decision gets differently from the full search, on
    the same figures. A decision found by one and not the other counts all three."""
    full = decide([row.passes for row in rows])
    cheap = decide(screened(as_screened(rows)))
    if full is None or cheap is None:
        return 0 if full == cheap else 3
    return sum(a != b for a, b in zip(full, cheap))


def static_rows(folder=None, header=None, netlist=None, vdd=None, temp=None):
    """(rows, tau_ns) with the levels and static margins of every code, and nothing timed: for a
    testbench that needs the levels and margins of a code it is given, not a decision."""
    folder, header, netlist = run_inputs(folder, header, netlist)
    try:
        dc_levels, loads, tau = levels_and_tau(folder, header, netlist, vdd, temp)
        return characterise.characterise(folder, header, netlist, (dc_levels, loads), vdd, temp), tau
    except (characterise.CharacteriseError, measure.MeasureError) as error:
        raise SearchError(str(error)) from None


def with_weak_flips(folder, header, netlist, rows, vdd=None, temp=None, name="flip", stress=True):
    """rows with the weakest cell's flip times in a normal write and in STRESS at every code, from
    one run that holds all eight, as the full search's run does. Near its trip point the cell's verdict depends on what else the
    deck holds (sf, code 1: a flip in 0.83 ns alone, none within 10 ns beside the other codes), so
    the deck is never cut to some codes. Without stress the STRESS write is left out and the rows
    keep their STRESS flips."""
    folder, header, netlist = run_inputs(folder, header, netlist)
    try:
        found = timing.flips(folder, header, netlist, rows, vdd, temp, nominal=False, name=name, stress=stress)
    except (characterise.CharacteriseError, measure.MeasureError, timing.TimingError) as error:
        raise SearchError(str(error)) from None
    return [dataclasses.replace(row, flip_weak=weak, flip_stress=weak_stress if stress else row.flip_stress)
            for row, (_, weak, weak_stress) in zip(rows, found)]


# The decision runs with the kit's mismatch switched off, so every mismatch sample of a corner, and
# every testbench at the same corner, supply and temperature, gets the same one. The first run to
# need it computes it and leaves it here, and the others wait for it and read it back.
DECISIONS = ROOT / "build" / "trim_decisions"
DECISION_SOURCES = sorted((ROOT / "trim").glob("*.py")) + [LEVELS_DECK]


def decision_key(header, netlist, vdd=None, temp=None):
    """A digest of all that the decision reads: the header as the search uses it, with its comments
    and mismatch seed left out, the netlist, the supply and temperature, and the search's sources."""
    digest = hashlib.sha256()
    try:
        lines = characterise.header_lines(header, vdd, temp)
        texts = [pathlib.Path(netlist).read_bytes()] + [path.read_bytes() for path in DECISION_SOURCES]
    except (characterise.CharacteriseError, OSError) as error:
        raise SearchError(f"cannot read the decision's inputs: {error}") from None
    for line in lines:
        if line.lstrip().startswith("*"):
            continue
        digest.update((re.sub(r"\bseed=\S+", "", line, flags=re.I) + "\n").encode())
    digest.update(f"vdd={vdd} temp={temp}\n".encode())
    for text in texts:
        digest.update(hashlib.sha256(text).digest())
    return digest.hexdigest()[:24]


def decided(folder=None, header=None, netlist=None, vdd=None, temp=None):
    """The cheap decision for the run's inputs, computed once for every run with the same inputs."""
    folder, header, netlist = run_inputs(folder, header, netlist)
    key = decision_key(header, netlist, vdd, temp)
    DECISIONS.mkdir(parents=True, exist_ok=True)
    stored = DECISIONS / f"{key}.pickle"

    # hold the lock while the first run computes, so that the others wait for it
    with open(DECISIONS / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            try:
                result = pickle.loads(stored.read_bytes())
            except (pickle.UnpicklingError, EOFError, AttributeError, TypeError) as error:
                raise SearchError(f"unreadable stored decision {stored}: {error}") from None
            if not isinstance(result, Result):
                raise SearchError(f"{stored} holds no decision")
            print(f"trim decision {key} taken from a run with the same inputs", flush=True)
            return result
        result = decision(folder, header, netlist, vdd, temp)
        partial = stored.with_suffix(".partial")
        partial.write_bytes(pickle.dumps(result))
        os.replace(partial, stored)
        print(f"trim decision {key} stored for the runs with the same inputs", flush=True)
        return result


def decision(folder=None, header=None, netlist=None, vdd=None, temp=None):
    """The Result of the cheap decision, which returns the full search's code and window: the levels
    and static margins at every code, the weakest cell's flips at the flip codes, and the write loop
    and read split only when timed_codes asks for them. Figures that were not simulated hold nan."""
    folder, header, netlist = run_inputs(folder, header, netlist)
    try:
        dc_levels, loads, tau = levels_and_tau(folder, header, netlist, vdd, temp)
        rows = characterise.characterise(folder, header, netlist, (dc_levels, loads), vdd, temp)
        needed = flip_codes(rows)
        if needed:
            listed = " and ".join(map(str, needed))
            print(f"the write margin of code{'s' if len(needed) > 1 else ''} {listed} lies below "
                  f"{TIMED_WRITE_MARGIN * 1e3:g} mV, so the weakest cell's flips run", flush=True)
            rows = with_weak_flips(folder, header, netlist, rows, vdd, temp)
        timed = timed_codes(rows)
        if timed:
            listed = " and ".join(map(str, timed))
            print(f"code{'s' if len(timed) > 1 else ''} {listed} also flip{'' if len(timed) > 1 else 's'} in STRESS, "
                  "so the write loop and the read split run", flush=True)
            loop = timing.loop(folder, header, netlist, loads, vdd=vdd, temp=temp)
            splits = timing.splits(folder, header, netlist, loads,
                                   {code: figures["edges"] for code, figures in loop.items()}, vdd=vdd, temp=temp)
            rows = with_timing(rows, [(row.flip, row.flip_weak, row.flip_stress) for row in rows], loop, splits)
        else:
            print("no code whose weakest cell flips in STRESS has a write margin below "
                  f"{TIMED_WRITE_MARGIN * 1e3:g} mV, so the write loop and the read split are left out", flush=True)
        passing = screened(rows)
    except (characterise.CharacteriseError, measure.MeasureError, timing.TimingError) as error:
        raise SearchError(str(error)) from None
    decision = decide(passing)
    if decision is None:
        raise SearchError("no code passes", rows)
    return Result(*decision, rows, tau, passing)


def report(rows, result=None):
    report_rows(rows, result.passing if result else None)
    if result:
        print(f"lo = {result.lo}")
        print(f"hi = {result.hi}")
        print(f"code = {result.code}")
        print("found = 1")
    else:
        print("found = 0")


def report_rows(rows, passing=None):
    passing = passing or [row.passes for row in rows]
    for row, passes in zip(rows, passing):
        print(f"vwl_dc{row.code} = {row.vwl_dc:.4f}")
        print(f"vwl_load{row.code} = {row.vwl_load:.4f}")
        print(f"snm{row.code}_mv = {row.snm * 1e3:.2f}")
        print(f"snm{row.code}_sigma_mv = {row.snm_sigma * 1e3:.2f}")
        print(f"wtp{row.code}_mv = {row.wtp * 1e3:.2f}")
        print(f"wtp{row.code}_sigma_mv = {row.wtp_sigma * 1e3:.2f}")
        for name, value in ((f"flip{row.code}_ns", row.flip), (f"flip_weak{row.code}_ns", row.flip_weak),
                            (f"flip_stress{row.code}_ns", row.flip_stress)):
            if math.isnan(value):
                continue
            if math.isinf(value):
                print(f"{name}: no flip within {timing.FLIP_WINDOW_NS:g} ns")
            else:
                print(f"{name} = {value:.4f}")
        if math.isfinite(row.pulse_stress):
            print(f"pulse_stress{row.code}_ns = {row.pulse_stress:.4f}")
        if math.isfinite(row.split):
            print(f"split{row.code}_mv = {row.split * 1e3:.1f}")
        for name, value in ((f"cliff{row.code}_mv", row.cliff), (f"stress_cliff{row.code}_mv", row.stress_cliff)):
            if math.isfinite(value):
                print(f"{name} = {value * 1e3:.1f}")
        print(f"pass{row.code} = {int(passes)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-form trim search for the run's corner")
    parser.add_argument("--vdd", type=float, help="supply in V, with the corner's process")
    parser.add_argument("--temp", type=float, help="temperature in C, with the corner's process")
    parser.add_argument("--folder", help="where the characterisation runs (default $SIGNOFF_DIR/search)")
    parser.add_argument("--full", action="store_true", help="simulate the timing criteria at every code")
    arguments = parser.parse_args(argv)
    try:
        chosen = search if arguments.full else decided
        result = chosen(arguments.folder, vdd=arguments.vdd, temp=arguments.temp)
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
