"""Measurement code of the whole-macro testbenches."""

import math
import pathlib
import re
import types

import pytest

from benches import access, checker, leak, macro, power, replica, startup

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2
VWL = 1.0


def perfect(program):
    found = {}
    reads = checker.expected(program)
    for n, cycle in enumerate(program.cycles):
        for row in range(macro.WORDS):
            found[f"wl_{n}_{row}"] = VWL if row == cycle.address and cycle.ce else 0.0
        if n in reads:
            for bit in range(macro.BITS):
                found[f"q_{n}_{bit}"] = VDD if (reads[n] >> bit) & 1 else 0.0
    return found


def test_checker_counts_every_bit():
    program = checker.program(3)
    assert checker.score(program, perfect(program), VDD, VWL) == (512, 0)


def test_checker_counts_a_wrong_bit_and_a_half_level():
    program = checker.program(3)
    found = perfect(program)
    read = next(iter(checker.expected(program)))
    found[f"q_{read}_0"] = VDD - found[f"q_{read}_0"]
    found[f"q_{read}_1"] = VDD / 2
    assert checker.score(program, found, VDD, VWL) == (510, 0)


def test_checker_zeroes_bits_on_a_second_word_line():
    program = checker.program(3)
    found = perfect(program)
    found["wl_0_2"] = VWL
    assert checker.score(program, found, VDD, VWL) == (0, 1)


def test_checker_zeroes_bits_on_a_missing_word_line():
    program = checker.program(3)
    found = perfect(program)
    found["wl_5_5"] = 0.2 * VWL
    assert checker.score(program, found, VDD, VWL) == (0, 1)


def test_checker_writes_then_reads_both_patterns():
    program = checker.program(0)
    reads = checker.expected(program)
    assert len(reads) == 32
    assert reads[16] == 0x5555 and reads[17] == 0xAAAA and reads[48] == 0xAAAA


def test_checker_missing_measure_fails():
    program = checker.program(3)
    found = perfect(program)
    del found["q_20_7"]
    with pytest.raises(KeyError):
        checker.score(program, found, VDD, VWL)


@pytest.mark.parametrize("one, zero", [(2.5e-9, 1.5e-9), (1.5e-9, 2.5e-9)])
def test_access_takes_the_slower_read(one, zero):
    assert access.worst({"t_read1": one, "t_read0": zero}) == pytest.approx(2.5)


@pytest.mark.parametrize("delay", [-1e-9, 0.0, 25e-9])
def test_access_rejects_a_delay_outside_the_period(delay):
    with pytest.raises(macro.BenchError):
        access.worst({"t_read1": delay, "t_read0": 1e-9})


def test_access_measures_rising_then_falling_q():
    lines = access.measures(access.program(7))
    assert "rise=1" in lines[0].split("targ")[1] and "fall=1" in lines[1].split("targ")[1]
    assert access.program(7).cycles[access.RISE_CYCLE].address == access.FAR_WORD


def test_power_sign_and_scale():
    assert power.supply_ua({"i_macro": -250e-6}) == pytest.approx(250)


def test_power_averages_eight_cycles_or_more():
    program = power.program(7)
    line = power.measures(program)[0]
    start, stop = (float(word.split("=")[1].rstrip("n")) for word in line.split() if word.startswith(("from", "to")))
    assert (stop - start) / macro.PERIOD_NS >= 8


def test_power_known_resistor(tmp_path):
    log = macro.run((CASES / "supply_resistor.sp").read_text(), "supply", tmp_path)
    # 1.2 V into 1 kOhm; the 1 pF is charged at the operating point, so its branch draws nothing
    assert power.supply_ua(macro.values(log, {"i_macro"})) == pytest.approx(1200, rel=0.01)


def replica_found(splits, pulses=(2.0e-9, 1.0e-9), flips=(0.25e-9, 0.30e-9), latch=None):
    """Measures of the replica testbench for the given signed bitline splits in volts, one per read,
    with latch splits of 0.4 times those unless given."""
    found = {}
    latch = latch or [0.4 * split for split in splits]
    for (name, _, _, stored), split, inner in zip(replica.READS, splits, latch):
        found[f"bl_{name}"] = 1.08 if stored else 1.08 - split
        found[f"blb_{name}"] = 1.08 - split if stored else 1.08
        found[f"sl_{name}"] = 1.10 if stored else 1.10 - inner
        found[f"slb_{name}"] = 1.10 - inner if stored else 1.10
        found[f"sae_{name}"] = 1.5e-9
    for (name, _), pulse, flip in zip(replica.WRITES, pulses, flips):
        found[f"pulse_{name}"] = pulse
        found[f"flip_{name}"] = flip
    return found


