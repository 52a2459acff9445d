import math
import pathlib
import re

import pytest

from trim import characterise, measure, timing

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIMES = [n * 0.1 for n in range(11)]


# crossings of sampled waveforms
def test_crossing_known_answer_in_both_directions():
    rising = [0.0] * 3 + [0.2, 0.6, 1.0] + [1.0] * 5
    print("rising edge through 0.4 between 0.3 and 0.4")
    assert measure.crossing(TIMES, rising, 0.4, True) == pytest.approx(0.35)
    falling = [1.0 - value for value in rising]
    assert measure.crossing(TIMES, falling, 0.5, False) == pytest.approx(0.375)
    assert measure.crossing(TIMES, falling, 0.4, True) is None


def test_crossing_after_a_start():
    wave = [0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]
    assert measure.crossing(TIMES, wave, 0.5, True) == pytest.approx(0.05)
    assert measure.crossing(TIMES, wave, 0.5, True, 0.3) == pytest.approx(0.45)


def test_crossing_rejects_garbled_columns():
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIMES, [0.0, 1.0], 0.5, True)


def test_flip_time_known_answer():
    word_line = [0.0, 0.0, 1.0] + [1.0] * 8
    node = [1.2] * 5 + [0.0] * 6
    print("word line at half level 0.15 ns, node at half VDD 0.45 ns")
    assert measure.flip_time(TIMES, word_line, node, 0.5, 0.6) == pytest.approx(0.3)


def test_flip_time_without_a_flip_is_infinite():
    word_line = [0.0, 0.0, 1.0] + [1.0] * 8
    assert measure.flip_time(TIMES, word_line, [1.2] * 11, 0.5, 0.6) == math.inf


def test_flip_time_needs_a_word_line():
    with pytest.raises(measure.MeasureError):
        measure.flip_time(TIMES, [0.0] * 11, [0.0] * 11, 0.5, 0.6)


# values over the codes
@pytest.mark.parametrize("found", [{0: 1.0, 7: 8.0}, {7: 8.0, 0: 1.0}])
def test_across_codes_known_answer(found):
    assert measure.across_codes(found) == pytest.approx([1.0 + code for code in range(8)])


def test_across_codes_with_three_codes():
    result = measure.across_codes({0: 0.0, 4: 4.0, 7: 1.0})
    assert result[2] == pytest.approx(2.0) and result[6] == pytest.approx(2.0) and result[4] == 4.0


def test_across_codes_needs_two_finite_values():
    with pytest.raises(measure.MeasureError):
        measure.across_codes({0: 1.0})
    with pytest.raises(measure.MeasureError):
        measure.across_codes({0: 1.0, 7: math.inf})


# statistics and one-sample figures
def test_sample_sigma_known_answer():
    assert measure.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    with pytest.raises(measure.MeasureError):
        measure.sample_sigma([1.0])
    with pytest.raises(measure.MeasureError):
        measure.sample_sigma([1.0, math.nan])


def butterfly(upper, lower, points=400):
    """Sweep columns whose gap runs from -lower to upper, with every input inside the rails."""
    gaps = [-lower + (upper + lower) * n / (points - 1) for n in range(points)]
    return [0.5] * points, gaps, [0.5] * points, [-gap for gap in gaps]


@pytest.mark.parametrize("upper, lower", [(0.2, 0.15), (0.15, 0.2)])
def test_butterfly_snm_takes_the_smaller_lobe(upper, lower):
    assert measure.butterfly_snm(*butterfly(upper, lower), 1.2) == pytest.approx(0.15)


def test_butterfly_snm_needs_points_inside_the_rails():
    in1, out1, in2, out2 = butterfly(0.2, 0.15)
    with pytest.raises(measure.MeasureError):
        measure.butterfly_snm([2.0] * len(in1), out1, in2, out2, 1.2)


def write_sweep(first, second):
    sweep = [n * 0.01 for n in range(301)]
    gap = [1.0 if s < first or s > second else -1.0 for s in sweep]
    return sweep, gap, [0.0] * len(sweep)


@pytest.mark.parametrize("first, second, expected", [(0.405, 2.705, 0.354), (0.805, 2.305, 0.234)])
def test_trip_point_takes_the_lower_side(first, second, expected):
    print(f"flips at {first} and {second}")
    assert measure.trip_point(*write_sweep(first, second), 1.2) == pytest.approx(expected, abs=1e-9)


