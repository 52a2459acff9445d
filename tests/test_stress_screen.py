"""Write cliffs and the STRESS screen against the cold corner."""

import math
import pathlib

import pytest

from benches import screen as screen_bench
from trim import characterise, screen, timing

ROOT = pathlib.Path(__file__).resolve().parent.parent


def rows(weakest_mv):
    """Rows whose weakest cell (wtp less three sigma) sits at weakest_mv[code]."""
    return [characterise.Margins(code, 1.0, 0.9, 0.2, 0.01, (mv + 51.0) / 1e3, 0.017) for code, mv in enumerate(weakest_mv)]


def fake_flips(cliffs_mv, flip_ns=0.5, calls=None):
    """A flip_times stand-in: a cell flips in flip_ns where its trip point, less its offset, lies at
    or above cliffs_mv[(kind, code)], and never below."""
    def flip_times(folder, header, netlist, chosen, vdd, temp, kinds, name, offsets):
        if calls is not None:
            calls.append((name, kinds, sorted(offsets)))
        found = {}
        for row in chosen:
            for kind in kinds:
                point = row.wtp - 3 * row.wtp_sigma - offsets[(kind, row.code)]
                found[(kind, row.code)] = flip_ns if point * 1e3 >= cliffs_mv[(kind, row.code)] else math.inf
        return found
    return flip_times


def test_bisection_finds_each_cliff_within_a_millivolt(monkeypatch):
    cliffs = {("weak", code): 20.3 + code for code in range(8)} | {("stress", code): 70.3 - 2 * code for code in range(8)}
    calls = []
    monkeypatch.setattr(timing, "flip_times", fake_flips(cliffs, calls=calls))
    found = screen.with_cliffs("folder", "header", "netlist", rows([30.0 + 40 * code for code in range(8)]))
    print("cliffs:", [(round(row.cliff * 1e3, 2), round(row.stress_cliff * 1e3, 2)) for row in found])
    for row in found:
        assert row.cliff * 1e3 == pytest.approx(20.3 + row.code, abs=0.5)
        assert row.stress_cliff * 1e3 == pytest.approx(70.3 - 2 * row.code, abs=0.5)
    print("one deck a step holds every code in both modes")
    assert len(calls) == 1 + screen.HALVINGS
    assert all(kinds == ("weak", "stress") and len(offsets) == 16 for _, kinds, offsets in calls)


def test_cliffs_between_simulated_codes_are_interpolated(monkeypatch):
    cliffs = {("weak", code): 20.3 + 2 * code for code in range(8)} | {("stress", code): 60.3 + 4 * code for code in range(8)}
    calls = []
    monkeypatch.setattr(timing, "flip_times", fake_flips(cliffs, calls=calls))
    found = screen.with_cliffs("folder", "header", "netlist", rows([40.0 + 40 * code for code in range(8)]), codes=(7, 0, 4))
    print("codes 0, 4 and 7 simulated, the others on the lines between them")
    assert all(sorted({code for _, code in offsets}) == [0, 4, 7] for _, _, offsets in calls)
    for row in found:
        assert row.cliff * 1e3 == pytest.approx(20.3 + 2 * row.code, abs=0.5)
        assert row.stress_cliff * 1e3 == pytest.approx(60.3 + 4 * row.code, abs=0.5)
    with pytest.raises(screen.ScreenError):
        screen.with_cliffs("folder", "header", "netlist", rows([40.0] * 8), codes=(3,))
    with pytest.raises(screen.ScreenError):
        screen.with_cliffs("folder", "header", "netlist", rows([40.0] * 8), codes=(0, 9))


def test_bisection_takes_the_pulse_as_its_limit(monkeypatch):
    cliffs = {("stress", 3): 60.0}

    # flips slower the nearer the trip point lies to the cliff
    def flip_times(folder, header, netlist, chosen, vdd, temp, kinds, name, offsets):
        point = (chosen[0].wtp - 3 * chosen[0].wtp_sigma - offsets[("stress", 3)]) * 1e3
        return {("stress", 3): 0.2 + 4.0 / (point - 60.0) if point > 60.0 else math.inf}
    monkeypatch.setattr(timing, "flip_times", flip_times)
    table = rows([100.0] * 8)
    within = screen.trip_points("folder", "header", "netlist", table, {("stress", 3): 0.6})
    anywhere = screen.trip_points("folder", "header", "netlist", table, {("stress", 3): math.inf})
    print(f"within 0.6 ns: {within[('stress', 3)] * 1e3:.2f} mV, within the window: {anywhere[('stress', 3)] * 1e3:.2f} mV")
    assert within[("stress", 3)] * 1e3 == pytest.approx(70.0, abs=0.5)
    assert anywhere[("stress", 3)] * 1e3 == pytest.approx(60.0, abs=0.5)
    assert cliffs


def test_bisection_fails_where_the_top_does_not_flip(monkeypatch):
    monkeypatch.setattr(timing, "flip_times", fake_flips({("stress", 0): 300.0, ("weak", 0): 20.0}))
    with pytest.raises(screen.ScreenError, match="stress writes at code 0"):
        screen.trip_points("folder", "header", "netlist", rows([50.0] * 8), {("stress", 0): math.inf, ("normal", 0): math.inf})


