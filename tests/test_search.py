import dataclasses
import math
import os
import pathlib
import re
import subprocess

import pytest

from trim import characterise, search

ROOT = pathlib.Path(__file__).resolve().parent.parent


def flags(window):
    return [code in window for code in range(8)]


@pytest.mark.parametrize("window, code", [
    ({6, 7}, 7), ({7}, 7), ({0}, 0), ({0, 1, 2}, 1), ({0, 1}, 0),
    ({1, 2, 4, 5, 6}, 5), ({2, 3, 4, 5}, 3), (set(range(8)), 4), ({0, 1, 5, 6}, 0),
])
def test_decision_on_oracle_windows(window, code):
    print(f"window {sorted(window)}")
    chosen, lo, hi = search.decide(flags(window))
    assert chosen == code
    assert lo <= chosen <= hi and all(c in window for c in range(lo, hi + 1))


def test_no_passing_code():
    assert search.decide(flags(set())) is None
    with pytest.raises(search.SearchError):
        search.decide([True] * 7)


def timed(code, snm, snm_sigma, wtp, wtp_sigma, flip_stress=0.4, pulse_stress=0.8, split=0.15):
    return characterise.Margins(code, 1.0, 0.99, snm, snm_sigma, wtp, wtp_sigma, flip=0.1, flip_weak=0.2,
                                flip_stress=flip_stress, pulse_stress=pulse_stress, split=split)


def rows(passing):
    return [timed(code, 0.2, 0.01, 0.2 if ok else -0.1, 0.02) for code, ok in enumerate(passing)]


@pytest.mark.parametrize("name, argv", [("search", ["--full"]), ("decided", [])])
def test_search_with_no_passing_code_exits_non_zero(monkeypatch, capsys, name, argv):
    def empty(*arguments, **keywords):
        raise search.SearchError("no code passes", rows([False] * 8))
    monkeypatch.setattr(search, name, empty)
    assert search.main(argv) != 0
    printed = capsys.readouterr().out
    assert re.search(r"^found = 0$", printed, re.M)
    assert not re.search(r"^code = ", printed, re.M)


@pytest.mark.parametrize("name, argv", [("search", ["--full"]), ("decided", [])])
def test_search_reports_the_window(monkeypatch, capsys, name, argv):
    monkeypatch.setattr(search, name, lambda *a, **k: search.Result(*search.decide(flags({2, 3, 4})), rows(flags({2, 3, 4}))))
    assert search.main(argv) == 0
    printed = capsys.readouterr().out
    assert "code = 3" in printed and "lo = 2" in printed and "hi = 4" in printed and "found = 1" in printed


def test_margins_pass_at_three_sigma():
    passing = timed(0, 0.031, 0.01, 0.2, 0.02)
    failing = timed(0, 0.2, 0.01, 0.059, 0.02)
    assert passing.passes and not failing.passes


def test_split_passes_from_six_offset_sigmas_of_the_bound():
    print("split against six times 12 mV")
    assert timed(0, 0.2, 0.01, 0.2, 0.02, split=0.0721).passes
    assert not timed(0, 0.2, 0.01, 0.2, 0.02, split=0.0719).passes
    assert not timed(0, 0.2, 0.01, 0.2, 0.02, split=-0.2).passes


def test_weakest_cell_must_flip_within_the_stress_pulse():
    print("weakest cell's STRESS flip against the STRESS pulse, both orders")
    assert timed(0, 0.2, 0.01, 0.2, 0.02, flip_stress=0.5, pulse_stress=0.6).passes
    assert not timed(0, 0.2, 0.01, 0.2, 0.02, flip_stress=0.6, pulse_stress=0.5).passes
    assert not timed(0, 0.2, 0.01, 0.2, 0.02, flip_stress=math.inf, pulse_stress=0.5).passes
    print("a normal flip within the STRESS pulse does not stand in for the STRESS flip")
    assert not dataclasses.replace(timed(0, 0.2, 0.01, 0.2, 0.02, pulse_stress=0.5), flip_weak=0.1, flip_stress=math.nan).passes


def test_missing_timing_fails_the_code():
    assert not characterise.Margins(0, 1.0, 1.0, 0.2, 0.01, 0.2, 0.02).passes


def test_timing_criteria_set_the_window():
    print("split too small at codes 0 and 1, weak STRESS flip too slow at code 7")
    found = [timed(code, 0.2, 0.01, 0.2, 0.02, split=0.05 if code < 2 else 0.2, flip_stress=0.9 if code == 7 else 0.4)
             for code in range(8)]
    assert search.decide([row.passes for row in found]) == (4, 2, 6)


