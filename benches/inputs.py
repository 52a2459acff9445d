#!/usr/bin/env python3
"""Setup and hold of the macro's inputs."""

import dataclasses
import math
import os
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import macro  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
STATED = ROOT / "benches" / "input_timing.toml"
INPUTS = ("ce", "we", "a", "d")
KINDS = ("setup", "hold")
DIRECTIONS = ("rise", "fall")

# The control's pulse, precharge and sense enable are over about 4 ns after the edge at ss, and
# the latches need little of the low phase, so a cycle lasts 8 ns instead of the macro's 20 ns.
PERIOD_NS = 8.0
HIGH_NS = 5.0
FIRST_EDGE_NS = 4.0
PRESET_NS = 1.5

# Each source ramps in 20 ps, so that a window narrower than the kit buffer's own edge still
# reaches its pin whole. The buffer makes the edge that the pin sees.
RAMP_NS = 0.02

# Source offsets are bisected inside these brackets in 7 steps, to 3.1 ps for a setup and at most
# 3.6 ps for a hold, whose bracket starts just after its lead.
BRACKETS_PS = {"setup": (-300.0, 100.0), "hold": (-60.0, 400.0)}
STEPS = 7

# An output that fires must pass this share of VDD, at most this much later or shorter than in
# the settled cycle, and one that stays off must stay below the low share.
HIGH_SHARE = 0.9
LOW_SHARE = 0.1
LATE_SHARE = 1.1
SHORT_SHARE = 0.9

# A figure is stated 5 ps above the measured one and rounded up to 1 ps. The pins' crossings are
# interpolated between time points and wander by about 2 ps, and at sf an address edge found right
# at -53.8 ps failed at -52.5 ps when the opposite edge of its neighbour came at the same instant.
# The holds are measured with their lead at the setup plus 2 ps, later than the stated setup, so
# they hold for it. A figure shortened by 30 % of its size alone could stay inside the search's
# 3.6 ps, the rounding and the guard when it is small, so it is shortened by at least 10 ps.
GUARD_PS = 5.0
LEAD_GUARD_PS = 2.0
GRID_PS = 1.0
SHORTER_SHARE = 0.3
SHORTEST_STEP_PS = 10.0

# Each edge of the address and data inputs has its own pin, so their latches run in parallel.
EDGE_BITS = {("setup", "rise"): 0, ("setup", "fall"): 1, ("hold", "rise"): 2, ("hold", "fall"): 3}
SWITCHING = ["ce", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(4)]
LATCHES = {f"a{i}": f"aq{i}" for i in range(4)} | {f"d{i}": f"dq{i}" for i in range(4)}
OUTPUTS = ["wlen", "wen", "sae"]

# Gate loads of the row decoder on each address latch and of col_io on each data latch, from the
# charge that a 0-to-VDD ramp draws at tt, ss and ff (11.1, 10.5 and 11.7 fF, 2.9, 2.8 and 3.1 fF).
ADDRESS_LOAD = "11f"
DATA_LOAD = "3f"


@dataclasses.dataclass(frozen=True)
class Role:
    input: str
    kind: str
    direction: str

    @property
    def name(self):
        return f"{self.kind}_{self.input}_{self.direction}"

    @property
    def intended(self):
        """The level that the latch must keep: the new one for a setup, the old one for a hold."""
        return int((self.direction == "rise") == (self.kind == "setup"))


ROLES = [Role(name, kind, direction) for name in INPUTS for kind in KINDS for direction in DIRECTIONS]


@dataclasses.dataclass
class Cycle:
    """One clock cycle. Pins take their start level PRESET_NS before the edge, then each change
    (source offset in ps from the edge, level). roles maps a role to its pin and to "access" or
    the latch output that judges it."""

    start: dict
    changes: dict = dataclasses.field(default_factory=dict)
    access: str = "read"
    latches: dict = dataclasses.field(default_factory=dict)
    roles: dict = dataclasses.field(default_factory=dict)


def edge_ns(n):
    return FIRST_EDGE_NS + n * PERIOD_NS


# Stimulus

