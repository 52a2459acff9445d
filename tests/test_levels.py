"""The levels testbench's own measurements, run on an ideal word-line level with known steps."""

import pathlib
import re

import pytest

from benches import macro

ROOT = pathlib.Path(__file__).resolve().parent.parent
ORDER = [0, 7, 6, 5, 4, 3, 2, 1]
NAMES = {"span_mv", "min_step_mv", "settle_ns", "istring_ua"} | {f"vwl_dc{code}" for code in range(8)} | {f"vwl_load{code}" for code in range(8)}


def measuring_part():
    """The levels testbench less its circuit: parameters, options, measures and the control block."""
    kept, control = [], False
    for line in (ROOT / "benches" / "levels.sp").read_text().splitlines()[1:]:
        control = control or line.lower().startswith(".control")
        if control or re.match(r"\.(param|meas|option)", line, re.I) or (kept and kept[-1].startswith(".meas") and line.startswith("+")):
            kept.append(line)
        control = control and not line.lower().startswith(".endc")
    return kept


def ideal_deck(levels, dip=0.010):
    """A word-line level that ramps up after 100 ns, steps to each code's level 10 ns into its slot,
    and dips by `dip` from 1 ns into each slot's last pulse."""
    points = ["0 0", "100n 0", f"150n {levels[0]}"]
    for slot, code in enumerate(ORDER):
        start = 100 + 340 * slot
        if slot:
            points.append(f"{start}n {levels[ORDER[slot - 1]]} {start + 10}n {levels[code]}")
        last = start + 150 + 9 * 20
        points.append(f"{last}n {levels[code]} {last + 1}n {levels[code] - dip} {last + 2}n {levels[code]}")
    lines = ["* ideal levels", ".param vdd=1.2", "Vvwl vwl 0 pwl(" + " ".join(points) + ")",
             "Vbank vdd_bank 0 1.2", "Rstring vdd_bank 0 10k"]
    return "\n".join(lines + measuring_part() + [".end"]) + "\n"


def run(tmp_path, levels):
    log = macro.run(ideal_deck(levels), "levels_ideal", tmp_path)
    return macro.values(log, NAMES)


def test_levels_known_answer(tmp_path):
    levels = [0.92 + 0.04 * code for code in range(8)]
    levels[3] = 1.025
    found = run(tmp_path, levels)
    assert found["span_mv"] == pytest.approx(280, abs=0.5)
    assert found["min_step_mv"] == pytest.approx(25, abs=0.5)
    assert found["vwl_dc3"] == pytest.approx(1.025, abs=1e-4)
    assert found["vwl_load5"] == pytest.approx(1.12 - 0.010, abs=1e-4)
    assert found["istring_ua"] == pytest.approx(120, rel=0.01)
    assert found["settle_ns"] == pytest.approx(50 * (1 - 0.001 / 0.92), abs=0.2)


def test_levels_not_monotonic_gives_a_negative_step(tmp_path):
    levels = [0.92 + 0.04 * code for code in range(8)]
    levels[5] = 1.07
    assert run(tmp_path, levels)["min_step_mv"] == pytest.approx(-10, abs=0.5)


def test_levels_missing_measure_fails(tmp_path):
    text = ideal_deck([0.92 + 0.04 * code for code in range(8)]).replace("meas tran vwl_dc3 ", "* meas tran vwl_dc3 ")
    with pytest.raises(macro.BenchError):
        macro.values(macro.run(text, "levels_garbled", tmp_path), NAMES)
