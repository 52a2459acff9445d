#!/usr/bin/env python3
"""Access pulse width and bitline split at sense enable, in normal mode and in STRESS."""

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import macro

COLUMN = 15
READS = (2, 3)


def program(code, stress):
    cycles = [
        macro.Cycle(ce=1, we=1, address=15, data=0xFFFF),
        macro.Cycle(ce=1, we=1, address=14, data=0x0000),
        macro.Cycle(ce=1, we=0, address=15),
        macro.Cycle(ce=1, we=0, address=14),
    ]
    return macro.Program(cycles, settle_ns=40.0, code=code, stress=stress)


def measures(program):
    lines = []
    for n in READS:
        start = program.edge_ns(n) - 0.5
        lines.append(f".meas tran pulse_{n} trig v(xdut.wlen) val='vdd/2' td={start:.3f}n rise=1 "
                     f"targ v(xdut.wlen) val='vdd/2' td={start:.3f}n fall=1")
        for node in ("bl", "blb"):
            lines.append(f".meas tran {node}_{n} find v(xdut.{node}{COLUMN}) when v(xdut.sae)='vdd/2' td={start:.3f}n rise=1")
    return lines


def figures(found):
    """(pulse_ns, split_mv): the widest pulse and the smallest split over the reads. The split is taken with
    the sign that the stored data gives, so a split of the wrong sign reads as negative."""
    pulse = max(found[f"pulse_{n}"] for n in READS) * 1e9
    splits = []
    for n, stored_one in zip(READS, (True, False)):
        difference = found[f"bl_{n}"] - found[f"blb_{n}"]
        splits.append((difference if stored_one else -difference) * 1e3)
    return pulse, min(splits)


def body():
    result = macro.trim_code()
    macro.report("code", result.code)
    outcome = {}
    for stress in (0, 1):
        chosen = program(result.code, stress)
        lines = measures(chosen)
        saves = ["v(xdut.wlen)", "v(xdut.sae)", f"v(xdut.bl{COLUMN})", f"v(xdut.blb{COLUMN})"]
        log = macro.simulate(chosen, lines, saves, "replica timing", f"replica_{'stress' if stress else 'normal'}")
        outcome[stress] = figures(macro.values(log, {line.split()[2].lower() for line in lines}))
    macro.report("pulse_ns", outcome[0][0])
    macro.report("pulse_stress_ns", outcome[1][0])
    macro.report("pulse_ratio", outcome[1][0] / outcome[0][0])
    macro.report("split_mv", outcome[0][1])
    macro.report("split_stress_mv", outcome[1][1])


if __name__ == "__main__":
    macro.main(body)
