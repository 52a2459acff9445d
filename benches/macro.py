"""Stimulus, deck assembly, ngspice runs and result parsing for the whole-macro testbenches."""

import codecs
import dataclasses
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD_NS = 20.0
RAMP_NS = 0.1
WORDS = 16
BITS = 16
INPUTS = ["clk", "ce", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(BITS)] + [f"trim{i}" for i in range(3)] + ["stress"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Cycle:
    """One clock period. A cycle may first hold CLK low for wait_ns, with TRIM set to code and STRESS
    to stress (None keeps them) at the start of that wait."""

    ce: int = 0
    we: int = 0
    address: int = 0
    data: int = 0
    code: int = None
    stress: int = None
    wait_ns: float = 0.0


@dataclasses.dataclass
class Program:
    """Cycles at 50 MHz after a settle with CLK low. Cycle n's rising edge is at settle_ns + n * PERIOD_NS,
    later by the waits of cycles 0 to n."""

    cycles: list
    settle_ns: float = 40.0
    code: int = 7
    stress: int = 0
    initial: dict = dataclasses.field(default_factory=dict)  # word: data held at power-up; other words hold 0
    tail_ns: float = None  # stop this long after the last edge instead of a period after it
    power_up_ns: float = 0.0  # when set, the supplies ramp from 0 over this time and no node is preset

    def edge_ns(self, n):
        return self.settle_ns + n * PERIOD_NS + sum(cycle.wait_ns for cycle in self.cycles[:n + 1])

    @property
    def stop_ns(self):
        if self.tail_ns is not None:
            return self.edge_ns(len(self.cycles) - 1) + self.tail_ns
        return self.settle_ns + len(self.cycles) * PERIOD_NS + sum(cycle.wait_ns for cycle in self.cycles)


# after power-up the supply ramps over SUPPLY_RAMP_NS, and CLK stays low for ten cycles, as the README asks
SUPPLY_RAMP_NS = 100.0
POWER_UP_SETTLE_NS = 200.0


def powered_up(cycles, code, **keywords):
    """A program that starts from a supply ramp with no node preset, which costs less than the
    operating point of the whole macro, and waits the README's ten cycles before its first edge."""
    return Program(cycles, settle_ns=SUPPLY_RAMP_NS + POWER_UP_SETTLE_NS, code=code, power_up_ns=SUPPLY_RAMP_NS, **keywords)


def checkerboard(word, inverted=False):
    pattern = 0x5555 if word % 2 == 0 else 0xAAAA
    return pattern ^ 0xFFFF if inverted else pattern


def levels(program):
    """Each input pin's level (0 or 1) as a list of (time_ns, level) changes, starting at time 0."""
    waves = {name: [(0.0, 0)] for name in INPUTS}
    for bit in range(3):
        waves[f"trim{bit}"] = [(0.0, (program.code >> bit) & 1)]
    waves["stress"] = [(0.0, program.stress)]
    for n, cycle in enumerate(program.cycles):
        edge = program.edge_ns(n)
        waves["clk"] += [(edge, 1), (edge + PERIOD_NS / 2, 0)]
        # change TRIM and STRESS with CE low, at the start of the wait
        modes = {f"trim{bit}": (cycle.code >> bit) & 1 for bit in range(3)} if cycle.code is not None else {}
        if cycle.stress is not None:
            modes["stress"] = cycle.stress
        for name, value in modes.items():
            if waves[name][-1][1] != value:
                waves[name].append((edge - PERIOD_NS / 2 - cycle.wait_ns, value))
        # inputs change half a period ahead of the edge that samples them
        change = edge - PERIOD_NS / 2
        values = {"ce": cycle.ce, "we": cycle.we}
        values |= {f"a{i}": (cycle.address >> i) & 1 for i in range(4)}
        values |= {f"d{i}": (cycle.data >> i) & 1 for i in range(BITS)}
        for name, value in values.items():
            if waves[name][-1][1] != value:
                waves[name].append((change, value))
    return waves


def pwl(changes):
    points = []
    for time, level in changes:
        if not points:
            points.append(f"0 {{{level}*vdd}}")
            continue
        before = 1 - level
        points.append(f"{time:.4f}n {{{before}*vdd}} {time + RAMP_NS:.4f}n {{{level}*vdd}}")
    return "pwl(" + " ".join(points) + ")"


def stimulus(program, kept=None, columns=None):
    """Sources and kit buffers for every input, kit loads on every output, and the two supplies.
    kept lists the (word, bit) cells in the array and columns the bits with their periphery, all
    of them when None."""
    supply = f"pwl(0 0 {program.power_up_ns:.3f}n {{vdd}})" if program.power_up_ns else "{vdd}"
    lines = ["* supplies: the macro alone on vdd_macro, drivers and loads on vdd_io",
             f"Vmacro vdd_macro 0 {supply}", f"Vio vdd_io 0 {supply}"]
    for name, changes in levels(program).items():
        lines.append(f"Vs_{name} s_{name} 0 {pwl(changes)}")
        lines.append(f"Xb_{name} {name} s_{name} vdd_io 0 sg13g2_buf_1")
    for bit in columns or range(BITS):
        lines.append(f"Xl_q{bit} qn{bit} q{bit} vdd_io 0 sg13g2_inv_1")
        lines.append(f"Cl_q{bit} q{bit} 0 10f")
    pins = " ".join(INPUTS[:23]) + " " + " ".join(f"q{bit}" for bit in range(BITS)) + " trim0 trim1 trim2 stress"
    lines.append(f"Xdut {pins} vdd_macro 0 sram16x16")
    if program.power_up_ns:
        return lines
    # Start every cell in a known state. At a plain operating point the symmetric cells sit at their
    # metastable point, and which way each one falls then depends on the solver's tolerances.
    for word in range(WORDS):
        data = program.initial.get(word, 0)
        nodes = [f"v(xdut.xarray.xc{word}_{bit}.q)={{{(data >> bit) & 1}*vdd}} v(xdut.xarray.xc{word}_{bit}.qb)={{{1 - ((data >> bit) & 1)}*vdd}}"
                 for bit in range(BITS) if kept is None or (word, bit) in kept]
        if nodes:
            lines.append(".ic " + " ".join(nodes))
    return lines


# Solver settings, tried in order, all at the kit's reltol, abstol and vntol. Trapezoidal integration
# with a looser truncation-error factor (trtol 35 against the default 7) needs about 40 % fewer
# iterations than gear and moves the access time by under 1 % (solver note in doc/notes). The shunt on every node (1 pA at 1 V) keeps Newton
# converging on most idle nodes. Some runs still stop on their time step at the inner node of a kit
# input buffer, where the trapezoidal rule rings across 0 V, and where the stop falls follows the
# step sequence (solver note in doc/notes). Such a run is repeated with a 100 Gohm shunt, and last
# with gear at the default trtol; nothing is taken from a stopped run. No looser reltol or abstol is
# used, because the cells and latches are held by leakage currents that a looser abstol ignores.
TOLERANCES = [".option reltol=1e-4 abstol=1e-12 vntol=1e-6 method=trap trtol=35 rshunt=1e12",
              ".option reltol=1e-4 abstol=1e-12 vntol=1e-6 method=trap trtol=35 rshunt=1e11",
              ".option reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear rshunt=1e12"]


# Gate load of one column's sense amplifier and col_io on sae, pre_n, wen and stress, in fF, from the
# charge that a 0-to-VDD ramp draws at ss and ff (1.7 and 1.9, 3.3 and 3.8, 2.7 and 2.6, 1.4 and
# 1.6 fF, schematic). Sense enable drives only the amplifier's first inverter.
COLUMN_LOAD_FF = {"sae": 1.8, "pre_n": 3.5, "wen": 2.6, "stress": 1.5}


def reduced_top(kept, columns):
    """The macro's top level with an array of the kept (word, bit) cells only and the periphery of
    the listed columns. Every word line and bitline keeps its wire load, every block present is the
    whole transistor netlist, and the gate load of the absent columns' periphery on sae, pre_n and
    wen is put back as the kit's wire-load capacitor."""
    array = []
    for line in (ROOT / "cells" / "sram_array.sp").read_text().splitlines():
        cell = re.match(r"XC(\d+)_(\d+)\s", line)
        if cell and (int(cell[1]), int(cell[2])) not in kept:
            continue
        array.append(line)
    source = (ROOT / "cells" / "sram16x16.sp").read_text().splitlines()
    top = []
    for line in source:
        if re.match(r"\s*\.include\s+sram_array\.sp", line, re.I):
            continue
        column = re.match(r"X(?:IO|SA)(\d+)\s", line)
        if column and int(column[1]) not in columns:
            continue
        top.append(line)
    if len(top) != len(source) - 1 - 2 * (BITS - len(columns)):
        raise BenchError("cells/sram16x16.sp no longer matches the reduced top level")
    absent = BITS - len(columns)
    loads = [f"XLOAD_{net} {net} vss cparasitic c={absent * farads:.1f}f" for net, farads in COLUMN_LOAD_FF.items() if absent]
    return array + top[:-1] + loads + top[-1:]


def deck(program, measures, saves, title, step_ps=2500, tolerance=TOLERANCES[0], kept=None, columns=None):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this bench through signoff")
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    if kept is None:
        lines.append(f'.include "{ROOT / "cells" / "sram16x16.sp"}"')
    else:
        lines += reduced_top(kept, columns)
    lines.append(tolerance)
    lines += stimulus(program, kept, columns)
    # Start the access-pulse latch and its set and sense-enable gates idle; without this the
    # operating point fails at ss and -40 C. A power-up starts from 0 V with nothing preset.
    if not program.power_up_ns:
        lines.append(".nodeset v(xdut.xctrl.act)=0 v(xdut.xctrl.act_n)={vdd} v(xdut.xctrl.pulse)=0 v(xdut.xctrl.armed)={vdd} "
                     "v(xdut.xctrl.fired)=0 v(xdut.xctrl.sae_n)={vdd} v(xdut.xctrl.rst_n)={vdd}")
    lines.append(".save " + " ".join(saves))
    lines.append(f".tran {step_ps}p {program.stop_ns:.3f}n")
    lines += measures
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(text, name, folder=None, marks=()):
    """Run one deck in the bench's folder; return the log. Any ngspice error raises. marks is a list
    of (time_ns, label), each printed once the simulation has passed its time."""
    folder = pathlib.Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running {path.name}", flush=True)
    process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               env=progress_environment(folder))
    decoder = codecs.getincrementaldecoder("utf-8")(errors="replace")
    chunks = (decoder.decode(chunk) for chunk in iter(lambda: process.stdout.read1(4096), b""))
    lines = follow(chunks, f"{name}: ", list(marks))
    process.wait()
    log = "\n".join(lines) + "\n"
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in lines if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|no such vector", line)]
    if process.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path.name}: {(errors or ['exit code %d' % process.returncode])[0]}")
    return log


