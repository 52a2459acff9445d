#!/usr/bin/env python3
"""STRESS screen at sort against the cold corner."""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import macro
from trim import characterise, measure, screen, search, timing

COLD_TEMP = -40.0


def pulse(folder, header, netlist, rows, code, temp, stress):
    """The write pulse in ns at code, from the search's write loop in STRESS or in normal mode."""
    loads = [row.vwl_load for row in rows]
    found = timing.loop(folder, header, netlist, loads, codes=(code,), vdd=search.SORT_VDD, temp=temp, stress=stress,
                        name="loop_stress" if stress else "loop_normal")
    return found[code]["pulse_stress" if stress else "pulse"]


def figures(passing_warm, shift, cold_threshold):
    """The printed figures in mV."""
    return {
        "stress_pass_mv": passing_warm * 1e3,
        "cold_shift_mv": shift * 1e3,
        "cold_threshold_mv": cold_threshold * 1e3,
        "screen_mv": screen.screen_margin(passing_warm, shift, cold_threshold) * 1e3,
    }


def body():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise macro.BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this bench through signoff")
    start = macro.cpu_seconds()

    # code fused at sort, and the figures of every code there
    sort = macro.sort_code()
    code = sort.code
    macro.report("code", code)
    warm = sort.rows

    # static margins at -40 C on the sort supply
    try:
        cold, _ = search.static_rows(folder / "cold", header, netlist, search.SORT_VDD, COLD_TEMP)
    except search.SearchError as error:
        raise macro.BenchError(f"cold margins: {error}") from None
    for row_warm, row_cold in zip(warm, cold):
        macro.report(f"cold_shift{row_warm.code}_mv", screen.cold_shift(warm, cold, row_warm.code) * 1e3)

    # pulses, then the trip points that just pass them
    try:
        stress_pulse = pulse(folder / "warm", header, netlist, warm, code, search.SORT_TEMP, 1)
        normal_pulse = pulse(folder / "cold", header, netlist, cold, code, COLD_TEMP, 0)
        macro.report("pulse_stress_ns", stress_pulse)
        macro.report("pulse_cold_ns", normal_pulse)
        passing_warm = screen.trip_points(folder / "warm", header, netlist, warm, {("stress", code): stress_pulse},
                                          search.SORT_VDD, search.SORT_TEMP, name="pass")[("stress", code)]
        cold_threshold = screen.trip_points(folder / "cold", header, netlist, cold, {("normal", code): normal_pulse},
                                            search.SORT_VDD, COLD_TEMP, name="pass")[("normal", code)]
    except (screen.ScreenError, timing.TimingError, characterise.CharacteriseError, measure.MeasureError) as error:
        raise macro.BenchError(str(error)) from None
    shift = screen.cold_shift(warm, cold, code)
    for name, value in figures(passing_warm, shift, cold_threshold).items():
        macro.report(name, value)
    macro.report("screen_cpu_s", macro.cpu_seconds() - start)


if __name__ == "__main__":
    macro.main(body)
