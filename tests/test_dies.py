"""The model over dies: unscaled offsets, the flip-time cliff, amplifier offsets and the yield count."""

import math
import pathlib
import re
import subprocess

import pytest

from scripts import die_yield
from trim import controller

CASES = pathlib.Path(__file__).resolve().parent / "cases"
WINDOWS = CASES / "model"
PROBE_TOP = CASES / "model_probe_top.sv"

# die 7 holds one write cell far beyond the others, at z = 3.34, which the probes below move across
# the cliff without any other cell following it
DIE = 7
CODE = 4
SIGMA_MV = 20.0
CLIFF_MV = 26.0


def controller_params(path):
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            found[words[0]] = words[1] if words[0] == "corner" else [float(word) for word in words[1:]]
    for name, count in controller.PARAMETERS.items():
        if count == 1 and name != "corner":
            found[name] = found[name][0]
    return found


def base_params():
    return controller_params(WINDOWS / "window_all.params")


def probe(folder, params, die=DIE, code=CODE):
    """(read_z, write_z, sense_z, words) of one die: words[(stress, value, word)] is the bit string
    read back after writing the solid word of value, normal and in STRESS, from power-up."""
    folder.mkdir(parents=True, exist_ok=True)
    controller.write_params(folder / "probe.params", params)
    compiled = controller.compile_sources(folder, [controller.MODEL, PROBE_TOP], "probe")
    done = subprocess.run(["vvp", "-N", str(compiled), f"+params={folder / 'probe.params'}", f"+die={die}",
                           f"+code={code}"], capture_output=True, text=True)
    assert done.returncode == 0 and controller.MODEL_ERROR not in done.stdout, done.stdout + done.stderr
    offsets = {}
    for kind, count in (("read_z", 256), ("write_z", 256), ("sense_z", 16)):
        values = re.findall(rf"^{kind} (\d+) = (\S+)$", done.stdout, re.M)
        assert [int(index) for index, _ in values] == list(range(count))
        offsets[kind] = [float(value) for _, value in values]
    words = {(int(stress), int(value), int(word)): bits for stress, value, word, bits in
             re.findall(r"^stress (\d) wrote (\d) word (\d+) q = ([01xz]{16})$", done.stdout, re.M)}
    assert len(words) == 64
    return offsets["read_z"], offsets["write_z"], offsets["sense_z"], words


def wrong_bits(words, stress):
    """{(value, cell index)} of the bits that did not read back as written."""
    wrong = set()
    for (mode, value, word), bits in words.items():
        if mode == stress:
            for bit in range(16):
                if bits[15 - bit] != str(value):
                    wrong.add((value, word * 16 + bit))
    return wrong


def weakest_two(values):
    order = sorted(range(len(values)), key=lambda index: values[index])
    return order[-1], values[order[-1]], values[order[-2]]


def with_code(params, **settings):
    """params with the given names set at CODE, every pulse long, reads safe and amplifiers quiet."""
    found = {name: (list(value) if isinstance(value, list) else value) for name, value in params.items()}
    found["snm_mv"] = [400.0] * 8
    found["split_mv"] = [400.0] * 8
    found["wtp_sigma_mv"] = [SIGMA_MV] * 8
    found["cliff_mv"] = [CLIFF_MV] * 8
    found["stress_cliff_mv"] = [CLIFF_MV] * 8
    found["pulse_ns"] = [1000.0] * 8
    found["pulse_stress_ns"] = [1000.0] * 8
    for name, value in settings.items():
        found[name][CODE] = value
    return found


@pytest.fixture(scope="module")
def die(tmp_path_factory):
    """The offsets of DIE, and its weakest write cell with the gap to the next one."""
    read_z, write_z, sense_z, _ = probe(tmp_path_factory.mktemp("die"), with_code(base_params()))
    cell, weakest, second = weakest_two(write_z)
    assert weakest - second > 0.5, "the die no longer has one write cell well apart from the others"
    return {"read_z": read_z, "write_z": write_z, "sense_z": sense_z, "cell": cell, "weakest": weakest}


def flip_ns(trip, wtp, sigma, cliff, flip, flip_weak):
    """The flip time of the parameter file's curve, a + c / (trip - cliff), written out again."""
    if trip <= cliff:
        return math.inf
    nominal, weakest = wtp - cliff, wtp - 3 * sigma - cliff
    if weakest <= 0:
        return flip * nominal / (trip - cliff)
    c = (flip_weak - flip) / (1 / weakest - 1 / nominal)
    return flip - c / nominal + c / (trip - cliff)


# the cliff
@pytest.mark.parametrize("above_mv, fails", [(0.3, False), (-0.3, True)])
def test_cell_just_above_the_cliff_writes_and_just_below_never(tmp_path, die, above_mv, fails):
    wtp = CLIFF_MV + die["weakest"] * SIGMA_MV + above_mv
    print(f"weakest cell {die['cell']} at z = {die['weakest']:.3f}, trip point {CLIFF_MV + above_mv:.1f} mV")
    _, _, _, words = probe(tmp_path, with_code(base_params(), wtp_mv=wtp))
    expected = {(0, die["cell"]), (1, die["cell"])} if fails else set()
    assert wrong_bits(words, 0) == expected


