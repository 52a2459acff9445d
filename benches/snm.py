#!/usr/bin/env python3
"""Read SNM of one bitcell at the code that the trim search returns."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import at_code  # noqa: E402
from trim import measure  # noqa: E402


def snm_mv(log):
    found = measure.printed_values(log, {"upper", "lower", "points_inside", "snm"})
    if found["points_inside"] < 100:
        raise measure.MeasureError("the butterfly has too few points between the rails")
    return 1e3 * found["snm"]


if __name__ == "__main__":
    sys.exit(at_code.main("snm", "read SNM at the searched code", "vwl", lambda row: row.vwl_dc, snm_mv))