# code_one, code_zero, lo_one, lo_zero, hi_zero, hi_one
SPLITS = [0.20, 0.18, 0.13, 0.12, 0.33, 0.35]


def searched(lo, flips):
    """A search result whose rows hold the weakest cell's flip time, in ns, of each code from 0."""
    rows = [types.SimpleNamespace(code=code, flip_weak=flip) for code, flip in enumerate(flips)]
    return macro.Trim(code=4, lo=lo, hi=7, vwl_dc=[0.9] * len(rows), rows=rows)


def test_replica_figures_known_answer():
    figures = replica.figures(replica_found(SPLITS), 0.8)
    # latch splits at code, lo and hi, the smaller of each pair; the largest split at the bitlines
    assert figures["split_code_mv"] == pytest.approx(72)
    assert figures["split_lo_mv"] == pytest.approx(48)
    assert figures["split_hi_mv"] == pytest.approx(132)
    assert figures["split_mv"] == pytest.approx(48) and figures["split_max_mv"] == pytest.approx(350)
    assert figures["pulse_ns"] == pytest.approx(2.0) and figures["pulse_stress_ns"] == pytest.approx(1.0)
    assert figures["pulse_ratio"] == pytest.approx(0.5)
    assert figures["t_flip_ns"] == pytest.approx(0.25) and figures["t_flip_stress_ns"] == pytest.approx(0.30)
    assert figures["flip_weak_lo_ns"] == pytest.approx(0.8)
    assert figures["flip_ratio"] == pytest.approx(2.5)
    assert figures["sae_ns"] == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(0.12, 0.35), (0.35, 0.12)])
def test_replica_takes_the_smallest_and_largest_split(first, second):
    figures = replica.figures(replica_found([0.20, 0.18, first, 0.15, 0.30, second]), 0.8)
    assert figures["split_mv"] == pytest.approx(48)
    assert figures["split_max_mv"] == pytest.approx(350)


def test_replica_split_of_the_wrong_sign_is_negative():
    splits = list(SPLITS)
    splits[1] = -0.15
    assert replica.figures(replica_found(splits), 0.8)["split_mv"] == pytest.approx(-60)


def test_replica_missing_measure_fails():
    found = replica_found(SPLITS)
    del found["blb_lo_one"]
    with pytest.raises(macro.BenchError):
        replica.figures(found, 0.8)


@pytest.mark.parametrize("pulses", [(-1e-9, 1e-9), (2e-9, 15e-9)])
def test_replica_rejects_a_pulse_outside_the_clock_high_phase(pulses):
    with pytest.raises(macro.BenchError):
        replica.figures(replica_found(SPLITS, pulses=pulses), 0.8)


def test_replica_write_figures_alone():
    found = {"pulse_normal": 3.0e-9, "pulse_stress": 1.5e-9, "flip_normal": 0.2e-9, "flip_stress": 0.3e-9}
    figures = replica.write_figures(found, 1.2)
    assert figures["pulse_ratio"] == pytest.approx(0.5) and figures["flip_ratio"] == pytest.approx(2.5)
    del found["flip_stress"]
    with pytest.raises(macro.BenchError):
        replica.write_figures(found, 1.2)


@pytest.mark.parametrize("flips, expected", [((math.inf, 0.9, 0.4, 0.3), 0.9), ((math.inf, 0.3, 0.9, 0.4), 0.3)])
def test_replica_takes_the_weakest_flip_at_the_lowest_code(flips, expected):
    # the lowest code of the window is 1, whatever the flip times of the codes above it
    assert replica.weakest_flip_ns(searched(1, flips)) == pytest.approx(expected)


@pytest.mark.parametrize("flips", [(0.5, math.inf, 0.4), (0.5, math.nan, 0.4), (0.5, 0.0, 0.4), (0.5,)])
def test_replica_weakest_flip_missing_fails(flips):
    with pytest.raises(macro.BenchError):
        replica.weakest_flip_ns(searched(1, flips))


