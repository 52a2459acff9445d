#!/usr/bin/env python3
"""Array standby leakage per bit, word lines low and bitlines precharged, from a transient."""

import os
import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import macro

SETTLE_NS, STOP_NS = 20.0, 40.0


def deck():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise macro.BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this bench through signoff")
    rows = " ".join(f"wl{r}" for r in range(macro.WORDS))
    columns = " ".join(f"bl{c} blb{c}" for c in range(macro.BITS))
    lines = ["* array standby leakage", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{macro.ROOT / "cells" / "sram_array.sp"}"',
             "Vcell vdd_cell 0 {vdd}", "Vbit vdd_bit 0 {vdd}",
             f"Xarray {rows} {columns} vdd_cell 0 sram_array"]
    lines += [f"Vwl{r} wl{r} 0 0" for r in range(macro.WORDS)]
    lines += [f"Vbl{c} bl{c} vdd_bit 0\nVblb{c} blb{c} vdd_bit 0" for c in range(macro.BITS)]
    # Set every cell to the checkerboard; an unset cell could start at its metastable point.
    for r in range(macro.WORDS):
        data = macro.checkerboard(r)
        for c in range(macro.BITS):
            high = (data >> c) & 1
            lines.append(f".ic v(xarray.xc{r}_{c}.q)={{{high}*vdd}} v(xarray.xc{r}_{c}.qb)={{{1 - high}*vdd}}")
    lines += [".save i(vcell) i(vbit)", f".tran 50p {STOP_NS}n",
              f".meas tran i_cell avg i(vcell) from={SETTLE_NS}n to={STOP_NS}n",
              f".meas tran i_bit avg i(vbit) from={SETTLE_NS}n to={STOP_NS}n", ".end"]
    return "\n".join(lines) + "\n"


def per_bit_na(found):
    """Standby current per bit in nA: both supplies deliver current, which ngspice reads as negative."""
    return -(found["i_cell"] + found["i_bit"]) / (macro.WORDS * macro.BITS) * 1e9


def body():
    log = macro.run(deck(), "leak")
    macro.report("leak_na_per_bit", per_bit_na(macro.values(log, {"i_cell", "i_bit"})))


if __name__ == "__main__":
    macro.main(body)
