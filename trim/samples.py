"""Mismatch samples of the bitcell and the sense amplifier, many in one ngspice run."""

import pathlib
import re

from trim import characterise, measure, timing

SAMPLES = 30
SEED = 7
SA_SPLIT_V = 0.04  # the bisection's bracket either side of the latch split without shift
SA_STEPS = 7
SA_SLOPE_V_NS = 2.3  # the offset testbench's blb fall, sense enable and run, in V/ns and ns
SA_RAMP_NS = 0.588
SA_ENABLE_NS = 0.5
SA_ENABLE_RISE_NS = 0.1
SA_STOP_NS = 2.2
SA_STEP_NS = 0.02
SNM_SWEEP = (-0.95, 0.95, 0.002)
WRITE_RAMP_NS = 1000.0  # each third of the write sweep, at 1.2 mV/ns against flips of 0.1 ns
WRITE_STEP_NS = 5.0


class SampleError(RuntimeError):
    pass


def mismatch_header(header):
    """The run's header with the kit's low-voltage MOS models taken from their mismatch sections,
    each device instance drawing its own offsets from a fixed seed."""
    path = pathlib.Path(header)
    if not path.is_file():
        raise SampleError(f"missing header {header}")
    lines, switched = [], 0
    for line in path.read_text().splitlines():
        line = re.sub(r"\bseed=\S+", f"seed={SEED}", line, flags=re.I)
        match = re.match(r"^(\s*\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_\w+?)(_mismatch)?\s*$", line, re.I)
        if match:
            line = f"{match[1]}{match[2]}_mismatch"
            switched += 1
        lines.append(line)
    if switched != 1:
        raise SampleError("the header must load the kit's low-voltage MOS corner once")
    if not any(re.search(rf"\bseed={SEED}\b", line) for line in lines):
        lines.append(f".option seed={SEED}")
    return lines


def supply(lines):
    return characterise.header_value(lines, r"\s*\.param\s+vdd\s*=\s*(\S+)")


def snm_deck(header, netlist, level):
    """SAMPLES bitcells at word-line level, each swept as the SNM testbench sweeps one."""
    head = mismatch_header(header)
    lines = ["* read SNM of mismatched cells"] + head + [f'.include "{netlist}"', "Vdd vdd 0 {vdd}",
                                                        f"Vwl wl 0 {level:.6f}", "Vu u 0 0"]
    vectors = []
    for n in range(SAMPLES):
        lines += [f"X1_{n} in1_{n} out1_{n} vdd wl vdd 0 sram_half", f"X2_{n} in2_{n} out2_{n} vdd wl vdd 0 sram_half",
                  f"E1_{n} in1_{n} d1_{n} out1_{n} 0 1", f"E1u_{n} d1_{n} 0 u 0 1.41421356",
                  f"E2_{n} in2_{n} d2_{n} out2_{n} 0 1", f"E2u_{n} 0 d2_{n} u 0 1.41421356"]
        vectors += [f"in1_{n}", f"out1_{n}", f"in2_{n}", f"out2_{n}"]
    start, stop, step = SNM_SWEEP
    return lines + characterise.control(f"dc Vu {start} {stop} {step}", vectors, "snm_samples.data"), supply(head)


def wtp_deck(header, netlist, level):
    """SAMPLES bitcells at word-line level, each written on both sides as the write testbench does,
    with the sweep run as a slow ramp in time. A DC sweep of many cells fails here: where one cell
    folds, the solver's recovery re-solves every cell at once and flips those near their own fold."""
    head = mismatch_header(header)
    stop = 3 * WRITE_RAMP_NS
    lines = ["* write trip point of mismatched cells"] + head + [
        f'.include "{netlist}"', "Vdd vdd 0 {vdd}", f"Vwl wl 0 {level:.6f}", f"Vs s 0 pwl(0 0 {stop}n 3)",
        "Bbl bl 0 V={vdd}*(1-min(max(v(s),0),1)+min(max(v(s)-1,0),1))",
        "Bblb blb 0 V={vdd}*(1-min(max(v(s)-2,0),1))"]
    vectors, nodes = ["s"], []
    for n in range(SAMPLES):
        lines.append(f"X{n} bl blb wl vdd 0 sram_cell")
        nodes.append(f"v(x{n}.q)={{vdd}} v(x{n}.qb)=0")
        vectors += [f"x{n}.q", f"x{n}.qb"]
    lines += [".nodeset " + node for node in nodes]
    return lines + characterise.control(f"tran {WRITE_STEP_NS}n {stop}n", vectors, "wtp_samples.data"), supply(head)


