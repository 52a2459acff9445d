#!/usr/bin/env python3
"""Power-up and mode changes of the whole macro."""

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import checker, macro

SAMPLE_NS = 18.0
FIRST, SECOND = 3, 12
FIRST_DATA, SECOND_DATA = 0x5A5A, 0xC3C3
SETTLE_STEP_V = 0.010  # VWL counts as settled within a quarter of a code step of its DC level


def other_code(code, lo, hi):
    """The far end of the passing window from the searched code, so that TRIM really moves."""
    return hi if code - lo < hi - code else lo


def program(code, lo, hi):
    cycles = [
        macro.Cycle(ce=1, we=1, address=FIRST, data=FIRST_DATA),
        macro.Cycle(ce=1, we=0, address=FIRST),
        macro.Cycle(ce=1, we=1, address=SECOND, data=SECOND_DATA),
    ]
    # move TRIM away for 100 ns, then back for the full 200 ns with CLK held low, and end with a run
    # of CE-low cycles in which STRESS is toggled
    cycles += [macro.Cycle(code=other_code(code, lo, hi), wait_ns=80.0)]
    cycles += [macro.Cycle(code=code, wait_ns=120.0)]
    cycles += [macro.Cycle(stress=1), macro.Cycle(stress=0), macro.Cycle()]
    cycles += [macro.Cycle(ce=1, we=0, address=SECOND), macro.Cycle(ce=1, we=0, address=FIRST)]
    return macro.powered_up(cycles, code)


def reads(program):
    """{cycle: data} that each read must return."""
    return checker.expected(program)


def measures(program, vwl_dc):
    first_edge = program.edge_ns(0)
    lines = [f".meas tran wl_early_{row} max v(xdut.wl{row}) from=0 to={first_edge - 1.0:.3f}n" for row in range(macro.WORDS)]
    lines.append(f".meas tran rwl_early max v(xdut.rwl) from=0 to={first_edge - 1.0:.3f}n")
    lines.append(f".meas tran t_vwl when v(xdut.vwl)={vwl_dc - SETTLE_STEP_V:.5f} rise=1")
    for n in reads(program):
        for bit in range(macro.BITS):
            lines.append(f".meas tran q_{n}_{bit} find v(q{bit}) at={program.edge_ns(n) + SAMPLE_NS:.3f}n")
    return lines


def score(program, found, vdd, vwl_dc):
    """(wl_early, bits_ok, settle_ns). wl_early counts the word lines, the replica's included, that pass
    half of VWL before the first access. A bit is right only beyond 30 % of the swing from the wrong rail."""
    wl_early = sum(found[f"wl_early_{row}"] > 0.5 * vwl_dc for row in range(macro.WORDS))
    wl_early += found["rwl_early"] > 0.5 * vwl_dc
    bits_ok = 0
    for n, data in reads(program).items():
        for bit in range(macro.BITS):
            level = found[f"q_{n}_{bit}"]
            bits_ok += level > 0.7 * vdd if (data >> bit) & 1 else level < 0.3 * vdd
    settle_ns = found["t_vwl"] * 1e9 - macro.SUPPLY_RAMP_NS
    return wl_early, bits_ok, settle_ns


def body():
    result = macro.trim_code()
    chosen = program(result.code, result.lo, result.hi)
    vwl_dc = result.vwl_dc[result.code]
    lines = measures(chosen, vwl_dc)
    saves = [f"v(q{bit})" for bit in range(macro.BITS)] + [f"v(xdut.wl{row})" for row in range(macro.WORDS)]
    saves += ["v(xdut.rwl)", "v(xdut.vwl)"]
    before = macro.cpu_seconds()
    log = macro.simulate(chosen, lines, saves, "power-up and mode changes", "startup")
    found = macro.values(log, {line.split()[2].lower() for line in lines})
    wl_early, bits_ok, settle_ns = score(chosen, found, macro.vdd(), vwl_dc)
    macro.report("code", result.code)
    macro.report("other_code", other_code(result.code, result.lo, result.hi))
    macro.report("wl_early", wl_early)
    macro.report("bits_ok", bits_ok)
    macro.report("vwl_settle_ns", settle_ns)
    macro.report("cpu_s", macro.cpu_seconds() - before)


if __name__ == "__main__":
    macro.main(body)
