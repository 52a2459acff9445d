#!/usr/bin/env python3
"""Write cliffs at every code, at sort and at -40 C."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import macro
from trim import characterise, measure, screen, search, timing

COLD_TEMP = -40.0


def per_code(warm, cold):
    """Printed figures in mV per code: the cliffs in both modes at 25 C, the normal cliff at -40 C,
    the cold shift, and how far a STRESS write at 25 C lies above the cold shift and the cold cliff."""
    found = {}
    for row_warm, row_cold in zip(warm, cold):
        if row_warm.code != row_cold.code:
            raise macro.BenchError("the warm and cold rows hold different codes")
        code = row_warm.code
        shift = screen.cold_shift(warm, cold, code)
        found |= {
            f"cliff{code}_mv": row_warm.cliff * 1e3,
            f"stress_cliff{code}_mv": row_warm.stress_cliff * 1e3,
            f"cold_cliff{code}_mv": row_cold.cliff * 1e3,
            f"cold_shift{code}_mv": shift * 1e3,
            f"stress_over_shift{code}_mv": (row_warm.stress_cliff - row_warm.cliff - shift) * 1e3,
            f"screen{code}_mv": screen.screen_margin(row_warm.stress_cliff, shift, row_cold.cliff) * 1e3,
        }
    return found


def body():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise macro.BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this bench through signoff")
    start = macro.cpu_seconds()
    found = {}
    try:
        for temp, name in ((search.SORT_TEMP, "warm"), (COLD_TEMP, "cold")):
            rows, _ = search.static_rows(folder / name, header, netlist, search.SORT_VDD, temp)
            found[name] = screen.with_cliffs(folder / name, header, netlist, rows, search.SORT_VDD, temp)
    except (search.SearchError, screen.ScreenError, timing.TimingError, characterise.CharacteriseError,
            measure.MeasureError) as error:
        raise macro.BenchError(str(error)) from None
    for name, value in per_code(found["warm"], found["cold"]).items():
        macro.report(name, value)
    macro.report("cliffs_cpu_s", macro.cpu_seconds() - start)


if __name__ == "__main__":
    macro.main(body)