def test_replica_program_edges_follow_the_waits():
    program = replica.program(4, 1, 6)
    assert program.edge_ns(0) == pytest.approx(40.0)
    assert program.edge_ns(2) == pytest.approx(40.0 + 2 * 20.0 + replica.STRESS_WAIT_NS)
    assert program.edge_ns(4) == pytest.approx(40.0 + 4 * 20.0 + replica.STRESS_WAIT_NS + 2 * replica.CODE_WAIT_NS)
    waves = macro.levels(program)
    lo_change = program.edge_ns(3) - 10.0 - replica.CODE_WAIT_NS
    hi_change = program.edge_ns(4) - 10.0 - replica.CODE_WAIT_NS
    # code 4 at the start, 1 from the start of the wait before cycle 3, 6 before cycle 4
    assert waves["trim0"] == [(0.0, 0), (lo_change, 1), (hi_change, 0)]
    assert waves["trim1"] == [(0.0, 0), (hi_change, 1)]
    assert waves["trim2"] == [(0.0, 1), (lo_change, 0), (hi_change, 1)]
    assert waves["stress"] == [(0.0, 0), (program.edge_ns(2) - 10.0 - replica.STRESS_WAIT_NS, 1), (lo_change, 0)]
    assert waves["clk"][1] == (40.0, 1)
    assert program.stop_ns == pytest.approx(program.edge_ns(4) + replica.READ_TAIL_NS)
    writes = replica.writes_program(4)
    assert writes.stop_ns == pytest.approx(40.0 + 20.0 + replica.STRESS_WAIT_NS + replica.WRITE_TAIL_NS)


def test_reduced_top_keeps_only_the_listed_cells_and_columns():
    lines = macro.reduced_top(replica.KEPT, replica.COLUMNS)
    cells = [line for line in lines if re.match(r"XC\d+_\d+ ", line)]
    assert len(cells) == 2 * 16 + 14
    assert any(line.startswith("XC3_15 ") for line in cells) and not any(line.startswith("XC3_13 ") for line in cells)
    assert sum(bool(re.match(r"XWW\d+ ", line)) for line in lines) == 16
    assert [line.split()[0] for line in lines if re.match(r"X(IO|SA)\d+ ", line)] == ["XIO14", "XIO15", "XSA14", "XSA15"]
    assert "XLOAD_sae sae vss cparasitic c=25.2f" in lines
    assert lines[-1].startswith(".ends") and not any("sram_array.sp" in line for line in lines)
    stimulus = macro.stimulus(replica.program(4, 1, 6), replica.KEPT, replica.COLUMNS)
    assert [line.split()[0] for line in stimulus if line.startswith("Xl_q")] == ["Xl_q14", "Xl_q15"]
    ics = " ".join(line for line in stimulus if line.startswith(".ic"))
    assert "xc3_15.q" in ics and "xc3_13.q" not in ics
    assert "v(xdut.xarray.xc15_15.q)={1*vdd}" in ics and "v(xdut.xarray.xc15_14.q)={0*vdd}" in ics


def test_leak_per_bit():
    assert leak.per_bit_na({"i_cell": -200e-9, "i_bit": -56e-9}) == pytest.approx(1.0)


def test_values_reads_measures():
    log = "t_read1             =  1.500000e-09 targ=  3.1e-08 trig=  2.9e-08\nother = 3\n"
    assert macro.values(log, {"t_read1"}) == {"t_read1": 1.5e-9}


@pytest.mark.parametrize("log", [
    "t_read1 = 1.5e-09\n",
    "t_read1 = garbage\nt_read0 = 1e-9\n",
    "meas tran t_read1 failed!\nt_read0 = 1e-9\n",
    "Error: measure  t_read1  trig(TARG) : out of interval\nt_read0 = 1e-9\n",
    "",
])
def test_values_rejects_missing_or_garbled(log):
    with pytest.raises(macro.BenchError):
        macro.values(log, {"t_read1", "t_read0"})