def test_trip_point_rejects_a_cell_that_never_flips_back():
    sweep, gap, zeros = write_sweep(0.405, 9.0)
    with pytest.raises(measure.MeasureError):
        measure.trip_point(sweep, gap, zeros, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.trip_point(sweep, [-1.0] * len(sweep), zeros, 1.2)


# the weakest cell for a write
def devices():
    text = (ROOT / "cells" / "sram_cell.sp").read_text()
    return characterise.half_devices(text)


def test_weakest_writer_follows_the_trip_point_gradient():
    found = devices()
    sigmas = {(kind, term): 0.01 for kind in ("nmos", "pmos") for term in characterise.TERMS}
    shifts = {(side, f"d{n}{term}"): 0.0 for side in characterise.SIDES for n in range(len(found)) for term in characterise.TERMS}
    shifts[("own", "d2delvto")] = -0.003
    shifts[("other", "d1dw")] = 0.004
    steps = characterise.weakest_writer(found, shifts, sigmas)
    own = {(device.name, term): amount for device, term, amount in steps["own"]}
    other = {(device.name, term): amount for device, term, amount in steps["other"]}
    access = found[2]
    print(own[(access.name, "delvto")], other[(found[1].name, "dw")])
    assert own[(access.name, "delvto")] == pytest.approx(3 * 0.6 * characterise.device_sigma(access, "delvto", sigmas))
    assert other[(found[1].name, "dw")] == pytest.approx(-3 * 0.8 * 0.01)
    assert own[(found[0].name, "factuo")] == 0.0


def test_weakest_writer_needs_every_sensitivity():
    found = devices()
    sigmas = {(kind, term): 0.01 for kind in ("nmos", "pmos") for term in characterise.TERMS}
    with pytest.raises(characterise.CharacteriseError):
        characterise.weakest_writer(found, {("own", "d0delvto"): 0.01}, sigmas)
    zero = {(side, f"d{n}{term}"): 0.0 for side in characterise.SIDES for n in range(len(found)) for term in characterise.TERMS}
    with pytest.raises(characterise.CharacteriseError):
        characterise.weakest_writer(found, zero, sigmas)


def test_displaced_half_shifts_each_gate_on_its_own_node():
    found = devices()
    lines = characterise.displaced("weak", found, [(found[0], "delvto", 0.01), (found[1], "delvto", -0.02),
                                                   (found[0], "delvto", 0.005), (found[2], "dw", 1e-8)])
    text = "\n".join(lines)
    print(text)
    assert f"V{found[0].name}_shift {found[0].name}_gate in 1.500000e-02" in text
    assert f"V{found[1].name}_shift {found[1].name}_gate in -2.000000e-02" in text
    assert f"w={found[2].width + 1e-8:.6e}" in text


# the loop's testbench text
def test_reduced_ctrl_drops_the_twenty_latches():
    text = (ROOT / "cells" / "ctrl.sp").read_text()
    kept = timing.reduced_ctrl(text)
    assert kept[0].startswith(".subckt trim_ctrl clk ce we") and kept[-1] == ".ends trim_ctrl"
    assert not [line for line in kept if line.startswith(("XLA", "XLD"))]
    assert [line for line in kept if line.startswith(("XLCE", "XLWE"))]
    with pytest.raises(timing.TimingError):
        timing.reduced_ctrl(text.replace("XLD15 ", "* XLD15 "))


def test_sense_path_copies_the_sense_enable_gates():
    lines = timing.sense_path((ROOT / "cells" / "ctrl.sp").read_text())
    assert [line.split()[0] for line in lines[1:-1]] == ["XSS", "XSB", "XWSAEN"]
    with pytest.raises(timing.TimingError):
        timing.sense_path("* no control\n")


def test_wires_are_read_from_the_top_level_and_the_array():
    found = timing.wires()
    assert found["bl0"] == "5.12f" and found["wl0"] == "7.68f" and found["sae"] == "8f"
    with pytest.raises(timing.TimingError):
        timing.wires(top="XWPRE pre_n vss cparasitic c=8f\n")


def test_schedule_runs_the_codes_upward():
    found = timing.schedule((7, 0), False)
    assert [(item.code, item.cycle.stress) for item in found] == [(0, 1), (7, 1)]
    assert found[1].edge - found[0].edge == pytest.approx(timing.CYCLE_NS + timing.SETTLE_NS)
    assert len(timing.schedule((0, 7), True)) == 4


def test_loop_writes_in_normal_mode_without_stress(tmp_path):
    assert [item.cycle.stress for item in timing.schedule((4,), False, stress=0)] == [0]
    found = {"pulse_4_0": 1.47e-9}
    found |= {f"{node}_{share}_4_0": (1.00 if node == "rwl" else 1.15) * 1e-9 + share * 1e-12
              for node in ("rwl", "wl0") for share in (20, 50, 80)}
    normal = timing.loop_figures(found, (4,), stress=0)
    stressed = timing.loop_figures(found, (4,), stress=1)
    assert normal[4]["pulse"] == pytest.approx(1.47) and "pulse_stress" not in normal[4]
    assert stressed[4]["pulse_stress"] == pytest.approx(1.47) and "pulse" not in stressed[4]


def test_steps_change_as_clock_falls_before_the_edge():
    source = timing.steps([0, 1, 1, 0], [1.0, 15.0, 29.0, 43.0])
    assert source == "pwl(0 {0*vdd} 10.000n {0*vdd} 10.100n {1*vdd} 38.000n {1*vdd} 38.100n {0*vdd})"


def test_word_line_edges_known_answer():
    found = {"rwl_20_0_0": 1.00e-9, "rwl_50_0_0": 1.02e-9, "rwl_80_0_0": 1.04e-9,
             "wl0_20_0_0": 1.15e-9, "wl0_50_0_0": 1.20e-9, "wl0_80_0_0": 1.25e-9}
    edges = timing.edges(found, "0_0")
    assert edges.lag == pytest.approx(0.18) and edges.rwl_rise == pytest.approx(0.04) and edges.wl_rise == pytest.approx(0.1)
    found["wl0_80_0_0"] = 1.10e-9
    with pytest.raises(timing.TimingError):
        timing.edges(found, "0_0")


def stage_measures(codes):
    found = {}
    for code in codes:
        found[f"pulse_{code}"] = 1.9e-9 - code * 1e-10
        # the column holding 1 has sl above slb, the one holding 0 splits less
        found[f"sl_one_{code}"], found[f"slb_one_{code}"] = 1.2, 1.0
        found[f"sl_zero_{code}"], found[f"slb_zero_{code}"] = 1.05, 1.2
        found[f"t_clk_{code}"], found[f"t_wl_{code}"], found[f"t_sense_{code}"] = 0.48e-9, 0.28e-9, 0.12e-9
        found[f"t_out_one_{code}"], found[f"t_out_zero_{code}"] = 0.36e-9, 0.40e-9
    return found


def test_stage_figures_known_answer():
    result = timing.stage_figures(stage_measures((0, 7)), (0, 7))
    print(result)
    assert result[0]["pulse"] == pytest.approx(1.9) and result[7]["pulse"] == pytest.approx(1.2)
    assert result[0]["split"] == pytest.approx(150.0)
    assert result[7]["t_out"] == pytest.approx(0.40) and result[0]["t_wl"] == pytest.approx(0.28)


def test_stage_figures_take_the_slower_q_edge_in_both_orders():
    found = stage_measures((0,))
    found["t_out_one_0"], found["t_out_zero_0"] = 0.45e-9, 0.30e-9
    assert timing.stage_figures(found, (0,))[0]["t_out"] == pytest.approx(0.45)


def test_stage_figures_reject_a_wrong_read():
    found = stage_measures((0, 7))
    found["t_sense_7"] = -1e-10
    with pytest.raises(timing.TimingError):
        timing.stage_figures(found, (0, 7))
    found = stage_measures((0, 7))
    found["pulse_0"] = 0.0
    with pytest.raises(timing.TimingError):
        timing.stage_figures(found, (0, 7))


def test_stage_deck_reads_two_columns_of_opposite_data(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "sram_cell.sp").read_text())
    lines, names = timing.stages_deck(header, netlist, (0, 7), [0.9 + 0.04 * code for code in range(8)])
    assert sum(line.startswith("Xc0_one_io ") or line.startswith("Xc0_zero_io ") for line in lines) == 2
    assert ".ic v(xc0_zero_cell.q)=0 v(xc0_zero_cell.qb)=1.2 v(xc0_zero_sa.qi)=1.2 v(xc0_zero_sa.qib)=0" in lines
    assert "t_out_zero_7" in names and "pulse_0" in names and len(names) == 2 * 10


