#!/usr/bin/env python3
"""Transistors against the model at the edge of the trim window."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import checker, macro  # noqa: E402
from trim import characterise, search  # noqa: E402

WORD = 15
BIT = 15
CODE_WAIT_NS = 200.0
SAMPLE_NS = 18.0
TAIL_NS = 19.0
PRELOAD_CODE = 7
ONES, ZEROS = 0xFFFF, 0x0000

# The accessed word and the column of one bit, with every column's periphery. The other cells
# only load idle bitlines.
KEPT = {(WORD, bit) for bit in range(macro.BITS)} | {(word, BIT) for word in range(macro.WORDS)}
COLUMNS = tuple(range(macro.BITS))


def window_codes(flags):
    """(failing, passing): the first failing code next to the model's window, below it if there is
    one, else above it, and the window's code beside it. failing is None when every code passes,
    and passing is then the window's lower end."""
    flags = [bool(flag) for flag in flags]
    if len(flags) != 8:
        raise macro.BenchError(f"expected 8 pass flags, got {len(flags)}")
    decision = search.decide(flags)
    if decision is None:
        raise macro.BenchError("no code passes on the model")
    _, lo, hi = decision
    if lo > 0:
        return lo - 1, lo
    if hi < 7:
        return hi + 1, hi
    return None, lo


def codes_to_run(flags):
    """The codes to simulate, in order. With no failing code, both ends of the window."""
    failing, passing = window_codes(flags)
    if failing is not None:
        return [failing, passing]
    _, lo, hi = search.decide([bool(flag) for flag in flags])
    return sorted({lo, hi})


def program(code):
    """Preload the complement at code 7 in normal mode, then in STRESS at code a write of zeros,
    which the weak halves resist, a read, a write of ones and a read."""
    cycles = [
        macro.Cycle(ce=1, we=1, address=WORD, data=ONES),
        macro.Cycle(ce=0, code=code, stress=1, wait_ns=CODE_WAIT_NS),
        macro.Cycle(ce=1, we=1, address=WORD, data=ZEROS),
        macro.Cycle(ce=1, we=0, address=WORD),
        macro.Cycle(ce=1, we=1, address=WORD, data=ONES),
        macro.Cycle(ce=1, we=0, address=WORD),
    ]
    return macro.powered_up(cycles, PRELOAD_CODE, tail_ns=TAIL_NS)


def measures(program):
    lines = []
    for n, cycle in enumerate(program.cycles):
        if not (cycle.ce and not cycle.we):
            continue
        edge = program.edge_ns(n)
        for bit in range(macro.BITS):
            lines.append(f".meas tran q_{n}_{bit} find v(q{bit}) at={edge + SAMPLE_NS:.3f}n")
            # the stored level just before the read, to tell a failed write from a failed read
            lines.append(f".meas tran cell_{n}_{bit} find v(xdut.xarray.xc{WORD}_{bit}.q) at={edge - 1.0:.3f}n")
    return lines


def score(program, found, vdd):
    """(bits right, bits stored right) over every read of the program. A level counts only beyond
    30 % of the swing from the wrong rail. A missing or unreadable level raises."""
    right = stored = 0
    for n, data in checker.expected(program).items():
        if data is None:
            raise macro.BenchError(f"cycle {n} reads a word that was never written")
        for bit in range(macro.BITS):
            want = (data >> bit) & 1
            for name in (f"q_{n}_{bit}", f"cell_{n}_{bit}"):
                level = found.get(name)
                if not isinstance(level, (int, float)) or level != level:
                    raise macro.BenchError(f"no level for {name}")
                good = level > 0.7 * vdd if want else level < 0.3 * vdd
                if name.startswith("q_"):
                    right += good
                else:
                    stored += good
    return right, stored


def read_bits(program):
    return macro.BITS * len(checker.expected(program))


