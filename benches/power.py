#!/usr/bin/env python3
"""Average supply current, alternating read and write of changing data at 50 MHz."""

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import macro

CYCLES = 10
SKIPPED = 2  # the first two cycles are left out of the average, so eight or more are averaged


def program(code):
    cycles = []
    for n in range(CYCLES):
        word = n % macro.WORDS
        if n % 2 == 0:
            cycles.append(macro.Cycle(ce=1, we=1, address=word, data=macro.checkerboard(n // 2)))
        else:
            cycles.append(macro.Cycle(ce=1, we=0, address=word - 1))
    return macro.powered_up(cycles, code)


def measures(program):
    start, stop = program.edge_ns(SKIPPED), program.edge_ns(CYCLES)
    return [f".meas tran i_macro avg i(vmacro) from={start:.3f}n to={stop:.3f}n"]


def supply_ua(found):
    """Current drawn from the supply, in uA. ngspice gives a source's current flowing into its positive
    terminal, so a supply that delivers current reads negative."""
    return -found["i_macro"] * 1e6


def body():
    result = macro.trim_code()
    chosen = program(result.code)
    log = macro.simulate(chosen, measures(chosen), ["i(vmacro)"], "supply current", "power")
    found = macro.values(log, {"i_macro"})
    macro.report("code", result.code)
    macro.report("idd_ua", supply_ua(found))


if __name__ == "__main__":
    macro.main(body)
