#!/usr/bin/env python3
"""Margins at this corner's supply and temperature with the code that sort fuses."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import characterise, measure, search  # noqa: E402


def margins_mv(row):
    """(read, write) margins of the weakest of 256 cells, SNM and trip point less three sigma, in mV."""
    return 1e3 * (row.snm - 3 * row.snm_sigma), 1e3 * (row.wtp - 3 * row.wtp_sigma)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        fused = search.search(folder / "sort", vdd=search.SORT_VDD, temp=search.SORT_TEMP)
        print(f"sort_lo = {fused.lo}\nsort_hi = {fused.hi}\ncode = {fused.code}", flush=True)
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        here = search.levels(folder / "corner", header, netlist)
        rows = characterise.characterise(folder / "corner", header, netlist, here)
        read, write = margins_mv(rows[fused.code])
    except (search.SearchError, characterise.CharacteriseError, measure.MeasureError, KeyError) as error:
        print(f"sort failed: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {read:.3f}")
    print(f"wm_mv = {write:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
