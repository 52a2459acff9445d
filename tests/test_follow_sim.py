"""The progress wrapper of make's checkerboard run."""

import pathlib

import pytest

from scripts import follow_sim

COMMAND = ["signoff", "sim", "signoff/sram16x16.toml", "checker", "--corner", "tt", "-j", "8", "--out", "build/checker"]


def test_the_log_is_the_bench_log_at_its_corner():
    assert follow_sim.log_path(COMMAND) == pathlib.Path("build/checker/spec/checker/tt/command.log")


def test_the_command_follows_the_separator():
    about, minutes, command = follow_sim.parse(["--about", "x", "--minutes", "12", "--"] + COMMAND)
    assert (about, minutes, command) == ("x", 12.0, COMMAND)


@pytest.mark.parametrize("command", [COMMAND[:4], [c for c in COMMAND if c not in ("--out", "build/checker")],
                                     ["signoff", "run", "signoff/sram16x16.toml", "--out", "x", "--corner", "tt"]])
def test_a_command_without_its_corner_or_folder_fails(command):
    with pytest.raises(SystemExit):
        follow_sim.parse(["--about", "x", "--minutes", "1", "--"] + command)
