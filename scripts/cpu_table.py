#!/usr/bin/env python3
"""Time of each testbench in a sign-off run."""

import argparse
import collections
import pathlib
import re
import sys

LIMIT_S = 15 * 60


class TableError(RuntimeError):
    pass


def span_s(command):
    """Seconds from a tool's start, when signoff writes LOG.cmd, to its log's last write."""
    log = command.with_suffix("")
    if not log.is_file():
        raise TableError(f"{command}: no log beside it")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TableError(f"{log}: written before its command")
    return seconds


def runs(folder):
    """{(testbench, run): seconds} over every tool that signoff started under folder. A run is one
    testbench at one corner or one sample; a fault's reruns are named after the fault. Each run
    takes one thread, so on a machine with a core for each run its time is about its CPU time."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise TableError(f"no sign-off run in {folder}")
    totals = collections.defaultdict(float)
    for command in sorted(folder.rglob("*.cmd")):
        parts = command.relative_to(folder).parts
        if "spec" not in parts[:-1]:
            continue
        at = parts.index("spec")
        if len(parts) < at + 4:
            raise TableError(f"{command}: not inside spec/TESTBENCH/RUN")
        prefix = "/".join(parts[:at])
        bench = f"{prefix}:{parts[at + 1]}" if prefix else parts[at + 1]
        totals[(bench, parts[at + 2])] += span_s(command)
    if not totals:
        raise TableError(f"no testbench run under {folder}")
    return dict(totals)


def table(totals):
    """Markdown rows: testbench, runs, total and largest run in seconds, sorted by total."""
    benches = collections.defaultdict(list)
    for (bench, run), seconds in totals.items():
        benches[bench].append((seconds, run))
    rows = ["| Testbench | Runs | Seconds | Largest run |", "|---|---|---|---|"]
    for bench, items in sorted(benches.items(), key=lambda item: -sum(s for s, _ in item[1])):
        largest, name = max(items)
        flag = " (over 15 min)" if largest > LIMIT_S else ""
        rows.append(f"| {bench} | {len(items)} | {sum(s for s, _ in items):,.0f} | {largest:,.0f} s ({name}){flag} |")
    total = sum(totals.values())
    rows.append(f"| all | {len(totals)} | {total:,.0f} ({total / 60:.1f} min) | |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="sum the time of each testbench run in a sign-off run folder")
    parser.add_argument("folder", nargs="?", default="build/signoff/sram16x16")
    arguments = parser.parse_args(argv)
    try:
        print("\n".join(table(runs(arguments.folder))))
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
