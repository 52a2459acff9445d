#!/usr/bin/env python3
"""Write trip point of one bitcell at the code that the trim search returns."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import characterise, measure, search  # noqa: E402


def deck(header, netlist, level):
    """The wm testbench on this sample's header and netlist, with the word line at the loaded level."""
    lines = (ROOT / "benches" / "wm.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.include\s+\S*cells/", line, re.I):
            continue
        if re.match(r"\s*\.param\s+vwl_load\s*=", line, re.I):
            line = f".param vwl_load={level:.6f}"
        body.append(line)
    return ["* write trip point at the searched code", f'.include "{header}"', f'.include "{netlist}"'] + body


def wm_mv(log):
    found = measure.printed_values(log, {"s_bl", "s_blb", "start_gap", "wtp_bl", "wtp_blb", "wm"})
    if found["start_gap"] <= 0:
        raise measure.MeasureError("the cell did not start holding q high")
    if not (0 < found["s_bl"] <= 1 and 2 < found["s_blb"] <= 3):
        raise measure.MeasureError("a side flipped outside its own part of the sweep")
    return 1e3 * found["wm"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = search.search(folder / "search")
        search.report(result.rows, result)
        level = result.rows[result.code].vwl_load
        log = characterise.run_log(folder, "wm", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], level))
        value = wm_mv(log)
    except (search.SearchError, characterise.CharacteriseError, measure.MeasureError, KeyError) as error:
        print(f"wm failed: {error}", file=sys.stderr)
        return 1
    print(f"wm_mv = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
