import math
import pathlib

import pytest

from benches import at_code, snm, wm
from trim import characterise, measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.2
# The ideal halves' low level is set by the read disturb: VDD * 10k / (10k + 20k).
LOW = VDD / 3


def inverter(threshold, low=LOW, width=0.002):
    return lambda x: low + (VDD - low) / 2 * (1 - math.tanh((x - threshold) / width))


def curves(first, second, points=1201):
    sweep = [VDD * n / (points - 1) for n in range(points)]
    return sweep, [first(x) for x in sweep], [second(x) for x in sweep]


def case_netlist(tmp_path, first, second):
    text = (CASES / "ideal_halves.sp").read_text()
    text = text.replace(".param vm_first=0.5 vm_second=0.6", f".param vm_first={first} vm_second={second}")
    path = tmp_path / "case.sp"
    path.write_text(text)
    return str(path)


# lobes from transfer curves, in both orders
@pytest.mark.parametrize("first, second, upper, lower", [(0.5, 0.6, 0.1, 0.2), (0.6, 0.5, 0.2, 0.1)])
def test_lobes_known_answer(first, second, upper, lower):
    print(f"lobes with thresholds {first} and {second}")
    found = measure.lobes(*curves(inverter(first), inverter(second)))
    assert found == pytest.approx((upper, lower), abs=0.006)


def test_lobes_of_symmetric_step_inverters():
    step = inverter(0.6, low=0.0, width=0.0002)
    found = measure.lobes(*curves(step, step, points=6001))
    assert found == pytest.approx((0.6, 0.6), abs=0.006)


def test_closed_lobe_is_negative():
    # a first half stuck high lies above the second's mirror everywhere
    sweep, _, out2 = curves(inverter(0.6), inverter(0.6))
    upper, lower = measure.lobes(sweep, [VDD] * len(sweep), out2)
    assert lower < 0 < upper


