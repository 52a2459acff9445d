#!/usr/bin/env python3
"""Read access time, CLK to Q, on the bit farthest from the decoder and the control."""

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import macro

BIT = 15
FAR_WORD, NEAR_WORD = 15, 14


def program(code, stress=0):
    ones, zeros = 0xFFFF, 0x0000
    cycles = [
        macro.Cycle(ce=1, we=1, address=FAR_WORD, data=ones),
        macro.Cycle(ce=1, we=1, address=NEAR_WORD, data=zeros),
        macro.Cycle(ce=1, we=0, address=NEAR_WORD),
        macro.Cycle(ce=1, we=0, address=FAR_WORD),
        macro.Cycle(ce=1, we=0, address=NEAR_WORD),
    ]
    return macro.powered_up(cycles, code, stress=stress)


RISE_CYCLE, FALL_CYCLE = 3, 4

def measures(program):
    lines = []
    for name, cycle, edge_word in (("t_read1", RISE_CYCLE, "rise"), ("t_read0", FALL_CYCLE, "fall")):
        start = program.edge_ns(cycle) - 1.0
        lines.append(f".meas tran {name} trig v(clk) val='vdd/2' td={start:.3f}n rise=1 "
                     f"targ v(q{BIT}) val='vdd/2' td={start:.3f}n {edge_word}=1")
    return lines


def worst(found):
    """The slower of the two reads, in ns. Each must be a positive delay shorter than one period."""
    delays = [found["t_read1"], found["t_read0"]]
    for delay in delays:
        if not 0 < delay < macro.PERIOD_NS * 1e-9:
            raise macro.BenchError(f"access delay {delay:g} s lies outside one period")
    return max(delays) * 1e9


def body():
    result = macro.trim_code()
    chosen = program(result.code)
    lines = measures(chosen)
    log = macro.simulate(chosen, lines, ["v(clk)", f"v(q{BIT})"], "read access time", "access")
    found = macro.values(log, {"t_read1", "t_read0"})
    macro.report("code", result.code)
    macro.report("t_read1_ns", found["t_read1"] * 1e9)
    macro.report("t_read0_ns", found["t_read0"] * 1e9)
    macro.report("t_access_ns", worst(found))


if __name__ == "__main__":
    macro.main(body)
