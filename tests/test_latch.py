import math
import pathlib
import re

import pytest

from benches import macro, replica
from trim import characterise, samples, timing

ROOT = pathlib.Path(__file__).resolve().parent.parent


def read_params(path):
    """{name: text} of the .param lines of a deck."""
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            found |= dict(item.split("=", 1) for item in line.split()[1:])
    return found


# the latch split of one read
def test_latch_split_known_answer_and_sign():
    found = {"sl_4": 1.25, "slb_4": 1.10}
    assert timing.latch_split_mv(found, 4) == pytest.approx(150.0)
    assert timing.latch_split_mv(found, 4, stored=0) == pytest.approx(-150.0)
    found = {"sl_4": 1.10, "slb_4": 1.25}
    assert timing.latch_split_mv(found, 4) == pytest.approx(-150.0)


@pytest.mark.parametrize("found", [{"sl_4": 1.2}, {"slb_4": 1.2}, {}, {"sl_4": math.nan, "slb_4": 1.2},
                                   {"sl_4": 1.2, "slb_4": 1e30}, {"sl_4": None, "slb_4": 1.2}, {"sl_4": "1.2", "slb_4": 1.1}])
def test_latch_split_missing_or_garbled_fails(found):
    with pytest.raises(timing.TimingError):
        timing.latch_split_mv(found, 4)


def test_latch_measures_take_the_latch_nodes_as_the_footer_gate_rises():
    lines = timing.latch_measures("one_7", "xc7_one_sa", 14.5)
    assert lines == [".meas tran sl_one_7 find v(xc7_one_sa.sl) when v(xc7_one_sa.footer)='vdd/2' td=14.500n rise=1",
                     ".meas tran slb_one_7 find v(xc7_one_sa.slb) when v(xc7_one_sa.footer)='vdd/2' td=14.500n rise=1"]
    assert timing.latch_saves("xsa") == ["v(xsa.sl)", "v(xsa.slb)", "v(xsa.footer)"]


def stage_found(one, zero):
    """Measures of the timing stages at code 0 with the given latch splits of the two columns in V,
    each signed by its stored bit."""
    return {"pulse_0": 1.9e-9, "t_clk_0": 0.48e-9, "t_wl_0": 0.28e-9, "t_sense_0": 0.12e-9,
            "t_out_one_0": 0.36e-9, "t_out_zero_0": 0.40e-9,
            "sl_one_0": 1.2, "slb_one_0": 1.2 - one, "sl_zero_0": 1.2 - zero, "slb_zero_0": 1.2}


@pytest.mark.parametrize("one, zero", [(0.20, 0.09), (0.09, 0.20)])
def test_stage_split_is_the_smaller_latch_split_in_both_orders(one, zero):
    assert timing.stage_figures(stage_found(one, zero), (0,))[0]["split"] == pytest.approx(90.0)


def test_stage_split_of_a_wrong_read_is_negative_and_a_missing_node_fails():
    found = stage_found(0.2, -0.05)
    assert timing.stage_figures(found, (0,))[0]["split"] == pytest.approx(-50.0)
    del found["slb_zero_0"]
    with pytest.raises(timing.TimingError):
        timing.stage_figures(found, (0,))


def netlist_with_ctrl(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "sram_cell.sp").read_text() + (ROOT / "cells" / "ctrl.sp").read_text())
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    return header, netlist


def test_read_deck_measures_the_latch_at_each_code(tmp_path):
    header, netlist = netlist_with_ctrl(tmp_path)
    edges = {code: timing.Edges(0.1, 0.05, 0.08) for code in (0, 7)}
    lines, names = timing.read_deck(header, netlist, (7, 0), [0.9 + 0.04 * code for code in range(8)], edges)
    assert names == ["sl_0", "slb_0", "sl_7", "slb_7"]
    assert f".meas tran slb_7 find v(xsa.slb) when v(xsa.footer)='vdd/2' td={timing.READ_CYCLE_NS:.3f}n rise=1" in lines
    saved = [line for line in lines if line.startswith(".save")]
    assert len(saved) == 1 and all(node in saved[0].split() for node in timing.latch_saves("xsa"))


def test_stage_deck_measures_the_latch_of_both_columns(tmp_path):
    header, netlist = netlist_with_ctrl(tmp_path)
    lines, names = timing.stages_deck(header, netlist, (0,), [0.9 + 0.04 * code for code in range(8)])
    assert {"sl_one_0", "slb_one_0", "sl_zero_0", "slb_zero_0"} <= set(names)
    assert not [name for name in names if name.startswith(("bl_", "blb_"))]
    saved = [line for line in lines if line.startswith(".save")][0].split()
    assert "v(xc0_zero_sa.footer)" in saved and "v(xc0_one_sa.sl)" in saved