def test_clock_and_inputs_follow_the_program():
    program = macro.Program([macro.Cycle(ce=1, we=1, address=5, data=0x8001), macro.Cycle(ce=1)], settle_ns=200.0, code=6)
    waves = macro.levels(program)
    assert waves["clk"] == [(0.0, 0), (200.0, 1), (210.0, 0), (220.0, 1), (230.0, 0)]
    assert waves["a0"] == [(0.0, 0), (190.0, 1), (210.0, 0)]
    assert waves["a1"] == [(0.0, 0)]
    assert waves["d15"] == [(0.0, 0), (190.0, 1), (210.0, 0)]
    assert [waves[f"trim{bit}"] for bit in range(3)] == [[(0.0, 0)], [(0.0, 1)], [(0.0, 1)]]


def test_pwl_ramps_in_100_ps():
    text = macro.pwl([(0.0, 0), (10.0, 1)])
    assert text == "pwl(0 {0*vdd} 10.0000n {0*vdd} 10.1000n {1*vdd})"


def test_checkerboard_alternates_rows_and_columns():
    assert macro.checkerboard(0) == 0x5555 and macro.checkerboard(1) == 0xAAAA
    assert macro.checkerboard(0, inverted=True) == 0xAAAA


def test_sort_margins_take_three_sigma_off_each():
    from trim.characterise import Margins

    row = Margins(code=5, vwl_dc=1.1, vwl_load=1.09, snm=0.200, snm_sigma=0.015, wtp=0.150, wtp_sigma=0.020)
    read, write = checker.margins_mv(row)
    assert read == pytest.approx(155) and write == pytest.approx(90)


def test_checker_starts_from_a_supply_ramp_with_no_node_preset():
    program = checker.program(5)
    lines = macro.stimulus(program)
    assert not [line for line in lines if line.startswith((".ic", ".nodeset"))]
    assert "Vmacro vdd_macro 0 pwl(0 0 100.000n {vdd})" in lines
    assert program.edge_ns(0) == 300.0


def test_simulate_repeats_a_stopped_run_at_the_kit_tolerance(monkeypatch, capsys):
    tried = []

    names = []

    def fake_run(text, name, folder=None, marks=()):
        names.append(name)
        tried.append(next(line for line in text.split("\n") if line.startswith(".option")))
        if len(tried) == 1:
            raise macro.BenchError("ngspice failed on x.sp: doAnalyses: TRAN:  Timestep too small; time = 5e-07")
        return "log"

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(macro, "run", fake_run)
    assert macro.simulate(access.program(5), [], ["v(clk)"], "title", "access") == "log"
    assert tried == macro.TOLERANCES[:2]
    assert names == ["access", "access_retry1"]
    assert "timestep too small" not in capsys.readouterr().out.lower()


@pytest.mark.parametrize("message, calls", [("ngspice failed on x.sp: Error: unknown subckt", 1),
                                            ("ngspice failed on x.sp: Timestep too small", 3)])
def test_simulate_gives_up_on_other_errors_and_at_the_last_tolerance(monkeypatch, message, calls):
    tried = []

    def fake_run(text, name, folder=None, marks=()):
        tried.append(name)
        raise macro.BenchError(message)

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(macro, "run", fake_run)
    with pytest.raises(macro.BenchError):
        macro.simulate(access.program(5), [], ["v(clk)"], "title", "access")
    assert len(tried) == calls


def startup_found(program, vdd=VDD, vwl=VWL):
    found = {f"wl_early_{row}": 0.0 for row in range(macro.WORDS)}
    found |= {"rwl_early": 0.02, "t_vwl": 180e-9}
    for n, data in startup.reads(program).items():
        for bit in range(macro.BITS):
            found[f"q_{n}_{bit}"] = vdd if (data >> bit) & 1 else 0.0
    return found


def test_startup_reads_three_words_after_the_mode_changes():
    program = startup.program(4, 2, 7)
    reads = startup.reads(program)
    assert list(reads.values()) == [startup.FIRST_DATA, startup.SECOND_DATA, startup.FIRST_DATA]
    changes = [n for n, cycle in enumerate(program.cycles) if cycle.code is not None or cycle.stress is not None]
    assert all(not program.cycles[n].ce for n in changes)
    trim_changes = [time for time, _ in macro.levels(program)["trim0"][1:]]
    first_read = min(n for n in reads if program.edge_ns(n) > trim_changes[-1])
    assert program.edge_ns(first_read) - trim_changes[-1] >= 200.0


