#!/usr/bin/env python3
"""Read split at sense enable and write pulse, in normal mode and in STRESS."""

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import macro

COLUMNS = (14, 15)
FAR_WORD, NEAR_WORD = 15, 14
FAR_DATA, NEAR_DATA = 0x8000, 0x4000

# Two whole columns, so that one read gives a split of each sign, and the two accessed words, so
# that both word lines carry their 16 cells. The other columns keep their accessed cells only.
KEPT = {(word, bit) for word in range(macro.WORDS) for bit in COLUMNS} | {(word, bit) for word in (FAR_WORD, NEAR_WORD) for bit in range(macro.BITS)}

# Only the kit's tolerances: the deck holds cells and latches.
TOLERANCES = [macro.TOLERANCES[-1]]

CODE_WAIT_NS = 100.0
STRESS_WAIT_NS = 20.0

# (name, cycle index, column, stored bit) of each split taken at sense enable
READS = [("code_one", 0, 15, 1), ("code_zero", 0, 14, 0), ("lo_one", 3, 15, 1), ("lo_zero", 3, 14, 0),
         ("hi_zero", 4, 15, 0), ("hi_one", 4, 14, 1)]
# (name, cycle index) of each write of word 15 whose word-line pulse and flip time are taken
WRITES = [("normal", 1), ("stress", 2)]


def program(code, lo, hi):
    """A read at the searched code, a write in normal mode and one in STRESS, then a read at each
    edge code of the window. Each write flips bits 14 and 15 of word 15."""
    cycles = [
        macro.Cycle(ce=1, we=0, address=FAR_WORD),
        macro.Cycle(ce=1, we=1, address=FAR_WORD, data=NEAR_DATA),
        macro.Cycle(ce=1, we=1, address=FAR_WORD, data=FAR_DATA, stress=1, wait_ns=STRESS_WAIT_NS),
        macro.Cycle(ce=1, we=0, address=FAR_WORD, code=lo, stress=0, wait_ns=CODE_WAIT_NS),
        macro.Cycle(ce=1, we=0, address=NEAR_WORD, code=hi, wait_ns=CODE_WAIT_NS),
    ]
    return macro.Program(cycles, settle_ns=40.0, code=code, initial={FAR_WORD: FAR_DATA, NEAR_WORD: NEAR_DATA})


def measures(program):
    lines = []
    for name, n, column, _ in READS:
        start = program.edge_ns(n) - 0.5
        for node in ("bl", "blb"):
            lines.append(f".meas tran {node}_{name} find v(xdut.{node}{column}) when v(xdut.sae)='vdd/2' td={start:.3f}n rise=1")
        lines.append(f".meas tran sae_{name} trig v(clk) val='vdd/2' td={start:.3f}n rise=1 "
                     f"targ v(xdut.sae) val='vdd/2' td={start:.3f}n rise=1")
    for name, n in WRITES:
        start = program.edge_ns(n) - 0.5
        lines.append(f".meas tran pulse_{name} trig v(xdut.wl{FAR_WORD}) val='vdd/3' td={start:.3f}n rise=1 "
                     f"targ v(xdut.wl{FAR_WORD}) val='vdd/3' td={start:.3f}n fall=1")
        lines.append(f".meas tran flip_{name} trig v(xdut.wl{FAR_WORD}) val='vdd/3' td={start:.3f}n rise=1 "
                     f"targ v(xdut.xarray.xc{FAR_WORD}_15.q) val='vdd/2' td={start:.3f}n cross=1")
    return lines


def splits(found):
    """{read name: split in mV} with the sign that the stored bit gives, so a read of the wrong
    value comes out negative."""
    wanted = [f"{node}_{name}" for name, _, _, _ in READS for node in ("bl", "blb", "sae")]
    wanted += [f"{kind}_{name}" for name, _ in WRITES for kind in ("pulse", "flip")]
    if missing := [name for name in wanted if name not in found]:
        raise macro.BenchError(f"no value for {', '.join(missing[:5])}")
    result = {}
    for name, _, _, stored in READS:
        difference = found[f"bl_{name}"] - found[f"blb_{name}"]
        result[name] = (difference if stored else -difference) * 1e3
    return result


def figures(found):
    """The printed figures, in mV, ns and plain ratios."""
    split = splits(found)
    pulse = {name: found[f"pulse_{name}"] * 1e9 for name, _ in WRITES}
    flip = {name: found[f"flip_{name}"] * 1e9 for name, _ in WRITES}
    for name, value in list(pulse.items()) + list(flip.items()):
        if not 0 < value < macro.PERIOD_NS / 2:
            raise macro.BenchError(f"write {name}: a pulse or flip time of {value:g} ns lies outside the high phase of CLK")
    return {
        "split_mv": min(split.values()),
        "split_max_mv": max(split.values()),
        "split_code_mv": min(split["code_one"], split["code_zero"]),
        "split_lo_mv": min(split["lo_one"], split["lo_zero"]),
        "split_hi_mv": max(split["hi_one"], split["hi_zero"]),
        "sae_ns": max(found["sae_code_one"], found["sae_code_zero"]) * 1e9,
        "pulse_ns": pulse["normal"],
        "pulse_stress_ns": pulse["stress"],
        "pulse_ratio": pulse["stress"] / pulse["normal"],
        "t_flip_ns": flip["normal"],
        "t_flip_stress_ns": flip["stress"],
        "flip_ratio": pulse["normal"] / flip["normal"],
    }


def body():
    result = macro.trim_code()
    macro.report("code", result.code)
    chosen = program(result.code, result.lo, result.hi)
    lines = measures(chosen)
    saves = ["v(clk)", f"v(xdut.wl{FAR_WORD})", "v(xdut.sae)", f"v(xdut.xarray.xc{FAR_WORD}_15.q)"]
    saves += [f"v(xdut.{node}{column})" for column in COLUMNS for node in ("bl", "blb")]
    start = macro.cpu_seconds()
    log = macro.simulate(chosen, lines, saves, "replica timing", "replica", tolerances=TOLERANCES, kept=KEPT, columns=COLUMNS)
    macro.report("sim_cpu_s", macro.cpu_seconds() - start)
    for name, value in figures(macro.values(log, {line.split()[2].lower() for line in lines})).items():
        macro.report(name, value)


if __name__ == "__main__":
    macro.main(body)
