#!/usr/bin/env python3
"""Checkerboard and its complement written to all 16 words and read back at 50 MHz."""

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import macro

SAMPLE_NS = 18.0  # Q is read just before the next rising edge, so a Q that does not hold is caught
WL_WINDOW_NS = 10.0


def program(code):
    cycles = []
    for inverted in (False, True):
        cycles += [macro.Cycle(ce=1, we=1, address=w, data=macro.checkerboard(w, inverted)) for w in range(macro.WORDS)]
        cycles += [macro.Cycle(ce=1, we=0, address=w) for w in range(macro.WORDS)]
    # Each cell powers up in a state of its own, and the complement pass flips every cell in any case.
    return macro.powered_up(cycles, code)


def measures(program):
    lines = []
    for n, cycle in enumerate(program.cycles):
        edge = program.edge_ns(n)
        for row in range(macro.WORDS):
            lines.append(f".meas tran wl_{n}_{row} max v(xdut.wl{row}) from={edge:.3f}n to={edge + WL_WINDOW_NS:.3f}n")
        if cycle.ce and not cycle.we:
            for bit in range(macro.BITS):
                lines.append(f".meas tran q_{n}_{bit} find v(q{bit}) at={edge + SAMPLE_NS:.3f}n")
    return lines


def expected(program):
    """Data each read must return, by cycle."""
    memory, reads = {}, {}
    for n, cycle in enumerate(program.cycles):
        if cycle.ce and cycle.we:
            memory[cycle.address] = cycle.data
        elif cycle.ce:
            reads[n] = memory.get(cycle.address)
    return reads


def score(program, found, vdd, vwl):
    """(bits_ok, wl_wrong). A bit is right only beyond 30 % of the swing from the wrong rail. In each access
    exactly the addressed word line must pass half of VWL; any other, or a missing one, is a wrong word line,
    and any wrong word line makes bits_ok 0."""
    bits_ok = 0
    for n, data in expected(program).items():
        for bit in range(macro.BITS):
            level = found[f"q_{n}_{bit}"]
            if data is None:
                continue
            if (data >> bit) & 1:
                bits_ok += level > 0.7 * vdd
            else:
                bits_ok += level < 0.3 * vdd
    wl_wrong = 0
    for n, cycle in enumerate(program.cycles):
        if not cycle.ce:
            continue
        for row in range(macro.WORDS):
            high = found[f"wl_{n}_{row}"] > 0.5 * vwl
            wl_wrong += high != (row == cycle.address)
    return (0 if wl_wrong else bits_ok), wl_wrong


def checkerboard_at(code, vwl, name):
    """(bits_ok, wl_wrong, cpu_s) of one full checkerboard run at this code."""
    chosen = program(code)
    lines = measures(chosen)
    saves = [f"v(q{bit})" for bit in range(macro.BITS)] + [f"v(xdut.wl{row})" for row in range(macro.WORDS)]
    before = macro.cpu_seconds()
    log = macro.simulate(chosen, lines, saves, "checkerboard at 50 MHz", name)
    cpu = macro.cpu_seconds() - before
    wanted = {line.split()[2].lower() for line in lines}
    bits_ok, wl_wrong = score(chosen, macro.values(log, wanted), macro.vdd(), vwl)
    return bits_ok, wl_wrong, cpu


def margins_mv(row):
    """(read, write) margins of the weakest of 256 cells, SNM and trip point less three sigma, in mV."""
    return 1e3 * (row.snm - 3 * row.snm_sigma), 1e3 * (row.wtp - 3 * row.wtp_sigma)


def body():
    """Run the code fused at sort, which a die uses in the field. With --own the corner's own code
    is decided and run instead, outside CI (make checker-own). The sort run takes only the levels
    and static margins of the corner, which is all that it reads at the corner itself."""
    own = "--own" in sys.argv[1:]
    fused = macro.sort_code()
    if own:
        decision = macro.trim_code()
        code, rows = decision.code, decision.rows
        macro.report("code", code)
    else:
        code, rows = fused.code, macro.corner_rows()
    if len(rows) != 8:
        raise macro.BenchError("the corner's levels and margins do not cover every code")
    bits_ok, wl_wrong, cpu = checkerboard_at(code, rows[code].vwl_dc, f"checker_{'own' if own else 'sort'}")
    macro.report("sort_code", fused.code)
    macro.report("run_code", code)

    # margins at this corner's supply and temperature with the code that sort fuses
    sort_snm, sort_wm = margins_mv(rows[fused.code])
    macro.report("sort_snm_mv", sort_snm)
    macro.report("sort_wm_mv", sort_wm)

    macro.report("wl_wrong", wl_wrong)
    macro.report("bits_ok", bits_ok)
    macro.report("cpu_s", cpu)
    macro.report("cpu_per_cycle_s", cpu / len(program(code).cycles))


if __name__ == "__main__":
    macro.main(body)