def weak_cell(name, devices, row, sigmas):
    """A cell whose written half (on bl, which a write of 0 pulls low) and held half carry the
    three-sigma displacement that most lowers the write trip point at this code."""
    steps = weakest_steps(devices, row, sigmas)
    lines = []
    for side in characterise.SIDES:
        lines += characterise.displaced(f"{name}_{side}", devices, steps[side])
    lines += [f".subckt {name} bl blb wl vdd vss",
              f"X1 qb q bl wl vdd vss {name}_own",
              f"X2 q qb blb wl vdd vss {name}_other",
              f".ends {name}"]
    return lines


def weakest_steps(devices, row, sigmas):
    try:
        return characterise.weakest_writer(devices, row.wtp_shifts, sigmas)
    except characterise.CharacteriseError as error:
        raise macro.BenchError(f"code {row.code}: {error}") from None


def with_weak_word(text, cell_lines, name):
    """The deck with the accessed word's 16 cells replaced by the weak cell."""
    pattern = re.compile(rf"^(XC{WORD}_\d+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+)sram_cell\s*$", re.M)
    text, count = pattern.subn(rf"\g<1>{name}", text)
    if count != macro.BITS:
        raise macro.BenchError(f"replaced {count} cells of word {WORD}, expected {macro.BITS}")
    lines = text.split("\n")
    includes = [n for n, line in enumerate(lines) if line.startswith(".include")]
    if len(includes) != 2:
        raise macro.BenchError("the deck does not start with the header and the netlist")
    return "\n".join(lines[:includes[-1] + 1] + cell_lines + lines[includes[-1] + 1:])


def transistor_run(code, row, devices, sigmas):
    """(bits right, bits stored right, CPU seconds) of the program at code with the weak word."""
    chosen = program(code)
    lines = measures(chosen)
    saves = ["v(clk)", f"v(xdut.wl{WORD})"] + [f"v(q{bit})" for bit in range(macro.BITS)]
    saves += [f"v(xdut.xarray.xc{WORD}_{bit}.q)" for bit in range(macro.BITS)]
    name = f"edge_weak{code}"
    cell = weak_cell(name, devices, row, sigmas)
    before = macro.cpu_seconds()
    for tolerance in macro.TOLERANCES:
        text = macro.deck(chosen, lines, saves, f"edge of the trim window, code {code}", tolerance=tolerance,
                          kept=KEPT, columns=COLUMNS)
        try:
            log = macro.run(with_weak_word(text, cell, name), f"edge{code}")
            break
        except macro.BenchError as error:
            if "timestep too small" not in str(error).lower() or tolerance == macro.TOLERANCES[-1]:
                raise
            print(f"edge{code}: ngspice stopped on its time step; running again with the next tolerance", flush=True)
    found = macro.values(log, {line.split()[2].lower() for line in lines})
    right, stored = score(chosen, found, macro.vdd())
    return right, stored, macro.cpu_seconds() - before


def body():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise macro.BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # characterise and pass every code in closed form
    try:
        rows, _ = search.characterised(folder / "search", header, netlist, nominal=False)
        devices = characterise.half_devices(pathlib.Path(netlist).read_text())
        sigmas = characterise.kit_sigmas()
    except (search.SearchError, characterise.CharacteriseError) as error:
        raise macro.BenchError(str(error)) from None
    search.report_rows(rows)
    flags = [row.passes for row in rows]
    for code, flag in enumerate(flags):
        print(f"model_pass{code} = {int(flag)}", flush=True)

    # pick the codes at the window's edge
    failing, passing = window_codes(flags)
    print(f"failing_codes = {flags.count(False)}", flush=True)
    if failing is None:
        print("no code fails on the model; both ends of the window are run", flush=True)
    else:
        print(f"failing_code = {failing}\npassing_code = {passing}", flush=True)

    # write and read the weak word at each code
    for code in codes_to_run(flags):
        right, stored, cpu = transistor_run(code, rows[code], devices, sigmas)
        passes = right == read_bits(program(code))
        print(f"bits_right{code} = {right}\nbits_stored{code} = {stored}\ntransistor_pass{code} = {int(passes)}\n"
              f"agree{code} = {int(passes == flags[code])}", flush=True)
        macro.report(f"sim_cpu{code}_s", cpu)
    macro.report("edge_cpu_s", macro.cpu_seconds())


if __name__ == "__main__":
    macro.main(body)
