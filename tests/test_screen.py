"""Cheap trim decision."""

import dataclasses
import math

import pytest

from trim import characterise, search

# (code, snm, snm sigma, trip point, its sigma in mV, weak flip in a normal write and in STRESS and
# STRESS pulse in ns, split in mV) as the full search printed them at sf and ss (`make search-full`,
# commit 1fe1402, schematic with the extracted bank)
SF = [
    (0, 351.73, 13.89, 41.64, 17.07, math.inf, math.inf, 0.9622, 114.5),
    (1, 335.44, 13.94, 79.79, 17.18, 1.0914, math.inf, 0.9338, 124.2),
    (2, 319.05, 14.00, 118.25, 17.30, 0.2000, math.inf, 0.9055, 133.9),
    (3, 302.62, 14.05, 157.00, 17.41, 0.1384, 0.3567, 0.8771, 143.6),
    (4, 286.18, 14.10, 196.03, 17.53, 0.1125, 0.2635, 0.8487, 153.3),
    (5, 269.75, 14.11, 235.33, 17.65, 0.0979, 0.2175, 0.8203, 163.0),
    (6, 253.35, 14.11, 274.91, 17.78, 0.0882, 0.1881, 0.7920, 172.7),
    (7, 236.99, 14.12, 314.76, 17.91, 0.0813, 0.1666, 0.7636, 182.4),
]
SS = [
    (0, 345.47, 13.70, 54.62, 17.38, math.inf, math.inf, 1.2774, 105.0),
    (1, 328.89, 13.72, 93.47, 17.50, 0.3327, math.inf, 1.2340, 119.5),
    (2, 312.32, 13.74, 132.61, 17.62, 0.1822, 0.4941, 1.1906, 134.0),
    (3, 295.75, 13.76, 172.11, 17.74, 0.1367, 0.3502, 1.1471, 148.4),
    (4, 279.20, 13.78, 211.93, 17.86, 0.1139, 0.2897, 1.1037, 162.9),
    (5, 262.68, 13.78, 252.08, 18.00, 0.0999, 0.2526, 1.0603, 177.4),
    (6, 246.20, 13.79, 292.55, 18.13, 0.0905, 0.2263, 1.0168, 191.9),
    (7, 229.75, 13.80, 333.34, 18.26, 0.0836, 0.2057, 0.9734, 206.4),
]

# ss and tt at sort (1.08 V, 25 C), the same runs
SS_SORT = [
    (0, 328.17, 13.77, 88.00, 17.30, 0.4202, math.inf, 1.1993, 107.5),
    (1, 311.80, 13.80, 126.83, 17.39, 0.2030, 0.6953, 1.1674, 122.8),
    (2, 295.48, 13.83, 165.72, 17.47, 0.1478, 0.4337, 1.1356, 138.1),
    (3, 279.12, 13.87, 204.90, 17.56, 0.1215, 0.3501, 1.1037, 153.4),
    (4, 262.76, 13.90, 244.36, 17.64, 0.1058, 0.3025, 1.0719, 168.7),
    (5, 246.40, 13.92, 284.08, 17.73, 0.0952, 0.2694, 1.0400, 184.0),
    (6, 230.05, 13.93, 324.07, 17.83, 0.0874, 0.2443, 1.0082, 199.3),
    (7, 213.73, 13.95, 364.31, 17.92, 0.0816, 0.2238, 0.9763, 214.6),
]
TT_SORT = [
    (0, 305.28, 13.85, 117.87, 17.22, 0.1999, math.inf, 0.8579, 108.6),
    (1, 289.42, 13.89, 155.95, 17.30, 0.1389, 0.3789, 0.8409, 121.3),
    (2, 273.47, 13.94, 194.30, 17.38, 0.1130, 0.2718, 0.8240, 134.0),
    (3, 257.44, 13.98, 232.91, 17.47, 0.0981, 0.2215, 0.8070, 146.7),
    (4, 241.39, 14.02, 271.77, 17.55, 0.0882, 0.1894, 0.7901, 159.4),
    (5, 225.33, 14.05, 310.85, 17.63, 0.0812, 0.1665, 0.7731, 172.1),
    (6, 209.26, 14.07, 350.17, 17.72, 0.0760, 0.1488, 0.7562, 184.8),
    (7, 193.20, 14.09, 389.72, 17.80, 0.0711, 0.1348, 0.7392, 197.5),
]
BOUND_MV = search.TIMED_WRITE_MARGIN * 1e3


