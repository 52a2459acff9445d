"""Write flip and access loop testbenches."""

import dataclasses
import math
import os
import pathlib
import re

from trim import characterise, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOOP_CODES = (0, 7)
LOOP_RELTOL = 1e-3
EDGE_SHARES = (0.2, 0.5, 0.8)
LOOP_STEP_NS = 2.0

# Each read starts with the bitlines precharged and the precharge off. The replica's word line
# passes its middle READ_START_NS into the read, sense enable has risen within READ_WINDOW_NS,
# and the next read starts READ_CYCLE_NS after it, once the precharge has restored the bitlines.
READ_START_NS = 0.5
READ_WINDOW_NS = 4.0
READ_CYCLE_NS = 8.0
ROWS = 16

# One-cell write: precharge off and write enable on at WRITE_START_NS, the word line ramps from
# 0 to its loaded level from WORD_LINE_START_NS in WORD_LINE_RISE_NS, as the bank drives a row
# about two gates after write enable. A cell that has not flipped by FLIP_WINDOW_NS, half a
# period and so the longest a word line can stay high, never flips.
WRITE_START_NS = 0.2
WORD_LINE_START_NS = 0.35
WORD_LINE_RISE_NS = 0.15
FLIP_WINDOW_NS = 10.0

# The flip runs stop FLIP_RUN_NS after the word line starts to rise. The held side's bitline is
# discharged by the cell within about a nanosecond, so a cell that has not flipped by then never
# does: the slowest flip beside a cell that did not flip took 1.57 ns, and ladders of cells around
# the cliff flipped alike in 3 or 4 ns and in 10 ns (tt code 4 in STRESS and sf code 0 in both
# modes at 1.08 V and 25 C, ss code 1 in both modes at 1.08 V and -40 C; the runs of commit ac7b882, schematic).
FLIP_RUN_NS = 4.0
FLIP_RETRY_RELTOLS = (1e-3, 3e-4)  # tried in turn after a stop on the time step at the kit's reltol

# Cap the flip runs' time step. At ngspice's default cap of a fiftieth of the run, 0.2 ns, the weakest
# cell's flip near its cliff came out up to 10 % fast and the cliff 3 mV low; 0.02 and 0.01 ns agree within 1 mV
# and 3 % (tt, 1.08 V, 25 C, code 4, the runs of commit c2588b9, schematic).
FLIP_MAX_STEP_NS = 0.02

# Access loop cycles: CLK high for CLOCK_HIGH_NS of each CYCLE_NS, inputs change as CLK falls.
# CLK stays high past the slowest normal write (its word line falls 4.6 ns after the edge at ss,
# code 0), because the input latches open as CLK falls and a read enable would then fire sense
# enable inside the write. The run stops TAIL_NS after the last edge, once the word line of the
# last write has fallen.
FIRST_EDGE_NS = 1.0
CYCLE_NS = 14.0
CLOCK_HIGH_NS = 9.0
TAIL_NS = 8.0

# After a change of TRIM the loop waits SETTLE_NS, over five time constants of VWL at the
# higher code, before the next access.
SETTLE_NS = 40.0

# Gate load of one column's sense amplifier and col_io on sae, pre_n and wen, in fF (as in the
# whole-macro testbenches), and the top level's wires between the blocks. Sense enable now drives
# only the amplifier's first inverter: a 0-to-VDD ramp draws 1.7 fF at ss and 1.9 fF at ff
# (schematic, the runs of commit 438712a), where the footer and the isolation devices on sae drew 9.7 and 10.8.
COLUMN_LOAD_FF = {"sae": 1.8, "pre_n": 3.5, "wen": 2.6}
TOP = ROOT / "cells" / "sram16x16.sp"
ARRAY = ROOT / "cells" / "sram_array.sp"
WIRE = re.compile(r"^XW\w+\s+(\w+)\s+vss\s+cparasitic\s+c=(\S+)", re.M)

# Latches of the control that the search's write loop does not use: the address latches (the
# decoder's inputs are tied to word 0) and the data latches (the loop holds no column).
IDLE_LATCH = re.compile(r"^XL[AD]\d+\s.*\bctrl_latch\b", re.I)
IDLE_LATCHES = 20


class TimingError(RuntimeError):
    pass


@dataclasses.dataclass
class Cycle:
    write: int
    data: int
    stress: int


def cycles(stages, stress=1):
    """The accesses of the loop. For the search, a write of 0 in STRESS (in normal mode without
    stress). For the timing stages, a read and then a write in normal mode that gives each column
    the data it holds."""
    if stages:
        return [Cycle(0, 1, 0), Cycle(1, 1, 0)]
    return [Cycle(1, 0, stress)]


