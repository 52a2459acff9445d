"""Cheap trim decision."""

import dataclasses
import math

import pytest

from trim import characterise, search

# (code, snm, snm sigma, trip point, its sigma in mV, weak flip and STRESS pulse in ns, split in mV)
# as the full search printed them at sf and ss (wm --samples 0, commit 2f4e5dc)
SF = [
    (0, 351.73, 13.89, 41.64, 17.07, math.inf, 1.3315, 129.2),
    (1, 335.44, 13.94, 79.79, 17.18, math.inf, 1.2880, 142.3),
    (2, 319.05, 14.00, 118.25, 17.30, 0.1989, 1.2444, 155.4),
    (3, 302.62, 14.05, 157.00, 17.41, 0.1378, 1.2009, 168.5),
    (4, 286.18, 14.10, 196.03, 17.53, 0.1115, 1.1574, 181.6),
    (5, 269.75, 14.11, 235.33, 17.65, 0.0965, 1.1138, 194.7),
    (6, 253.35, 14.11, 274.91, 17.78, 0.0867, 1.0703, 207.8),
    (7, 236.99, 14.12, 314.76, 17.91, 0.0800, 1.0267, 220.9),
]
SS = [
    (0, 345.47, 13.70, 54.62, 17.38, math.inf, 1.7568, 120.2),
    (1, 328.89, 13.72, 93.47, 17.50, 0.3287, 1.6933, 137.6),
    (2, 312.32, 13.74, 132.61, 17.62, 0.1820, 1.6298, 154.9),
    (3, 295.75, 13.76, 172.11, 17.74, 0.1371, 1.5664, 172.2),
    (4, 279.20, 13.78, 211.93, 17.86, 0.1144, 1.5029, 189.6),
    (5, 262.68, 13.78, 252.08, 18.00, 0.1003, 1.4395, 206.9),
    (6, 246.20, 13.79, 292.55, 18.13, 0.0906, 1.3760, 224.3),
    (7, 229.75, 13.80, 333.34, 18.26, 0.0836, 1.3125, 241.6),
]


def rows_of(table):
    return [characterise.Margins(code, 0.8 + 0.04 * code, 0.79 + 0.04 * code, snm / 1e3, snm_sigma / 1e3,
                                 wtp / 1e3, wtp_sigma / 1e3, flip_weak=flip, pulse_stress=stress, split=split / 1e3)
            for code, snm, snm_sigma, wtp, wtp_sigma, flip, stress, split in table]


def untimed(rows):
    return [dataclasses.replace(row, pulse_stress=math.nan, split=math.nan) for row in rows]


# known answers
def test_sf_needs_no_timing_and_gives_the_full_window():
    rows = rows_of(SF)
    print("sf: code 1 never flips, code 2 passes with 66 mV")
    assert search.timed_codes(rows) == []
    assert search.decide(search.screened(untimed(rows))) == (5, 2, 7)
    assert search.decide([row.passes for row in rows]) == (5, 2, 7)
    assert search.screen_mismatch(rows) == 0


def test_ss_must_simulate_the_code_with_a_small_margin():
    rows = rows_of(SS)
    print("ss: code 1 passes with 41 mV and flips, so its pulse and split are needed")
    assert search.timed_codes(rows) == [1]
    with pytest.raises(search.SearchError, match="code 1 needs"):
        search.screened(untimed(rows))
    assert search.decide(search.screened(rows)) == (4, 1, 7)
    assert search.as_screened(rows)[1].pulse_stress == pytest.approx(1.6933)
    assert search.screen_mismatch(rows) == 0


def test_untimed_rows_hold_no_figure():
    rows = search.as_screened(rows_of(SF))
    assert all(math.isnan(row.pulse_stress) and math.isnan(row.split) and math.isnan(row.flip) for row in rows)
    assert rows[2].flip_weak == pytest.approx(0.1989)


def test_a_timed_code_that_fails_its_pulse_moves_the_window():
    rows = rows_of(SS)
    rows[1] = dataclasses.replace(rows[1], flip_weak=1.8)
    assert search.decide(search.screened(rows)) == (5, 2, 7)
    assert search.screen_mismatch(rows) == 0