# replica testbench
def replica_found(bitline, latch):
    """Measures of the replica testbench from signed bitline and latch splits in V, one per read."""
    found = {"pulse_normal": 2.0e-9, "pulse_stress": 1.0e-9, "flip_normal": 0.25e-9, "flip_stress": 0.3e-9}
    for (name, _, _, stored), outer, inner in zip(replica.READS, bitline, latch):
        found[f"bl_{name}"], found[f"blb_{name}"] = (1.08, 1.08 - outer) if stored else (1.08 - outer, 1.08)
        found[f"sl_{name}"], found[f"slb_{name}"] = (1.1, 1.1 - inner) if stored else (1.1 - inner, 1.1)
        found[f"sae_{name}"] = 1.5e-9
    return found


# code_one, code_zero, lo_one, lo_zero, hi_one, hi_zero
BITLINE = [0.06, 0.07, 0.05, 0.05, 0.09, 0.08]
LATCH = [0.20, 0.19, 0.13, 0.12, 0.25, 0.26]


def test_replica_judges_the_latch_and_bounds_the_bitline():
    figures = replica.figures(replica_found(BITLINE, LATCH), 0.8)
    assert figures["split_mv"] == pytest.approx(120)
    assert figures["split_code_mv"] == pytest.approx(190)
    assert figures["split_lo_mv"] == pytest.approx(120)
    assert figures["split_hi_mv"] == pytest.approx(250)
    assert figures["split_max_mv"] == pytest.approx(90)


@pytest.mark.parametrize("first, second", [(0.11, 0.30), (0.30, 0.11)])
def test_replica_latch_split_takes_the_smallest_in_both_orders(first, second):
    latch = [0.20, 0.19, first, 0.15, second, 0.26]
    figures = replica.figures(replica_found(BITLINE, latch), 0.8)
    assert figures["split_mv"] == pytest.approx(110)
    assert figures["split_max_mv"] == pytest.approx(90)


def test_replica_latch_read_of_the_wrong_value_is_negative():
    latch = list(LATCH)
    latch[3] = -0.03
    assert replica.figures(replica_found(BITLINE, latch), 0.8)["split_mv"] == pytest.approx(-30)


@pytest.mark.parametrize("name, value", [("slb_hi_zero", None), ("sl_code_one", math.nan), ("sl_lo_one", -7.0)])
def test_replica_missing_or_garbled_latch_measure_fails(name, value):
    found = replica_found(BITLINE, LATCH)
    if value is None:
        del found[name]
    else:
        found[name] = value
    with pytest.raises(macro.BenchError):
        replica.figures(found, 0.8)


def test_replica_measures_and_saves_the_latch_of_both_columns():
    program = replica.program(4, 1, 7)
    lines = replica.measures(program)
    assert sum(" find v(xdut.xsa15.sl) when v(xdut.xsa15.footer)='vdd/2'" in line for line in lines) == 3
    assert sum(" find v(xdut.xsa14.slb) when v(xdut.xsa14.footer)='vdd/2'" in line for line in lines) == 3


# the sense amplifier
def subcircuit_devices():
    text = (ROOT / "cells" / "sense_amp.sp").read_text()
    header = re.search(r"^\.subckt\s+sense_amp\s+(.*)$", text, re.M)
    devices = {fields[0]: fields[1:5] for fields in (line.split() for line in text.splitlines())
               if fields and fields[0].startswith("XM")}
    return header[1].split(), devices


def test_sense_amp_keeps_its_pins_and_closes_isolation_before_the_footer():
    pins, devices = subcircuit_devices()
    assert pins == ["bl", "blb", "sae", "q", "vdd", "vss"]
    gate = {name: fields[1] for name, fields in devices.items()}
    assert gate["XMNF"] == timing.FOOTER_GATE
    assert gate["XMPIL"] == gate["XMPIR"] not in ("sae", timing.FOOTER_GATE)

    # inverters from sae: each node's driver pair has the same gate
    def depth(node):
        steps = 0
        while node != "sae":
            drivers = {fields[1] for fields in devices.values() if fields[0] == node}
            assert len(drivers) == 1, node
            node, steps = drivers.pop(), steps + 1
        return steps
    assert depth(gate["XMPIL"]) == 2 and depth(timing.FOOTER_GATE) == 4