def test_stress_write_fails_where_a_normal_one_passes(tmp_path, die):
    wtp = CLIFF_MV + 5.0 + die["weakest"] * SIGMA_MV
    _, _, _, words = probe(tmp_path, with_code(base_params(), wtp_mv=wtp, stress_cliff_mv=CLIFF_MV + 6.0))
    assert wrong_bits(words, 0) == set()
    assert wrong_bits(words, 1) == {(0, die["cell"]), (1, die["cell"])}


@pytest.mark.parametrize("share, fails", [(1.02, False), (0.98, True)])
def test_flip_time_known_answer(tmp_path, die, share, fails):
    trip = CLIFF_MV + 10.0
    wtp = trip + die["weakest"] * SIGMA_MV
    params = with_code(base_params())
    flip, flip_weak = params["flip_ns"][CODE], params["flip_weak_ns"][CODE]
    expected = flip_ns(trip, wtp, SIGMA_MV, CLIFF_MV, flip, flip_weak)
    print(f"expected flip time {expected:.4f} ns at {trip:.1f} mV of trip point")
    assert 0 < expected < 10
    _, _, _, words = probe(tmp_path, with_code(base_params(), wtp_mv=wtp, pulse_ns=share * expected))
    assert wrong_bits(words, 0) == ({(0, die["cell"]), (1, die["cell"])} if fails else set())


# the amplifiers
def test_column_beyond_the_split_reads_wrong_in_one_polarity(tmp_path, die):
    magnitudes = [abs(value) for value in die["sense_z"]]
    column, largest, second = weakest_two(magnitudes)
    assert largest - second > 0.1
    sa_sigma = base_params()["sa_sigma_mv"]
    _, _, _, words = probe(tmp_path, with_code(base_params(), split_mv=sa_sigma * (largest + second) / 2))
    wrong_value = 0 if die["sense_z"][column] > 0 else 1
    assert wrong_bits(words, 0) == {(wrong_value, word * 16 + column) for word in range(16)}


