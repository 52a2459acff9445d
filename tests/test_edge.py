"""Code picking and scoring of the window-edge testbench."""

import pytest

from benches import edge, macro

VDD = 1.2


def perfect(program):
    found = {}
    for n, data in edge.checker.expected(program).items():
        for bit in range(macro.BITS):
            level = VDD if (data >> bit) & 1 else 0.0
            found[f"q_{n}_{bit}"] = level
            found[f"cell_{n}_{bit}"] = level
    return found


# pick the codes
def test_failing_code_below_the_window():
    print("window 1 to 7")
    assert edge.window_codes([0, 1, 1, 1, 1, 1, 1, 1]) == (0, 1)
    assert edge.codes_to_run([0, 1, 1, 1, 1, 1, 1, 1]) == [0, 1]


def test_failing_code_above_the_window():
    print("window 0 to 5")
    assert edge.window_codes([1, 1, 1, 1, 1, 1, 0, 0]) == (6, 5)
    assert edge.codes_to_run([1, 1, 1, 1, 1, 1, 0, 0]) == [6, 5]


def test_failing_code_below_is_taken_before_the_one_above():
    print("window 2 to 5, failing on both sides")
    assert edge.window_codes([0, 0, 1, 1, 1, 1, 0, 0]) == (1, 2)


def test_failing_code_is_next_to_the_longest_run():
    print("two runs, the longer from 4 to 7")
    assert edge.window_codes([1, 0, 0, 0, 1, 1, 1, 1]) == (3, 4)
    assert edge.window_codes([1, 1, 1, 1, 0, 0, 0, 1]) == (4, 3)


def test_every_code_passing_gives_no_failing_code():
    print("window 0 to 7")
    assert edge.window_codes([1] * 8) == (None, 0)
    assert edge.codes_to_run([1] * 8) == [0, 7]


@pytest.mark.parametrize("flags", [[0] * 8, [1] * 7, [1] * 9, []])
def test_no_window_or_wrong_count_fails(flags):
    print(f"flags {flags}")
    with pytest.raises(macro.BenchError):
        edge.window_codes(flags)


# score the reads
def test_program_reads_zeros_then_ones():
    program = edge.program(0)
    reads = edge.checker.expected(program)
    print(f"reads {reads}")
    assert list(reads.values()) == [0x0000, 0xFFFF]
    assert edge.read_bits(program) == 32
    assert program.cycles[1].stress == 1 and program.cycles[1].code == 0 and program.code == 7


def test_score_counts_every_bit():
    program = edge.program(0)
    assert edge.score(program, perfect(program), VDD) == (32, 32)


def test_score_counts_a_failed_write_and_a_half_level():
    program = edge.program(0)
    found = perfect(program)
    first, second = edge.checker.expected(program)
    found[f"q_{first}_3"] = VDD
    found[f"cell_{first}_3"] = VDD
    found[f"q_{second}_9"] = 0.5 * VDD
    print("one bit kept its old value, one read at half of VDD")
    assert edge.score(program, found, VDD) == (30, 31)


def test_score_thresholds_at_30_and_70_percent():
    program = edge.program(0)
    found = perfect(program)
    first, second = edge.checker.expected(program)
    found[f"q_{first}_0"] = 0.29 * VDD
    found[f"q_{first}_1"] = 0.31 * VDD
    found[f"q_{second}_0"] = 0.71 * VDD
    found[f"q_{second}_1"] = 0.69 * VDD
    assert edge.score(program, found, VDD) == (30, 32)


@pytest.mark.parametrize("garble", ["missing", "text", "nan"])
def test_score_fails_on_missing_or_garbled_level(garble):
    program = edge.program(0)
    found = perfect(program)
    first = next(iter(edge.checker.expected(program)))
    if garble == "missing":
        del found[f"q_{first}_7"]
    else:
        found[f"q_{first}_7"] = "1.2x" if garble == "text" else float("nan")
    print(f"level {garble}")
    with pytest.raises(macro.BenchError):
        edge.score(program, found, VDD)


# build the weak word
def test_weak_word_replaces_exactly_the_accessed_word():
    text = "* t\n.include \"h\"\n.include \"n\"\n" + "\n".join(
        f"XC{word}_{bit} bl{bit} blb{bit} wl{word} vdd vss sram_cell" for word in (14, 15) for bit in range(16))
    result = edge.with_weak_word(text, [".subckt w bl blb wl vdd vss", ".ends w"], "w")
    lines = result.split("\n")
    print("16 cells of word 15 replaced")
    assert lines[3] == ".subckt w bl blb wl vdd vss"
    assert sum(line.endswith(" w") and line.startswith("XC15_") for line in lines) == 16
    assert sum(line.endswith(" sram_cell") and line.startswith("XC14_") for line in lines) == 16


def test_weak_word_fails_when_cells_are_missing():
    text = "* t\n.include \"h\"\n.include \"n\"\nXC15_0 bl0 blb0 wl15 vdd vss sram_cell"
    with pytest.raises(macro.BenchError):
        edge.with_weak_word(text, [], "w")