# one-cell writes
def flip_rows():
    shifts = {(side, f"d{n}{term}"): 0.001 for side in characterise.SIDES for n in range(3) for term in characterise.TERMS}
    return [characterise.Margins(code, 1.0, 0.9, 0.2, 0.01, 0.02 if code == 0 else 0.2, 0.01, shifts) for code in range(8)]


def flip_data(rows):
    times = [n * 0.1e-9 for n in range(30)]
    data = {"time": times}
    for row in rows:
        data[f"wl{row.code}"] = [0.0] * 4 + [row.vwl_load] * 26
        for kind, fall in (("nom", 8), ("weak", 12), ("stress", 20)):
            data[f"q{kind}{row.code}"] = [1.2] * fall + [0.0] * (30 - fall)
    return data


def flip_files(tmp_path, monkeypatch):
    """(header, netlist, rows) of a flip run on the real cell, with unit mismatch constants."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "sram_cell.sp").read_text())
    monkeypatch.setattr(characterise, "kit_sigmas", lambda: {(kind, term): 0.01 for kind in ("nmos", "pmos") for term in characterise.TERMS})
    return header, netlist, flip_rows()


def test_flips_skip_cells_below_zero_trip_point(monkeypatch, tmp_path):
    header, netlist, rows = flip_files(tmp_path, monkeypatch)
    decks = []

    def run(folder, name, lines, **keywords):
        decks.append(lines)
        return flip_data(rows)
    monkeypatch.setattr(characterise, "run", run)
    found = timing.flips(tmp_path, header, netlist, rows)
    print(found[:2])
    assert found[0][1] == math.inf and found[0][2] == math.inf and found[0][0] == pytest.approx(0.4, abs=0.06)
    assert found[3] == pytest.approx((0.4, 0.8, 1.6), abs=0.06)
    assert not [line for line in decks[0] if line.startswith("Xwweak0 ")]
    assert [line for line in decks[0] if line.startswith("Xwnom0 ")]


def test_flips_run_again_at_a_looser_tolerance_after_a_time_step_stop(monkeypatch, tmp_path):
    header, netlist, rows = flip_files(tmp_path, monkeypatch)
    decks = []

    def run(folder, name, lines, **keywords):
        decks.append(list(lines))
        if len(decks) == 1:
            raise characterise.CharacteriseError("ngspice failed on flip.sp: doAnalyses: TRAN:  Timestep too small")
        return flip_data(rows)
    monkeypatch.setattr(characterise, "run", run)
    timing.flips(tmp_path, header, netlist, rows)
    assert len(decks) == 2 and ".option reltol=0.001" in decks[1]

    # where the looser tolerance stops too, reltol 3e-4 is tried, and a third stop fails the search
    decks.clear()

    def run_stops(folder, name, lines, **keywords):
        decks.append(list(lines))
        if len(decks) < 3:
            raise characterise.CharacteriseError("ngspice failed on flip.sp: doAnalyses: TRAN:  Timestep too small")
        return flip_data(rows)
    monkeypatch.setattr(characterise, "run", run_stops)
    timing.flips(tmp_path, header, netlist, rows)
    assert len(decks) == 3 and ".option reltol=0.0003" in decks[2] and ".option reltol=0.001" not in decks[2]
    decks.clear()
    monkeypatch.setattr(characterise, "run", lambda *args, **keywords: (_ for _ in ()).throw(
        characterise.CharacteriseError("ngspice failed on flip.sp: Timestep too small")))
    with pytest.raises(characterise.CharacteriseError):
        timing.flips(tmp_path, header, netlist, rows)

    decks.clear()
    monkeypatch.setattr(characterise, "run", lambda *args, **keywords: (_ for _ in ()).throw(characterise.CharacteriseError("no such vector")))
    with pytest.raises(characterise.CharacteriseError):
        timing.flips(tmp_path, header, netlist, rows)


def test_flips_of_the_weakest_cell_alone(monkeypatch, tmp_path):
    header, netlist, rows = flip_files(tmp_path, monkeypatch)
    decks = []

    def run(folder, name, lines, **keywords):
        decks.append(lines)
        return flip_data(rows)
    monkeypatch.setattr(characterise, "run", run)
    found = timing.flips(tmp_path, header, netlist, rows, nominal=False)
    assert math.isnan(found[3][0]) and found[3][1] == pytest.approx(0.8, abs=0.06)
    assert found[0][1] == math.inf
    assert not [line for line in decks[0] if line.startswith("Xwnom")]
    assert [line for line in decks[0] if line.startswith("Xwweak3 ")]


def test_flip_cells_have_buffered_edges_of_their_own(monkeypatch, tmp_path):
    header, netlist, rows = flip_files(tmp_path, monkeypatch)
    lines, _ = timing.flip_deck(header, netlist, rows, characterise.half_devices(netlist.read_text()),
                                characterise.kit_sigmas(), kinds=("weak",))
    print("each writable weak cell drives its col_io from two kit buffers of its own")
    for code in range(1, 8):
        assert f"Xbpreweak{code} pre_nweak{code} pre_in vdd 0 sg13g2_buf_1" in lines
        assert f"Xbwenweak{code} wenweak{code} wen_in vdd 0 sg13g2_buf_1" in lines
        assert f"Xioweak{code} blweak{code} blbweak{code} pre_nweak{code} wenweak{code} 0 0 vdd 0 col_io" in lines
    assert not [line for line in lines if line.startswith("Xbpreweak0 ")]
    assert [line for line in lines if line.startswith(".include") and "sg13g2_stdcell" in line]
    assert not [line for line in lines if re.match(r"V\w+ (pre_n|wen) ", line)]
