#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import dataclasses
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import margin_table  # noqa: E402
from trim import measure  # noqa: E402

CODES = margin_table.CODES
CORNERS = margin_table.CORNERS
ACCESS_CORNERS = ("ss", "sf")
PLOTS = ("levels", "margins", "access")
FILES = {"levels": "vwl_levels.png", "margins": "cell_margins.png", "access": "access_time.png"}

# ss and sf, and ff and fs, lie almost on top of each other, so the markers differ as well as the colours
COLOURS = {"tt": "#000000", "ss": "#0072b2", "ff": "#d55e00", "sf": "#009e73", "fs": "#cc79a7"}
MARKERS = {"tt": "o", "ss": "v", "ff": "^", "sf": "s", "fs": "D"}
DODGE = {"tt": 0.0, "ss": -0.08, "ff": -0.08, "sf": 0.08, "fs": 0.08}
SIZE_IN, DPI = (6.4, 4.0), 100


@dataclasses.dataclass
class Search:
    margins: margin_table.Corner
    vwl_dc: list
    vwl_load: list


def log_text(run, bench, corner):
    """The command.log of one testbench at one corner of a run folder."""
    path = pathlib.Path(run) / "spec" / bench / corner / "command.log"
    if path.is_file():
        return path.read_text()
    samples = sorted(path.parent.parent.glob(f"{corner}_sample_*"))
    hint = f" (only mismatch samples, such as {samples[0].name}, were run there)" if samples else ""
    raise measure.MeasureError(f"{path} is missing{hint}")


def printed_once(log, wanted):
    """printed_values, refusing a figure printed again with another value, since two searches can't be told apart."""
    found = measure.printed_values(log, wanted)
    for name in wanted:
        lines = [line for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line, re.I)]
        values = sorted({measure.printed_values(line, {name})[name] for line in lines})
        if len(values) > 1:
            raise measure.MeasureError(f"{name} is printed with different values: {', '.join(map(str, values))}")
    return found


def parse_search(corner, log):
    """Levels and margins per code, window and code from one search printout."""
    wanted = {"lo", "hi", "code"}
    for k in CODES:
        wanted |= {f"vwl_dc{k}", f"vwl_load{k}", f"snm{k}_mv", f"snm{k}_sigma_mv", f"wtp{k}_mv", f"wtp{k}_sigma_mv"}
    found = printed_once(log, wanted)
    margins = margin_table.parse(corner, log)
    return Search(margins, [found[f"vwl_dc{k}"] for k in CODES], [found[f"vwl_load{k}"] for k in CODES])


def read_searches(run, bench):
    """{corner: Search} at every corner, from the named testbench's logs."""
    searches = {}
    for corner in CORNERS:
        print(f"reading the search at {corner} from {bench}", flush=True)
        try:
            searches[corner] = parse_search(corner, log_text(run, bench, corner))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{bench} at {corner}: {error}") from None
    return searches


def read_access(run, bench):
    """{corner: (transistor ns, model ns or None)}, from the model testbench or the access testbench."""
    times = {}
    if bench == "model":
        for corner in CORNERS:
            print(f"reading the access times at {corner} from model", flush=True)
            try:
                found = printed_once(log_text(run, "model", corner), {"access_ns_transistor", "access_ns_model"})
            except measure.MeasureError as error:
                raise measure.MeasureError(f"model at {corner}: {error}. Use --access-bench access to draw "
                                           f"the transistor access time alone") from None
            times[corner] = (found["access_ns_transistor"], found["access_ns_model"])
    elif bench == "access":
        for corner in ACCESS_CORNERS:
            print(f"reading the access time at {corner} from access", flush=True)
            try:
                found = printed_once(log_text(run, "access", corner), {"t_access_ns"})
            except measure.MeasureError as error:
                raise measure.MeasureError(f"access at {corner}: {error}") from None
            times[corner] = (found["t_access_ns"], None)
    else:
        raise measure.MeasureError(f"no access times in testbench {bench!r}")
    for corner, pair in times.items():
        if not all(value > 0 for value in pair if value is not None):
            raise measure.MeasureError(f"an access time at {corner} is not positive: {pair}")
    return times


def figure(columns=1, rows=1, **options):
    # import late, so that reading the logs needs no matplotlib
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 9, "axes.labelsize": 9, "legend.fontsize": 8})
    return pyplot.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)


def save(fig, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI)
    print(f"wrote {path}", flush=True)


def draw_levels(searches, path):
    fig, (levels, droop) = figure(2, gridspec_kw={"width_ratios": [3, 2]})

    # draw both levels and their difference at each corner
    for corner, search in searches.items():
        style = {"color": COLOURS[corner], "marker": MARKERS[corner], "markersize": 4, "markerfacecolor": "none"}
        codes = [code + DODGE[corner] for code in CODES]
        levels.plot(codes, search.vwl_dc, linestyle="-", label=corner, **style)
        levels.plot(codes, search.vwl_load, linestyle="--", **style)
        droop.plot(codes, [1e3 * (dc - load) for dc, load in zip(search.vwl_dc, search.vwl_load)], **style)

    # name the line styles apart from the corners
    levels.plot([], [], color="grey", linestyle="-", label="DC")
    levels.plot([], [], color="grey", linestyle="--", label="loaded")
    levels.set_xlabel("TRIM code")
    levels.set_ylabel("VWL (V)")
    levels.legend(ncol=2, loc="upper left")
    droop.set_xlabel("TRIM code")
    droop.set_ylabel("VWL droop under load (mV)")
    droop.set_ylim(bottom=0)
    for axes in (levels, droop):
        axes.set_xticks(list(CODES))
        axes.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, path)


