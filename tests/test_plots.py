"""Datasheet plots: the figures read from a run folder."""

import pathlib

import pytest

from scripts import plots
from trim import measure

CASES = pathlib.Path(__file__).parent / "cases" / "plots"
SLOW = ("ss", "sf")


def case(name):
    return (CASES / name).read_text()


def run_folder(root, bench, logs):
    """A run folder holding spec/BENCH/CORNER/command.log for each {corner: text}."""
    for corner, text in logs.items():
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return root


def search_run(root, bench="snm", **changed):
    """The even search at every corner but ss, which has the write-limited one; changed replaces a corner's text."""
    logs = {corner: case("search_even.log") for corner in plots.CORNERS}
    logs["ss"] = case("search_write.log")
    logs.update(changed)
    return run_folder(root, bench, logs)


def model_run(root, tail="model_fast.log"):
    """Model logs, each the search followed by the model's figures; slow corners get the slow figures."""
    logs = {}
    for corner in plots.CORNERS:
        ending = "model_slow.log" if corner in SLOW and tail == "model_fast.log" else tail
        logs[corner] = case("search_even.log") + case(ending)
    return run_folder(root, "model", logs)


# margins, window and levels from one printout
def test_margins_less_three_sigma_per_code():
    search = plots.parse_search("tt", case("search_even.log"))
    assert search.margins.read == pytest.approx([270, 247, 224, 201, 178, 155, 132, 109])
    assert search.margins.write == pytest.approx([-90, -56, -22, 12, 46, 80, 114, 148])
    assert (search.margins.lo, search.margins.hi, search.margins.code) == (3, 7, 5)


def test_levels_per_code():
    search = plots.parse_search("tt", case("search_even.log"))
    assert search.vwl_dc[0] == pytest.approx(0.90)
    assert search.vwl_dc[7] == pytest.approx(1.18)
    assert search.vwl_load[3] == pytest.approx(1.01)
    assert all(dc - load == pytest.approx(0.010) for dc, load in zip(search.vwl_dc, search.vwl_load))


# each corner from its own log
def test_each_corner_reads_its_own_log(tmp_path):
    searches = plots.read_searches(search_run(tmp_path), "snm")
    assert list(searches) == list(plots.CORNERS)
    assert searches["ss"].margins.write[0] == pytest.approx(-52.5)
    assert searches["ss"].margins.read[7] == pytest.approx(179.0)
    assert searches["ss"].vwl_load[0] == pytest.approx(0.8225)
    assert (searches["ss"].margins.lo, searches["ss"].margins.code) == (2, 5)
    assert searches["sf"].margins.write[0] == pytest.approx(-90.0)


def test_search_read_from_the_named_bench(tmp_path):
    searches = plots.read_searches(model_run(tmp_path), "model")
    assert searches["ff"].margins.read[2] == pytest.approx(224.0)
    with pytest.raises(measure.MeasureError, match="snm at tt"):
        plots.read_searches(tmp_path, "snm")


# missing, garbled or repeated figures
@pytest.mark.parametrize("line", ["vwl_load5 = 1.0900", "snm3_sigma_mv = 13.00", "wtp0_mv = -30.00", "code = 5"])
def test_missing_figure_fails(tmp_path, line):
    text = case("search_even.log").replace(line + "\n", "")
    with pytest.raises(measure.MeasureError, match="fs"):
        plots.read_searches(search_run(tmp_path, fs=text), "snm")


@pytest.mark.parametrize("value", ["24.0.0", "nan", "-", "24mV"])
def test_garbled_figure_fails(tmp_path, value):
    text = case("search_even.log").replace("wtp2_sigma_mv = 24.00", f"wtp2_sigma_mv = {value}")
    with pytest.raises(measure.MeasureError):
        plots.read_searches(search_run(tmp_path, tt=text), "snm")


def test_second_search_with_other_figures_fails():
    text = case("search_even.log") + case("search_write.log")
    with pytest.raises(measure.MeasureError, match="different values"):
        plots.parse_search("tt", text)


def test_figure_repeated_with_the_same_value_is_read():
    text = case("search_even.log") + "code = 5\n"
    assert plots.parse_search("tt", text).margins.code == 5


# missing corners
def test_missing_corner_fails(tmp_path):
    run = search_run(tmp_path)
    (run / "spec" / "snm" / "fs" / "command.log").unlink()
    with pytest.raises(measure.MeasureError, match="snm at fs"):
        plots.read_searches(run, "snm")


def test_corner_with_samples_alone_names_them(tmp_path):
    run = search_run(tmp_path)
    (run / "spec" / "snm" / "ff").rename(run / "spec" / "snm" / "ff_sample_1")
    with pytest.raises(measure.MeasureError, match="ff_sample_1"):
        plots.read_searches(run, "snm")


# access times
def test_model_access_times(tmp_path):
    times = plots.read_access(model_run(tmp_path), "model")
    assert list(times) == list(plots.CORNERS)
    assert times["ss"] == (pytest.approx(1.9366), pytest.approx(2.0410))
    assert times["ff"] == (pytest.approx(1.1020), pytest.approx(1.0480))


def test_model_without_access_figures_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="access_ns_model.*--access-bench access"):
        plots.read_access(model_run(tmp_path, "model_unfinished.log"), "model")


def test_model_missing_at_one_corner_fails(tmp_path):
    run = model_run(tmp_path)
    (run / "spec" / "model" / "sf" / "command.log").unlink()
    with pytest.raises(measure.MeasureError, match="model at sf"):
        plots.read_access(run, "model")


def test_transistor_access_time_alone(tmp_path):
    run = run_folder(tmp_path, "access", {"ss": case("access_ss.log"), "sf": case("access_sf.log")})
    times = plots.read_access(run, "access")
    assert times == {"ss": (pytest.approx(1.93658), None), "sf": (pytest.approx(1.5235), None)}


def test_access_bench_missing_corner_fails(tmp_path):
    run = run_folder(tmp_path, "access", {"ss": case("access_ss.log")})
    with pytest.raises(measure.MeasureError, match="access at sf"):
        plots.read_access(run, "access")


def test_negative_access_time_fails(tmp_path):
    text = case("access_sf.log").replace("t_access_ns = 1.52350", "t_access_ns = -1.52350")
    run = run_folder(tmp_path, "access", {"ss": case("access_ss.log"), "sf": text})
    with pytest.raises(measure.MeasureError, match="not positive"):
        plots.read_access(run, "access")


# a plot that can't be drawn is left out and fails the run
def test_no_access_plot_without_the_model_figures(tmp_path, capsys):
    run = model_run(tmp_path / "run", "model_unfinished.log")
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out)]) == 1
    assert sorted(path.name for path in out.iterdir()) == ["cell_margins.png", "vwl_levels.png"]
    assert "access_time.png not drawn: model at tt" in capsys.readouterr().err
