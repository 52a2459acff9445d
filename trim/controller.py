"""Trim search by the controller on the real-number model, in Icarus."""

import dataclasses
import math
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "trim_search.sv"
MODEL = ROOT / "model" / "sram16x16.sv"
SEARCH_TOP = ROOT / "tb" / "search_top.sv"
ACCESS_TOP = ROOT / "tb" / "access_top.sv"
DIE_TOP = ROOT / "tb" / "die_top.sv"
CODES = range(8)
MODEL_ERROR = "sram16x16 model error:"

# names of the parameter file and how many values each takes
PARAMETERS = {
    "corner": 1, "vdd_v": 1, "tau_ns": 1, "vwl_dc_v": 8, "vwl_load_v": 8,
    "snm_mv": 8, "snm_sigma_mv": 8, "wtp_mv": 8, "wtp_sigma_mv": 8,
    "flip_ns": 8, "flip_weak_ns": 8, "cliff_mv": 8, "stress_cliff_mv": 8, "pulse_ns": 8, "pulse_stress_ns": 8,
    "split_mv": 8, "sa_sigma_mv": 1, "t_clk_ns": 1, "t_wl_ns": 8, "t_sense_ns": 8, "t_out_ns": 1,
}


DIE_LINE = re.compile(
    r"^die (\d+): found ([01]) code ([0-7]) lo ([0-7]) hi ([0-7]) pass ([01]{8}) read_z (\S+) write_z (\S+) "
    r"sense_z (\S+)(?: fused_fails ([01]) fixed_fails ([01]{8}))?$", re.M)


class ControllerError(RuntimeError):
    pass


@dataclasses.dataclass
class SearchRun:
    found: int
    lo: int
    hi: int
    code: int
    passing: list


@dataclasses.dataclass
class Die:
    number: int
    search: SearchRun
    read_z: float
    write_z: float
    sense_z: float
    fused_fails: bool = None
    fixed_fails: list = None