def levels(cycles):
    """Each switching pin's changes as (time_ns, level), and CLK's. The first cycle's start holds from time 0."""
    waves = {pin: [(0.0, cycles[0].start.get(pin, 0))] for pin in SWITCHING}
    waves["clk"] = [(0.0, 0)]
    for n, cycle in enumerate(cycles):
        edge = edge_ns(n)
        waves["clk"] += [(edge, 1), (edge + HIGH_NS, 0)]
        for pin, level in cycle.start.items():
            if waves[pin][-1][1] != level:
                waves[pin].append((edge - PRESET_NS, level))
        for pin, changes in cycle.changes.items():
            for offset_ps, level in sorted(changes):
                time = edge + offset_ps * 1e-3
                if time <= waves[pin][-1][0] + RAMP_NS:
                    raise macro.BenchError(f"cycle {n}: {pin} changes twice within one ramp")
                waves[pin].append((time, level))
    return waves


def pwl(changes):
    points = [f"0 {{{changes[0][1]}*vdd}}"]
    for (time, level), (_, before) in zip(changes[1:], changes[:-1]):
        points.append(f"{time:.5f}n {{{before}*vdd}} {time + RAMP_NS:.5f}n {{{level}*vdd}}")
    return "pwl(" + " ".join(points) + ")"


