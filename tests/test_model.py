import dataclasses
import math
import pathlib

import pytest

from benches import model
from trim import characterise, controller, measure, params, samples, timing

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def rows():
    return [characterise.Margins(code, 0.92 + 0.04 * code, 0.91 + 0.04 * code, 0.3 - 0.02 * code, 0.014,
                                 0.16 + 0.04 * code, 0.017, flip=0.1 - 0.005 * code,
                                 flip_weak=math.inf if code == 0 else 0.12, pulse_stress=0.8, split=0.15 + 0.02 * code,
                                 cliff=0.026 - 0.001 * code, stress_cliff=0.031)
            for code in range(8)]


def stages():
    return {0: {"pulse": 1.9, "t_clk": 0.47, "t_wl": 0.28, "t_sense": 0.13, "t_out": 0.36},
            7: {"pulse": 1.2, "t_clk": 0.48, "t_wl": 0.21, "t_sense": 0.06, "t_out": 0.35}}


# parameter file
def test_parameters_known_answer():
    found = params.parameters("tt", 1.2, rows(), 13.9, stages(), 7.9)
    print(found)
    assert set(found) == set(controller.PARAMETERS)
    assert found["t_wl_ns"][0] == 0.28 and found["t_wl_ns"][7] == pytest.approx(0.21)
    assert found["t_sense_ns"][3] == pytest.approx(0.13 - 0.07 * 3 / 7)
    assert found["t_clk_ns"] == 0.48 and found["t_out_ns"] == 0.36
    assert found["pulse_ns"][7] == pytest.approx(1.2) and found["pulse_stress_ns"][0] == pytest.approx(0.8)
    assert found["snm_mv"][1] == pytest.approx(280.0) and found["wtp_sigma_mv"][4] == pytest.approx(17.0)
    assert found["split_mv"][2] == pytest.approx(190.0) and found["vwl_load_v"][7] == pytest.approx(1.19)
    assert found["flip_weak_ns"][0] == timing.FLIP_WINDOW_NS and found["flip_ns"][2] == pytest.approx(0.09)
    assert found["cliff_mv"][3] == pytest.approx(23.0) and found["stress_cliff_mv"][5] == pytest.approx(31.0)


def test_parameters_reject_missing_or_garbled_input():
    with pytest.raises(params.ParamsError):
        params.parameters("tt", 1.2, rows()[:7], 13.9, stages(), 7.9)
    broken = stages()
    del broken[7]["t_sense"]
    with pytest.raises(params.ParamsError):
        params.parameters("tt", 1.2, rows(), 13.9, broken, 7.9)
    with pytest.raises(params.ParamsError):
        params.parameters("tt", 1.2, rows(), math.nan, stages(), 7.9)
    with pytest.raises(params.ParamsError):
        params.parameters("tt", 1.2, rows(), 13.9, {0: stages()[0]}, 7.9)


@pytest.mark.parametrize("name", ["cliff", "stress_cliff"])
def test_parameter_file_refuses_an_unmeasured_cliff(tmp_path, name):
    broken = rows()
    broken[4] = dataclasses.replace(broken[4], **{name: math.nan})
    with pytest.raises(params.ParamsError, match="not measured at codes \\[4\\]"):
        params.write(tmp_path / "tt.params", "tt", 1.2, broken, 13.9, stages(), 7.9)
    assert not (tmp_path / "tt.params").exists()


def test_parameter_file_holds_every_name_once(tmp_path):
    path = tmp_path / "tt.params"
    params.write(path, "tt", 1.2, rows(), 13.9, stages(), 7.9)
    names = [line.split()[0] for line in path.read_text().splitlines() if line and not line.startswith("#")]
    print(names)
    assert sorted(names) == sorted(controller.PARAMETERS)
    assert "t_wl_ns 0.28 " in path.read_text()


# model against transistors
@pytest.mark.parametrize("model_ns, transistor_ns", [(1.1, 1.0), (0.9, 1.0)])
def test_error_pct_in_both_directions(model_ns, transistor_ns):
    assert model.error_pct(model_ns, transistor_ns) == pytest.approx(10.0)


def test_error_pct_needs_a_transistor_figure():
    with pytest.raises(model.macro.BenchError):
        model.error_pct(1.0, 0.0)


# mismatch samples
def test_mismatch_header_switches_the_mos_corner_and_fixes_the_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n.option seed=1 reltol=1e-4\n")
    lines = samples.mismatch_header(header)
    print(lines)
    assert lines[0] == ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" and lines[1] == ".lib /kit/cornerMOShv.lib mos_ss"
    assert lines[2] == f".option seed={samples.SEED} reltol=1e-4"
    header.write_text(".lib /kit/cornerMOShv.lib mos_ss\n")
    with pytest.raises(samples.SampleError):
        samples.mismatch_header(header)


def test_wtp_samples_known_answer(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n")
    sweep = [n * 0.01 for n in range(301)]
    data = {"time": sweep, "s": sweep}
    for n in range(samples.SAMPLES):
        first = 0.655 if n % 2 else 0.705
        data[f"x{n}.q"] = [1.0 if s < first or s > 2.505 else -1.0 for s in sweep]
        data[f"x{n}.qb"] = [0.0] * len(sweep)
    monkeypatch.setattr(characterise, "run", lambda *args, **keywords: data)
    sigma, values = samples.wtp_sigma_mv(tmp_path, header, tmp_path / "cells.spice", 1.0)
    print(values[:2])
    assert values[0] == pytest.approx(1.2 * 0.295) and values[1] == pytest.approx(1.2 * 0.345)
    assert sigma == pytest.approx(30.0 * math.sqrt(30 / 29))
    del data["x3.qb"]
    with pytest.raises(characterise.CharacteriseError):
        samples.wtp_sigma_mv(tmp_path, header, tmp_path / "cells.spice", 1.0)


def test_pulse_ratio_takes_the_code_asked():
    written = {"pulse_ns": [4.0, 2.0], "pulse_stress_ns": [1.0, 1.5]}
    assert model.pulse_ratio(written, 0) == pytest.approx(0.25)
    assert model.pulse_ratio(written, 1) == pytest.approx(0.75)


@pytest.mark.parametrize("normal, stress", [(0.0, 1.0), (1.0, -0.5), (float("nan"), 1.0)])
def test_pulse_ratio_needs_two_positive_pulses(normal, stress):
    with pytest.raises(model.macro.BenchError):
        model.pulse_ratio({"pulse_ns": [normal], "pulse_stress_ns": [stress]}, 0)


def test_snm_samples_known_answer(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n")
    points = 400
    data = {"v-sweep": [n / points for n in range(points)]}
    for n in range(samples.SAMPLES):
        lobe = 0.25 if n % 2 else 0.23
        gaps = [-lobe + 2 * lobe * k / (points - 1) for k in range(points)]
        data[f"in1_{n}"], data[f"out1_{n}"] = [0.5] * points, gaps
        data[f"in2_{n}"], data[f"out2_{n}"] = [0.5] * points, [-gap for gap in gaps]
    monkeypatch.setattr(characterise, "run", lambda *args, **keywords: data)
    sigma, values = samples.snm_sigma_mv(tmp_path, header, tmp_path / "cells.spice", 1.0)
    assert values[0] == pytest.approx(0.23) and values[1] == pytest.approx(0.25)
    assert sigma == pytest.approx(10.0 * math.sqrt(30 / 29))