def rows_of(table):
    return [characterise.Margins(code, 0.8 + 0.04 * code, 0.79 + 0.04 * code, snm / 1e3, snm_sigma / 1e3,
                                 wtp / 1e3, wtp_sigma / 1e3, flip_weak=flip, flip_stress=flip_stress, pulse_stress=stress,
                                 split=split / 1e3)
            for code, snm, snm_sigma, wtp, wtp_sigma, flip, flip_stress, stress, split in table]


def untimed(rows):
    return [dataclasses.replace(row, pulse_stress=math.nan, split=math.nan) for row in rows]


# known answers
def test_sf_needs_no_timing_and_gives_its_window():
    rows = rows_of(SF)
    print("sf: codes 1 and 2 never flip in STRESS, code 3 flips with 104.8 mV")
    assert search.flip_codes(rows) == [1, 2]
    assert search.timed_codes(rows) == []
    assert search.decide(search.screened(untimed(rows))) == (5, 3, 7)
    assert search.decide([row.passes for row in rows]) == (5, 3, 7)
    assert search.screen_mismatch(rows) == 0


def test_ss_times_code_2():
    rows = rows_of(SS)
    print("ss: codes 0 and 1 never flip in STRESS, code 2 flips with 79.8 mV")
    assert search.flip_codes(rows) == [0, 1, 2]
    assert search.timed_codes(rows) == [2]
    assert search.decide(search.screened(rows)) == (5, 2, 7)
    assert search.screen_mismatch(rows) == 0


def test_ss_at_sort_must_simulate_the_code_with_a_small_margin():
    rows = rows_of(SS_SORT)
    print("ss at sort: code 1 passes with 74.7 mV and flips in STRESS, so its pulse and split are needed")
    assert search.timed_codes(rows) == [1]
    with pytest.raises(search.SearchError, match="code 1 needs"):
        search.screened(untimed(rows))
    assert search.decide(search.screened(rows)) == (4, 1, 7)
    assert search.as_screened(rows)[1].pulse_stress == pytest.approx(1.1674)
    assert search.screen_mismatch(rows) == 0


def test_tt_at_sort_fails_code_0_without_timing():
    rows = rows_of(TT_SORT)
    print("tt at sort: code 0 (66.2 mV) writes in a normal write and never in STRESS")
    assert search.flip_codes(rows) == [0]
    assert search.timed_codes(rows) == []
    assert search.decide(search.screened(untimed(rows))) == (4, 1, 7)
    assert search.screen_mismatch(rows) == 0


def test_untimed_rows_hold_no_figure():
    rows = search.as_screened(rows_of(TT_SORT))
    assert all(math.isnan(row.pulse_stress) and math.isnan(row.split) and math.isnan(row.flip) for row in rows)
    print("tt at sort: code 0 needs its STRESS flip (66 mV), so the flips ran at every code")
    assert math.isinf(rows[0].flip_stress)
    assert rows[1].flip_stress == pytest.approx(0.3789) and rows[1].flip_weak == pytest.approx(0.1389)


def test_rows_with_no_flip_code_hold_no_flip():
    rows = search.as_screened(no_flip_code())
    assert search.flip_codes(no_flip_code()) == []
    assert all(math.isnan(row.flip_weak) and math.isnan(row.flip_stress) for row in rows)


def no_flip_code():
    """tt at sort with code 0 lifted 25 mV, above the bound."""
    rows = rows_of(TT_SORT)
    rows[0] = dataclasses.replace(rows[0], wtp=rows[0].wtp + 0.025)
    return rows


def test_flip_codes_are_the_passing_codes_below_the_bound():
    assert search.flip_codes(rows_of(SF)) == [1, 2]
    assert search.flip_codes(rows_of(SS)) == [0, 1, 2]
    assert search.flip_codes(rows_of(SS_SORT)) == [0, 1]
    assert search.flip_codes(rows_of(TT_SORT)) == [0]


@pytest.mark.parametrize("low, high", [(3, 4), (4, 3)])
def test_flip_code_follows_the_smaller_margin(low, high):
    rows = rows_of(SF)
    rows[low] = dataclasses.replace(rows[low], wtp=(BOUND_MV - 1) / 1e3 + 3 * rows[low].wtp_sigma)
    rows[high] = dataclasses.replace(rows[high], wtp=(BOUND_MV + 1) / 1e3 + 3 * rows[high].wtp_sigma)
    assert search.flip_codes(rows) == [1, 2, low]