# unequal values in both orders
@pytest.mark.parametrize("low, high", [(1, 2), (2, 1)])
def test_timed_code_follows_the_smaller_margin(low, high):
    rows = rows_of(SF)
    rows[low] = dataclasses.replace(rows[low], wtp=0.059 + 3 * rows[low].wtp_sigma, flip_weak=0.3)
    rows[high] = dataclasses.replace(rows[high], wtp=0.061 + 3 * rows[high].wtp_sigma, flip_weak=0.3)
    print(f"59 mV at code {low}, 61 mV at code {high}")
    assert search.timed_codes(rows) == [low]


@pytest.mark.parametrize("failing", [2, 6])
def test_screen_counts_a_split_that_fails_where_it_was_not_simulated(failing):
    rows = rows_of(SF)
    rows[failing] = dataclasses.replace(rows[failing], split=0.070)
    full = search.decide([row.passes for row in rows])
    print(f"a split of 70 mV at code {failing}: full search {full}")
    assert full == ((3, 2, 5) if failing == 6 else (5, 3, 7))
    assert search.screen_mismatch(rows) == (2 if failing == 6 else 1)


def test_never_flipping_cell_fails_without_its_pulse():
    rows = rows_of(SF)
    rows[3] = dataclasses.replace(rows[3], flip_weak=math.inf)
    assert search.timed_codes(rows) == []
    assert search.screened(untimed(rows))[3] is False


def test_no_passing_code_on_both_sides_is_no_mismatch():
    rows = [dataclasses.replace(row, flip_weak=math.inf) for row in rows_of(SF)]
    assert search.decide(search.screened(untimed(rows))) is None
    assert search.screen_mismatch(rows) == 0


# missing or garbled input
@pytest.mark.parametrize("change", [
    lambda rows: rows[:7],
    lambda rows: rows[1:] + rows[:1],
    lambda rows: rows[:3] + [dataclasses.replace(rows[3], flip_weak=math.nan)] + rows[4:],
    lambda rows: rows[:3] + [dataclasses.replace(rows[3], snm_sigma=math.nan)] + rows[4:],
    lambda rows: rows[:3] + [dataclasses.replace(rows[3], wtp="0.15")] + rows[4:],
])
def test_missing_or_garbled_rows_fail(change):
    with pytest.raises(search.SearchError):
        search.screened(change(untimed(rows_of(SF))))


# the decision's runs
@pytest.mark.parametrize("table, timed, expected", [(SF, False, (5, 2, 7)), (SS, True, (4, 1, 7))])
def test_decided_runs_the_loop_only_for_timed_codes(monkeypatch, tmp_path, table, timed, expected):
    full = rows_of(table)
    static = [dataclasses.replace(row, flip_weak=math.nan, pulse_stress=math.nan, split=math.nan) for row in full]
    runs = []
    monkeypatch.setattr(search, "levels_and_tau", lambda *args: ([row.vwl_dc for row in full], [row.vwl_load for row in full], 5.0))
    monkeypatch.setattr(characterise, "characterise", lambda *args: static)
    monkeypatch.setattr(search.timing, "flips", lambda *args, **keywords: [(math.nan, row.flip_weak) for row in full])

    def loop(*args, **keywords):
        runs.append("loop")
        return {code: {"pulse_stress": full[code].pulse_stress, "edges": None} for code in (0, 7)}

    def splits(*args, **keywords):
        runs.append("splits")
        return {code: full[code].split * 1e3 for code in (0, 7)}
    monkeypatch.setattr(search.timing, "loop", loop)
    monkeypatch.setattr(search.timing, "splits", splits)
    result = search.decided(tmp_path, "header.spice", "cells.spice")
    print(f"decided {result.code, result.lo, result.hi} after {runs or 'no timing run'}")
    assert (result.code, result.lo, result.hi) == expected
    assert runs == (["loop", "splits"] if timed else [])
    assert all(math.isnan(row.pulse_stress) for row in result.rows) != timed
    assert result.rows[result.lo].flip_weak == pytest.approx(full[result.lo].flip_weak)
