"""Nominal margins and their mismatch sigmas at each trim code, from one ngspice run per kind of sweep."""

import dataclasses
import math
import os
import pathlib
import re
import resource
import subprocess

from trim import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = range(8)
SIGMA_CODES = (0, 4, 7)  # the mismatch sensitivities are simulated here and interpolated between
TERMS = ("delvto", "factuo", "dw", "dl")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
VTC_STEPS = 600
FOLD_TOP, FOLD_BOTTOM, FOLD_STEP = 0.95, 0.60, 0.01
RAMP_POINTS = 12
SIDES = ("own", "other")

# The project's bound on the sense amplifier's offset sigma (row sa_offset, at most 12 mV at tt).
# The search judges the split against this bound, so that it needs no mismatch run of its own. Both
# are taken at the latch nodes as the amplifier's footer turns on.
SA_SIGMA_BOUND = 0.012
SPLIT_SIGMAS = 6


class CharacteriseError(RuntimeError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    rest: str

    @property
    def kind(self):
        return MODELS[self.model]


@dataclasses.dataclass
class Margins:
    code: int
    vwl_dc: float
    vwl_load: float
    snm: float
    snm_sigma: float
    wtp: float
    wtp_sigma: float
    wtp_shifts: dict = dataclasses.field(default_factory=dict)  # (side, tag): trip point shift of a one-sigma step
    flip: float = math.nan
    flip_weak: float = math.nan
    flip_stress: float = math.nan  # the weakest cell's flip time in a STRESS write
    pulse: float = math.nan
    pulse_stress: float = math.nan
    split: float = math.nan
    cliff: float = math.nan  # smallest trip point that a normal write flips within the flip window
    stress_cliff: float = math.nan  # the same for a STRESS write

    @property
    def reads(self):
        return self.snm - 3 * self.snm_sigma > 0 and self.split >= SPLIT_SIGMAS * SA_SIGMA_BOUND

    @property
    def writes(self):
        return self.wtp - 3 * self.wtp_sigma > 0 and self.flip_stress <= self.pulse_stress

    @property
    def passes(self):
        return self.reads and self.writes


def kit_sigmas(pdk_root=None):
    """The kit's mismatch constants, {(kind, term): value}, read from its mismatch library."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = pathlib.Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise CharacteriseError(f"missing {path}")
    found = {}
    for match in re.finditer(r"^\.param\s+sg13g2_lv_(nmos|pmos)_(\w+?)_mm\s*=\s*(\S+)", path.read_text(), re.M):
        found[(match[1], match[2])] = float(match[3])
    missing = [(kind, term) for kind in ("nmos", "pmos") for term in TERMS if (kind, term) not in found]
    if missing:
        raise CharacteriseError(f"the mismatch library lacks {missing}")
    return found


def device_sigma(device, term, sigmas):
    """One sigma of a mismatch term, in the unit that perturb() applies (V, relative, m, m)."""
    constant = sigmas[(device.kind, term)]
    if term in ("delvto", "factuo"):
        return constant / math.sqrt(device.width * device.length * 1e12)
    return constant


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise CharacteriseError(f"cannot read the size {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def half_devices(netlist_text):
    """The transistors of sram_half, in order, from a netlist."""
    match = re.search(r"^\.subckt\s+sram_half\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise CharacteriseError("the netlist has no sram_half")
    if match[1].split() != ["in", "out", "bl", "wl", "vdd", "vss"]:
        raise CharacteriseError(f"sram_half has ports {match[1]!r}")
    devices = []
    for line in match[2].splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) < 6 or fields[5] not in MODELS:
            raise CharacteriseError(f"sram_half holds a line that is no kit transistor: {line!r}")
        params = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
        rest = " ".join(item for item in fields[6:] if not item.lower().startswith(("w=", "l=")))
        devices.append(Device(fields[0], *fields[1:5], fields[5], value(params["w"]), value(params["l"]), rest))
    if not devices:
        raise CharacteriseError("sram_half holds no transistor")
    return devices


def subcircuit(name, devices, changed=None, term=None, sigma=0.0):
    """A copy of sram_half in which one device takes a one-sigma step of one mismatch term."""
    return displaced(name, devices, [] if changed is None else [(changed, term, sigma)])


def displaced(name, devices, steps):
    """A copy of sram_half with steps (device, term, amount) applied, in the units of device_sigma."""
    for device, term, _ in steps:
        if device not in devices or term not in TERMS:
            raise CharacteriseError(f"cannot step {term} of {getattr(device, 'name', device)}")
    lines = [f".subckt {name} in out bl wl vdd vss"]
    for device in devices:
        gate, width, length = device.gate, device.width, device.length
        shift = 0.0
        for _, term, amount in (step for step in steps if step[0] is device):
            if term == "delvto":
                shift += amount
            elif term == "factuo":
                width *= 1 + amount
            elif term == "dw":
                width += amount
            elif term == "dl":
                length += amount
        if shift:
            gate = f"{device.name}_gate"
            lines.append(f"V{device.name}_shift {gate} {device.gate} {shift:.6e}")
        lines.append(f"{device.name} {device.drain} {gate} {device.source} {device.bulk} {device.model} "
                     f"w={width:.6e} l={length:.6e} {device.rest}".rstrip())
    lines.append(f".ends {name}")
    return lines


def weakest_writer(devices, shifts, sigmas, z=3.0):
    """Steps (device, term, amount) of the written half and of the held half that lower the write
    trip point by z sigma, along the gradient of the trip point in the space of the mismatch terms."""
    tags = [(side, f"d{number}{term}", device, term) for side in SIDES
            for number, device in enumerate(devices) for term in TERMS]
    missing = [(side, tag) for side, tag, _, _ in tags if (side, tag) not in shifts]
    if missing:
        raise CharacteriseError(f"no trip-point sensitivity for {missing[:3]}")
    total = math.sqrt(sum(shifts[(side, tag)] ** 2 for side, tag, _, _ in tags))
    if not total > 0:
        raise CharacteriseError("the trip point has no sensitivity to mismatch")
    found = {side: [] for side in SIDES}
    for side, tag, device, term in tags:
        found[side].append((device, term, -z * shifts[(side, tag)] / total * device_sigma(device, term, sigmas)))
    return found


def variants(devices, sigmas):
    """(tag, subcircuit lines) for the nominal half and each one-sigma step."""
    found = [("nom", subcircuit("trim_half_nom", devices))]
    for number, device in enumerate(devices):
        for term in TERMS:
            tag = f"d{number}{term}"
            found.append((tag, subcircuit(f"trim_half_{tag}", devices, device, term, device_sigma(device, term, sigmas))))
    return found


def header_lines(header, vdd=None, temp=None):
    """The run's header with the kit's mismatch switched off, and at another supply or temperature if asked."""
    path = pathlib.Path(header)
    if not path.is_file():
        raise CharacteriseError(f"missing header {header}")
    lines = []
    for line in path.read_text().splitlines():
        if temp is not None and re.match(r"\s*\.temp\b", line, re.I):
            line = f".temp {temp}"
        if vdd is not None and re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            line = f".param vdd={vdd}"
        # a sample's header loads the kit's mismatch sections; the nominal ones stand in for them
        line = re.sub(r"^(\s*\.lib\s+\S+\s+\w+)_mismatch\s*$", r"\1", line, flags=re.I)
        lines.append(line)
    for kind in ("nmos", "pmos"):
        lines += [f".param sg13g2_lv_{kind}_{term}_mm=0" for term in TERMS]
    return lines


def header_value(lines, pattern):
    for line in lines:
        match = re.match(pattern, line, re.I)
        if match:
            return float(match[1])
    raise CharacteriseError(f"the header sets no {pattern}")


def run_log(folder, name, lines, singular_ok=False):
    """Run one deck in folder and return its log; any ngspice error raises. With singular_ok, a
    singular matrix that the operating point's gmin stepping gets past is no error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    if "SPICE_USERINIT_DIR" not in os.environ:
        write_spiceinit(folder)
    print(f"running {deck.name}", flush=True)
    before = child_cpu_seconds()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    print(f"{deck.name} took {child_cpu_seconds() - before:.1f} s of CPU", flush=True)
    (folder / f"{name}.log").write_text(log)
    failures = r"(?i)^\s*error|timestep too small|aborted|no such vector" + ("" if singular_ok else "|singular")
    errors = [line for line in log.splitlines() if re.search(failures, line)]
    if done.returncode != 0 or errors:
        raise CharacteriseError(f"ngspice failed on {deck.name}: {(errors or ['exit code %d' % done.returncode])[0]}")
    return log


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, name, lines, singular_ok=False):
    """Run one deck; return the data that wrdata wrote as {vector: [values]}. singular_ok as in run_log."""
    data = pathlib.Path(folder) / f"{name}.data"
    if data.exists():
        data.unlink()
    run_log(folder, name, lines, singular_ok)
    return read_data(data)


