#!/usr/bin/env python3
"""Read SNM of one bitcell at the code that the trim search returns."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import characterise, measure, search  # noqa: E402


def deck(header, netlist, level):
    """The snm testbench on this sample's header and netlist, with the word line at level."""
    lines = (ROOT / "benches" / "snm.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.include\s+\S*cells/", line, re.I):
            continue
        if re.match(r"\s*\.param\s+vwl\s*=", line, re.I):
            line = f".param vwl={level:.6f}"
        body.append(line)
    return ["* read SNM at the searched code", f'.include "{header}"', f'.include "{netlist}"'] + body


def snm_mv(log):
    found = measure.printed_values(log, {"upper", "lower", "points_inside", "snm"})
    if found["points_inside"] < 100:
        raise measure.MeasureError("the butterfly has too few points between the rails")
    return 1e3 * found["snm"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = search.search(folder / "search")
        search.report(result.rows, result)
        level = result.rows[result.code].vwl_dc
        log = characterise.run_log(folder, "snm", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], level))
        value = snm_mv(log)
    except (search.SearchError, characterise.CharacteriseError, measure.MeasureError, KeyError) as error:
        print(f"snm failed: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
