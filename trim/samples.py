"""Mismatch samples of the bitcell and the sense amplifier, many in one ngspice run."""

import pathlib
import re

from trim import characterise, measure

SAMPLES = 30
SEED = 7
SA_SPLIT_V = 0.04  # the bisection's bracket, five times the project's bound on the offset sigma
SA_STEPS = 7
SA_DROP_V = 0.05
SA_ENABLE_NS = 0.5
SA_STOP_NS = 2.5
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
    """SAMPLES sense amplifiers on the offset testbench's circuit, each bisected for the split at
    which its output flips, in one run."""
    head = mismatch_header(header)
    vdd = supply(head)
    middle = vdd - SA_DROP_V
    lines = ["* sense amplifier offsets of mismatched amplifiers"] + head + [
        f'.include "{netlist}"', "Vdd vdd 0 {vdd}",
        f"Vsae sae_in 0 pwl(0 0 {SA_ENABLE_NS}n 0 {SA_ENABLE_NS + 0.1}n {{vdd}})"]
    ics = []
    for n in range(SAMPLES):
        lines += [f"Vbl{n} blsrc{n} 0 {middle:.6f}", f"Vblb{n} blbsrc{n} 0 {middle:.6f}",
                  f"Rbl{n} blsrc{n} bl{n} 2k", f"Rblb{n} blbsrc{n} blb{n} 2k",
                  f"XCBL{n} bl{n} 0 cparasitic c=40f", f"XCBLB{n} blb{n} 0 cparasitic c=40f",
                  f"XSA{n} bl{n} blb{n} sae{n} q{n} vdd 0 sense_amp",
                  f"XLQ{n} qload{n} q{n} vdd 0 sg13g2_inv_1", f"XCWQ{n} q{n} 0 cparasitic c=10f",
                  f"XBSAE{n} sae{n} sae_in vdd 0 sg13g2_buf_1"]
        ics.append(f"v(xsa{n}.qi)=0 v(xsa{n}.qib)={vdd} v(bl{n})={middle:.6f} v(blb{n})={middle:.6f} "
                   f"v(xsa{n}.sl)={middle:.6f} v(xsa{n}.slb)={middle:.6f} v(sae{n})=0 v(xsa{n}.saeb)={vdd}")
    lines += [".ic " + item for item in ics]

    # Bisect each amplifier on its own, keeping its bracket in string variables, which outlive the
    # plot of each run (vectors stay behind in the plot in which they were made).
    control = [".control"]
    control += [f"set low{n} = -{SA_SPLIT_V}\nset high{n} = {SA_SPLIT_V}" for n in range(SAMPLES)]

    def trial(split):
        found = []
        for n in range(SAMPLES):
            found += [f"let level = {middle:.6f} + ({split(n)}) / 2", f"alter vbl{n} dc = $&level",
                      f"let level = {middle:.6f} - ({split(n)}) / 2", f"alter vblb{n} dc = $&level"]
        # Start each trial from the initial conditions, not from an operating point: the idle
        # latches make every operating point a long gmin stepping. The bitlines settle to the
        # trial's split through their 80 ps RC well before sense enable.
        # Steps of up to 0.25 ns before sense enable: the offsets moved by under 0.1 mV at tt.
        return found + [f"tran 0.1n {SA_STOP_NS}n 0 0.25n uic"]

    def output(n):
        return f"v(q{n})[length(v(q{n})) - 1]"

    for _ in range(SA_STEPS):
        control += trial(lambda n: f"($low{n} + $high{n}) / 2")
        for n in range(SAMPLES):
            control += [f"let middle = ($low{n} + $high{n}) / 2", f"if {output(n)} gt {vdd / 2}",
                        f"set high{n} = \"$&middle\"", "else", f"set low{n} = \"$&middle\"", "end"]
    for n in range(SAMPLES):
        control += [f"let offset = ($low{n} + $high{n}) / 2 * 1000", f"echo offset_{n}_mv = $&offset"]
    return lines + control + [".endc", ".end"]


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
    found = measure.printed_values(log, {f"offset_{n}_mv" for n in range(SAMPLES)})
    values = [found[f"offset_{n}_mv"] for n in range(SAMPLES)]
    resolution = 2 * SA_SPLIT_V * 1e3 / 2 ** SA_STEPS
    if any(abs(value) >= SA_SPLIT_V * 1e3 - resolution for value in values):
        raise SampleError(f"an amplifier's offset lies at or outside +-{SA_SPLIT_V * 1e3:g} mV")
    return measure.sample_sigma(values), values