def write_spiceinit(folder):
    """Outside signoff, give ngspice the kit's compiled models and one thread."""
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def read_data(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise CharacteriseError(f"missing {path}")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise CharacteriseError(f"{path.name} is too short")
    names = rows[0].split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        fields = row.split()
        if len(fields) != len(names):
            raise CharacteriseError(f"{path.name}: a row has {len(fields)} fields for {len(names)} names")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise CharacteriseError(f"{path.name}: unreadable row {row[:60]!r}") from None
        for name, number in zip(names, numbers):
            columns[name].append(number)
    return columns


def solver_gain(source):
    """Bitline level that nulls the current in source, bounded to -2.5 .. 3.5 V.

    The gain rises from 1 to 1e9 V/A over the first RAMP_POINTS steps of the sweep, so that the
    operating point starts from a plain bitline at 0.5 V. An ideal loop at full gain leaves ngspice
    in minutes of gmin stepping.
    """
    return f"0.5-3*tanh(pow(10,9*min(v(s)/{RAMP_POINTS},1))*i({source})/3)"


def control(sweep, vectors, data):
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            "save " + " ".join(vectors), sweep, f"wrdata {data} " + " ".join(vectors), ".endc", ".end"]


def characterise(folder, header, netlist, levels, vdd=None, temp=None):
    """Margins at each code. levels is ([dc level per code], [loaded level per code])."""
    folder = pathlib.Path(folder)
    netlist_path = pathlib.Path(netlist)
    if not netlist_path.is_file():
        raise CharacteriseError(f"missing netlist {netlist}")
    devices = half_devices(netlist_path.read_text())
    halves = variants(devices, kit_sigmas())
    head = header_lines(header, vdd, temp)
    supply = header_value(head, r"\s*\.param\s+vdd\s*=\s*(\S+)")
    dc_levels, load_levels = levels
    top, fold_step = FOLD_TOP * supply, FOLD_STEP * supply
    common = ["* trim characterisation"] + head
    for _, lines in halves:
        common += lines
    common.append(f"Vsupply vdd 0 {supply}")

    # read transfer curves at the dc level, bitline at vdd
    lines = list(common) + ["Vin x 0 0"]
    vectors = []
    for code in CODES:
        lines.append(f"Vdc{code} wdc{code} 0 {dc_levels[code]:.6f}")
        for tag, _ in halves if code in SIGMA_CODES else halves[:1]:
            lines.append(f"Xr{code}_{tag} x r{code}_{tag} vdd wdc{code} vdd 0 trim_half_{tag}")
            vectors.append(f"r{code}_{tag}")
    step = supply / VTC_STEPS
    read = run(folder, "read", lines + control(f"dc Vin 0 {supply + step / 2:.6f} {step:.6e}", vectors, "read.data"))

    # write folds at the loaded level: q forced, bitline solved so that q draws no current
    lines = list(common) + ["Vramp s 0 0", f"Bforce x 0 V={top:.6f}-{fold_step:.6e}*max(v(s)-{RAMP_POINTS},0)"]
    vectors = []
    for code in CODES:
        lines.append(f"Vload{code} wld{code} 0 {load_levels[code]:.6f}")
        for side in SIDES:
            for tag, _ in halves if code in SIGMA_CODES else halves[:1]:
                if side == "other" and tag == "nom":
                    continue
                name = f"{code}_{side}_{tag}"
                written, held = (tag, "nom") if side == "own" else ("nom", tag)
                lines += [f"Xw{name} qb{name} q{name} bl{name} wld{code} vdd 0 trim_half_{written}",
                          f"Xh{name} q{name} qb{name} vdd wld{code} vdd 0 trim_half_{held}",
                          f"Vq{name} q{name} x 0",
                          f"Bb{name} bl{name} 0 V={solver_gain(f'Vq{name}')}"]
                vectors.append(f"bl{name}")
    points = RAMP_POINTS + round((FOLD_TOP - FOLD_BOTTOM) / FOLD_STEP)
    write = run(folder, "write", lines + control(f"dc Vramp 0 {points} 1", vectors, "write.data"))
    write = {name: values[RAMP_POINTS:] for name, values in write.items()}
    found = [margins(code, read, write, halves if code in SIGMA_CODES else halves[:1], dc_levels[code],
                     load_levels[code]) for code in CODES]
    return interpolated_sigmas(found)


