"""The trim-search controller on the real-number model, through trim/controller.py."""

import pathlib
import re
import subprocess

import pytest

from trim import controller

CASES = pathlib.Path(__file__).parent / "cases"
WINDOWS = CASES / "model"
MISUSE_TOP = CASES / "model_misuse_top.sv"


def flags(window):
    return [code in window for code in range(8)]


def base_params():
    lines = (WINDOWS / "window_all.params").read_text().splitlines()
    found = {}
    for line in lines:
        words = line.split("#")[0].split()
        if words:
            found[words[0]] = words[1] if words[0] == "corner" else [float(word) for word in words[1:]]
    for name, count in controller.PARAMETERS.items():
        if count == 1 and name != "corner":
            found[name] = found[name][0]
    return found


@pytest.mark.parametrize("name, window, code, lo, hi", [
    ("window_67", {6, 7}, 7, 6, 7),
    ("window_7", {7}, 7, 7, 7),
    ("window_0", {0}, 0, 0, 0),
    ("window_012", {0, 1, 2}, 1, 0, 2),
    ("window_hole", {1, 2, 4, 5, 6}, 5, 4, 6),
    ("window_tie", {0, 1, 5, 6}, 0, 0, 1),
])
def test_search_finds_the_window(tmp_path, name, window, code, lo, hi):
    print(f"searching {name}")
    run = controller.run_search(WINDOWS / f"{name}.params", tmp_path)
    assert run == controller.SearchRun(found=1, lo=lo, hi=hi, code=code, passing=flags(window))


def test_search_with_no_passing_code(tmp_path):
    run = controller.run_search(WINDOWS / "window_none.params", tmp_path)
    assert run == controller.SearchRun(found=0, lo=0, hi=0, code=0, passing=flags(set()))


def test_written_parameters_search_like_the_file(tmp_path):
    params = base_params()
    params["snm_mv"][6] = 73.0
    controller.write_params(tmp_path / "written.params", params)
    print((tmp_path / "written.params").read_text())
    run = controller.run_search(tmp_path / "written.params", tmp_path / "run")
    assert run.passing == flags({0, 1, 2, 3, 4, 5, 7}) and (run.lo, run.hi, run.code) == (0, 5, 2)


def test_weakest_cell_sits_at_three_sigma(tmp_path):
    # 2 mV below three sigma fails every code, 2 mV above passes every one
    params = base_params()
    params["snm_mv"] = [3 * 25 - 2.0] * 8
    controller.write_params(tmp_path / "low.params", params)
    assert controller.run_search(tmp_path / "low.params", tmp_path / "low").passing == flags(set())
    params["snm_mv"] = [3 * 25 + 2.0] * 8
    controller.write_params(tmp_path / "high.params", params)
    assert controller.run_search(tmp_path / "high.params", tmp_path / "high").passing == flags(set(range(8)))


def test_write_params_refuses_a_missing_unknown_or_bad_value(tmp_path):
    params = base_params()
    for broken in (
        {key: value for key, value in params.items() if key != "tau_ns"},
        {**params, "tau": 15.0},
        {**params, "snm_mv": [100.0] * 7},
        {**params, "wtp_mv": ["high"] * 8},
        {**params, "t_out_ns": float("nan")},
        {**params, "corner": "two words"},
    ):
        with pytest.raises(controller.ControllerError):
            controller.write_params(tmp_path / "broken.params", broken)


