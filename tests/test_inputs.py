"""Setup and hold measurement of the inputs"""

import pathlib
import re

import pytest

from benches import inputs, macro

CASES = pathlib.Path(__file__).parent / "cases" / "inputs"
ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.2
STEP_NS = 0.002


def waves(signals, stop_ns):
    """Waves sampled every 2 ps from piecewise-linear signals given as [(time_ns, share of VDD)]."""
    names = list(signals)
    lines = [" time " + " ".join(f"v({name})" for name in names)]
    count = int(round(stop_ns / STEP_NS))
    for i in range(count + 1):
        time = i * STEP_NS
        row = [f"{time * 1e-9:.9e}"]
        for name in names:
            row.append(f"{level(signals[name], time) * VDD:.6e}")
        lines.append(" ".join(row))
    return inputs.Waves("\n".join(lines), VDD)


def level(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def edge(time, rising, ramp=0.05):
    """Points of one edge centred on time."""
    before, after = (0.0, 1.0) if rising else (1.0, 0.0)
    return [(time - ramp / 2, before), (time + ramp / 2, after)]


def clock(cycles):
    points = [(0.0, 0.0)]
    for n in range(cycles):
        start = inputs.edge_ns(n)
        points += edge(start, True) + edge(start + inputs.HIGH_NS, False)
    return points


def pulse(start, width, height=1.0, ramp=0.05):
    return [(0.0, 0.0), (start - ramp / 2, 0.0), (start + ramp / 2, height),
            (start + width - ramp / 2, height), (start + width + ramp / 2, 0.0)]


REFERENCE = inputs.Reference(wlen_ns=0.5, sae_ns=1.3, wen_ns=0.5, wen_width_ns=1.4)
FLAT = [(0.0, 0.0)]


def cycle_waves(wlen, wen, sae, extra=None):
    """One cycle after CLK's edge at the pin, with outputs given from that edge."""
    rise = inputs.edge_ns(0)
    signals = {"clk": clock(1), "wlen": shifted(wlen, rise), "wen": shifted(wen, rise), "sae": shifted(sae, rise)}
    signals |= extra or {}
    return waves(signals, inputs.edge_ns(1))


def shifted(points, by):
    return [(time + by if index else time, value) for index, (time, value) in enumerate(points)]


# waveform file

def test_crossing_is_interpolated_and_directed():
    found = waves({"clk": [(0.0, 0.0), (1.0, 0.0), (1.1, 1.0)]}, 2.0)
    print("rise at 1.05 ns, no fall")
    assert found.crossing("clk", 0.5, "rise", 0.0, 2.0) == pytest.approx(1.05, abs=1e-6)
    assert found.crossing("clk", 0.5, "fall", 0.0, 2.0) is None


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_ragged.txt"])
def test_garbled_waveform_file_fails(name):
    print(name)
    with pytest.raises(macro.BenchError):
        inputs.Waves((CASES / name).read_text(), VDD)


def test_empty_waveform_file_and_missing_node_fail():
    with pytest.raises(macro.BenchError, match="empty"):
        inputs.Waves("\n", VDD)
    found = waves({"clk": FLAT}, 1.0)
    with pytest.raises(macro.BenchError, match="no waveform of wlen"):
        found.values("wlen")


# pin offsets

@pytest.mark.parametrize("kind, change_ps, expected", [("setup", -50, 50.0), ("setup", 30, -30.0),
                                                       ("hold", 70, 70.0), ("hold", -20, -20.0)])
def test_pin_offset_sign(kind, change_ps, expected):
    rise = inputs.edge_ns(0)
    found = waves({"clk": clock(1), "ce": edge(rise + change_ps * 1e-3, True)}, inputs.edge_ns(1))
    role = inputs.Role("ce", kind, "rise")
    print(kind, change_ps, "ps at the source")
    assert inputs.pin_offset_ps(found, 0, role, "ce", change_ps) == pytest.approx(expected, abs=0.05)


def test_pin_offset_needs_the_edge_in_its_direction():
    rise = inputs.edge_ns(0)
    found = waves({"clk": clock(1), "ce": edge(rise - 0.05, True)}, inputs.edge_ns(1))
    with pytest.raises(macro.BenchError, match="no fall"):
        inputs.pin_offset_ps(found, 0, inputs.Role("ce", "setup", "fall"), "ce", -50)


# accesses

def test_settled_read_and_write_are_right():
    read = cycle_waves(pulse(0.5, 1.0), FLAT, pulse(1.3, 0.5))
    write = cycle_waves(pulse(0.5, 1.5), pulse(0.5, 1.4), FLAT)
    print("read and write")
    assert inputs.access_errors(read, 0, "read", REFERENCE) == []
    assert inputs.access_errors(write, 0, "write", REFERENCE) == []


@pytest.mark.parametrize("access, wlen, wen, sae, message", [
    ("read", pulse(0.5, 1.0), pulse(0.5, 1.0), pulse(1.3, 0.5), "wen rises"),
    ("write", pulse(0.5, 1.5), FLAT, pulse(1.3, 0.5), "wen peaks"),
    ("write", pulse(0.5, 1.5), pulse(0.5, 0.6), FLAT, "cut short"),
    ("read", pulse(0.6, 1.0), FLAT, pulse(1.3, 0.5), "wlen late"),
    ("read", pulse(0.5, 1.0, height=0.7), FLAT, pulse(1.3, 0.5), "wlen peaks"),
    ("idle", pulse(0.5, 0.2, height=0.2), FLAT, FLAT, "wlen rises"),
])
def test_wrong_access_is_caught(access, wlen, wen, sae, message):
    found = cycle_waves(wlen, wen, sae)
    errors = inputs.access_errors(found, 0, access, REFERENCE)
    print(access, errors)
    assert any(message in error for error in errors)


def test_idle_allows_a_small_glitch():
    found = cycle_waves(pulse(0.5, 0.2, height=0.05), FLAT, FLAT)
    assert inputs.access_errors(found, 0, "idle", REFERENCE) == []


def test_two_pulses_are_wrong():
    twice = pulse(0.5, 0.4) + [(1.5, 0.0), (1.55, 1.0), (2.0, 1.0), (2.05, 0.0)]
    found = cycle_waves(twice, FLAT, pulse(1.3, 0.5))
    assert any("2 times" in error for error in inputs.access_errors(found, 0, "read", REFERENCE))


# latches

@pytest.mark.parametrize("dip, right", [(0.95, True), (0.8, False)])
def test_latch_must_hold_from_the_word_line_to_the_clock_fall(dip, right):
    rise = inputs.edge_ns(0)
    # a dip before the word line rises does no harm; the same dip after it does
    before = [(0.0, 1.0), (rise + 0.1, 1.0), (rise + 0.15, 0.5), (rise + 0.2, 1.0),
              (rise + 2.0, 1.0), (rise + 2.05, dip), (rise + 2.1, 1.0)]
    found = cycle_waves(pulse(0.5, 1.0), FLAT, pulse(1.3, 0.5), {"aq0": before})
    errors = inputs.latch_errors(found, 0, "aq0", 1)
    print(f"dip to {dip} VDD:", errors)
    assert (errors == []) == right


def test_latch_level_zero_is_judged_against_the_low_share():
    found = cycle_waves(pulse(0.5, 1.0), FLAT, pulse(1.3, 0.5), {"dq0": [(0.0, 0.0), (6.0, 0.0), (6.05, 0.15), (6.1, 0.0)]})
    assert inputs.latch_errors(found, 0, "dq0", 0) == ["dq0 rises to 0.15 VDD"]


# reference

def test_reference_from_the_settled_cycles():
    rise0, rise1 = inputs.edge_ns(0), inputs.edge_ns(1)
    signals = {"clk": clock(2),
               "wlen": pulse(rise0 + 0.5, 1.0) + [(rise1 + 0.475, 0.0), (rise1 + 0.525, 1.0), (rise1 + 1.975, 1.0), (rise1 + 2.025, 0.0)],
               "sae": pulse(rise0 + 1.3, 0.5),
               "wen": pulse(rise1 + 0.6, 1.4)}
    found = inputs.reference(waves(signals, inputs.edge_ns(2)))
    assert found.wlen_ns == pytest.approx(0.5, abs=1e-3)
    assert found.sae_ns == pytest.approx(1.3, abs=1e-3)
    assert found.wen_ns == pytest.approx(0.6, abs=1e-3)
    assert found.wen_width_ns == pytest.approx(1.4, abs=1e-3)


# stimulus

def test_setup_cycles_place_each_edge():
    offsets = {role: 10.0 * (index + 1) for index, role in enumerate(inputs.ROLES)}
    cycles = inputs.role_cycles(offsets, "setup")
    assert [cycle.access for cycle in cycles] == ["read", "idle", "write", "read"]
    role = inputs.Role("ce", "setup", "rise")
    print(cycles[0].changes)
    assert cycles[0].start["ce"] == 0 and cycles[0].changes["ce"] == [(-offsets[role], 1)]
    role = inputs.Role("we", "setup", "fall")
    assert cycles[3].start == inputs.QUIET | {"ce": 1, "we": 1} and cycles[3].changes["we"] == [(-offsets[role], 0)]
    host = cycles[2]
    assert host.changes["d1"] == [(-offsets[inputs.Role("d", "setup", "fall")], 0)] and host.latches["dq1"] == 0
    assert len(host.roles) == 5


def test_hold_cycles_start_at_their_lead():
    offsets = {role: 10.0 * (index + 1) for index, role in enumerate(inputs.ROLES)}
    leads = {role: -30.0 for role in inputs.ROLES}
    loose = inputs.role_cycles(offsets, "hold")
    role = inputs.Role("ce", "hold", "rise")
    print(loose[0].changes)
    assert loose[0].start["ce"] == 0 and loose[0].changes["ce"] == [(offsets[role], 1)]
    assert loose[0].access == "idle"
    led = inputs.role_cycles(offsets, "hold", leads)
    assert led[0].start["ce"] == 1 and led[0].changes["ce"] == [(30.0, 0), (offsets[role], 1)]
    role = inputs.Role("a", "hold", "fall")
    assert led[2].changes["a3"] == [(30.0, 1), (offsets[role], 0)] and led[2].latches["aq3"] == 1
    assert led[2].access == "read"


def test_window_cycles_hold_each_input_between_its_setup_and_hold():
    offsets = {role: 50.0 if role.kind == "setup" else 120.0 for role in inputs.ROLES}
    cycles = inputs.window_cycles(offsets)
    assert [cycle.access for cycle in cycles] == ["read", "idle", "write", "read", "read"]
    assert cycles[1].changes["ce"] == [(-50.0, 0), (120.0, 1)]
    assert cycles[4].changes["d1"] == [(-50.0, 0), (120.0, 1)] and cycles[4].latches["dq1"] == 0
    assert list(cycles[4].changes) == ["a0", "a1", "d0", "d1"] and cycles[4].start["ce"] == 1
    kept = inputs.window_cycles(offsets, {"ce": [0], "we": [0]})
    assert [cycle.access for cycle in kept] == ["idle", "read", "read"] and "a0" in kept[2].changes


def test_changes_within_one_ramp_fail():
    cycle = inputs.Cycle(dict(inputs.QUIET), {"ce": [(-50.0, 1), (-40.0, 0)]})
    with pytest.raises(macro.BenchError, match="within one ramp"):
        inputs.levels([cycle])


def test_source_waveform():
    cycle = inputs.Cycle(dict(inputs.QUIET), {"ce": [(-50.0, 1)]})
    changes = inputs.levels([cycle])["ce"]
    assert changes == [(0.0, 0), (pytest.approx(3.95), 1)]
    assert inputs.pwl(changes) == "pwl(0 {0*vdd} 3.95000n {0*vdd} 3.97000n {1*vdd})"


# figures

@pytest.mark.parametrize("rise, fall", [(-30.0, -100.0), (-100.0, -30.0)])
def test_worst_takes_the_larger_edge(rise, fall):
    figures = {role: 0.0 for role in inputs.ROLES}
    figures[inputs.Role("ce", "setup", "rise")] = rise
    figures[inputs.Role("ce", "setup", "fall")] = fall
    print(rise, fall)
    assert inputs.worst(figures)["ce", "setup"] == -30.0


def test_worst_without_a_figure_fails():
    figures = {role: 0.0 for role in inputs.ROLES}
    del figures[inputs.Role("d", "hold", "fall")]
    with pytest.raises(macro.BenchError, match="no hold figure of d"):
        inputs.worst(figures)


@pytest.mark.parametrize("rise, fall, setup_level, hold_level", [(40.0, 100.0, 0, 1), (100.0, 40.0, 1, 0)])
def test_worse_level_picks_the_window_cycle(rise, fall, setup_level, hold_level):
    figures = {inputs.Role("we", kind, "rise"): rise for kind in inputs.KINDS}
    figures |= {inputs.Role("we", kind, "fall"): fall for kind in inputs.KINDS}
    # a setup's worse edge leads the cycle, a hold's trails it
    assert inputs.worse_level(figures, "we", "setup") == setup_level
    assert inputs.worse_level(figures, "we", "hold") == hold_level


@pytest.mark.parametrize("figure, rounded", [(116.3, 122.0), (-30.9, -25.0), (-40.0, -35.0), (0.2, 6.0)])
def test_stated_value_rounds_up(figure, rounded):
    assert inputs.stated_value(figure) == rounded


@pytest.mark.parametrize("figure, shortened", [(100.0, 70.0), (-40.0, -52.0), (10.0, 0.0), (-10.0, -20.0), (0.0, -10.0)])
def test_shorter_by_30_percent_and_at_least_10_ps(figure, shortened):
    print(figure, "->", shortened)
    assert inputs.shorter(figure) == pytest.approx(shortened)


def test_count_wrong():
    right = {role: (True, 0.0, []) for role in inputs.ROLES}
    caught = dict(right)
    for role in inputs.ROLES:
        if role.direction == "rise":
            caught[role] = (False, 0.0, ["wrong"])
    outcome = {"stated": right, "setup_shorter": caught, "hold_shorter": caught}
    assert inputs.count_wrong(outcome) == (0, 0)
    stated = dict(right)
    stated[inputs.Role("we", "hold", "rise")] = (False, 0.0, ["wen rises"])
    missed = dict(caught)
    missed[inputs.Role("a", "hold", "rise")] = (True, 0.0, [])
    assert inputs.count_wrong({"stated": stated, "setup_shorter": caught, "hold_shorter": missed}) == (1, 1)


def test_count_wrong_needs_every_input_tried():
    right = {role: (False, 0.0, ["wrong"]) for role in inputs.ROLES if role.input != "d"}
    with pytest.raises(macro.BenchError, match="of d"):
        inputs.count_wrong({"stated": right, "setup_shorter": right, "hold_shorter": right})


# stated figures

def test_read_stated():
    found = inputs.read_stated(CASES / "stated.toml", "tt")
    assert found["ce", "setup"] == -30.0 and found["we", "hold"] == 117.0 and len(found) == 8


@pytest.mark.parametrize("name, corner, message", [
    ("stated.toml", "ss", "no corner ss"),
    ("no_we.toml", "tt", "no we at tt"),
    ("no_setup.toml", "tt", "setup of a"),
    ("text_hold.toml", "tt", "hold of ce"),
    ("closed_window.toml", "tt", "window of d"),
    ("broken.toml", "tt", "stated timing"),
    ("missing.toml", "tt", "stated timing"),
])
def test_bad_stated_file_fails(name, corner, message):
    print(name, corner)
    with pytest.raises(macro.BenchError, match=message):
        inputs.read_stated(CASES / name, corner)


def test_project_states_every_corner():
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        print(corner)
        assert len(inputs.read_stated(inputs.STATED, corner)) == 8


def datasheet_table():
    """{(corner, input): (setup, hold)} from the datasheet's timing table."""
    text = (ROOT / "doc" / "datasheet.md").read_text()
    section = text.split("## Timing", 1)[1].split("\n## ", 1)[0]
    found = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 9 and cells[0] in ("tt", "ss", "ff", "sf", "fs"):
            for i, name in enumerate(inputs.INPUTS):
                found[cells[0], name] = (float(cells[1 + 2 * i]), float(cells[2 + 2 * i]))
    return found


def test_datasheet_matches_the_stated_figures():
    table = datasheet_table()
    assert len(table) == 20
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        stated = inputs.read_stated(inputs.STATED, corner)
        for name in inputs.INPUTS:
            print(corner, name, table[corner, name])
            assert table[corner, name] == (stated[name, "setup"], stated[name, "hold"])


def test_flow_output_delays_follow_the_largest_stated_figures():
    stated = [inputs.read_stated(inputs.STATED, corner) for corner in ("tt", "ss", "ff", "sf", "fs")]
    setup = max(figures[name, "setup"] for figures in stated for name in inputs.INPUTS)
    hold = max(figures[name, "hold"] for figures in stated for name in inputs.INPUTS)
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    delays = re.findall(r"set_output_delay -clock clk -(max|min) (-?[\d.]+) \$macro_inputs", sdc)
    print(delays, setup, hold)
    assert sorted(delays) == sorted([("max", f"{setup / 1000:.3f}"), ("min", f"{-hold / 1000:.3f}")])



def test_lead_of_a_hold_uses_the_smaller_guard():
    assert inputs.stated_value(-30.9, inputs.LEAD_GUARD_PS) == -28.0
    assert inputs.stated_value(-30.9) == -25.0
