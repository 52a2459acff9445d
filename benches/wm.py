#!/usr/bin/env python3
"""Write trip point of one bitcell at the code that the trim search returns."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import at_code  # noqa: E402
from trim import measure  # noqa: E402


def wm_mv(log):
    found = measure.printed_values(log, {"s_bl", "s_blb", "start_gap", "wtp_bl", "wtp_blb", "wm"})
    if found["start_gap"] <= 0:
        raise measure.MeasureError("the cell did not start holding q high")
    if not (0 < found["s_bl"] <= 1 and 2 < found["s_blb"] <= 3):
        raise measure.MeasureError("a side flipped outside its own part of the sweep")
    return 1e3 * found["wm"]


if __name__ == "__main__":
    sys.exit(at_code.main("wm", "write trip point at the searched code", "vwl_load", lambda row: row.vwl_load, wm_mv))