def test_a_code_above_the_bound_passes_without_its_flip():
    rows = [dataclasses.replace(row, flip_weak=math.nan, flip_stress=math.nan) if row.code != 0 else row
            for row in untimed(rows_of(TT_SORT))]
    assert search.screened(rows) == [False, True, True, True, True, True, True, True]


def test_a_timed_code_that_fails_its_pulse_moves_the_window():
    rows = rows_of(SS_SORT)
    rows[1] = dataclasses.replace(rows[1], flip_stress=1.8)
    assert search.decide(search.screened(rows)) == (5, 2, 7)
    assert search.screen_mismatch(rows) == 0


def test_a_normal_flip_does_not_pass_a_stress_write():
    rows = rows_of(SS_SORT)
    print("ss at sort, code 0: a normal write flips in 0.42 ns, a STRESS write never")
    assert not rows[0].writes and rows[0].flip_weak < rows[0].pulse_stress
    rows[0] = dataclasses.replace(rows[0], flip_stress=0.5)
    assert rows[0].writes


# unequal values in both orders
@pytest.mark.parametrize("low, high", [(1, 2), (2, 1)])
def test_timed_code_follows_the_smaller_margin(low, high):
    rows = rows_of(SF)
    rows[low] = dataclasses.replace(rows[low], wtp=(BOUND_MV - 1) / 1e3 + 3 * rows[low].wtp_sigma, flip_stress=0.3)
    rows[high] = dataclasses.replace(rows[high], wtp=(BOUND_MV + 1) / 1e3 + 3 * rows[high].wtp_sigma, flip_stress=0.3)
    print(f"{BOUND_MV - 1:g} mV at code {low}, {BOUND_MV + 1:g} mV at code {high}")
    assert search.timed_codes(rows) == [low]


@pytest.mark.parametrize("failing, full", [(3, (6, 4, 7)), (6, (4, 3, 5))])
def test_screen_counts_a_split_that_fails_where_it_was_not_simulated(failing, full):
    rows = rows_of(SF)
    rows[failing] = dataclasses.replace(rows[failing], split=0.070)
    found = search.decide([row.passes for row in rows])
    print(f"a split of 70 mV at code {failing}: full search {found}")
    assert found == full
    assert search.screen_mismatch(rows) == 2


def test_never_flipping_cell_fails_without_its_pulse():
    rows = rows_of(SF)
    assert math.isinf(rows[1].flip_stress)
    assert search.timed_codes(rows) == []
    assert search.screened(untimed(rows))[1] is False


def test_a_cell_that_never_flips_above_the_bound_is_a_mismatch():
    rows = rows_of(SF)
    rows[3] = dataclasses.replace(rows[3], flip_stress=math.inf)
    print("code 3 writes with 105 mV, where the cheap decision takes the STRESS flip as given")
    assert search.screened(as_cheap(rows))[3] is True
    assert search.decide([row.passes for row in rows]) == (6, 4, 7)
    assert search.screen_mismatch(rows) == 2


def test_no_passing_code_on_both_sides_is_no_mismatch():
    rows = [dataclasses.replace(row, snm=0.0) for row in rows_of(SF)]
    assert search.decide(search.screened(untimed(rows))) is None
    assert search.screen_mismatch(rows) == 0


def as_cheap(rows):
    return [dataclasses.replace(row, flip_weak=math.nan, flip_stress=math.nan) if row.code not in search.flip_codes(rows) else row
            for row in rows]


# missing or garbled input
@pytest.mark.parametrize("change", [
    lambda rows: rows[:7],
    lambda rows: rows[1:] + rows[:1],
    lambda rows: [dataclasses.replace(rows[0], flip_stress=math.nan)] + rows[1:],
    lambda rows: [dataclasses.replace(rows[0], flip_stress=-0.1)] + rows[1:],
    lambda rows: rows[:3] + [dataclasses.replace(rows[3], snm_sigma=math.nan)] + rows[4:],
    lambda rows: rows[:3] + [dataclasses.replace(rows[3], wtp="0.15")] + rows[4:],
])
def test_missing_or_garbled_rows_fail(change):
    rows = untimed(rows_of(TT_SORT))
    assert search.screened(rows)
    with pytest.raises(search.SearchError):
        search.screened(change(rows))