@pytest.mark.parametrize("code, lo, hi, other", [(4, 2, 7, 7), (5, 2, 7, 2), (3, 3, 3, 3)])
def test_startup_moves_trim_to_the_far_end_of_the_window(code, lo, hi, other):
    assert startup.other_code(code, lo, hi) == other


def test_startup_score_known_answer():
    program = startup.program(4, 2, 7)
    found = startup_found(program)
    assert startup.score(program, found, VDD, VWL) == (0, 48, pytest.approx(80.0))


def test_startup_counts_early_word_lines_and_wrong_bits():
    program = startup.program(4, 2, 7)
    found = startup_found(program)
    found["wl_early_9"] = 0.6 * VWL
    found["rwl_early"] = 0.9 * VWL
    first = next(iter(startup.reads(program)))
    found[f"q_{first}_0"] = VDD / 2
    assert startup.score(program, found, VDD, VWL)[:2] == (2, 47)


def test_startup_trim_and_stress_reach_the_pins():
    program = startup.program(4, 2, 7)
    waves = macro.levels(program)
    assert waves["trim0"][0] == (0.0, 0) and waves["trim2"][0] == (0.0, 1)
    assert [level for _, level in waves["trim0"]] == [0, 1, 0]
    assert [level for _, level in waves["stress"]] == [0, 1, 0]
    assert "pwl(0 0 100.000n {vdd})" in macro.stimulus(program)[1]
    assert not [line for line in macro.stimulus(program) if line.startswith(".ic")]


def test_startup_missing_measure_fails():
    program = startup.program(4, 2, 7)
    found = startup_found(program)
    del found["t_vwl"]
    with pytest.raises(KeyError):
        startup.score(program, found, VDD, VWL)


def test_replica_reads_keep_every_column_periphery():
    lines = macro.reduced_top(replica.KEPT, replica.READ_PERIPHERY)
    assert sum(bool(re.match(r"XSA\d+ ", line)) for line in lines) == macro.BITS
    assert sum(bool(re.match(r"XIO\d+ ", line)) for line in lines) == macro.BITS
    assert not any(line.startswith("XLOAD") for line in lines)


def test_every_setting_keeps_the_kit_tolerances():
    for setting in macro.TOLERANCES:
        assert "reltol=1e-4" in setting and "abstol=1e-12" in setting and "vntol=1e-6" in setting
    assert [setting.split("method=")[1].split()[0] for setting in macro.TOLERANCES] == ["trap", "trap", "gear"]


def decision_with_flips(flips, lo=1, hi=7, code=4):
    from trim import characterise, search

    rows = [characterise.Margins(c, 0.9 + 0.04 * c, 0.89 + 0.04 * c, 0.3, 0.014, 0.1 + 0.04 * c, 0.017, flip_weak=flip)
            for c, flip in enumerate(flips)]
    return search.Result(code, lo, hi, rows)


@pytest.mark.parametrize("lo, simulated", [(1, []), (2, list(range(8)))])
def test_trim_code_simulates_the_weak_flip_at_the_window_only_where_missing(monkeypatch, tmp_path, lo, simulated):
    from trim import search

    flips = [math.inf, 0.33] + [math.nan] * 6
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(search, "decided", lambda *args, **keywords: decision_with_flips(flips, lo=lo))
    ran = []

    def with_weak_flips(folder, header, netlist, rows, *args, **keywords):
        ran.extend(row.code for row in rows)
        return [types.SimpleNamespace(**{**vars(row), "flip_weak": 0.2 if row.code == 2 else row.flip_weak})
                for row in rows]
    monkeypatch.setattr(search, "with_weak_flips", with_weak_flips)
    trim = macro.trim_code(flip_lo=True)
    assert ran == simulated
    assert replica.weakest_flip_ns(trim) == pytest.approx(0.33 if lo == 1 else 0.2)
    ran.clear()
    assert math.isnan(macro.trim_code().rows[2].flip_weak) and ran == []


def test_corner_rows_fail_as_a_bench_error(monkeypatch, tmp_path):
    from trim import search

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def missing(*args, **keywords):
        raise search.SearchError("missing netlist")
    monkeypatch.setattr(search, "static_rows", missing)
    with pytest.raises(macro.BenchError, match="missing netlist"):
        macro.corner_rows()