def test_timing_is_interpolated_over_the_codes():
    found = rows([True] * 8)
    flips = [(0.1, 0.2 + code / 100, 0.4 + code / 100) for code in range(8)]
    loop = {7: {"pulse_stress": 0.7}, 0: {"pulse_stress": 1.4}}
    result = search.with_timing(found, flips, loop, {0: 100.0, 7: 240.0})
    assert result[2].pulse_stress == pytest.approx(1.2) and result[5].split == pytest.approx(0.2)
    assert result[3].flip_weak == pytest.approx(0.23) and result[3].flip == 0.1 and result[3].flip_stress == pytest.approx(0.43)


def test_a_pulse_beyond_the_flip_window_fails():
    with pytest.raises(search.SearchError):
        search.with_timing(rows([True] * 8), [(0.1, 0.2, 0.4)] * 8, {0: {"pulse_stress": 11.0}, 7: {"pulse_stress": 1.0}},
                           {0: 100.0, 7: 200.0})


def test_recovery_is_timed_after_the_last_pulse_of_the_first_code():
    assert search.SEARCH_FIRES == 3
    body = search.fire_source(search.LEVELS_DECK.read_text().splitlines(), 3, 2)
    lines = search.recovery_lines(body)
    print(lines)
    # the third pulse of code 0 ends at 291.3 ns
    assert lines[0] == "meas tran vwl_end0 find v(vwl) at=291.5n"
    assert "from=291.5n" in lines[2] and "291.5e-9" in lines[3]
    with pytest.raises(search.SearchError):
        search.recovery_lines([line for line in body if not line.lower().startswith("vfire")])


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(search.SearchError):
        search.search(tmp_path, str(header), str(tmp_path / "missing.spice"), levels_given=([1.0] * 8, [1.0] * 8, 15.0))