# unscaled dies
@pytest.fixture(scope="module")
def dies(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dies")
    unscaled = controller.run_dies(WINDOWS / "window_67.params", folder / "unscaled", 200)
    pinned = controller.run_dies(WINDOWS / "window_67.params", folder / "pinned", 200, pinned=True)
    return unscaled, pinned


def test_unscaled_dies_hold_cells_beyond_three_sigma(dies):
    unscaled, pinned = dies
    beyond = [die.number for die in unscaled if die.write_z > 3]
    print(f"{len(beyond)} of {len(unscaled)} dies with a write cell beyond z = 3, die {DIE} among them")
    # 1 - (1 - Q(3)) ** 256 = 0.292 of the dies, binomial sigma 0.032 over 200
    assert 0.19 < len(beyond) / len(unscaled) < 0.40
    assert 0.19 < sum(die.read_z > 3 for die in unscaled) / len(unscaled) < 0.40
    assert DIE in beyond and max(die.write_z for die in unscaled) > 3.25
    assert all(die.write_z == 3.0 and die.read_z == 3.0 and die.sense_z == 6.0 for die in pinned)


def test_neighbouring_dies_are_not_alike(dies):
    values = [die.write_z for die in dies[0]]
    first, second = values[:-1], values[1:]
    mean = sum(values) / len(values)
    covariance = sum((a - mean) * (b - mean) for a, b in zip(first, second)) / len(first)
    variance = sum((value - mean) ** 2 for value in values) / len(values)
    assert abs(covariance / variance) < 0.25
    assert abs(sum((die.write_z - mean) * (die.read_z - sum(d.read_z for d in dies[0]) / len(values))
                   for die in dies[0]) / len(values) / variance) < 0.25


def stress_passes(params, code, z):
    trip = params["wtp_mv"][code] - z * params["wtp_sigma_mv"][code]
    return trip >= 0 and flip_ns(trip, params["wtp_mv"][code], params["wtp_sigma_mv"][code],
                                 params["stress_cliff_mv"][code], params["flip_ns"][code],
                                 params["flip_weak_ns"][code]) <= params["pulse_stress_ns"][code]


def test_die_beyond_three_sigma_loses_the_closed_form_window(dies):
    # window_67 leaves the z = 3 writer 2 mV of trip point at codes 6 and 7, 1 mV above the STRESS
    # cliff, so the window is lost by a die whose weakest writer lies beyond z = 3.04
    unscaled, pinned = dies
    assert all(die.search.passing == [False] * 6 + [True, True] for die in pinned)
    params = controller_params(WINDOWS / "window_67.params")
    judged = 0
    for die in unscaled:
        # the log gives z to three decimals, so dies within that of an edge are left out
        low, high = ([stress_passes(params, code, die.write_z + step) for code in range(8)] for step in (0.0005, -0.0005))
        if low == high:
            assert die.search.passing == low, die
            judged += 1
    assert judged > 190
    assert any(not die.search.found for die in unscaled) and any(die.search.found for die in unscaled)
    assert any(die.write_z > 3.04 and not die.search.passing[6] for die in unscaled)


# the yield count
def die_of(number, found, code, fused, fixed):
    search = controller.SearchRun(found=found, lo=code, hi=code, code=code,
                                  passing=[found and k == code for k in range(8)])
    return controller.Die(number, search, 2.5, 2.5, 1.5, fused, [bool(flag) for flag in fixed])


def test_tally_known_answer():
    dies = [die_of(1, 1, 3, False, [1, 0, 0, 0, 0, 0, 0, 1]),
            die_of(2, 0, 0, True, [1] * 8),
            die_of(3, 1, 3, True, [1, 1, 0, 1, 0, 0, 0, 0]),
            die_of(4, 1, 5, False, [0] * 8)]
    found = controller.tally(dies)
    assert found.dies == 4 and found.codes == [0, 0, 0, 2, 0, 1, 0, 0] and found.no_code == 1
    assert found.fused_fails == 1 and found.passing == [0, 0, 0, 2, 0, 1, 0, 0]
    assert found.fixed_fails == [3, 2, 1, 2, 1, 1, 1, 2]
    lines = die_yield.table({"tt": found})
    print("\n".join(lines))
    assert lines[2].startswith("| tt | 4 | 0 0 0 2 0 1 0 0 | 0.0 0.0 0.0 50.0 0.0 25.0 0.0 0.0 | 25.0 | 25.0 | "
                               "75.0 | 50.0 | 25.0 | 50.0 |")


def test_tally_refuses_no_dies_or_a_mix():
    with pytest.raises(controller.ControllerError):
        controller.tally([])
    mixed = [die_of(1, 1, 3, False, [0] * 8), die_of(2, 1, 3, None, [0] * 8)]
    mixed[1].fixed_fails = None
    with pytest.raises(controller.ControllerError):
        controller.tally(mixed)


def solid_params(failing):
    """Margins far from every limit, except at the codes in failing, where no cell writes."""
    params = with_code(base_params())
    params["wtp_mv"] = [-100.0 if code in failing else 400.0 for code in range(8)]
    return params


@pytest.mark.parametrize("failing, fused_fails", [({0, 1, 2, 3}, 0), ({4}, 20)])
def test_die_run_counts_a_known_yield(tmp_path, failing, fused_fails):
    # every die passes every code at sort, so the search returns code 4 (an even run breaks up)
    controller.write_params(tmp_path / "sort.params", solid_params(set()))
    controller.write_params(tmp_path / "corner.params", solid_params(failing))
    dies = controller.run_dies(tmp_path / "sort.params", tmp_path / "run", 20, 11, tmp_path / "corner.params")
    assert [die.number for die in dies] == list(range(11, 31))
    found = controller.tally(dies)
    assert found.codes == [0, 0, 0, 0, 20, 0, 0, 0] and found.no_code == 0 and found.fused_fails == fused_fails
    assert found.passing == [20] * 8
    assert found.fixed_fails == [20 if code in failing else 0 for code in range(8)]


@pytest.mark.parametrize("text", [
    "die 1: found 1 code 4 lo 0 hi 7 pass 11111111 read_z 2.1 write_z 2.2 sense_z 1.0\ndie_top: done",
    "die 1: found 1 code 4 lo 0 hi 7 pass 11111111 read_z 2.1 write_z 2.2 sense_z 1.0 fused_fails 0 "
    "fixed_fails 0000000\ndie 2: found 1 code 4 lo 0 hi 7 pass 11111111 read_z 2.1 write_z 2.2 sense_z 1.0 "
    "fused_fails 0 fixed_fails 00000000\ndie_top: done",
    "die 1: found 0 code 4 lo 0 hi 7 pass 11111111 read_z 2.1 write_z 2.2 sense_z 1.0 fused_fails 0 "
    "fixed_fails 00000000\ndie 2: found 1 code 4 lo 0 hi 7 pass 11111111 read_z 2.1 write_z 2.2 sense_z 1.0 "
    "fused_fails 0 fixed_fails 00000000\ndie_top: done",
    "die 1: found 1 code 4 lo 0 hi 7 pass 11111111 read_z 2.1 write_z 2.2 sense_z 1.0 fused_fails 0 "
    "fixed_fails 00000000\ndie 2: found 1 code 4 lo 0 hi 7 pass 11111111 read_z 2.1 write_z 2.2 sense_z 1.0 "
    "fused_fails 0 fixed_fails 00000000",
])
def test_garbled_die_log_fails(text):
    with pytest.raises(controller.ControllerError):
        controller.parsed_dies(text, range(1, 3), True)


def test_missing_parameter_file_of_the_corner_fails(tmp_path):
    with pytest.raises(controller.ControllerError, match="missing parameter file"):
        controller.run_dies(WINDOWS / "window_all.params", tmp_path, 2, corner_path=tmp_path / "absent.params")