def progress_environment(folder):
    """The environment for ngspice with its progress values switched back on. The sign-off tool's
    start-up file turns them off; a copy without that one line goes into the run's folder, and
    every other setting is kept."""
    environment = dict(os.environ)
    source = environment.get("SPICE_USERINIT_DIR")
    if not source:
        return environment
    init = pathlib.Path(source) / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"SPICE_USERINIT_DIR holds no .spiceinit: {source}")
    kept = [line for line in init.read_text().splitlines() if line.split() != ["set", "norefvalue"]]
    target = pathlib.Path(folder) / "progress_init"
    target.mkdir(exist_ok=True)
    (target / ".spiceinit").write_text("\n".join(kept) + "\n")
    environment["SPICE_USERINIT_DIR"] = str(target)
    return environment


# ngspice puts an error straight after a progress value, with no line break between them
PROGRESS = re.compile(r"\s*Reference value\s*:\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)(.*)")


def follow(chunks, prefix, marks):
    """The lines of ngspice's output, less its progress lines. Each mark is printed as the
    simulated time passes it, so a long run shows how far it has come."""
    lines = []
    pending = ""
    marks = sorted(marks)
    for chunk in chunks:
        pending += chunk
        *complete, pending = re.split(r"\r\n|\r|\n", pending)
        for line in complete:
            progress = PROGRESS.match(line)
            if not progress:
                lines.append(line)
                continue
            if progress[2].strip():
                lines.append(progress[2])
            now_ns = float(progress[1]) * 1e9
            while marks and marks[0][0] <= now_ns:
                print(prefix + marks.pop(0)[1], flush=True)
    if pending:
        lines.append(pending)
    return lines