def sa_deck(header, netlist):
    """SAMPLES sense amplifiers on the offset testbench's circuit, bisected side by side in one run,
    each for the latch split at which its output flips."""
    head = mismatch_header(header)
    vdd = supply(head)
    fall_ns = SA_RAMP_NS + vdd / SA_SLOPE_V_NS
    lines = ["* sense amplifier offsets of mismatched amplifiers"] + head + [
        f'.include "{netlist}"', "Vdd vdd 0 {vdd}",
        f"Vblb blb 0 pwl(0 {vdd} {SA_RAMP_NS}n {vdd} {fall_ns:.4f}n 0)",
        f"Vsae sae_in 0 pwl(0 0 {SA_ENABLE_NS}n 0 {SA_ENABLE_NS + SA_ENABLE_RISE_NS}n {{vdd}})"]
    ics, vectors = [], []
    for n in range(SAMPLES):
        lines += [f"Vbl{n} bl{n} 0 {vdd}",
                  f"XSA{n} bl{n} blb sae{n} q{n} vdd 0 sense_amp",
                  f"XLQ{n} qload{n} q{n} vdd 0 sg13g2_inv_1", f"XCWQ{n} q{n} 0 cparasitic c=10f",
                  f"XBSAE{n} sae{n} sae_in vdd 0 sg13g2_buf_1"]
        ics.append(f"v(xsa{n}.qi)=0 v(xsa{n}.qib)={vdd} v(xsa{n}.sl)={vdd} v(xsa{n}.slb)={vdd} v(sae{n})=0 "
                   f"v(xsa{n}.saeb)={vdd} v(xsa{n}.isolate)=0 v(xsa{n}.isolate_b)={vdd} v(xsa{n}.footer)=0")
        vectors += [f"v(q{n})"] + timing.latch_saves(f"xsa{n}")
    lines += [".ic " + item for item in ics]

    # Carry each amplifier's bracket and latch splits in string variables, which outlive the plot of
    # each run (vectors stay behind in the plot in which they were made).
    control = [".control", "save " + " ".join(vectors)]

    def trial(shift):
        found = []
        for n in range(SAMPLES):
            found += [f"let level = {vdd} - ({shift(n)})", f"alter vbl{n} dc = $&level"]
        # Start each trial from the initial conditions, not from an operating point: the idle
        # latches make every operating point a long gmin stepping. The latch nodes settle to their
        # bitlines through the isolation devices well before sense enable.
        found.append(f"tran {SA_STEP_NS}n {SA_STOP_NS}n 0 {SA_STEP_NS}n uic")
        for n in range(SAMPLES):
            found += [f"let latch = v(xsa{n}.sl) - v(xsa{n}.slb)",
                      f"meas tran latch{n} find latch when v(xsa{n}.{timing.FOOTER_GATE})={vdd / 2} rise=1"]
        return found

    def output(n):
        return f"v(q{n})[length(v(q{n})) - 1]"

    # read without shift, which must give 1
    control += trial(lambda n: "0")
    for n in range(SAMPLES):
        control += [f"let read = {output(n)} gt {vdd / 2}", f"echo read_{n} = $&read",
                    f"set split{n} = \"$&latch{n}\""]

    # Shift each bitline by its latch split and centre the bracket where a straight line through the
    # two latch splits crosses zero. A shift reaches the latch about 1.16 times over at ss and -40 C,
    # so a bracket centred on the split itself missed the flip there.
    control += trial(lambda n: f"$split{n}")
    for n in range(SAMPLES):
        control += [f"let fall = $split{n} - latch{n}", f"let centre = $split{n}",
                    f"if fall gt $split{n} / 2", f"let centre = $split{n} * $split{n} / fall", "end",
                    f"let bound = centre - {SA_SPLIT_V}", f"set low{n} = \"$&bound\"",
                    f"let bound = centre + {SA_SPLIT_V}", f"set high{n} = \"$&bound\"",
                    f"set above{n} = none", f"set below{n} = none"]

    # bisect, keeping the latch split of the last trial on each side
    for _ in range(SA_STEPS):
        control += trial(lambda n: f"($low{n} + $high{n}) / 2")
        for n in range(SAMPLES):
            control += [f"let middle = ($low{n} + $high{n}) / 2", f"if {output(n)} gt {vdd / 2}",
                        f"set low{n} = \"$&middle\"", f"set above{n} = \"$&latch{n}\"", "else",
                        f"set high{n} = \"$&middle\"", f"set below{n} = \"$&latch{n}\"", "end"]
    for n in range(SAMPLES):
        control += [f"echo above_{n} = $above{n}", f"echo below_{n} = $below{n}"]
    return lines + control + [".endc", ".end"]