@pytest.mark.parametrize("change", [
    ("tau_ns 15", ""),
    ("tau_ns 15", "tau_ns 15\ntau_ns 15"),
    ("tau_ns 15", "tau_ns 15\ntau 15"),
    ("t_out_ns 0.25", "t_out_ns 0.2.5"),
    ("t_out_ns 0.25", "t_out_ns 25ps"),
    ("t_out_ns 0.25", "t_out_ns"),
    ("sa_sigma_mv 8", "sa_sigma_mv 8 8"),
    ("snm_sigma_mv 25 25 25 25 25 25 25 25", "snm_sigma_mv 25 25 25 25 25 25 25"),
    ("snm_sigma_mv 25 25 25 25 25 25 25 25", "snm_sigma_mv 25 25 25 25 25 25 25 x"),
    ("cliff_mv 0 0 0 0 0 0 0 0", ""),
    ("stress_cliff_mv 1 1 1 1 1 1 1 1", "stress_cliff_mv 1 1 1 1 1 1 1"),
    ("stress_cliff_mv 1 1 1 1 1 1 1 1", "stress_cliff_mv 1 1 1 1 1 1 1 1mV"),
    ("flip_weak_ns 0.3 ", "flip_weak_ns 0.15 "),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    text = (WINDOWS / "window_all.params").read_text()
    old, new = change
    assert old in text
    (tmp_path / "garbled.params").write_text(text.replace(old, new, 1))
    with pytest.raises(controller.ControllerError, match="model error|exited"):
        controller.run_search(tmp_path / "garbled.params", tmp_path / "run")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(controller.ControllerError):
        controller.run_search(tmp_path / "absent.params", tmp_path)
    compiled = controller.compile_sources(tmp_path, [controller.CONTROLLER, controller.MODEL,
                                                     controller.SEARCH_TOP], "search_top")
    with pytest.raises(controller.ControllerError, match="cannot open"):
        controller.simulate(compiled, {"params": tmp_path / "absent.params"}, tmp_path)
    with pytest.raises(controller.ControllerError, match=r"no \+params"):
        controller.simulate(compiled, {}, tmp_path)


@pytest.mark.parametrize("dropped", ["pass3", "lo", "hi", "code", "found"])
def test_missing_vvp_line_fails(tmp_path, monkeypatch, dropped):
    real_simulate = controller.simulate

    def without_line(*arguments):
        text = real_simulate(*arguments)
        return re.sub(rf"^{dropped} = .*\n", "", text, flags=re.M)

    monkeypatch.setattr(controller, "simulate", without_line)
    with pytest.raises(controller.ControllerError, match=dropped):
        controller.run_search(WINDOWS / "window_hole.params", tmp_path)


def test_contradicting_or_garbled_vvp_lines_fail(tmp_path, monkeypatch):
    real_simulate = controller.simulate
    for old, new in (("found = 1", "found = 0"), ("code = 5", "code = 9"), ("pass4 = 1", "pass4 = 1.0")):
        monkeypatch.setattr(controller, "simulate", lambda *a, old=old, new=new: real_simulate(*a).replace(old, new))
        with pytest.raises(controller.ControllerError):
            controller.run_search(WINDOWS / "window_hole.params", tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken_top.sv"
    broken.write_text("module search_top; initial begin $display(\"pass0 = 1\") end endmodule\n")
    monkeypatch.setattr(controller, "SEARCH_TOP", broken)
    with pytest.raises(controller.ControllerError, match="iverilog failed"):
        controller.run_search(WINDOWS / "window_hole.params", tmp_path / "run")


def test_slow_word_line_is_a_model_error(tmp_path):
    # VWL from 0 V with a 100 ns time constant is still 0.1 V short of its level at the first access
    params = base_params()
    params["tau_ns"] = 100.0
    controller.write_params(tmp_path / "slow.params", params)
    with pytest.raises(controller.ControllerError, match="before VWL has settled"):
        controller.run_search(tmp_path / "slow.params", tmp_path / "run")


@pytest.mark.parametrize("code, access", [(0, 0.30 + 0.53 + 0.70 + 0.25), (4, 0.30 + 0.48 + 0.58 + 0.25),
                                          (7, 0.30 + 0.44 + 0.50 + 0.25)])
def test_model_access_time_is_the_sum_of_its_stages(tmp_path, code, access):
    found = controller.model_access_ns(WINDOWS / "window_all.params", tmp_path, code)
    print(f"code {code}: access {found} ns")
    assert found == pytest.approx(access, abs=1e-3)


def test_model_access_time_refuses_a_bad_code(tmp_path):
    with pytest.raises(controller.ControllerError):
        controller.model_access_ns(WINDOWS / "window_all.params", tmp_path, 8)


def misuse(tmp_path, name):
    compiled = controller.compile_sources(tmp_path, [controller.MODEL, MISUSE_TOP], "misuse")
    done = subprocess.run(["vvp", "-N", str(compiled), f"+misuse={name}",
                           f"+params={WINDOWS / 'window_all.params'}"], capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0
    return done.stdout


def test_legal_use_reads_back(tmp_path):
    text = misuse(tmp_path, "none")
    assert controller.MODEL_ERROR not in text
    assert re.search(r"^q_after = 0001001000110100$", text, re.M)


@pytest.mark.parametrize("name, line, reason", [
    ("early", "q_after", "before VWL has settled"),
    ("trim", "q_after", "TRIM or STRESS changed while CE is high"),
    ("stress", "q_at_misuse", "TRIM or STRESS changed while CE is high"),
    ("address", "q_after", "unknown at a rising CLK"),
    ("supply", "q_after", "VDD is not 1"),
])
def test_illegal_use_gives_unknown_q_and_a_message(tmp_path, name, line, reason):
    text = misuse(tmp_path, name)
    assert re.search(rf"^{controller.MODEL_ERROR} .*{reason}", text, re.M)
    assert re.search(rf"^{line} = x{{16}}$", text, re.M)