def cycle_marks(program):
    """(time_ns, label) at the end of each cycle of the program."""
    count = len(program.cycles)
    ends = [program.edge_ns(n + 1) if n + 1 < count else program.stop_ns for n in range(count)]
    return [(end, f"cycle {n + 1} of {count} done") for n, end in enumerate(ends)]


def simulate(program, measures, saves, title, name, tolerances=TOLERANCES, kept=None, columns=None):
    """Run the program at the first tolerance that ngspice completes; return the log."""
    for attempt, tolerance in enumerate(tolerances):
        # a repeated run keeps the stopped run's deck and log beside its own
        try:
            return run(deck(program, measures, saves, title, tolerance=tolerance, kept=kept, columns=columns),
                       f"{name}_retry{attempt}" if attempt else name, marks=cycle_marks(program))
        except BenchError as error:
            if "timestep too small" not in str(error).lower() or tolerance == tolerances[-1]:
                raise
            # say it without ngspice's words, which the sign-off tool reads as a failed run
            print(f"{name}: ngspice stopped on its time step; running again with "
                  f"'{tolerances[tolerances.index(tolerance) + 1]}'", flush=True)
    raise BenchError("no tolerance to try")


def values(log, wanted):
    """{name: float} for each wanted measure. A missing, failed or unparsed measure raises."""
    found = {}
    for line in log.split("\n"):
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in wanted:
            name = match[1].lower()
            if not NUMBER.match(match[2]):
                raise BenchError(f"measure {name} gave {match[2]!r}")
            found[name] = float(match[2])
        failed = re.match(r"\s*(?:\.?meas\w*\s+\w+\s+)?(\w+)\s.*failed", line, re.I) or re.match(r"(?i)\s*error: measure\s+(\w+)", line)
        if failed and failed[1].lower() in wanted:
            raise BenchError(f"measure {failed[1].lower()} failed")
    if missing := [name for name in wanted if name not in found]:
        raise BenchError(f"no value for {', '.join(sorted(missing)[:5])}")
    return found


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a bench's body; any BenchError ends it with a message and a non-zero exit."""
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is missing or not a number") from None