def draw_margins(searches, path):
    fig, grid = figure(3, 2, sharex=True, sharey=True)
    panels = grid.flatten()

    # draw one panel a corner
    for axes, (corner, search) in zip(panels, searches.items()):
        margins, colour = search.margins, COLOURS[corner]
        axes.axvspan(margins.lo - 0.5, margins.hi + 0.5, color="#e8e8e8")
        axes.axhline(0, color="grey", linewidth=0.8)
        axes.plot(CODES, margins.read, color=colour, linestyle="-", marker=".")
        axes.plot(CODES, margins.write, color=colour, linestyle="--", marker=".")
        axes.axvline(margins.code, color=colour, linestyle=":", linewidth=1.2)
        axes.text(0.04, 0.92, corner, transform=axes.transAxes, ha="left", va="top", fontsize=10, color=colour,
                  fontweight="bold")
        axes.set_xticks(list(CODES))
        axes.set_xlim(-0.8, 7.8)

    # label the axes of the panels at the edges
    for axes in (*grid[1][:2], grid[0][2]):
        axes.set_xlabel("TRIM code")
        axes.tick_params(labelbottom=True)
    grid[0][0].set_ylabel("margin (mV)")
    grid[1][0].set_ylabel("margin (mV)")

    # fill the sixth panel with the legend, in grey so that it names no corner
    key = panels[-1]
    key.axis("off")
    key.plot([], [], color="grey", linestyle="-", marker=".", label="read, SNM less 3σ")
    key.plot([], [], color="grey", linestyle="--", marker=".", label="write, trip point less 3σ")
    key.fill_between([], [], color="#e8e8e8", label="passing window")
    key.plot([], [], color="grey", linestyle=":", label="returned code")
    key.legend(loc="center", frameon=False)
    fig.tight_layout()
    save(fig, path)


def draw_access(times, path):
    fig, axes = figure()
    corners = list(times)
    with_model = any(model is not None for _, model in times.values())
    width = 0.38 if with_model else 0.4

    # draw a bar for each figure, with its value on top
    for n, corner in enumerate(corners):
        transistor, model = times[corner]
        colour = COLOURS[corner]
        bars = [(n - width / 2 if with_model else n, transistor, {"color": colour})]
        if with_model:
            bars.append((n + width / 2, model, {"facecolor": "white", "edgecolor": colour, "hatch": "///"}))
        for x, value, style in bars:
            axes.bar(x, value, width, linewidth=1.2, **style)
            axes.text(x, value, f"{value:.2f}", ha="center", va="bottom", fontsize=8)

    # name the fill styles apart from the corners
    if with_model:
        from matplotlib.patches import Patch

        axes.legend(handles=[Patch(color="grey", label="transistors"),
                             Patch(facecolor="white", edgecolor="grey", hatch="///", label="model")],
                    loc="best")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.7, len(corners) - 0.3)
    axes.set_xlabel("corner")
    axes.set_ylabel("read access time, CLK to Q (ns)")
    axes.set_ylim(0, 1.15 * max(value for pair in times.values() for value in pair if value is not None))
    axes.grid(axis="y", alpha=0.3)
    fig.tight_layout()
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's plots from the logs of a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/sram16x16",
                        help="run folder of signoff run or signoff sim --out (default %(default)s)")
    parser.add_argument("--bench", default="model", help="testbench whose logs hold the search (default %(default)s)")
    parser.add_argument("--access-bench", choices=("model", "access"), default="model",
                        help="model: transistor and model access time at every corner; "
                             "access: the transistor access time alone, at ss and sf")
    parser.add_argument("--access-run", help="run folder of the access times (default: the run folder)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files (default doc)")
    parser.add_argument("--only", choices=PLOTS, action="append", help="draw this plot alone (may be repeated)")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)
    wanted = arguments.only or PLOTS

    # draw each plot on its own, so that one that can't be drawn leaves the others
    failed = []
    searches = None
    for plot in [plot for plot in PLOTS if plot in wanted]:
        try:
            if plot == "access":
                times = read_access(arguments.access_run or arguments.run, arguments.access_bench)
                draw_access(times, out / FILES[plot])
                continue
            searches = searches or read_searches(arguments.run, arguments.bench)
            (draw_levels if plot == "levels" else draw_margins)(searches, out / FILES[plot])
        except (OSError, measure.MeasureError) as error:
            print(f"{FILES[plot]} not drawn: {error}", file=sys.stderr, flush=True)
            failed.append(FILES[plot])
    if failed:
        print(f"plots failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