@pytest.mark.parametrize("limits", [{}, {("cold", 0): 1.0}, {("normal", 9): 1.0}])
def test_bisection_needs_known_modes_and_codes(limits):
    with pytest.raises(screen.ScreenError):
        screen.trip_points("folder", "header", "netlist", rows([50.0] * 8), limits)


def test_passes_within_the_pulse_or_the_window():
    assert screen.passes(0.5, 0.6) and not screen.passes(0.7, 0.6)
    assert screen.passes(9.0, math.inf) and not screen.passes(math.inf, math.inf)
    with pytest.raises(screen.ScreenError):
        screen.passes(math.nan, 1.0)


def test_cold_shift_is_warm_less_cold():
    warm, cold = rows([60.0, 80.0]), rows([29.0, 51.0])
    print("a cell loses 31 mV at code 0 and 29 mV at code 1 from warm to cold")
    assert screen.cold_shift(warm, cold, 0) * 1e3 == pytest.approx(31.0)
    assert screen.cold_shift(warm, cold, 1) * 1e3 == pytest.approx(29.0)
    assert screen.cold_shift(cold, warm, 0) * 1e3 == pytest.approx(-31.0)
    with pytest.raises(screen.ScreenError):
        screen.cold_shift(warm, cold, 5)
    broken = rows([math.nan, 80.0])
    with pytest.raises(screen.ScreenError):
        screen.cold_shift(broken, cold, 0)


def test_screen_margin_known_answer():
    print("pass at 69.5 mV, 31.3 mV colder loss, 27.5 mV cold threshold: 10.7 mV")
    assert screen.screen_margin(0.0695, 0.0313, 0.0275) * 1e3 == pytest.approx(10.7)
    assert screen.screen_margin(0.0695, 0.0313, 0.0500) * 1e3 == pytest.approx(-11.8)
    with pytest.raises(screen.ScreenError):
        screen.screen_margin(0.0695, math.nan, 0.0275)
    with pytest.raises(screen.ScreenError):
        screen.screen_margin(None, 0.0313, 0.0275)


def test_bench_figures_in_millivolts():
    found = screen_bench.figures(0.0695, 0.0313, 0.0275)
    assert found["screen_mv"] == pytest.approx(10.7)
    assert found["stress_pass_mv"] == pytest.approx(69.5) and found["cold_threshold_mv"] == pytest.approx(27.5)


def test_offset_cells_get_a_series_source_and_the_stress_driver(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "sram_cell.sp").read_text())
    monkeypatch.setattr(characterise, "kit_sigmas", lambda: {(kind, term): 0.01 for kind in ("nmos", "pmos") for term in characterise.TERMS})
    shifts = {(side, f"d{n}{term}"): 0.001 for side in characterise.SIDES for n in range(3) for term in characterise.TERMS}
    table = [characterise.Margins(code, 1.0, 0.9, 0.2, 0.01, 0.2, 0.01, shifts) for code in range(8)]
    lines, _ = timing.flip_deck(header, netlist, table, characterise.half_devices(netlist.read_text()),
                                characterise.kit_sigmas(), kinds=("weak", "stress"), offsets={("stress", 2): 0.1, ("weak", 3): 0.2})
    assert "Voffstress2 blxstress2 blstress2 0.100000" in lines
    assert [line for line in lines if line.startswith("Xwstress2 ") and " blxstress2 " in line]
    assert "Xiostress2 blstress2 blbstress2 pre_nstress2 wenstress2 0 vdd vdd 0 col_io" in lines
    assert "Xioweak2 blweak2 blbweak2 pre_nweak2 wenweak2 0 0 vdd 0 col_io" in lines
    print("an offset that takes the trip point to zero or below leaves the cell out")
    assert not [line for line in lines if line.startswith("Xwweak3 ")]
    with pytest.raises(timing.TimingError):
        timing.flip_times(tmp_path, header, netlist, table, kinds=("cold",))


def test_bench_needs_the_signoff_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(screen_bench.macro.BenchError, match="SIGNOFF_HEADER"):
        screen_bench.body()


def test_cliffs_bench_per_code_known_answer():
    from benches import cliffs

    warm = [characterise.Margins(code, 1.0, 0.9, 0.2, 0.01, 0.2, 0.01, cliff=0.0275, stress_cliff=0.0735) for code in range(2)]
    cold = [characterise.Margins(code, 1.0, 0.9, 0.2, 0.01, 0.1633, 0.01, cliff=0.0265) for code in range(2)]
    found = cliffs.per_code(warm, cold)
    print("tt code 0: cliffs 27.5 and 73.5 mV, 36.7 mV colder loss, 26.5 mV cold cliff")
    assert found["cold_shift0_mv"] == pytest.approx(36.7)
    assert found["stress_over_shift0_mv"] == pytest.approx(73.5 - 27.5 - 36.7)
    assert found["screen0_mv"] == pytest.approx(73.5 - 36.7 - 26.5)
    with pytest.raises(screen_bench.macro.BenchError):
        cliffs.per_code(warm, cold[::-1])