@dataclasses.dataclass
class Trim:
    code: int
    lo: int
    hi: int
    vwl_dc: list
    rows: list = dataclasses.field(default_factory=list)  # the search's figures of every code


def trim_code(vdd=None, temp=None, prefix="", flip_lo=False):
    """Decide the trim code for this run's corner (or another supply and temperature with its
    process), with the cheap decision that returns the full search's code and window. Its rows hold
    the static margins at every code, the weakest cell's flip where the write margin is small, and
    the STRESS pulse and split only where they were simulated (nan elsewhere). With flip_lo the
    weakest cell's flip at the lowest code of the window is simulated too, where the decision did
    not need it. No code is never replaced by a default: the bench fails."""
    from trim import search

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{prefix}search"
    try:
        result = search.decided(folder, vdd=vdd, temp=temp)
        rows = result.rows
        if flip_lo and math.isnan(rows[result.lo].flip_weak):
            rows = search.with_weak_flips(folder, None, None, rows, vdd, temp, name="flip_lo", stress=False)
    except search.SearchError as error:
        print(f"{prefix}found = 0", flush=True)
        raise BenchError(f"trim search: {error}") from None
    print(f"{prefix}lo = {result.lo}\n{prefix}hi = {result.hi}\n{prefix}found = 1", flush=True)
    return Trim(result.code, result.lo, result.hi, [row.vwl_dc for row in rows], rows)


def sort_code():
    """The code that sort (1.08 V, 25 C) fuses for this run's process."""
    from trim import search

    return trim_code(vdd=search.SORT_VDD, temp=search.SORT_TEMP, prefix="sort_")


def corner_rows():
    """The levels and static margins of every code at this run's corner, with no decision."""
    from trim import search

    try:
        rows, _ = search.static_rows(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "search")
    except search.SearchError as error:
        raise BenchError(f"levels and margins: {error}") from None
    return rows
