"""Time by testbench."""

import os

import pytest

from scripts import cpu_table


def tool(folder, path, start, seconds):
    """A tool's command file written at start and its log last written seconds later."""
    log = folder / path
    log.parent.mkdir(parents=True, exist_ok=True)
    command = log.with_name(log.name + ".cmd")
    command.write_text("cd x && ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_runs_add_their_tools_and_keep_corners_apart(tmp_path):
    tool(tmp_path, "spec/checker/ss/command.log", 1000.0, 900.5)
    tool(tmp_path, "spec/checker/ss/extra.log", 3000.0, 10.0)
    tool(tmp_path, "spec/checker/tt/command.log", 1000.0, 700.0)
    tool(tmp_path, "spec/wm/sf_sample_3/command.log", 1000.0, 4.0)
    tool(tmp_path, "cells/wl_bank/drc.log", 1000.0, 50.0)
    assert cpu_table.runs(tmp_path) == pytest.approx({("checker", "ss"): 910.5, ("checker", "tt"): 700.0,
                                                      ("wm", "sf_sample_3"): 4.0})


def test_a_fault_rerun_is_named_after_its_fault(tmp_path):
    tool(tmp_path, "faults/slip/spec/ctrl/ff/run.log", 1000.0, 3.0)
    assert cpu_table.runs(tmp_path) == pytest.approx({("faults/slip:ctrl", "ff"): 3.0})


@pytest.mark.parametrize("order", [(100.0, 1000.0), (1000.0, 100.0)])
def test_the_largest_run_and_the_limit_are_named_in_either_order(tmp_path, order):
    tool(tmp_path, "spec/checker/tt/command.log", 0.0, order[0])
    tool(tmp_path, "spec/checker/ss/command.log", 0.0, order[1])
    rows = cpu_table.table(cpu_table.runs(tmp_path))
    checker = next(row for row in rows if row.startswith("| checker"))
    big = "tt" if order[0] > order[1] else "ss"
    assert f"1,000 s ({big}) (over 15 min)" in checker and "| 1,100 |" in checker


def test_a_command_without_its_log_or_a_log_older_than_it_fails(tmp_path):
    tool(tmp_path, "spec/access/ss/command.log", 1000.0, -5.0)
    with pytest.raises(cpu_table.TableError):
        cpu_table.runs(tmp_path)
    (tmp_path / "spec/access/ss/command.log").unlink()
    with pytest.raises(cpu_table.TableError):
        cpu_table.runs(tmp_path)


def test_a_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.runs(tmp_path / "none")
    with pytest.raises(cpu_table.TableError):
        cpu_table.runs(tmp_path)