@dataclasses.dataclass
class Access:
    code: int
    cycle: Cycle
    edge: float


def schedule(codes, stages, stress=1):
    """Every access of the loop in order, the codes one after another from the lowest. TRIM changes
    as CLK falls after a code's last access, and the next code starts SETTLE_NS later."""
    found, edge = [], FIRST_EDGE_NS
    for number, code in enumerate(sorted(codes)):
        if number:
            edge += SETTLE_NS
        for cycle in cycles(stages, stress):
            found.append(Access(code, cycle, edge))
            edge += CYCLE_NS
    return found


def steps(levels, edges):
    """PWL text of a pin that holds levels[n] at edges[n], changing as CLK falls before it."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            change = edges[n - 1] + CLOCK_HIGH_NS
            points.append(f"{change:.3f}n {{{levels[n - 1]}*vdd}} {change + 0.1:.3f}n {{{levels[n]}*vdd}}")
    return "pwl(" + " ".join(points) + ")"


def clock(edges):
    points = ["0 0"]
    for rise in edges:
        fall = rise + CLOCK_HIGH_NS
        points.append(f"{rise:.3f}n 0 {rise + 0.1:.3f}n {{vdd}} {fall:.3f}n {{vdd}} {fall + 0.1:.3f}n 0")
    return "pwl(" + " ".join(points) + ")"


def subcircuit_text(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", netlist_text, re.M | re.S | re.I)
    if not match:
        raise TimingError(f"the netlist has no {name}")
    return match[0]


def reduced_ctrl(netlist_text):
    """The control without its address and data latches, as subcircuit trim_ctrl."""
    text = subcircuit_text(netlist_text, "ctrl")
    lines = text.splitlines()
    kept = [line for line in lines if not IDLE_LATCH.match(line)]
    if len(lines) - len(kept) != IDLE_LATCHES:
        raise TimingError(f"expected {IDLE_LATCHES} address and data latches in ctrl, found {len(lines) - len(kept)}")
    kept[0] = re.sub(r"^\.subckt\s+ctrl\b", ".subckt trim_ctrl", kept[0], flags=re.I)
    kept[-1] = ".ends trim_ctrl"
    return kept


def wires(top=None, array=None):
    """{net: capacitance text} of the top level's wires between the blocks, and of bitline bl0
    and word line wl0 of the array."""
    found = {}
    for path, text, nets in ((TOP, top, ("pre_n", "wen", "sae", "wlen", "rbl_done", "sense_done")),
                             (ARRAY, array, ("bl0", "wl0"))):
        text = path.read_text() if text is None else text
        here = dict(WIRE.findall(text))
        for net in nets:
            if net not in here:
                raise TimingError(f"{path.name} has no wire on {net}")
            found[net] = here[net]
    return found


def access_device(devices):
    found = [device for device in devices if device.gate == "wl"]
    if len(found) != 1:
        raise TimingError("sram_half must hold exactly one device gated by wl")
    return found[0]


def lumped(name, drain, gate, source, device, count):
    """count access devices in parallel, as one device of count times the width."""
    return (f"{name} {drain} {gate} {source} 0 {device.model} w={count * device.width:.6e} "
            f"l={device.length:.6e} {device.rest}").rstrip()


KINDS = ("nom", "weak", "stress")  # flip cells: nominal and weakest cell in a normal write, weakest in STRESS


def writable(row, kind, offset=0.0):
    """Whether the cell's static trip point, less any offset in its bitline, lies above zero. A cell
    below it keeps its data however long the pulse, and left in the testbench it would hang near
    its metastable point and stop the run on its time step."""
    return row.wtp - (0 if kind == "nom" else 3) * row.wtp_sigma - offset > 0


def flip_deck(header, netlist, rows, devices, sigmas, vdd=None, temp=None, kinds=("nom", "weak"), name="flip", offsets=None,
              window_ns=FLIP_RUN_NS):
    """Deck of the one-cell writes at each code, where each cell can flip: a nominal cell ("nom")
    and the weakest cell ("weak") written in normal mode, and the weakest cell written in STRESS
    ("stress"). offsets {(kind, code): V} puts a source in series with the written half's bitline,
    which lowers that cell's trip point by exactly its value and leaves its currents as they are."""
    offsets = offsets or {}
    head = characterise.header_lines(header, vdd, temp)
    supply = characterise.header_value(head, r"\s*\.param\s+vdd\s*=\s*(\S+)")
    access = access_device(devices)
    wire = wires()["bl0"]
    stdcells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    lines = (["* write flip of the nominal and the weakest cell"] + head
             + [f'.include "{stdcells}"', f'.include "{netlist}"'])
    lines += characterise.displaced("trim_half_nom", devices, [])
    for row in rows:
        weak = characterise.weakest_writer(devices, row.wtp_shifts, sigmas)
        for side in characterise.SIDES:
            lines += characterise.displaced(f"trim_weak{row.code}_{side}", devices, weak[side])
    start, end = WRITE_START_NS, WRITE_START_NS + 0.05
    lines += [f"Vsupply vdd 0 {supply}", f"Vpre pre_in 0 pwl(0 0 {start}n 0 {end}n {supply})",
              f"Vwen wen_in 0 pwl(0 0 {start}n 0 {end}n {supply})"]
    vectors, ics = [], []
    for row in rows:
        rise = WORD_LINE_START_NS + WORD_LINE_RISE_NS
        lines.append(f"Vwl{row.code} wl{row.code} 0 pwl(0 0 {WORD_LINE_START_NS}n 0 {rise}n {row.vwl_load:.6f})")
        vectors.append(f"wl{row.code}")
        for kind in kinds:
            offset = offsets.get((kind, row.code), 0.0)
            if not writable(row, kind, offset):
                continue
            cell = f"{kind}{row.code}"
            own, other = ("trim_half_nom",) * 2 if kind == "nom" else (f"trim_weak{row.code}_{side}" for side in characterise.SIDES)
            # Drive each cell's precharge and write enable through kit buffers of its own. Ideal
            # 50 ps edges coupled the floating blb 120 mV above VDD, and the weak cell at sf, code 1,
            # then stopped the run on its time step while it hung without flipping. Separate
            # buffers keep every cell's edges independent of how many cells the deck holds.
            lines += [f"Xbpre{cell} pre_n{cell} pre_in vdd 0 sg13g2_buf_1",
                      f"Xbwen{cell} wen{cell} wen_in vdd 0 sg13g2_buf_1"]

            # write 0: bl is pulled low and q falls; 15 idle cells hold a checkerboard
            written = f"blx{cell}" if (kind, row.code) in offsets else f"bl{cell}"
            if written != f"bl{cell}":
                lines.append(f"Voff{cell} {written} bl{cell} {offset:.6f}")
            lines += [f"Xw{cell} qb{cell} q{cell} {written} wl{row.code} vdd 0 {own}",
                      f"Xh{cell} q{cell} qb{cell} blb{cell} wl{row.code} vdd 0 {other}",
                      lumped(f"XMbl0{cell}", f"bl{cell}", "0", "0", access, ROWS // 2),
                      lumped(f"XMbl1{cell}", f"bl{cell}", "0", "vdd", access, ROWS // 2 - 1),
                      lumped(f"XMblb0{cell}", f"blb{cell}", "0", "0", access, ROWS // 2 - 1),
                      lumped(f"XMblb1{cell}", f"blb{cell}", "0", "vdd", access, ROWS // 2),
                      f"XCbl{cell} bl{cell} 0 cparasitic c={wire}",
                      f"XCblb{cell} blb{cell} 0 cparasitic c={wire}",
                      f"Xio{cell} bl{cell} blb{cell} pre_n{cell} wen{cell} 0 {'vdd' if kind == 'stress' else '0'} vdd 0 col_io"]
            ics.append(f"v(q{cell})={supply} v(qb{cell})=0")
            vectors.append(f"q{cell}")
    lines += [".ic " + item for item in ics]
    lines += characterise.control(f"tran 0.1n {WORD_LINE_START_NS + window_ns:.3f}n 0 {FLIP_MAX_STEP_NS:g}n", vectors,
                                  f"{name}.data")
    return lines, supply


def flip_times(folder, header, netlist, rows, vdd=None, temp=None, kinds=("nom", "weak"), name="flip", offsets=None,
               window_ns=FLIP_RUN_NS):
    """{(kind, code): flip time in ns} of flip_deck's cells: word line at half its loaded level to
    q at half of VDD, math.inf where the cell never flips (none within window_ns). name names the run's files."""
    offsets = offsets or {}
    text = pathlib.Path(netlist).read_text()
    devices = characterise.half_devices(text)
    unknown = [kind for kind in kinds if kind not in KINDS]
    if unknown:
        raise TimingError(f"no flip cell of kind {unknown[0]}")
    lines, supply = flip_deck(header, netlist, rows, devices, characterise.kit_sigmas(), vdd, temp, kinds, name, offsets,
                              window_ns)
    # Retry a stop on the time step at looser tolerances, as a fallback only. Treat such a figure
    # with care: at sf, code 1, with ideal edges, reltol 1e-3 flipped the weak cell in 0.82 ns,
    # where at the kit's tolerance it never flips.
    settings = [None] + [f".option reltol={reltol:g}" for reltol in FLIP_RETRY_RELTOLS]
    for number, setting in enumerate(settings):
        deck = list(lines)
        if setting:
            deck.insert(deck.index(".control"), setting)
        try:
            # The write stacks' off devices leave the initial solution singular at -40 C (sf,
            # sort supply), which gmin stepping gets past.
            data = characterise.run(folder, name, deck, singular_ok=True)
            break
        except characterise.CharacteriseError as error:
            if "timestep too small" not in str(error).lower() or number == len(settings) - 1:
                raise
            print(f"{name}: ngspice stopped on its time step; running again with '{settings[number + 1]}'", flush=True)
    times = characterise.column(data, "time")
    found = {}
    for row in rows:
        word_line = characterise.column(data, f"wl{row.code}")
        for kind in kinds:
            if not writable(row, kind, offsets.get((kind, row.code), 0.0)):
                found[(kind, row.code)] = math.inf
                continue
            found[(kind, row.code)] = measure.flip_time(times, word_line, characterise.column(data, f"q{kind}{row.code}"),
                                                        row.vwl_load / 2, supply / 2) * 1e9
    return found


def flips(folder, header, netlist, rows, vdd=None, temp=None, nominal=True, name="flip", stress=True):
    """(flip_ns, flip_weak_ns, flip_stress_ns) per row: the nominal and the weakest cell in a normal
    write and the weakest cell in STRESS. Without nominal the nominal cell, which no criterion
    uses, is left out, and without stress the STRESS write; what is left out is nan."""
    kinds = tuple(kind for kind, wanted in zip(KINDS, (nominal, True, stress)) if wanted)
    found = flip_times(folder, header, netlist, rows, vdd, temp, kinds, name)
    return [tuple(found.get((kind, row.code), math.nan) for kind in KINDS) for row in rows]


def loop_deck(header, netlist, codes, load_levels, vdd=None, temp=None, stress=1):
    """Deck and measure names of the search's write loop: the control without its address and data
    latches, the row decoder, the word-line bank and the replica, with the codes one after another,
    writing in STRESS (in normal mode without stress)."""
    head = characterise.header_lines(header, vdd, temp)
    supply = characterise.header_value(head, r"\s*\.param\s+vdd\s*=\s*(\S+)")
    text = pathlib.Path(netlist).read_text()
    access = access_device(characterise.half_devices(text))
    wire = wires()
    accesses = schedule(codes, False, stress)
    times = [item.edge for item in accesses]
    stdcells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS

    # The loop holds no cell, and at the looser tolerance it takes half the time. The timing stages
    # keep the kit's tolerance, because at the looser one the solver flipped an idle cell of the
    # column between two accesses (ss, code 0). Plain Newton iteration from the nodesets does not
    # find the loop's operating point, so noopiter starts gmin stepping at once: the same operating
    # point and the same pulses to the last printed digit at ss, for about 100 fewer iterations.
    lines = (["* write loop"] + head + [f'.include "{stdcells}"', f'.include "{netlist}"',
                                         f".option reltol={LOOP_RELTOL} noopiter"]
             + reduced_ctrl(text))

    # clock and pins through kit buffers, as the macro's testbenches drive them
    pins = {"clk": clock(times), "we": steps([item.cycle.write for item in accesses], times),
            "stress": steps([item.cycle.stress for item in accesses], times)}
    for bit in range(3):
        pins[f"trim{bit}"] = steps([(item.code >> bit) & 1 for item in accesses], times)
    lines.append(f"Vsupply vdd 0 {supply}")
    for pin, source in pins.items():
        lines += [f"V{pin} {pin}_in 0 {source}", f"Xb{pin} {pin} {pin}_in vdd 0 sg13g2_buf_1"]

    zeros = " ".join(["0"] * ROWS)
    selects = " ".join(f"sel{row}" for row in range(ROWS))
    word_lines = " ".join(f"wl{row}" for row in range(ROWS))
    lines += [f"Xctrl clk vdd we 0 0 0 0 {zeros} rbl_done sense_done 0 0 0 0 {zeros} wlen pre_n wen sae vdd 0 trim_ctrl",
              f"Xdec 0 0 0 0 wlen {selects} vdd 0 row_decoder",
              f"Xbank trim0 trim1 trim2 {selects} wlen {word_lines} rwl vwl vdd 0 wl_bank",
              "Xrep rwl stress pre_n rbl_done sense_done vdd 0 replica"]

    # wires, and the gate load of the columns' periphery
    for net in ("pre_n", "wen", "sae", "wlen", "rbl_done", "sense_done"):
        farads = characterise.value(wire[net]) * 1e15 + ROWS * COLUMN_LOAD_FF.get(net, 0.0)
        lines.append(f"Xw{net} {net} 0 cparasitic c={farads:.2f}f")

    # accessed row: the cells' access devices, one side of each cell at 0
    lines += [f"Xwwl wl0 0 cparasitic c={wire['wl0']}",
              lumped("XMrow0", "vdd", "wl0", "0", access, ROWS),
              lumped("XMrow1", "vdd", "wl0", "vdd", access, ROWS)]
    lines.append(f".nodeset v(xctrl.act)=0 v(xctrl.act_n)={supply} v(xctrl.pulse)=0 v(xctrl.armed)={supply} "
                 f"v(xctrl.fired)=0 v(xctrl.sae_n)={supply} v(xctrl.rst_n)={supply} "
                 f"v(xrep.xssa.qi)=0 v(xrep.xssa.qib)={supply}")

    # STRESS pulse and word-line edges of each write
    names = []
    for n, item in enumerate(accesses):
        start = f"td={item.edge - 0.5:.3f}n"
        tag = f"{item.code}_{n}"
        lines.append(f".meas tran pulse_{tag} trig v(wl0) val='vdd/3' {start} rise=1 targ v(wl0) val='vdd/3' {start} fall=1")
        names.append(f"pulse_{tag}")
        for node in ("rwl", "wl0"):
            for share in EDGE_SHARES:
                label = f"{node}_{round(share * 100)}_{tag}"
                lines.append(f".meas tran {label} when v({node})={share * load_levels[item.code]:.6f} {start} rise=1")
                names.append(label)
    lines += [".save v(clk) v(wl0) v(rwl) v(wlen)", f".tran 0.5n {times[-1] + TAIL_NS:.3f}n 0 {LOOP_STEP_NS}n", ".end"]
    return lines, names


def column(p, access, wire, sense="sae"):
    """Idle cells, wires, sense amplifier and Q load of one data column, on nodes {p}bl and {p}blb."""
    return [lumped(f"XM{p}bl0", f"{p}bl", "0", "0", access, ROWS // 2),
            lumped(f"XM{p}bl1", f"{p}bl", "0", "vdd", access, ROWS // 2 - 1),
            lumped(f"XM{p}blb0", f"{p}blb", "0", "0", access, ROWS // 2 - 1),
            lumped(f"XM{p}blb1", f"{p}blb", "0", "vdd", access, ROWS // 2),
            f"X{p}wbl {p}bl 0 cparasitic c={wire['bl0']}",
            f"X{p}wblb {p}blb 0 cparasitic c={wire['bl0']}",
            f"X{p}sa {p}bl {p}blb {sense} {p}q vdd 0 sense_amp",
            f"X{p}lq {p}q_n {p}q vdd 0 sg13g2_inv_1",
            f"X{p}wq {p}q 0 cparasitic c=10f"]


@dataclasses.dataclass
class Edges:
    """Rise of the replica word line and of the row's word line in a write of the loop, in ns from
    the replica word line's middle: each line's middle and its time from 20 % to 80 %."""
    lag: float
    rwl_rise: float
    wl_rise: float


def edges(found, tag):
    def middle(node):
        return found[f"{node}_50_{tag}"]

    def rise(node):
        return (found[f"{node}_80_{tag}"] - found[f"{node}_20_{tag}"]) * 1e9

    result = Edges((middle("wl0") - middle("rwl")) * 1e9, rise("rwl"), rise("wl0"))
    if not (result.rwl_rise > 0 and result.wl_rise > 0 and abs(result.lag) < CLOCK_HIGH_NS):
        raise TimingError(f"word-line edges out of order: {result}")
    return result


def loop_figures(found, codes, stress=1):
    """Per code: the write pulse in ns ("pulse_stress" in STRESS, "pulse" in normal mode) and the
    word-line edges of the search's write loop."""
    result = {code: {} for code in codes}
    for n, item in enumerate(schedule(codes, False, stress)):
        tag = f"{item.code}_{n}"
        result[item.code]["pulse_stress" if stress else "pulse"] = pulse_ns(found, tag, item.code)
        result[item.code]["edges"] = edges(found, tag)
    return result


def pulse_ns(found, tag, code):
    pulse = found[f"pulse_{tag}"] * 1e9
    if not 0 < pulse < CLOCK_HIGH_NS + CYCLE_NS:
        raise TimingError(f"code {code}: a write pulse of {pulse:g} ns")
    return pulse


def loop(folder, header, netlist, load_levels, codes=LOOP_CODES, vdd=None, temp=None, stress=1, name="loop"):
    """Run the search's write loop and return loop_figures at each simulated code."""
    lines, names = loop_deck(header, netlist, codes, load_levels, vdd, temp, stress)
    log = characterise.run_log(folder, name, lines, singular_ok=True)
    return loop_figures(measure.printed_values(log, names), codes, stress)


# columns of the timing stages: (name, stored bit); one read makes Q rise in the first and fall in the second
STAGE_COLUMNS = (("one", 1), ("zero", 0))
STAGES = ("t_clk", "t_wl", "t_sense", "t_out")

# The read split is taken where the latch sees it: sl less slb of sense_amp as its footer gate rises
# through VDD/2, after the isolation devices have closed. A latch node measured far outside the
# rails is a garbled figure.
LATCH_NODES = ("sl", "slb")
FOOTER_GATE = "footer"
LATCH_RANGE_V = (-0.5, 2.0)


def latch_measures(label, instance, start_ns):
    """.meas lines sl_<label> and slb_<label>: the latch nodes of the sense amplifier instance as
    its footer gate first rises through VDD/2 after start_ns."""
    return [f".meas tran {node}_{label} find v({instance}.{node}) when v({instance}.{FOOTER_GATE})='vdd/2' "
            f"td={start_ns:.3f}n rise=1" for node in LATCH_NODES]


def latch_saves(instance):
    return [f"v({instance}.{node})" for node in LATCH_NODES + (FOOTER_GATE,)]


def latch_split_mv(found, label, stored=1):
    """The latch split of read label in mV, with the stored bit's sign, so that a read of the wrong
    value comes out negative."""
    values = []
    for node in LATCH_NODES:
        value = found.get(f"{node}_{label}")
        if not isinstance(value, (int, float)) or not LATCH_RANGE_V[0] < value < LATCH_RANGE_V[1]:
            raise TimingError(f"read {label}: latch node {node} at {value!r} V")
        values.append(value)
    difference = (values[0] - values[1]) * 1e3
    return difference if stored else -difference


def stages_deck(header, netlist, codes, load_levels, vdd=None, temp=None):
    """Deck and measure names of the timing stages: at each code its own circuit of the whole control,
    the row decoder, the word-line bank, the replica and two columns of the array, which holds its
    data from the start, so that no idle cell is read after a stretch of large time steps. Each
    circuit reads, then writes each column's own data in normal mode."""
    head = characterise.header_lines(header, vdd, temp)
    supply = characterise.header_value(head, r"\s*\.param\s+vdd\s*=\s*(\S+)")
    text = pathlib.Path(netlist).read_text()
    access = access_device(characterise.half_devices(text))
    wire = wires()
    accesses = cycles(True)
    edges_ns = [FIRST_EDGE_NS + n * CYCLE_NS for n in range(len(accesses))]
    stdcells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    lines = ["* timing stages"] + head + [f'.include "{stdcells}"', f'.include "{netlist}"', f"Vsupply vdd 0 {supply}"]
    for pin, source in (("clk", clock(edges_ns)), ("we", steps([cycle.write for cycle in accesses], edges_ns))):
        lines += [f"V{pin} {pin}_in 0 {source}", f"Xb{pin} {pin} {pin}_in vdd 0 sg13g2_buf_1"]

    absent = ROWS - len(STAGE_COLUMNS)
    zeros = " ".join(["0"] * ROWS)
    names = []
    for code in codes:
        p = f"c{code}_"
        trim = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(3))
        latched = " ".join(f"{p}aq{bit}" for bit in range(4)) + " " + " ".join(f"{p}dq{bit}" for bit in range(ROWS))
        selects = " ".join(f"{p}sel{row}" for row in range(ROWS))
        word_lines = " ".join(f"{p}wl{row}" for row in range(ROWS))
        lines += [f"X{p}ctrl clk vdd we 0 0 0 0 {zeros} {p}rbl_done {p}sense_done {latched} {p}wlen {p}pre_n {p}wen {p}sae vdd 0 ctrl",
                  f"X{p}dec 0 0 0 0 {p}wlen {selects} vdd 0 row_decoder",
                  f"X{p}bank {trim} {selects} {p}wlen {word_lines} {p}rwl {p}vwl vdd 0 wl_bank",
                  f"X{p}rep {p}rwl 0 {p}pre_n {p}rbl_done {p}sense_done vdd 0 replica"]
        for net in ("pre_n", "wen", "sae", "wlen", "rbl_done", "sense_done"):
            farads = characterise.value(wire[net]) * 1e15 + absent * COLUMN_LOAD_FF.get(net, 0.0)
            lines.append(f"X{p}w{net} {p}{net} 0 cparasitic c={farads:.2f}f")
        lines += [f"X{p}wwl {p}wl0 0 cparasitic c={wire['wl0']}",
                  lumped(f"XM{p}row0", "vdd", f"{p}wl0", "0", access, absent),
                  lumped(f"XM{p}row1", "vdd", f"{p}wl0", "vdd", access, absent)]
        nodes = (f"v(x{p}ctrl.act)=0 v(x{p}ctrl.act_n)={supply} v(x{p}ctrl.pulse)=0 v(x{p}ctrl.armed)={supply} "
                 f"v(x{p}ctrl.fired)=0 v(x{p}ctrl.sae_n)={supply} v(x{p}ctrl.rst_n)={supply} "
                 f"v(x{p}rep.xssa.qi)=0 v(x{p}rep.xssa.qib)={supply}")
        lines.append(".nodeset " + nodes)
        for name, bit in STAGE_COLUMNS:
            c = f"{p}{name}_"
            lines += [f"X{c}cell {c}bl {c}blb {p}wl0 vdd 0 sram_cell"] + column(c, access, wire, f"{p}sae")
            lines.append(f"X{c}io {c}bl {c}blb {p}pre_n {p}wen {'vdd' if bit else '0'} 0 vdd 0 col_io")
            # Q starts at the other bit (Q follows qi), so that the read moves it
            stored, latch = (supply, 0) if bit else (0, supply)
            lines.append(f".ic v(x{c}cell.q)={stored:g} v(x{c}cell.qb)={supply - stored:g} "
                         f"v(x{c}sa.qi)={latch:g} v(x{c}sa.qib)={supply - latch:g}")

        read = f"td={edges_ns[0] - 0.5:.3f}n"
        half = load_levels[code] / 2
        lines += [f".meas tran t_clk_{code} trig v(clk) val='vdd/2' {read} rise=1 targ v({p}wlen) val='vdd/2' {read} rise=1",
                  f".meas tran t_wl_{code} trig v({p}wlen) val='vdd/2' {read} rise=1 targ v({p}wl0) val={half:.6f} {read} rise=1",
                  f".meas tran t_sense_{code} trig v({p}wl0) val={half:.6f} {read} rise=1 targ v({p}sae) val='vdd/2' {read} rise=1"]
        names += [f"{stage}_{code}" for stage in STAGES[:3]]
        for name, bit in STAGE_COLUMNS:
            c = f"{p}{name}_"
            lines += latch_measures(f"{name}_{code}", f"x{c}sa", edges_ns[0] - 0.5)
            names += [f"{node}_{name}_{code}" for node in LATCH_NODES]
            lines.append(f".meas tran t_out_{name}_{code} trig v({p}sae) val='vdd/2' {read} rise=1 "
                         f"targ v({c}q) val='vdd/2' {read} {'rise' if bit else 'fall'}=1")
            names.append(f"t_out_{name}_{code}")
        write = f"td={edges_ns[1] - 0.5:.3f}n"
        lines.append(f".meas tran pulse_{code} trig v({p}wl0) val='vdd/3' {write} rise=1 targ v({p}wl0) val='vdd/3' {write} fall=1")
        names.append(f"pulse_{code}")
    saves = ["v(clk)"] + [f"v(c{code}_{node})" for code in codes for node in ("wl0", "wlen", "sae")]
    saves += [item for code in codes for name, _ in STAGE_COLUMNS for item in latch_saves(f"xc{code}_{name}_sa")]
    lines += [".save " + " ".join(saves), f".tran 0.5n {edges_ns[-1] + TAIL_NS:.3f}n", ".end"]
    return lines, names


def stage_figures(found, codes):
    """Per code: the normal write pulse, the stages in ns (the slower Q edge for t_out) and the
    smaller latch split of the two reads in mV with the stored bit's sign."""
    result = {}
    for code in codes:
        figures = {"pulse": pulse_ns(found, code, code)}
        delays = {stage: found[f"{stage}_{code}"] * 1e9 for stage in STAGES[:3]}
        delays["t_out"] = max(found[f"t_out_{name}_{code}"] for name, _ in STAGE_COLUMNS) * 1e9
        for stage, delay in delays.items():
            if not 0 < delay < CYCLE_NS:
                raise TimingError(f"code {code}: {stage} of {delay:g} ns")
        splits = [latch_split_mv(found, f"{name}_{code}", bit) for name, bit in STAGE_COLUMNS]
        result[code] = figures | delays | {"split": min(splits)}
    return result


def stages(folder, header, netlist, load_levels, codes=LOOP_CODES, vdd=None, temp=None):
    """Run the timing stages and return stage_figures at each code."""
    lines, names = stages_deck(header, netlist, codes, load_levels, vdd, temp)
    log = characterise.run_log(folder, "stages", lines, singular_ok=True)
    return stage_figures(measure.printed_values(log, names), codes)


def sense_path(netlist_text):
    """The control's sense-enable gates, with its read input held, as subcircuit trim_sense."""
    text = subcircuit_text(netlist_text, "ctrl")
    kept = [line for line in text.splitlines() if re.match(r"^X(SS|SB|WSAEN)\s", line)]
    if len(kept) != 3:
        raise TimingError("ctrl no longer holds the sense-enable gates XSS, XSB and their wire XWSAEN")
    return [".subckt trim_sense sense_done rd sae vdd vss"] + kept + [".ends trim_sense"]


def word_line(name, node, segments):
    """A source that takes node, in each segment (start, middle, rise, level), from 0 to level in a
    straight line through level/2 at middle with rise from 20 % to 80 %, and back to 0 at the
    segment's end, all in ns."""
    points = ["0 0"]
    for middle, rise, level, end in segments:
        span = rise / 0.6
        points.append(f"{middle - span / 2:.4f}n 0 {middle + span / 2:.4f}n {level:.6f} {end:.4f}n {level:.6f} {end + span:.4f}n 0")
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def read_deck(header, netlist, codes, load_levels, word_lines, vdd=None, temp=None):
    """Deck and measure names of a normal-mode read at each code in turn: one column of the array
    with its col_io and sense amplifier, the replica, and the control's sense-enable gates. The
    replica's and the row's word lines copy the edges that the loop measured at the code, and the
    bitlines are precharged between the reads."""
    head = characterise.header_lines(header, vdd, temp)
    supply = characterise.header_value(head, r"\s*\.param\s+vdd\s*=\s*(\S+)")
    text = pathlib.Path(netlist).read_text()
    access = access_device(characterise.half_devices(text))
    wire = wires()
    stdcells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    lines = (["* normal-mode read"] + head + [f'.include "{stdcells}"', f'.include "{netlist}"', f".option reltol={LOOP_RELTOL}"]
             + sense_path(text) + [f"Vsupply vdd 0 {supply}"])
    order = sorted(codes)
    starts = [n * READ_CYCLE_NS for n in range(len(order))]
    replica_line, row_line, precharge = [], [], ["0 0"]
    for start, code in zip(starts, order):
        edge, level, end = word_lines[code], load_levels[code], start + READ_WINDOW_NS
        replica_line.append((start + READ_START_NS, edge.rwl_rise, level, end))
        row_line.append((start + READ_START_NS + edge.lag, edge.wl_rise, level, end))
        precharge.append(f"{start + 0.1:.3f}n 0 {start + 0.2:.3f}n {{vdd}} {end + 0.5:.3f}n {{vdd}} {end + 0.6:.3f}n 0")
    lines += [word_line("Vrwl", "rwl", replica_line), word_line("Vwl", "wl0", row_line),
              "Vpre pre_in 0 pwl(" + " ".join(precharge) + ")", "Xbpre pre_n pre_in vdd 0 sg13g2_buf_1",
              "Xrep rwl 0 pre_n rbl_done sense_done vdd 0 replica",
              "Xsense sense_done vdd sae vdd 0 trim_sense",
              f"Xwsae sae 0 cparasitic c={characterise.value(wire['sae']) * 1e15 + (ROWS - 1) * COLUMN_LOAD_FF['sae']:.2f}f",
              f"Xwpre pre_n 0 cparasitic c={characterise.value(wire['pre_n']) * 1e15 + (ROWS - 1) * COLUMN_LOAD_FF['pre_n']:.2f}f",
              f"Xwrbl rbl_done 0 cparasitic c={wire['rbl_done']}",
              f"Xwdone sense_done 0 cparasitic c={wire['sense_done']}",
              "Xcell bl blb wl0 vdd 0 sram_cell"] + column("", access, wire) + ["Xio bl blb pre_n 0 0 0 vdd 0 col_io"]
    lines += [f".ic v(xcell.q)={supply} v(xcell.qb)=0 v(xsa.qi)=0 v(xsa.qib)={supply}",
              f".nodeset v(xrep.xssa.qi)=0 v(xrep.xssa.qib)={supply} v(sae)=0"]
    names = []
    for start, code in zip(starts, order):
        lines += latch_measures(code, "xsa", start)
        names += [f"{node}_{code}" for node in LATCH_NODES]
    lines += [".save " + " ".join(["v(bl)", "v(blb)", "v(sae)", "v(wl0)", "v(rwl)"] + latch_saves("xsa")),
              f".tran 0.2n {starts[-1] + READ_WINDOW_NS:.3f}n", ".end"]
    return lines, names


def splits(folder, header, netlist, load_levels, word_lines, codes=LOOP_CODES, vdd=None, temp=None):
    """{code: latch split in mV} as the footer turns on in a read of a stored 1."""
    lines, names = read_deck(header, netlist, codes, load_levels, word_lines, vdd, temp)
    log = characterise.run_log(folder, "read_split", lines, singular_ok=True)
    found = measure.printed_values(log, names)
    return {code: latch_split_mv(found, code) for code in codes}
