#!/usr/bin/env python3
"""Logic testbenches of the trim-search controller in Icarus."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import controller  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"

BENCHES = {
    "logic": ([controller.CONTROLLER, controller.MODEL, ROOT / "tb" / "trim_search_tb.sv"], "failures"),
    "reset": ([controller.CONTROLLER, ROOT / "tb" / "reset_tb.sv"], "x_outputs"),
}


def plusargs(bench):
    if bench != "logic":
        return []
    files = sorted(CASES.glob("window_*.params"))
    if not files:
        raise controller.ControllerError(f"no parameter files in {CASES.relative_to(ROOT)}")
    # pin the weakest cells at the closed form's sigmas, which the windows of the files are typed for
    return [f"+{path.stem}={path}" for path in files] + ["+pinned"]


def run(bench, folder):
    sources, figure = BENCHES[bench]
    compiled = controller.compile_sources(folder, sources, bench)
    print(f"{bench}: compiled {', '.join(str(pathlib.Path(source).relative_to(ROOT)) for source in sources)}",
          flush=True)
    try:
        done = subprocess.run(["vvp", "-N", str(compiled)] + plusargs(bench), cwd=folder,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise controller.ControllerError("vvp is not on the PATH") from None
    text = done.stdout + done.stderr
    (pathlib.Path(folder) / f"{bench}.log").write_text(text)
    for line in text.splitlines():
        if not re.match(rf"{figure}\s*=", line):
            print(line)
    if done.returncode != 0:
        raise controller.ControllerError(f"vvp exited with {done.returncode}")
    values = re.findall(rf"^{figure}\s*=\s*(\d+)\s*$", text, re.M)
    if len(values) != 1:
        raise controller.ControllerError(f"expected one line '{figure} = N' from the {bench} testbench, "
                                         f"found {len(values)}")
    return figure, int(values[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a logic testbench of the trim-search controller")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="where to compile and run (default $SIGNOFF_DIR, else build/BENCH)")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / arguments.bench)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figure, value = run(arguments.bench, folder)
    except controller.ControllerError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{arguments.bench}: {usage.ru_utime + usage.ru_stime:.2f} s of CPU in Icarus")
    print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