def sa_offsets_mv(found):
    """The offset of each amplifier in mV: the mean of its latch splits in the last trials on
    either side of its flip. An amplifier that reads 0 without shift, or whose bisection never
    reached one side of its flip, fails."""
    values = []
    for n in range(SAMPLES):
        try:
            read, above, below = (found[f"{name}_{n}"] for name in ("read", "above", "below"))
        except KeyError as error:
            raise SampleError(f"amplifier {n} has no value {error}") from None
        if read != 1:
            raise SampleError(f"amplifier {n} reads 0 without shift")
        if above is None or below is None:
            raise SampleError(f"amplifier {n} flips outside the bracket of +-{SA_SPLIT_V * 1e3:g} mV")
        if not (abs(above) < 2 * SA_SPLIT_V and abs(below) < 2 * SA_SPLIT_V and 0 <= above - below < SA_SPLIT_V):
            raise SampleError(f"amplifier {n} reads 1 at a latch split of {above:g} V and 0 at {below:g} V")
        values.append((above + below) / 2 * 1e3)
    return values


def sa_printed(log):
    """{name_n: value} of the offset run's read, above and below lines; a value of none is None."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(read|above|below)_(\d+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        if match[3] == "none":
            value = None
        elif measure.NUMBER.match(match[3]):
            value = float(match[3])
        else:
            raise SampleError(f"{match[1]}_{match[2]} reads {match[3]!r}")
        found[f"{match[1]}_{match[2]}"] = value
    return found


def snm_sigma_mv(folder, header, netlist, level):
    lines, vdd = snm_deck(header, netlist, level)
    data = characterise.run(folder, "snm_samples", lines)
    values = [measure.butterfly_snm(*(characterise.column(data, f"{name}_{n}") for name in ("in1", "out1", "in2", "out2")), vdd)
              for n in range(SAMPLES)]
    return measure.sample_sigma(values) * 1e3, values


def wtp_sigma_mv(folder, header, netlist, level):
    lines, vdd = wtp_deck(header, netlist, level)
    data = characterise.run(folder, "wtp_samples", lines)
    sweep = characterise.column(data, "s")
    values = [measure.trip_point(sweep, characterise.column(data, f"x{n}.q"), characterise.column(data, f"x{n}.qb"), vdd)
              for n in range(SAMPLES)]
    return measure.sample_sigma(values) * 1e3, values


def sa_sigma_mv(folder, header, netlist):
    log = characterise.run_log(folder, "sa_samples", sa_deck(header, netlist), singular_ok=True)
    values = sa_offsets_mv(sa_printed(log))
    return measure.sample_sigma(values), values
