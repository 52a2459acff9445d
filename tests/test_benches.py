"""Measurement code of the whole-macro testbenches."""

import pathlib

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


@pytest.mark.parametrize("first, second", [(0.30, 0.12), (0.12, 0.30)])
def test_replica_takes_the_smaller_split(first, second):
    found = {"pulse_2": 1e-9, "pulse_3": 1.2e-9, "bl_2": 1.2, "blb_2": 1.2 - first, "bl_3": 1.2 - second, "blb_3": 1.2}
    pulse, split = replica.figures(found)
    assert pulse == pytest.approx(1.2)
    assert split == pytest.approx(min(first, second) * 1e3)


def test_replica_split_of_the_wrong_sign_is_negative():
    found = {"pulse_2": 1e-9, "pulse_3": 1e-9, "bl_2": 1.0, "blb_2": 1.2, "bl_3": 1.0, "blb_3": 1.2}
    assert replica.figures(found)[1] == pytest.approx(-200)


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
    from benches import sort
    from trim.characterise import Margins

    row = Margins(code=5, vwl_dc=1.1, vwl_load=1.09, snm=0.200, snm_sigma=0.015, wtp=0.150, wtp_sigma=0.020)
    read, write = sort.margins_mv(row)
    assert read == pytest.approx(155) and write == pytest.approx(90)


def test_cells_start_as_the_complement_of_the_first_write():
    program = checker.program(5)
    lines = [line for line in macro.stimulus(program) if line.startswith(".ic")]
    assert len(lines) == macro.WORDS
    assert "v(xdut.xarray.xc0_0.q)={0*vdd}" in lines[0] and "v(xdut.xarray.xc0_1.q)={1*vdd}" in lines[0]
    assert "v(xdut.xarray.xc1_0.q)={1*vdd}" in lines[1] and "v(xdut.xarray.xc1_0.qb)={0*vdd}" in lines[1]


def test_simulate_repeats_a_stopped_run_at_the_kit_tolerance(monkeypatch, capsys):
    tried = []

    def fake_run(text, name, folder=None):
        tried.append(next(line for line in text.split("\n") if line.startswith(".option")))
        if len(tried) == 1:
            raise macro.BenchError("ngspice failed on x.sp: doAnalyses: TRAN:  Timestep too small; time = 5e-07")
        return "log"

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(macro, "run", fake_run)
    assert macro.simulate(access.program(5), [], ["v(clk)"], "title", "access") == "log"
    assert tried == macro.TOLERANCES
    assert "timestep too small" not in capsys.readouterr().out.lower()


@pytest.mark.parametrize("message, calls", [("ngspice failed on x.sp: Error: unknown subckt", 1),
                                            ("ngspice failed on x.sp: Timestep too small", 2)])
def test_simulate_gives_up_on_other_errors_and_at_the_last_tolerance(monkeypatch, message, calls):
    tried = []

    def fake_run(text, name, folder=None):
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
    last_change = max(n for n, cycle in enumerate(program.cycles) if cycle.code is not None)
    assert min(n for n in reads if n > last_change) - last_change >= 10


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


@pytest.mark.parametrize("runs", [[(512, 0, 1.0), (384, 0, 1.0)], [(384, 0, 1.0), (512, 0, 1.0)]])
def test_checker_takes_the_worse_of_the_two_codes(runs):
    assert checker.combined(runs) == (384, 0)


def test_checker_adds_wrong_word_lines_of_both_codes():
    assert checker.combined([(0, 2, 1.0), (512, 0, 1.0)]) == (0, 2)
    with pytest.raises(macro.BenchError):
        checker.combined([])


def test_a_cycle_without_clock_keeps_clk_low():
    program = macro.Program([macro.Cycle(ce=1), macro.Cycle(clock=0), macro.Cycle(ce=1)], settle_ns=100.0)
    assert macro.levels(program)["clk"] == [(0.0, 0), (100.0, 1), (110.0, 0), (140.0, 1), (150.0, 0)]