@pytest.mark.slow
def test_two_seeds_give_one_code(tmp_path):
    print("running the snm testbench for two samples at ff")
    done = subprocess.run(["signoff", "sim", "signoff/sram16x16.toml", "snm", "--corner", "ff", "--samples", "2", "-j", "2",
                           "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    logs = sorted((tmp_path / "spec/snm").glob("ff_sample_*/command.log"))
    assert len(logs) == 2, done.stdout + done.stderr
    codes = [re.search(r"^code = (\d)$", log.read_text(), re.M) for log in logs]
    assert all(codes), "a sample printed no code"
    assert codes[0][1] == codes[1][1]


def test_fire_source_fires_the_first_slots_only():
    body = search.LEVELS_DECK.read_text().splitlines()
    kept = search.fire_source(body, 4, 2)
    source = next(line for line in kept if line.lower().startswith("vfire"))
    print(source)
    assert source.count("{vdd}") == 16 and "fires" not in source and "r=0" not in source
    assert source.startswith("Vfire fire 0 pwl(0 0 250n 0 250.1n {vdd} 251.2n {vdd} 251.3n 0 270n 0")
    assert "590n 0 590.1n {vdd}" in source and source.endswith("651.3n 0)")
    assert len(kept) == len(body) - 9


@pytest.mark.parametrize("change", ["drop", "swap", "no repeat"])
def test_fire_source_rejects_a_garbled_deck(change):
    body = search.LEVELS_DECK.read_text().splitlines()
    if change == "drop":
        body = [line for line in body if not line.lower().startswith("vfire")]
    elif change == "swap":
        body = [line.replace("fires>=2", "fires>=X").replace("fires>=3", "fires>=2").replace("fires>=X", "fires>=3")
                for line in body]
    else:
        body = [line.replace(" r=0 td=100n", "") for line in body]
    with pytest.raises(search.SearchError):
        search.fire_source(body, 4, 2)


@pytest.mark.parametrize("fired", [(0, 7), (7, 0)])
def test_loads_between_the_fired_codes_follow_the_droop_line(fired):
    dc = [0.92 + 0.04 * code for code in range(8)]
    loads = [level - 0.0087 for level in dc]
    loads[7] = dc[7] - 0.0094
    result = search.interpolated_loads(dc, loads, fired)
    assert result[0] == pytest.approx(dc[0] - 0.0087)
    assert result[7] == pytest.approx(dc[7] - 0.0094)
    assert result[4] == pytest.approx(dc[4] - 0.0091)


def test_loads_need_a_span_between_the_fired_codes():
    with pytest.raises(search.SearchError):
        search.interpolated_loads([1.0] * 8, [0.99] * 8, (0, 7))


def test_sigmas_between_the_simulated_codes_are_interpolated():
    nan = float("nan")
    found = [characterise.Margins(code, 1.0, 0.99, 0.2, nan, 0.2, nan) for code in range(8)]
    for code, snm_sigma, wtp_sigma in ((0, 0.014, 0.017), (4, 0.016, 0.021), (7, 0.010, 0.018)):
        found[code] = characterise.Margins(code, 1.0, 0.99, 0.2, snm_sigma, 0.2, wtp_sigma)
    result = characterise.interpolated_sigmas(found)
    assert result[2].snm_sigma == pytest.approx(0.015) and result[2].wtp_sigma == pytest.approx(0.019)
    assert result[5].snm_sigma == pytest.approx(0.014) and result[6].wtp_sigma == pytest.approx(0.018 + 0.003 / 3)
    assert result[4].snm_sigma == 0.016


def test_sigmas_need_every_simulated_code():
    nan = float("nan")
    found = [characterise.Margins(code, 1.0, 0.99, 0.2, 0.01 if code in (0, 7) else nan, 0.2, 0.01) for code in range(8)]
    with pytest.raises(characterise.CharacteriseError):
        characterise.interpolated_sigmas(found)


def test_levels_run_takes_longer_idle_steps():
    body = search.LEVELS_DECK.read_text().splitlines()
    found = [line for line in search.coarser_run(body) if line.startswith("tran ")]
    print(found)
    assert found == ["tran 2n 2820n 0 10n"]
    with pytest.raises(search.SearchError):
        search.coarser_run([line for line in body if not line.startswith("tran ")])


def levels_log(tau):
    lines = [f"vwl_dc{code} = {0.92 + 0.04 * code}" for code in range(8)]
    lines += [f"vwl_load{code} = {0.91 + 0.04 * code}" for code in range(8)]
    return "\n".join(lines + ([f"tau_ns = {tau}"] if tau is not None else []))


@pytest.mark.parametrize("tau, fails", [(14.2, False), (-1.0, True), (None, True)])
def test_levels_take_the_time_constant(monkeypatch, tmp_path, tau, fails):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    monkeypatch.setattr(characterise, "run_log", lambda *args, **keywords: levels_log(tau))
    if fails:
        with pytest.raises((search.SearchError, search.measure.MeasureError)):
            search.levels_and_tau(tmp_path, str(header), str(tmp_path / "cells.spice"))
        return
    dc, loads, found = search.levels_and_tau(tmp_path, str(header), str(tmp_path / "cells.spice"))
    assert found == 14.2 and dc[3] == pytest.approx(1.04) and loads[7] == pytest.approx(1.19)


EXTRACTED = ".subckt wl_bank vwl vdd vss\n" + "".join(
    f"X{n} xlevel_tap{23 + n} xlevel_on{n}_n vwl vdd sg13_lv_pmos w=2u l=0.13u\n" for n in range(7)) + ".ends\n"


def test_taps_are_named_as_extracted_or_as_drawn():
    levelgen = search.LEVELGEN.read_text()
    extracted = search.tap_nodes(levelgen, EXTRACTED)
    assert extracted[0] == "xbank.xlevel_tap23" and extracted[6] == "xbank.xlevel_tap29" and 7 not in extracted
    schematic = search.tap_nodes(levelgen, ".subckt wl_bank vwl vdd vss\nXLEVEL trim0 trim1 trim2 vwl vdd vss wl_levelgen\n")
    assert schematic[3] == "xbank.xlevel.tap26"
    with pytest.raises(search.SearchError):
        search.tap_nodes(levelgen, ".subckt wl_bank vwl vdd vss\n.ends\n")
    with pytest.raises(search.SearchError):
        search.tap_nodes(levelgen.replace("XMS3 ", "XMX3 "), EXTRACTED)


def fired_deck():
    body = search.LEVELS_DECK.read_text().splitlines()
    slot, delay = search.slot_timing(body)
    taps = search.tap_nodes(search.LEVELGEN.read_text(), EXTRACTED)
    return search.fired_only(search.fire_source(body, 4, 2), taps, delay + 2 * slot), (slot, delay)


def test_levels_stop_after_the_fired_slots():
    body, timing = fired_deck()
    assert timing == (340.0, 100.0)
    assert [line for line in body if line.startswith("tran ")] == ["tran 1n 780n 0 5n"]
    text = "\n".join(body)
    assert "vwl_load7" in text and "vwl_load0" in text and "vwl_load3" not in text and "vwl_fourth5" not in text
    assert "meas tran vwl_dc7 find v(vwl) at=585n" in body and "meas tran vwl_dc0 find v(vwl) at=245n" in body
    # the middle codes read their tap while code 0 is selected, and the taps are saved
    assert "meas tran vwl_dc3 find v(xbank.xlevel_tap26) at=245n" in body
    assert "v(xbank.xlevel_tap24)" in next(line for line in body if line.startswith("save "))


def test_levels_need_every_dc_measure():
    body = [line for line in search.LEVELS_DECK.read_text().splitlines() if not line.startswith("meas tran vwl_dc4 ")]
    with pytest.raises(search.SearchError):
        search.fired_only(body, search.tap_nodes(search.LEVELGEN.read_text(), EXTRACTED), 780.0)
