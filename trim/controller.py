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
CODES = range(8)
MODEL_ERROR = "sram16x16 model error:"

# names of the parameter file and how many values each takes
PARAMETERS = {
    "corner": 1, "vdd_v": 1, "tau_ns": 1, "vwl_dc_v": 8, "vwl_load_v": 8,
    "snm_mv": 8, "snm_sigma_mv": 8, "wtp_mv": 8, "wtp_sigma_mv": 8,
    "flip_ns": 8, "flip_weak_ns": 8, "pulse_ns": 8, "pulse_stress_ns": 8,
    "split_mv": 8, "sa_sigma_mv": 1, "t_clk_ns": 1, "t_wl_ns": 8, "t_sense_ns": 8, "t_out_ns": 1,
}


class ControllerError(RuntimeError):
    pass


@dataclasses.dataclass
class SearchRun:
    found: int
    lo: int
    hi: int
    code: int
    passing: list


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
    folder = pathlib.Path(folder)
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
    command = ["vvp", "-N", str(compiled)] + [f"+{key}={value}" for key, value in plusargs.items()]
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


def run_search(params_path, folder):
    """Run the controller against the model on one parameter file."""
    params_path = pathlib.Path(params_path).resolve()
    if not params_path.is_file():
        raise ControllerError(f"missing parameter file {params_path}")
    folder = pathlib.Path(folder)
    compiled = compile_sources(folder, [CONTROLLER, MODEL, SEARCH_TOP], "search_top")
    text = simulate(compiled, {"params": params_path}, folder)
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
    text = simulate(compiled, {"params": params_path, "code": code}, folder)
    value = printed(text, ["access_ns"])["access_ns"]
    try:
        access = float(value)
    except ValueError:
        raise ControllerError(f"access_ns = {value} is not a number") from None
    if not math.isfinite(access) or access <= 0:
        raise ControllerError(f"access_ns = {value} is not a positive time")
    return access