def deck(cycles, title, waves_file):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise macro.BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this bench through signoff")
    stop = edge_ns(len(cycles)) - PRESET_NS
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', "Vdd vdd 0 {vdd}"]

    # Run trapezoidal at the kit's tolerances with the node shunt, the setting that the
    # whole-macro testbenches use, because it needs half of gear's time points here.
    lines.append(".option method=trap trtol=25 rshunt=1e12")

    # sources and kit buffers
    for pin, changes in levels(cycles).items():
        lines.append(f"Vs_{pin} s_{pin} 0 {pwl(changes)}")
        lines.append(f"Xb_{pin} {pin} s_{pin} vdd 0 sg13g2_buf_1")

    # control, with the data inputs that no role uses held low
    data = " ".join(f"d{i}" if i < 4 else "0" for i in range(macro.BITS))
    latched = " ".join(f"aq{i}" for i in range(4)) + " " + " ".join(f"dq{i}" for i in range(macro.BITS))
    lines += [f"Xdut clk ce we a0 a1 a2 a3 {data}", f"+ rbl_done sense_done {latched}", "+ wlen pre_n wen sae vdd 0 ctrl"]

    # replica stand-ins and loads of the control's block testbench
    lines += ["Xl1 r1 wlen vdd 0 sg13g2_dlygate4sd3_1",
              "Xl2 sense_done r1 vdd 0 sg13g2_dlygate4sd3_1",
              "Xl3 rbl_done sense_done vdd 0 sg13g2_dlygate4sd3_1",
              "Cwl wlen 0 30f", "Cpre pre_n 0 60f", "Cwen wen 0 40f", "Csae sae 0 80f"]

    # decoder and column loads
    lines += [f"Caq{i} aq{i} 0 {ADDRESS_LOAD}" for i in range(4)]
    lines += [f"Cdq{i} dq{i} 0 {DATA_LOAD}" for i in range(4)]

    lines.append(".nodeset v(xdut.act)=0 v(xdut.act_n)={vdd} v(xdut.pulse)=0 v(xdut.armed)={vdd} "
                 "v(xdut.fired)=0 v(xdut.sae_n)={vdd} v(xdut.rst_n)={vdd} v(rbl_done)=0")
    vectors = ["clk"] + SWITCHING + OUTPUTS + list(LATCHES.values())
    lines.append(".save " + " ".join(vectors))
    lines.append(f".tran 1n {stop:.3f}n")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
              f"wrdata {waves_file} " + " ".join(f"v({vector})" for vector in vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Waveforms

class Waves:
    def __init__(self, text, vdd):
        self.vdd = vdd
        rows = [line.split() for line in text.splitlines() if line.strip()]
        if not rows:
            raise macro.BenchError("the waveform file is empty")
        names = [name.lower().removeprefix("v(").removesuffix(")") for name in rows[0]]
        try:
            table = [[float(value) for value in row] for row in rows[1:]]
        except ValueError as error:
            raise macro.BenchError(f"unparsed waveform line: {error}") from None
        if not table or any(len(row) != len(names) for row in table):
            raise macro.BenchError("the waveform file has no rows or ragged rows")
        self.time = [row[0] * 1e9 for row in table]
        self.columns = {name: [row[i] for row in table] for i, name in enumerate(names) if i}

    def values(self, node):
        if node not in self.columns:
            raise macro.BenchError(f"no waveform of {node}")
        return self.columns[node]

    def crossings(self, node, share, direction, start, stop):
        """Times in [start, stop] (ns) at which node crosses share of VDD in the given direction."""
        level = share * self.vdd
        values = self.values(node)
        found = []
        for i in range(1, len(self.time)):
            t0, t1 = self.time[i - 1], self.time[i]
            if t1 < start or t0 > stop:
                continue
            v0, v1 = values[i - 1], values[i]
            if (direction == "rise" and v0 < level <= v1) or (direction == "fall" and v0 > level >= v1):
                time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
                if start <= time <= stop:
                    found.append(time)
        return found

    def crossing(self, node, share, direction, start, stop):
        found = self.crossings(node, share, direction, start, stop)
        return found[0] if found else None

    def extreme(self, node, start, stop, pick):
        values = [value for time, value in zip(self.time, self.values(node)) if start <= time <= stop]
        if not values:
            raise macro.BenchError(f"no sample of {node} between {start:.3f} and {stop:.3f} ns")
        return pick(values)


@dataclasses.dataclass
class Reference:
    wlen_ns: float
    sae_ns: float
    wen_ns: float
    wen_width_ns: float


def clock_edges(waves, n):
    edge = edge_ns(n)
    rise = waves.crossing("clk", 0.5, "rise", edge - 0.5, edge + 1.0)
    fall = waves.crossing("clk", 0.5, "fall", edge + HIGH_NS - 0.5, edge + HIGH_NS + 1.0)
    if rise is None or fall is None:
        raise macro.BenchError(f"cycle {n}: CLK has no edge at its pin")
    return rise, fall


def pulse(waves, node, start, stop):
    """(peak, delay from start, width, count) of node's pulses above half of VDD in [start, stop].
    Delay and width are None where it does not cross."""
    peak = waves.extreme(node, start, stop, max)
    rises = waves.crossings(node, 0.5, "rise", start, stop)
    if not rises:
        return peak, None, None, 0
    fall = waves.crossing(node, 0.5, "fall", rises[0], stop)
    width = None if fall is None else fall - rises[0]
    return peak, rises[0] - start, width, len(rises)


def access_errors(waves, n, access, reference):
    """How cycle n differs from the expected access ("idle", "read" or "write"); empty if right."""
    rise, _ = clock_edges(waves, n)
    stop = edge_ns(n + 1) - PRESET_NS
    vdd = waves.vdd
    found = {node: pulse(waves, node, rise, stop) for node in OUTPUTS}
    errors = []

    def fires(node, delay_ns, width_ns=None):
        peak, delay, width, count = found[node]
        if peak < HIGH_SHARE * vdd:
            errors.append(f"{node} peaks at {peak / vdd:.2f} VDD")
        elif count != 1:
            errors.append(f"{node} pulses {count} times")
        elif delay > LATE_SHARE * delay_ns:
            errors.append(f"{node} late by {(delay - delay_ns) * 1e3:.0f} ps")
        elif width_ns is not None and (width is None or width < SHORT_SHARE * width_ns):
            errors.append(f"{node} pulse cut short")

    def stays_low(node):
        peak = found[node][0]
        if peak > LOW_SHARE * vdd:
            errors.append(f"{node} rises to {peak / vdd:.2f} VDD")

    if access == "idle":
        for node in OUTPUTS:
            stays_low(node)
    elif access == "read":
        fires("wlen", reference.wlen_ns)
        fires("sae", reference.sae_ns)
        stays_low("wen")
    elif access == "write":
        fires("wlen", reference.wlen_ns)
        fires("wen", reference.wen_ns, reference.wen_width_ns)
        stays_low("sae")
    else:
        raise macro.BenchError(f"unknown access {access!r}")
    return errors


def latch_errors(waves, n, node, level):
    """A latch output must keep its level from the rise of the word-line enable to CLK's fall,
    because the decoder and the write drivers act on it only in that time."""
    rise, fall = clock_edges(waves, n)
    start = waves.crossing("wlen", LOW_SHARE, "rise", rise, fall)
    if start is None:
        raise macro.BenchError(f"cycle {n}: no word-line enable to time {node} against")
    vdd = waves.vdd
    if level:
        low = waves.extreme(node, start, fall, min)
        return [] if low >= HIGH_SHARE * vdd else [f"{node} falls to {low / vdd:.2f} VDD"]
    high = waves.extreme(node, start, fall, max)
    return [] if high <= LOW_SHARE * vdd else [f"{node} rises to {high / vdd:.2f} VDD"]


def pin_offset_ps(waves, n, role, pin, change_ps):
    """The role's figure at the pins, for a source change change_ps from the edge: CLK's crossing
    less the input's for a setup, the input's less CLK's for a hold."""
    clock, _ = clock_edges(waves, n)
    time = edge_ns(n) + change_ps * 1e-3
    change = waves.crossing(pin, 0.5, role.direction, time - 0.1, time + 1.0)
    if change is None:
        raise macro.BenchError(f"cycle {n}: {pin} has no {role.direction} at its pin")
    return ((clock - change) if role.kind == "setup" else (change - clock)) * 1e3


def reference(waves):
    """Delays and widths of the settled read (cycle 0) and write (cycle 1)."""
    found = {}
    for n, nodes in ((0, ("wlen", "sae")), (1, ("wen",))):
        rise, _ = clock_edges(waves, n)
        for node in nodes:
            _, delay, width, count = pulse(waves, node, rise, edge_ns(n + 1) - PRESET_NS)
            if delay is None or width is None or count != 1:
                raise macro.BenchError(f"settled {'read' if n == 0 else 'write'}: {node} does not pulse once")
            found[node] = (delay, width)
    return Reference(found["wlen"][0], found["sae"][0], found["wen"][0], found["wen"][1])


# Cycles

QUIET = {pin: 0 for pin in SWITCHING}


def settled():
    """A settled read and a settled write, which time the others."""
    return [Cycle(QUIET | {"ce": 1}, access="read"), Cycle(QUIET | {"ce": 1, "we": 1}, access="write")]


def expected_access(name, level):
    if name == "ce":
        return "read" if level else "idle"
    return "write" if level else "read"


def role_cycles(offsets, kind, leads=None):
    """Four cycles that try every role of one kind at its source offset (ps). A setup role's pin
    takes its intended level offset ahead of the edge. A hold role's pin leaves it offset after
    the edge, and takes it leads[role] ahead of the edge, or in the low phase when leads is None."""
    cycles = []
    for name in ("ce", "we"):
        for direction in DIRECTIONS:
            role = Role(name, kind, direction)
            start = QUIET | ({"ce": 1} if name == "we" else {})
            start[name], changes = role_changes(role, offsets[role], leads)
            cycles.append(Cycle(start, {name: changes}, expected_access(name, role.intended),
                                roles={role: (name, "access")}))

    # address and data roles ride on the first WE cycle, where CE is settled
    host = cycles[2]
    for role in ROLES:
        if role.input in ("ce", "we") or role.kind != kind:
            continue
        pin = f"{role.input}{EDGE_BITS[role.kind, role.direction]}"
        host.start[pin], host.changes[pin] = role_changes(role, offsets[role], leads)
        host.latches[LATCHES[pin]] = role.intended
        host.roles[role] = (pin, LATCHES[pin])
    return cycles


def role_changes(role, offset, leads):
    """(start level, changes) of a role's pin."""
    if role.kind == "setup":
        return 1 - role.intended, [(-offset, role.intended)]
    if leads is None:
        return role.intended, [(offset, 1 - role.intended)]
    return 1 - role.intended, [(-leads[role], role.intended), (offset, 1 - role.intended)]


def window_cycles(offsets, kept=None):
    """Cycles in which every input holds its intended level from its setup role's offset ahead of
    the edge to its hold role's offset after it (source ps), as a pulse and as a notch. kept maps
    CE and WE to the intended levels to try, both when None."""
    cycles = []
    for name in ("ce", "we"):
        for intended in (1, 0) if kept is None else kept[name]:
            lead = Role(name, "setup", "rise" if intended else "fall")
            trail = Role(name, "hold", "fall" if intended else "rise")
            start = QUIET | ({"ce": 1} if name == "we" else {})
            start[name] = 1 - intended
            changes = {name: [(-offsets[lead], intended), (offsets[trail], 1 - intended)]}
            cycles.append(Cycle(start, changes, expected_access(name, intended),
                                roles={lead: (name, "access"), trail: (name, "access")}))

    # Give the address and data pulses and notches a read of their own. Riding on a WE window,
    # their edges came together with WE's, which moved both by several ps at sf.
    host = Cycle(QUIET | {"ce": 1}, access="read")
    cycles.append(host)
    for name in ("a", "d"):
        for bit, intended in ((0, 1), (1, 0)):
            pin = f"{name}{bit}"
            lead = Role(name, "setup", "rise" if intended else "fall")
            trail = Role(name, "hold", "fall" if intended else "rise")
            host.start[pin] = 1 - intended
            host.changes[pin] = [(-offsets[lead], intended), (offsets[trail], 1 - intended)]
            host.latches[LATCHES[pin]] = intended
            host.roles[lead] = (pin, LATCHES[pin])
            host.roles[trail] = (pin, LATCHES[pin])
    return cycles


def judge(waves, cycles, found, first=0):
    """{role: (right, pin offset in ps, errors)} for every role of cycles, which run from cycle
    first, timed against the settled cycles' reference found."""
    results = {}
    for n, cycle in enumerate(cycles, start=first):
        access = access_errors(waves, n, cycle.access, found)
        latches = {node: latch_errors(waves, n, node, level) for node, level in cycle.latches.items()}
        for role, (pin, checked) in cycle.roles.items():
            errors = access if checked == "access" else latches[checked]
            change = [offset for offset, level in cycle.changes[pin] if level == int(role.direction == "rise")][0]
            results[role] = (not errors, pin_offset_ps(waves, n, role, pin, change), errors)
    return results


def simulate(cycles, name):
    """Run cycles; return the waveforms."""
    waves_file = f"{name}.txt"
    macro.run(deck(cycles, f"input setup and hold, {name}", waves_file), name)
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / waves_file
    if not path.exists():
        raise macro.BenchError(f"ngspice wrote no {waves_file}")
    return Waves(path.read_text(), macro.vdd())


# Figures

def worst(figures, kinds=KINDS):
    """{(input, kind): ps}, the larger of each role's rise and fall figures."""
    found = {}
    for name in INPUTS:
        for kind in kinds:
            values = [figures.get(Role(name, kind, direction)) for direction in DIRECTIONS]
            if any(value is None or not math.isfinite(value) for value in values):
                raise macro.BenchError(f"no {kind} figure of {name}")
            found[name, kind] = max(values)
    return found


def stated_value(figure_ps, guard_ps=GUARD_PS):
    """A measured figure with its guard, rounded up to the grid."""
    return GRID_PS * math.ceil(round((figure_ps + guard_ps) / GRID_PS, 6))


def shorter(figure_ps):
    """A figure 30 % shorter, by at least SHORTEST_STEP_PS. The window of a negative figure lies
    beyond the edge, so shortening moves it further from the edge: -40 ps becomes -52 ps."""
    return figure_ps - max(SHORTER_SHARE * abs(figure_ps), SHORTEST_STEP_PS)


def read_stated(path, corner):
    """{(input, kind): ps} of one corner of the stated table. A missing or garbled entry fails."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise macro.BenchError(f"stated timing: {error}") from None
    rows = table.get("corner", {}).get(corner)
    if not isinstance(rows, dict):
        raise macro.BenchError(f"stated timing has no corner {corner}")
    found = {}
    for name in INPUTS:
        entry = rows.get(name)
        if not isinstance(entry, dict):
            raise macro.BenchError(f"stated timing has no {name} at {corner}")
        for kind in KINDS:
            value = entry.get(f"{kind}_ps")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise macro.BenchError(f"stated {kind} of {name} at {corner} is missing or not a number")
            found[name, kind] = float(value)
        if found[name, "setup"] + found[name, "hold"] <= 0:
            raise macro.BenchError(f"stated window of {name} at {corner} is not positive")
    return found


def bisect(kind, brackets, found=None, leads=None):
    """Bisect the source offsets of one kind's roles inside brackets. Return each role's pin
    figure and its shift from the source offset to the pins, both from its last right cycle, and
    the settled cycles' reference, which the first run takes when found is None."""
    roles = [role for role in ROLES if role.kind == kind]
    brackets = {role: list(brackets[role]) for role in roles}
    ends = {role: tuple(brackets[role]) for role in roles}
    figures, shifts, tested = {}, {}, {role: set() for role in roles}

    def record(results, offsets):
        for role in roles:
            right, offset, _ = results[role]
            tested[role].add(right)
            if right:
                brackets[role][1] = offsets[role]
                figures[role] = offset
                shifts[role] = offset - offsets[role]
            else:
                brackets[role][0] = offsets[role]

    for step in range(STEPS):
        middle = {role: sum(brackets[role]) / 2 for role in roles}
        cycles = role_cycles(middle, kind, leads)
        name = f"inputs_{kind}{step + 1}"
        if found is None:
            waves = simulate(settled() + cycles, name)
            found = reference(waves)
            print(f"inputs: settled read, wlen at {found.wlen_ns * 1e3:.0f} ps and sae at {found.sae_ns * 1e3:.0f} ps; "
                  f"settled write, wen at {found.wen_ns * 1e3:.0f} ps for {found.wen_width_ns * 1e3:.0f} ps", flush=True)
            results = judge(waves, cycles, found, len(settled()))
        else:
            results = judge(simulate(cycles, name), cycles, found)
        record(results, middle)
        print(f"inputs: {kind} step {step + 1} of {STEPS}, {sum(results[role][0] for role in roles)} of "
              f"{len(roles)} edges right", flush=True)

    # Try a bracket's end where every step fell on one side of it.
    untested = {role: ends[role][0 if True in tested[role] else 1] for role in roles if len(tested[role]) < 2}
    if untested:
        print(f"inputs: trying the bracket's end for {', '.join(role.name for role in untested)}", flush=True)
        offsets = {role: untested.get(role, brackets[role][1]) for role in roles}
        cycles = role_cycles(offsets, kind, leads)
        results = judge(simulate(cycles, f"inputs_{kind}_ends"), cycles, found)
        for role, end in untested.items():
            right = results[role][0]
            if end == ends[role][0] and right:
                raise macro.BenchError(f"{role.name} is still right at {end:.0f} ps, the end of its bracket")
            if end == ends[role][1] and not right:
                raise macro.BenchError(f"{role.name} is wrong at {end:.0f} ps, the end of its bracket")
            if right:
                figures[role] = results[role][1]
                shifts[role] = results[role][1] - end
    return figures, shifts, found


def search():
    """Bisect the setups with the old level long gone, then the holds with the intended level
    taken at the setup figure plus the lead guard, because a latch needs a longer hold when its
    data came late. Return the pin figures, the shifts from source to pins and the settled reference."""
    print(f"inputs: brackets {BRACKETS_PS} ps at the sources, {STEPS} steps each", flush=True)
    setup = {role: BRACKETS_PS["setup"] for role in ROLES if role.kind == "setup"}
    figures, shifts, found = bisect("setup", setup)
    setups = {key: stated_value(value, LEAD_GUARD_PS) for key, value in worst(figures, ("setup",)).items()}

    # The hold's lead is its input's setup on the opposite edge, and its bracket starts just after that lead.
    leads, holds = {}, {}
    for role in ROLES:
        if role.kind == "hold":
            opposite = Role(role.input, "setup", "fall" if role.direction == "rise" else "rise")
            leads[role] = setups[role.input, "setup"] - shifts[opposite]
            holds[role] = (max(BRACKETS_PS["hold"][0], -leads[role] + 1e3 * RAMP_NS + 5.0), BRACKETS_PS["hold"][1])
    hold_figures, hold_shifts, _ = bisect("hold", holds, found, leads)
    return figures | hold_figures, shifts | hold_shifts, found


def verify(stated, figures, shifts, found):
    """(wrong_at_stated, right_when_shorter) against the stated figures, in one run. The first
    counts the edges sampled wrongly in the stated window, the second the inputs and kinds that
    are still sampled right when that figure alone is 30 % shorter. A shorter figure is tried on
    the worse of the two edges where the measured figures tell it, and on both when figures is None."""
    targets = {
        "stated": {role: stated[role.input, role.kind] for role in ROLES},
        "setup_shorter": {role: stated[role.input, role.kind] if role.kind == "hold" else shorter(stated[role.input, role.kind])
                          for role in ROLES},
        "hold_shorter": {role: stated[role.input, role.kind] if role.kind == "setup" else shorter(stated[role.input, role.kind])
                         for role in ROLES},
    }
    kept = {"stated": None}
    for kind in KINDS:
        kept[f"{kind}_shorter"] = None if figures is None else {name: [worse_level(figures, name, kind)] for name in ("ce", "we")}
    # Place each source by the shift of its edge's last right cycle in the search. The pins'
    # crossings are interpolated between time points up to about 45 ps apart, so a pin offset read
    # back from this run may differ from its target by a few ps while the sources sit exactly
    # where the search found the edge right, plus the guard.
    sources = {label: {role: target[role] - shifts[role] for role in ROLES} for label, target in targets.items()}
    groups = [window_cycles(sources[label], kept[label]) for label in targets]
    waves = simulate([cycle for group in groups for cycle in group], "inputs_stated")
    outcome, first = {}, 0
    for group, label in zip(groups, targets):
        outcome[label] = judge(waves, group, found, first)
        first += len(group)
    for label, results in outcome.items():
        for role, (right, offset, errors) in results.items():
            print(f"inputs: {label} {role.name} for {targets[label][role]:.1f} ps, {offset:.1f} ps at the pins: "
                  f"{'; '.join(errors) or 'right'}", flush=True)
    return count_wrong(outcome)


def worse_level(figures, name, kind):
    """The intended level of the window cycle whose edge of this kind is the worse one."""
    rise, fall = (figures[Role(name, kind, direction)] for direction in DIRECTIONS)
    worse = "rise" if rise >= fall else "fall"
    return int((worse == "rise") == (kind == "setup"))


def count_wrong(outcome):
    """(wrong_at_stated, right_when_shorter) from {label: {role: (right, ...)}}."""
    wrong = sum(not result[0] for result in outcome["stated"].values())
    missed = 0
    for name in INPUTS:
        for kind in KINDS:
            results = outcome[f"{kind}_shorter"]
            judged = [results[role][0] for role in results if role.input == name and role.kind == kind]
            if not judged:
                raise macro.BenchError(f"no {kind} of {name} was tried shorter")
            if all(judged):
                print(f"inputs: {name} is still sampled right with its {kind} 30 % shorter", flush=True)
                missed += 1
    return wrong, missed


def calibrate(stated):
    """(shifts, found): each role's shift from its source offset to the pins, read from one run of
    the stated windows placed at the sources, and the settled cycles' reference from the same run."""
    sources = {role: stated[role.input, role.kind] for role in ROLES}
    cycles = window_cycles(sources)
    waves = simulate(settled() + cycles, "inputs_calibrate")
    found = reference(waves)
    results = judge(waves, cycles, found, len(settled()))
    return {role: results[role][1] - sources[role] for role in ROLES}, found


def body():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise macro.BenchError("SIGNOFF_CORNER is not set")
    stated = read_stated(STATED, corner)
    before = macro.cpu_seconds()

    # Measure by bisection with --measure (make inputs), else place the windows by one calibration
    # run, which costs a seventh of the bisection.
    if "--measure" in sys.argv[1:]:
        figures, shifts, found = search()
        for role in ROLES:
            macro.report(f"{role.name}_ps", figures[role])
        for (name, kind), value in worst(figures).items():
            macro.report(f"{kind}_{name}_ps", value)
            print(f"inputs: {kind} of {name} at {corner}, {value:.1f} ps measured, {stated_value(value):.0f} ps "
                  f"rounded up, {stated[name, kind]:.0f} ps stated", flush=True)
    else:
        figures = None
        shifts, found = calibrate(stated)

    # hold to the stated figures
    wrong, missed = verify(stated, figures, shifts, found)
    macro.report("wrong_at_stated", wrong)
    macro.report("right_when_shorter", missed)
    macro.report("cpu_s", macro.cpu_seconds() - before)


if __name__ == "__main__":
    macro.main(body)
