#!/usr/bin/env python3
"""Read split at the latch and at the bitlines, and write pulse, in normal mode and in STRESS."""

import math
import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import macro
from trim import timing

COLUMNS = (14, 15)
WORD = 15
ONE_ZERO, ZERO_ONE = 0x8000, 0x4000

# Two whole columns, so that one read gives a split of each sign, and the accessed word, so that
# its word line carries its 16 cells. The other columns keep their accessed cell only.
KEPT = {(word, bit) for word in range(macro.WORDS) for bit in COLUMNS} | {(WORD, bit) for bit in range(macro.BITS)}

# Reads keep the col_io and sense amplifier of every column, because a capacitor in place of the
# other sense amplifiers slowed sense enable by 24 ps and raised the split by 15 to 45 mV at ss.
# The writes alone keep only the two columns' periphery, the rest as its gate load, which moved
# the write pulses by under 3 ps.
READ_PERIPHERY = tuple(range(macro.BITS))

# Wait t_settle (ten cycles) after a change of TRIM, as a user must, so that VWL has settled. STRESS
# only switches the stress cells' inputs, so a shorter wait serves.
CODE_WAIT_NS = 200.0
STRESS_WAIT_NS = 20.0

# The last cycle stops once its figures are taken: sense enable of a read, the end of a write.
READ_TAIL_NS = 3.0
WRITE_TAIL_NS = 6.0

# (name, cycle index, column, stored bit) of each read. Its split is taken twice: at the latch nodes
# as the sense amplifier's footer turns on, which is what the amplifier resolves, and at the
# bitlines as sense enable rises, which bounds the bitline swing that the sense replica allows.
READS = [("code_one", 0, 15, 1), ("code_zero", 0, 14, 0), ("lo_one", 3, 15, 1), ("lo_zero", 3, 14, 0),
         ("hi_one", 4, 15, 1), ("hi_zero", 4, 14, 0)]
# (name, cycle index) of each write of word 15 whose word-line pulse and flip time are taken
WRITES = [("normal", 1), ("stress", 2)]
WRITES_ONLY = [("normal", 0), ("stress", 1)]


def program(code, lo, hi):
    """A read at the searched code, a write in normal mode and one in STRESS, then a read at each
    edge code of the window, all of word 15. Each write flips its bits 14 and 15."""
    cycles = [
        macro.Cycle(ce=1, we=0, address=WORD),
        macro.Cycle(ce=1, we=1, address=WORD, data=ZERO_ONE),
        macro.Cycle(ce=1, we=1, address=WORD, data=ONE_ZERO, stress=1, wait_ns=STRESS_WAIT_NS),
        macro.Cycle(ce=1, we=0, address=WORD, code=lo, stress=0, wait_ns=CODE_WAIT_NS),
        macro.Cycle(ce=1, we=0, address=WORD, code=hi, wait_ns=CODE_WAIT_NS),
    ]
    return macro.Program(cycles, settle_ns=40.0, code=code, initial={WORD: ONE_ZERO}, tail_ns=READ_TAIL_NS)


def writes_program(code):
    """The two writes alone, for the pulse ratio at the sort condition."""
    cycles = [
        macro.Cycle(ce=1, we=1, address=WORD, data=ZERO_ONE),
        macro.Cycle(ce=1, we=1, address=WORD, data=ONE_ZERO, stress=1, wait_ns=STRESS_WAIT_NS),
    ]
    return macro.Program(cycles, settle_ns=40.0, code=code, initial={WORD: ONE_ZERO}, tail_ns=WRITE_TAIL_NS)


def measures(program, reads=READS, writes=WRITES):
    lines = []
    for name, n, column, _ in reads:
        start = program.edge_ns(n) - 0.5
        for node in ("bl", "blb"):
            lines.append(f".meas tran {node}_{name} find v(xdut.{node}{column}) when v(xdut.sae)='vdd/2' td={start:.3f}n rise=1")
        lines += timing.latch_measures(name, f"xdut.xsa{column}", start)
        lines.append(f".meas tran sae_{name} trig v(clk) val='vdd/2' td={start:.3f}n rise=1 "
                     f"targ v(xdut.sae) val='vdd/2' td={start:.3f}n rise=1")
    for name, n in writes:
        start = program.edge_ns(n) - 0.5
        lines.append(f".meas tran pulse_{name} trig v(xdut.wl{WORD}) val='vdd/3' td={start:.3f}n rise=1 "
                     f"targ v(xdut.wl{WORD}) val='vdd/3' td={start:.3f}n fall=1")
        lines.append(f".meas tran flip_{name} trig v(xdut.wl{WORD}) val='vdd/3' td={start:.3f}n rise=1 "
                     f"targ v(xdut.xarray.xc{WORD}_15.q) val='vdd/2' td={start:.3f}n cross=1")
    return lines


