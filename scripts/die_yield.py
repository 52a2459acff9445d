#!/usr/bin/env python3
"""Trim search at sort and March C- at the process's own corner over many dies of the model."""

import argparse
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from trim import controller  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PARAMS = "sram16x16.params"
SORT_SUFFIX = "_temp_25.0_vdd_1.08"


class YieldError(RuntimeError):
    pass


def condition_folder(root, stage, process):
    """The run folder of one condition of `make die-yield`: sort at 1.08 V and 25 C, or the corner."""
    name = process + SORT_SUFFIX if stage == "sort" else process
    folder = pathlib.Path(root) / stage / "spec" / "die_params" / name
    if not (folder / PARAMS).is_file():
        raise YieldError(f"missing {folder / PARAMS}; see {folder / 'command.log'}")
    return folder


def characterisation_cpu_s(folder):
    """The CPU seconds that the characterisation of a condition printed."""
    log = folder / "command.log"
    values = re.findall(r"^characterisation_cpu_s = (\S+)$", log.read_text() if log.is_file() else "", re.M)
    if len(values) != 1:
        raise YieldError(f"expected one characterisation_cpu_s line in {log}, found {len(values)}")
    return float(values[0])


def percent(count, total):
    return f"{100 * count / total:.1f}"


def table(results):
    """Lines of the yield table, {process: Tally}, shares in percent of the dies."""
    lines = ["| process | dies | fused codes 0..7 | pass at sort, codes 0..7 (%) | no passing code (%) | "
             "fail at fused code (%) | " + " | ".join(f"fail at code {code} (%)" for code in controller.CODES) + " |",
             "|---" * (6 + len(controller.CODES)) + "|"]
    for process, found in results.items():
        lines.append(f"| {process} | {found.dies} | {' '.join(str(count) for count in found.codes)} | "
                     f"{' '.join(percent(count, found.dies) for count in found.passing)} | "
                     f"{percent(found.no_code, found.dies)} | {percent(found.fused_fails, found.dies)} | "
                     + " | ".join(percent(count, found.dies) for count in found.fixed_fails) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="die yield of the model at sort and at each process's corner")
    parser.add_argument("folder", help="the folder of make die-yield, with sort/ and corner/ runs")
    parser.add_argument("--dies", type=int, default=1000, help="dies a process (default 1000)")
    parser.add_argument("--first", type=int, default=1, help="number of the first die")
    parser.add_argument("--processes", nargs="+", default=PROCESSES, choices=PROCESSES)
    arguments = parser.parse_args(argv)
    root = pathlib.Path(arguments.folder)
    results = {}
    try:
        for process in arguments.processes:
            sort, corner = condition_folder(root, "sort", process), condition_folder(root, "corner", process)
            print(f"{process}: characterisation {characterisation_cpu_s(sort):.0f} CPU-s at sort, "
                  f"{characterisation_cpu_s(corner):.0f} CPU-s at the corner", flush=True)
            before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            dies = controller.run_dies(sort / PARAMS, root / "dies" / process, arguments.dies, arguments.first,
                                       corner / PARAMS)
            results[process] = controller.tally(dies)
            spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
            print(f"{process}: {arguments.dies} dies in {spent:.0f} CPU-s of Icarus", flush=True)
    except (YieldError, controller.ControllerError) as error:
        print(f"die yield failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