def interpolated_sigmas(found):
    """Margins with the sigmas and trip-point shifts of the codes outside SIGMA_CODES interpolated
    linearly in the code. The sensitivities change smoothly with the word-line level, by about 1 % a code."""
    known = [row for row in found if row.code in SIGMA_CODES and math.isfinite(row.snm_sigma + row.wtp_sigma)]
    if [row.code for row in known] != sorted(SIGMA_CODES):
        raise CharacteriseError("the sensitivities are missing at a code of SIGMA_CODES")
    result = []
    for row in found:
        if row.code not in SIGMA_CODES:
            below = max((other for other in known if other.code < row.code), key=lambda other: other.code)
            above = min((other for other in known if other.code > row.code), key=lambda other: other.code)
            share = (row.code - below.code) / (above.code - below.code)
            shifts = {key: below.wtp_shifts[key] + share * (above.wtp_shifts[key] - below.wtp_shifts[key])
                      for key in below.wtp_shifts if key in above.wtp_shifts}
            row = dataclasses.replace(row, snm_sigma=below.snm_sigma + share * (above.snm_sigma - below.snm_sigma),
                                      wtp_sigma=below.wtp_sigma + share * (above.wtp_sigma - below.wtp_sigma),
                                      wtp_shifts=shifts)
        result.append(row)
    return result


def column(data, name):
    if name not in data:
        raise CharacteriseError(f"no vector {name}")
    return data[name]


def margins(code, read, write, halves, dc_level, load_level):
    sweep = column(read, "v-sweep") if "v-sweep" in read else column(read, next(iter(read)))
    nominal = column(read, f"r{code}_nom")
    upper, lower = measure.lobes(sweep, nominal, nominal)
    snm = min(upper, lower)
    wtp = measure.fold_minimum(column(write, f"bl{code}_own_nom"))
    if len(halves) == 1:
        return Margins(code, dc_level, load_level, snm, math.nan, wtp, math.nan)
    snm_deltas, wtp_shifts = [], {}
    for tag, _ in halves[1:]:
        shifted_upper, shifted_lower = measure.lobes(sweep, column(read, f"r{code}_{tag}"), nominal)
        snm_deltas += [shifted_upper - upper, shifted_lower - lower]
        for side in SIDES:
            wtp_shifts[(side, tag)] = measure.fold_minimum(column(write, f"bl{code}_{side}_{tag}")) - wtp
    return Margins(code, dc_level, load_level, snm, measure.combined_sigma(snm_deltas),
                   wtp, measure.combined_sigma(list(wtp_shifts.values())), wtp_shifts)
