"""Progress of long ngspice runs."""

import pathlib

import pytest

from benches import macro


def output(*parts):
    return list(parts)


def test_marks_print_once_the_time_has_passed(capsys):
    stream = output("Circuit: x\n", " Reference value :  1.50000e-08\r", " Reference value :  4.10000e-08\r",
                    "vb = 1.0\n")
    lines = macro.follow(stream, "run: ", [(40.0, "second"), (10.0, "first"), (60.0, "third")])
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["run: first", "run: second"]
    assert lines == ["Circuit: x", "vb = 1.0"]


def test_a_garbled_progress_value_is_kept_as_a_line(capsys):
    lines = macro.follow(output(" Reference value :  abc\r", "done\n"), "", [(0.0, "early")])
    assert capsys.readouterr().out == ""
    assert lines == [" Reference value :  abc", "done"]


def test_an_error_after_a_progress_value_is_kept(capsys):
    stream = output(" Reference value :  3.42164e-07doAnalyses: TRAN:  Timestep too small; time = 3.4262e-07\n")
    lines = macro.follow(stream, "", [(342.0, "cycle 3 of 3 done"), (400.0, "never")])
    assert capsys.readouterr().out == "cycle 3 of 3 done\n"
    assert lines == ["doAnalyses: TRAN:  Timestep too small; time = 3.4262e-07"]


def test_an_unfinished_last_line_is_kept():
    assert macro.follow(output("a\nb"), "", []) == ["a", "b"]


def test_a_line_split_between_chunks_is_joined(capsys):
    lines = macro.follow(output(" Reference val", "ue :  2e-08\rend", "ed\n"), "", [(10.0, "past")])
    assert capsys.readouterr().out == "past\n"
    assert lines == ["ended"]


def test_cycle_marks_follow_the_edges_and_waits():
    program = macro.Program([macro.Cycle(), macro.Cycle(wait_ns=100.0), macro.Cycle()], settle_ns=40.0)
    marks = macro.cycle_marks(program)
    assert [time for time, _ in marks] == pytest.approx([160.0, 180.0, 200.0])
    assert marks[-1][1] == "cycle 3 of 3 done"


def test_only_the_progress_switch_is_dropped_from_the_start_up_file(tmp_path, monkeypatch):
    signoff = tmp_path / "spice"
    signoff.mkdir()
    (signoff / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nosdi /kit/psp103.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(signoff))
    environment = macro.progress_environment(tmp_path)
    init = pathlib.Path(environment["SPICE_USERINIT_DIR"]) / ".spiceinit"
    assert init.read_text() == "set num_threads=1\nosdi /kit/psp103.osdi\n"
    assert (signoff / ".spiceinit").read_text().count("norefvalue") == 1


def test_a_start_up_folder_without_its_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "missing"))
    with pytest.raises(macro.BenchError):
        macro.progress_environment(tmp_path)