def test_lobes_reject_short_or_unequal_curves():
    with pytest.raises(measure.MeasureError):
        measure.lobes([0.0, 1.0], [1.0, 0.0], [1.0, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.lobes([0.0, 0.5, 1.0], [1.0, 0.5, 0.0], [1.0, 0.0])


# write trip point from the fold
def test_fold_minimum_known_answer():
    levels = [(x - 0.7234) ** 2 * 3 + 0.21 for x in [0.95 - 0.01 * n for n in range(35)]]
    assert measure.fold_minimum(levels) == pytest.approx(0.21, abs=1e-9)


def test_fold_minimum_takes_the_first_minimum():
    levels = [0.5, 0.4, 0.3, 0.35, 0.6, 0.2, 0.1, 0.05]
    assert measure.fold_minimum(levels) == pytest.approx(0.3 - (0.4 - 0.35) ** 2 / (8 * 0.15))


def test_fold_minimum_signed():
    levels = [(x - 0.7) ** 2 - 0.04 for x in [0.9 - 0.01 * n for n in range(30)]]
    assert measure.fold_minimum(levels) == pytest.approx(-0.04, abs=1e-9)


def test_fold_minimum_rejects_bad_sweeps():
    for levels in ([0.3, 0.2, 0.1, 0.05], [0.3, float("nan"), 0.4], [0.2, 0.1]):
        with pytest.raises(measure.MeasureError):
            measure.fold_minimum(levels)


# sigma from sensitivities and the kit's constants
def test_combined_sigma():
    assert measure.combined_sigma([3.0, -4.0]) == pytest.approx(5.0)
    assert measure.combined_sigma([0.002] * 4) == pytest.approx(0.004)
    with pytest.raises(measure.MeasureError):
        measure.combined_sigma([])
    with pytest.raises(measure.MeasureError):
        measure.combined_sigma([1.0, float("inf")])


def test_device_sigmas_from_mismatch_library():
    sigmas = characterise.kit_sigmas(CASES / "fake_pdk")
    nmos = characterise.Device("XM", "d", "g", "s", "b", "sg13_lv_nmos", 0.36e-6, 0.13e-6, "")
    pmos = characterise.Device("XP", "d", "g", "s", "b", "sg13_lv_pmos", 0.15e-6, 0.13e-6, "")
    area_n, area_p = math.sqrt(0.36 * 0.13), math.sqrt(0.15 * 0.13)
    assert characterise.device_sigma(nmos, "delvto", sigmas) == pytest.approx(0.004 / area_n)
    assert characterise.device_sigma(nmos, "factuo", sigmas) == pytest.approx(0.006 / area_n)
    assert characterise.device_sigma(pmos, "delvto", sigmas) == pytest.approx(0.002 / area_p)
    assert characterise.device_sigma(pmos, "dw", sigmas) == pytest.approx(5e-9)
    assert characterise.device_sigma(nmos, "dl", sigmas) == pytest.approx(3e-9)


def test_missing_mismatch_library_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.kit_sigmas(tmp_path)


def test_perturbed_copies():
    devices = characterise.half_devices((CASES.parent.parent / "cells" / "sram_cell.sp").read_text())
    assert [device.kind for device in devices] == ["nmos", "pmos", "nmos"]
    changed = devices[2]
    lines = characterise.subcircuit("copy", devices, changed, "delvto", 0.02)
    assert any(line.startswith(f"V{changed.name}_shift {changed.name}_gate {changed.gate} 2.0") for line in lines)
    lines = characterise.subcircuit("copy", devices, changed, "factuo", 0.1)
    assert f"w={changed.width * 1.1:.6e}" in lines[3]
    lines = characterise.subcircuit("copy", devices, devices[0], "dl", 2e-9)
    assert f"l={devices[0].length + 2e-9:.6e}" in lines[1]


def test_netlist_without_half_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.half_devices(".subckt other a b\nR1 a b 1k\n.ends\n")


# garbled or missing simulator output
def test_printed_values_reject_garbled_and_missing():
    assert measure.printed_values("snm = 1.5e-01\n", {"snm"}) == {"snm": 0.15}
    with pytest.raises(measure.MeasureError):
        measure.printed_values("snm = nan(ind)\n", {"snm"})
    with pytest.raises(measure.MeasureError):
        measure.printed_values("upper = 0.1\n", {"snm"})


def test_read_data_rejects_garbled(tmp_path):
    path = tmp_path / "bad.data"
    path.write_text("v-sweep r0\n0 1\n0.1 x\n0.2 0.5\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_data(path)
    path.write_text("v-sweep r0\n0 1\n0.1\n0.2 0.5\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_data(path)
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_data(tmp_path / "missing.data")


def test_bench_parsers_reject_bad_logs():
    with pytest.raises(measure.MeasureError):
        wm.wm_mv("s_bl = 0.7\ns_blb = 2.7\nstart_gap = -0.8\nwtp_bl = 0.3\nwtp_blb = 0.3\nwm = 0.3\n")
    with pytest.raises(measure.MeasureError):
        wm.wm_mv("s_bl = 0.7\nstart_gap = 0.8\nwtp_bl = 0.3\nwm = 0.3\n")
    with pytest.raises(measure.MeasureError):
        snm.snm_mv("upper = 0.2\nlower = 0.2\npoints_inside = 3\nsnm = 0.2\n")


# the testbench decks on ideal halves
@pytest.mark.parametrize("first, second, upper, lower", [(0.5, 0.6, 0.1, 0.2), (0.6, 0.5, 0.2, 0.1)])
def test_snm_deck_known_answer(tmp_path, first, second, upper, lower):
    print(f"snm deck with thresholds {first} and {second}")
    lines = at_code.deck("snm", "read SNM", "vwl", VDD, str(CASES / "fixed_header.sp"), case_netlist(tmp_path, first, second))
    lines = [line.replace(" sram_half", " sram_half_second") if line.startswith("X2 ") else line for line in lines]
    log = characterise.run_log(tmp_path, "snm", lines)
    found = measure.printed_values(log, {"upper", "lower"})
    assert (found["upper"], found["lower"]) == pytest.approx((upper, lower), abs=0.005)
    assert snm.snm_mv(log) == pytest.approx(1e3 * min(upper, lower), abs=5)


@pytest.mark.parametrize("first, second, bl_side, blb_side", [(0.9, 0.85, 0.15, 0.30), (0.85, 0.9, 0.30, 0.15)])
def test_wm_deck_known_answer(tmp_path, first, second, bl_side, blb_side):
    # q falls through the second half's threshold when bl = 3 * threshold - 2 * VDD
    print(f"wm deck with thresholds {first} and {second}")
    lines = at_code.deck("wm", "write trip point", "vwl_load", VDD, str(CASES / "fixed_header.sp"), case_netlist(tmp_path, first, second))
    log = characterise.run_log(tmp_path, "wm", lines)
    found = measure.printed_values(log, {"wtp_bl", "wtp_blb"})
    assert (found["wtp_bl"], found["wtp_blb"]) == pytest.approx((bl_side, blb_side), abs=0.005)
    assert wm.wm_mv(log) == pytest.approx(150, abs=5)