def splits(found, reads=READS):
    """{read name: bitline split at sense enable in mV} with the sign that the stored bit gives, so
    a read of the wrong value comes out negative."""
    wanted = [f"{node}_{name}" for name, _, _, _ in reads for node in ("bl", "blb", "sae")]
    if missing := [name for name in wanted if name not in found]:
        raise macro.BenchError(f"no value for {', '.join(missing[:5])}")
    result = {}
    for name, _, _, stored in reads:
        difference = found[f"bl_{name}"] - found[f"blb_{name}"]
        result[name] = (difference if stored else -difference) * 1e3
    return result


def latch_splits(found, reads=READS):
    """{read name: latch split as the footer turns on, in mV}, signed as splits() signs it."""
    try:
        return {name: timing.latch_split_mv(found, name, stored) for name, _, _, stored in reads}
    except timing.TimingError as error:
        raise macro.BenchError(str(error)) from None


def weakest_flip_ns(trim):
    """The search's flip time of its weakest cell at the lowest code of the window, in ns. The cell
    flips slowest at that code, where the normal pulse is also longer than at the searched code, so
    a ratio of the searched code's pulse to this time errs on the safe side."""
    rows = [row for row in trim.rows if row.code == trim.lo]
    if len(rows) != 1:
        raise macro.BenchError(f"the search gave no single row for code {trim.lo}, the lowest of its window")
    flip = rows[0].flip_weak
    if not (math.isfinite(flip) and flip > 0):
        raise macro.BenchError(f"the search's weakest cell at code {trim.lo} has a flip time of {flip:g} ns")
    return flip


def write_figures(found, flip_weak_ns):
    """Pulse widths, flip times and their ratios, in ns and plain ratios. The flip ratio sets the
    normal pulse against the weakest cell's flip time from the search."""
    if missing := [f"{kind}_{name}" for name in ("normal", "stress") for kind in ("pulse", "flip") if f"{kind}_{name}" not in found]:
        raise macro.BenchError(f"no value for {', '.join(missing)}")
    pulse = {name: found[f"pulse_{name}"] * 1e9 for name in ("normal", "stress")}
    flip = {name: found[f"flip_{name}"] * 1e9 for name in ("normal", "stress")}
    for name, value in list(pulse.items()) + list(flip.items()):
        if not 0 < value < macro.PERIOD_NS / 2:
            raise macro.BenchError(f"write {name}: a pulse or flip time of {value:g} ns lies outside the high phase of CLK")
    return {
        "pulse_ns": pulse["normal"],
        "pulse_stress_ns": pulse["stress"],
        "pulse_ratio": pulse["stress"] / pulse["normal"],
        "t_flip_ns": flip["normal"],
        "t_flip_stress_ns": flip["stress"],
        "flip_weak_lo_ns": flip_weak_ns,
        "flip_ratio": pulse["normal"] / flip_weak_ns,
    }


def figures(found, flip_weak_ns):
    """The printed figures, in mV, ns and plain ratios."""
    bitline, latch = splits(found), latch_splits(found)
    return {
        "split_mv": min(latch.values()),
        "split_max_mv": max(bitline.values()),
        "split_code_mv": min(latch["code_one"], latch["code_zero"]),
        "split_lo_mv": min(latch["lo_one"], latch["lo_zero"]),
        "split_hi_mv": min(latch["hi_one"], latch["hi_zero"]),
        "sae_ns": max(found["sae_code_one"], found["sae_code_zero"]) * 1e9,
    } | write_figures(found, flip_weak_ns)


def body():
    writes_only = "--writes" in sys.argv[1:]
    result = macro.trim_code(flip_lo=True)
    macro.report("code", result.code)
    flip_weak = weakest_flip_ns(result)
    if writes_only:
        chosen = writes_program(result.code)
        lines = measures(chosen, [], WRITES_ONLY)
        periphery = COLUMNS
    else:
        chosen = program(result.code, result.lo, result.hi)
        lines = measures(chosen)
        periphery = READ_PERIPHERY
    saves = ["v(clk)", f"v(xdut.wl{WORD})", "v(xdut.sae)", f"v(xdut.xarray.xc{WORD}_15.q)"]
    saves += [f"v(xdut.{node}{column})" for column in COLUMNS for node in ("bl", "blb")]
    saves += [item for column in COLUMNS for item in timing.latch_saves(f"xdut.xsa{column}")]
    start = macro.cpu_seconds()
    log = macro.simulate(chosen, lines, saves, "replica timing", "replica", kept=KEPT, columns=periphery)
    macro.report("sim_cpu_s", macro.cpu_seconds() - start)
    found = macro.values(log, {line.split()[2].lower() for line in lines})
    for name, value in (write_figures(found, flip_weak) if writes_only else figures(found, flip_weak)).items():
        macro.report(name, value)


if __name__ == "__main__":
    macro.main(body)