def write_params(path, params):
    """Write a parameter file of the model from a dict holding every name once."""
    missing = sorted(set(PARAMETERS) - set(params))
    unknown = sorted(set(params) - set(PARAMETERS))
    if missing or unknown:
        raise ControllerError(f"parameters missing {missing}, unknown {unknown}")
    lines = []
    for name, count in PARAMETERS.items():
        value = params[name]
        if name == "corner":
            if not re.fullmatch(r"\S+", str(value)):
                raise ControllerError(f"corner must be one word, not {value!r}")
            lines.append(f"corner {value}")
            continue
        values = [value] if count == 1 and not isinstance(value, (list, tuple)) else list(value)
        if len(values) != count:
            raise ControllerError(f"{name} needs {count} values, has {len(values)}")
        try:
            numbers = [float(item) for item in values]
        except (TypeError, ValueError):
            raise ControllerError(f"{name} holds a value that is not a number: {values}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise ControllerError(f"{name} holds a value that is not finite: {values}")
        lines.append(name + " " + " ".join(f"{number:.9g}" for number in numbers))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def compile_sources(folder, sources, name):
    """Compile the sources with Icarus into folder/name.vvp and return its path."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name}.vvp"
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise ControllerError(f"missing source {source}")
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(source) for source in sources]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ControllerError("iverilog is not on the PATH") from None
    (folder / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not output.is_file():
        raise ControllerError(f"iverilog failed on {name}:\n{done.stdout}{done.stderr}")
    return output


def simulate(compiled, plusargs, folder):
    """Run vvp and return its output; a non-zero exit or a model error line raises."""
    command = ["vvp", "-N", str(compiled)] + [f"+{key}" if value is None else f"+{key}={value}"
                                              for key, value in plusargs.items()]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ControllerError("vvp is not on the PATH") from None
    text = done.stdout + done.stderr
    (pathlib.Path(folder) / f"{pathlib.Path(compiled).stem}.log").write_text(text)
    errors = [line for line in text.splitlines() if MODEL_ERROR in line]
    if errors:
        raise ControllerError("\n".join(errors[:5]))
    if done.returncode != 0:
        raise ControllerError(f"vvp exited with {done.returncode}:\n{text[-2000:]}")
    return text


def printed(text, names):
    """Values of 'name = value' lines, each expected exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise ControllerError(f"expected one line '{name} = ...', found {len(values)}")
        found[name] = values[0]
    return found


def integer(text, name, allowed):
    try:
        number = int(text)
    except ValueError:
        raise ControllerError(f"{name} = {text} is not an integer") from None
    if number not in allowed:
        raise ControllerError(f"{name} = {number} is out of range")
    return number


def run_search(params_path, folder, die=1, pinned=True):
    """Run the controller against the model on one parameter file, for one die. Pinned, the die's
    weakest cells sit at the closed form's three sigma (six for the sense amplifier)."""
    params_path = pathlib.Path(params_path).resolve()
    if not params_path.is_file():
        raise ControllerError(f"missing parameter file {params_path}")
    folder = pathlib.Path(folder)
    compiled = compile_sources(folder, [CONTROLLER, MODEL, SEARCH_TOP], "search_top")
    plusargs = {"params": params_path, "die": int(die)}
    if pinned:
        plusargs["pinned"] = None
    text = simulate(compiled, plusargs, folder)
    names = [f"pass{code}" for code in CODES] + ["lo", "hi", "code", "found"]
    values = printed(text, names)
    passing = [bool(integer(values[f"pass{code}"], f"pass{code}", (0, 1))) for code in CODES]
    run = SearchRun(
        found=integer(values["found"], "found", (0, 1)),
        lo=integer(values["lo"], "lo", CODES),
        hi=integer(values["hi"], "hi", CODES),
        code=integer(values["code"], "code", CODES),
        passing=passing,
    )
    if run.found != any(passing):
        raise ControllerError(f"found = {run.found} disagrees with the pass flags {passing}")
    return run


def model_access_ns(params_path, folder, code):
    """Access time of the model at one code, from CLK to the last Q bit to change."""
    if code not in CODES:
        raise ControllerError(f"code {code} is out of range")
    params_path = pathlib.Path(params_path).resolve()
    if not params_path.is_file():
        raise ControllerError(f"missing parameter file {params_path}")
    folder = pathlib.Path(folder)
    compiled = compile_sources(folder, [MODEL, ACCESS_TOP], "access_top")
    text = simulate(compiled, {"params": params_path, "code": code, "pinned": None}, folder)
    value = printed(text, ["access_ns"])["access_ns"]
    try:
        access = float(value)
    except ValueError:
        raise ControllerError(f"access_ns = {value} is not a number") from None
    if not math.isfinite(access) or access <= 0:
        raise ControllerError(f"access_ns = {value} is not a positive time")
    return access


def parsed_dies(text, numbers, at_corner):
    """The dies of a die_top log, one line each, in the order of numbers."""
    found = []
    for match in DIE_LINE.finditer(text):
        passing = [flag == "1" for flag in match[6]]
        search = SearchRun(found=int(match[2]), lo=int(match[4]), hi=int(match[5]), code=int(match[3]),
                           passing=passing)
        if search.found != any(passing):
            raise ControllerError(f"die {match[1]}: found = {search.found} disagrees with the pass flags")
        try:
            weakest = [float(match[index]) for index in (7, 8, 9)]
        except ValueError:
            raise ControllerError(f"die {match[1]}: an offset is not a number") from None
        if (match[10] is not None) != at_corner:
            raise ControllerError(f"die {match[1]}: the March results are {'missing' if at_corner else 'unexpected'}")
        die = Die(int(match[1]), search, *weakest)
        if at_corner:
            die.fused_fails = match[10] == "1"
            die.fixed_fails = [flag == "1" for flag in match[11]]
        found.append(die)
    if [die.number for die in found] != list(numbers):
        raise ControllerError(f"expected dies {numbers[0]} to {numbers[-1]}, the log holds {len(found)} die lines")
    if "die_top: done" not in text:
        raise ControllerError("die_top did not finish")
    return found


def run_dies(sort_path, folder, dies, first=1, corner_path=None, pinned=False):
    """Search at sort for dies first .. first + dies - 1 in one Icarus run, each die with its own draw;
    with corner_path, also March C- at that corner at the fused code and at every fixed code."""
    paths = {"sort": sort_path} if corner_path is None else {"sort": sort_path, "corner": corner_path}
    plusargs = {}
    for name, path in paths.items():
        path = pathlib.Path(path).resolve()
        if not path.is_file():
            raise ControllerError(f"missing parameter file {path}")
        plusargs[name] = path
    if dies < 1:
        raise ControllerError("at least one die is needed")
    folder = pathlib.Path(folder)
    compiled = compile_sources(folder, [CONTROLLER, MODEL, DIE_TOP], "die_top")
    plusargs.update({"params": plusargs["sort"], "dies": dies, "first": first})
    if pinned:
        plusargs["pinned"] = None
    text = simulate(compiled, plusargs, folder)
    return parsed_dies(text, range(first, first + dies), corner_path is not None)


@dataclasses.dataclass
class Tally:
    dies: int
    codes: list
    no_code: int
    passing: list
    fused_fails: int = None
    fixed_fails: list = None


def tally(dies):
    """Counts over dies: returned codes, dies with no passing code, dies passing each code and, where the dies were run at a
    corner, dies that fail there at their fused code and at each fixed code. A die with no passing
    code is rejected at sort and is not counted among those that fail at their fused code."""
    if not dies:
        raise ControllerError("no dies to count")
    at_corner = {die.fixed_fails is not None for die in dies}
    if len(at_corner) != 1:
        raise ControllerError("some dies were run at the corner and some not")
    codes = [sum(1 for die in dies if die.search.found and die.search.code == code) for code in CODES]
    passing = [sum(1 for die in dies if die.search.passing[code]) for code in CODES]
    found = Tally(len(dies), codes, sum(1 for die in dies if not die.search.found), passing)
    if at_corner.pop():
        found.fused_fails = sum(1 for die in dies if die.search.found and die.fused_fails)
        found.fixed_fails = [sum(1 for die in dies if die.fixed_fails[code]) for code in CODES]
    return found