# offset testbench and the model's offset run
def test_offset_bench_and_sample_run_share_the_circuit():
    params = read_params(ROOT / "benches" / "sa_offset.sp")
    assert characterise.value(params["slope"]) == pytest.approx(samples.SA_SLOPE_V_NS * 1e9)
    assert characterise.value(params["tramp"]) == pytest.approx(samples.SA_RAMP_NS * 1e-9)
    assert characterise.value(params["tsae"]) == pytest.approx(samples.SA_ENABLE_NS * 1e-9)
    assert characterise.value(params["tr"]) == pytest.approx(samples.SA_ENABLE_RISE_NS * 1e-9)
    text = (ROOT / "benches" / "sa_offset.sp").read_text()
    runs = [line.strip() for line in text.splitlines() if line.strip().startswith("tran ")]
    assert len(runs) == 4 and set(runs) == {f"tran 5p {samples.SA_STOP_NS:g}n 0 {samples.SA_STEP_NS * 1e3:g}p"}
    assert "let latch = v(xsa.sl) - v(xsa.slb)" in text and "when v(xsa.footer)=vhalf rise=1" in text


def sample_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n")
    return header


def test_sa_deck_bisects_every_amplifier_at_its_latch(tmp_path):
    lines = samples.sa_deck(sample_header(tmp_path), tmp_path / "cells.spice")
    assert sum(line.startswith("XSA") for line in lines) == samples.SAMPLES
    assert sum(line.startswith("tran ") for line in lines) == samples.SA_STEPS + 2
    measures = [line for line in lines if line.startswith("meas tran latch")]
    assert len(measures) == samples.SAMPLES * (samples.SA_STEPS + 2)
    assert "meas tran latch29 find latch when v(xsa29.footer)=0.6 rise=1" in measures
    assert f"Vblb blb 0 pwl(0 1.2 {samples.SA_RAMP_NS}n 1.2 {samples.SA_RAMP_NS + 1.2 / samples.SA_SLOPE_V_NS:.4f}n 0)" in lines


def printed(above, below, read=1):
    found = {}
    for n in range(samples.SAMPLES):
        found |= {f"read_{n}": read, f"above_{n}": above(n), f"below_{n}": below(n)}
    return found


def test_sa_offsets_known_answer():
    values = samples.sa_offsets_mv(printed(lambda n: 0.0081 if n % 2 else -0.0079, lambda n: 0.0079 if n % 2 else -0.0081))
    assert values[0] == pytest.approx(-8.0) and values[1] == pytest.approx(8.0)


@pytest.mark.parametrize("found", [
    printed(lambda n: 0.001, lambda n: 0.0, read=0),           # reads 0 without shift
    printed(lambda n: None if n == 3 else 0.001, lambda n: 0.0),  # never read 1 inside the bracket
    printed(lambda n: 0.001, lambda n: None),                  # never read 0 inside the bracket
    printed(lambda n: 0.0, lambda n: 0.001),                   # read 1 below the split that read 0
    printed(lambda n: 0.5, lambda n: 0.499),                   # far outside the bracket
])
def test_sa_offsets_reject_a_read_outside_the_bracket(found):
    with pytest.raises(samples.SampleError):
        samples.sa_offsets_mv(found)


def test_sa_offsets_missing_value_fails():
    found = printed(lambda n: 0.001, lambda n: 0.0)
    del found["below_17"]
    with pytest.raises(samples.SampleError):
        samples.sa_offsets_mv(found)


def test_sa_printed_reads_none_and_rejects_garbled_text():
    assert samples.sa_printed("read_0 = 1\nabove_0 = 0.0012\nbelow_0 = none\n") == {"read_0": 1.0, "above_0": 0.0012, "below_0": None}
    with pytest.raises(samples.SampleError):
        samples.sa_printed("above_4 = 1.2.3\n")


def test_sa_sigma_known_answer(monkeypatch, tmp_path):
    lines = []
    for n in range(samples.SAMPLES):
        centre = (-1) ** n * 0.008
        lines += [f"read_{n} = 1", f"above_{n} = {centre + 0.0003}", f"below_{n} = {centre - 0.0003}"]
    monkeypatch.setattr(characterise, "run_log", lambda *args, **keywords: "\n".join(lines))
    sigma, values = samples.sa_sigma_mv(tmp_path, sample_header(tmp_path), tmp_path / "cells.spice")
    assert sigma == pytest.approx(8.0 * math.sqrt(30 / 29)) and values[1] == pytest.approx(-8.0)


def test_sa_sigma_with_an_amplifier_missing_fails(monkeypatch, tmp_path):
    lines = [f"{name}_{n} = 0.001" for n in range(samples.SAMPLES - 1) for name in ("above", "below")]
    monkeypatch.setattr(characterise, "run_log", lambda *args, **keywords: "\n".join(lines))
    with pytest.raises(samples.SampleError):
        samples.sa_sigma_mv(tmp_path, sample_header(tmp_path), tmp_path / "cells.spice")