# the decision's runs
@pytest.mark.parametrize("table, timed, expected", [(SF, False, (5, 3, 7)), (SS, True, (5, 2, 7)), (SS_SORT, True, (4, 1, 7)),
                                                   (TT_SORT, False, (4, 1, 7)), (None, False, (4, 0, 7))])
def test_decided_runs_the_loop_only_for_timed_codes(monkeypatch, tmp_path, table, timed, expected):
    full = rows_of(table) if table else no_flip_code()
    static = [dataclasses.replace(row, flip_weak=math.nan, flip_stress=math.nan, pulse_stress=math.nan, split=math.nan)
              for row in full]
    runs = []
    monkeypatch.setattr(search, "levels_and_tau", lambda *args: ([row.vwl_dc for row in full], [row.vwl_load for row in full], 5.0))
    monkeypatch.setattr(characterise, "characterise", lambda *args: static)
    flipped = []

    def flips(folder, header, netlist, rows, *args, **keywords):
        flipped.extend(row.code for row in rows)
        return [(math.nan, full[row.code].flip_weak, full[row.code].flip_stress) for row in rows]
    monkeypatch.setattr(search.timing, "flips", flips)

    def loop(*args, **keywords):
        runs.append("loop")
        return {code: {"pulse_stress": full[code].pulse_stress, "edges": None} for code in (0, 7)}

    def splits(*args, **keywords):
        runs.append("splits")
        return {code: full[code].split * 1e3 for code in (0, 7)}
    monkeypatch.setattr(search.timing, "loop", loop)
    monkeypatch.setattr(search.timing, "splits", splits)
    result = search.decision(tmp_path, "header.spice", "cells.spice")
    print(f"decided {result.code, result.lo, result.hi} after {runs or 'no timing run'}")
    assert (result.code, result.lo, result.hi) == expected
    assert runs == (["loop", "splits"] if timed else [])
    assert all(math.isnan(row.pulse_stress) for row in result.rows) != timed
    print(f"flip run at codes {flipped or 'none'}")
    assert flipped == (list(range(8)) if search.flip_codes(full) else [])
    for row in result.rows:
        if flipped:
            assert row.flip_weak == full[row.code].flip_weak and row.flip_stress == full[row.code].flip_stress
        else:
            assert math.isnan(row.flip_weak) and math.isnan(row.flip_stress)


def test_weak_flips_land_on_their_codes(monkeypatch, tmp_path):
    rows = [dataclasses.replace(row, flip_weak=math.nan, flip_stress=math.nan) for row in untimed(rows_of(SF))]
    monkeypatch.setattr(search.timing, "flips", lambda folder, header, netlist, chosen, *args, **keywords:
                        [(math.nan, 0.1 * (row.code + 1), 0.3 * (row.code + 1)) for row in chosen])
    found = search.with_weak_flips(tmp_path, "header.spice", "cells.spice", rows)
    assert [row.flip_weak for row in found] == pytest.approx([0.1 * (code + 1) for code in range(8)])
    assert [row.flip_stress for row in found] == pytest.approx([0.3 * (code + 1) for code in range(8)])


def test_normal_flips_alone_keep_the_stress_flips(monkeypatch, tmp_path):
    rows = rows_of(SF)
    asked = []

    def flips(folder, header, netlist, chosen, *args, stress=True, **keywords):
        asked.append(stress)
        return [(math.nan, 0.1 * (row.code + 1), math.nan) for row in chosen]
    monkeypatch.setattr(search.timing, "flips", flips)
    found = search.with_weak_flips(tmp_path, "header.spice", "cells.spice", rows, stress=False)
    assert asked == [False]
    assert [row.flip_weak for row in found] == pytest.approx([0.1 * (code + 1) for code in range(8)])
    assert [row.flip_stress for row in found] == [row.flip_stress for row in rows]


def test_a_failed_flip_run_fails_the_decision(monkeypatch, tmp_path):
    def stopped(*args, **keywords):
        raise search.timing.TimingError("ngspice stopped")
    monkeypatch.setattr(search.timing, "flips", stopped)
    with pytest.raises(search.SearchError):
        search.with_weak_flips(tmp_path, "header.spice", "cells.spice", rows_of(SF))
