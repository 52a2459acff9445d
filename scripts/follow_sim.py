#!/usr/bin/env python3
"""Run one signoff sim testbench and show its progress."""

import argparse
import pathlib
import subprocess
import sys
import tempfile
import time

POLL_S = 2.0


def parse(argv):
    parser = argparse.ArgumentParser(description="run `signoff sim` on one testbench at one corner and follow its log")
    parser.add_argument("--about", required=True, help="what the testbench does, printed before it starts")
    parser.add_argument("--minutes", type=float, required=True, help="expected CPU time of the run")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- signoff sim CONFIG BENCH --corner C --out DIR")
    arguments = parser.parse_args(argv)
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if len(command) < 4 or command[1] != "sim":
        parser.error("give the signoff sim command after --")
    for option in ("--corner", "--out"):
        if option not in command or command.index(option) + 1 >= len(command):
            parser.error(f"the signoff sim command needs {option}")
    return arguments.about, arguments.minutes, command


def log_path(command):
    """The bench's own log, where signoff writes what the testbench prints as it runs."""
    bench = command[3]
    corner = command[command.index("--corner") + 1]
    out = pathlib.Path(command[command.index("--out") + 1])
    return out / "spec" / bench / corner / "command.log"


def main(argv=None):
    about, minutes, command = parse(argv)
    log = log_path(command)
    print(f"{about}. It takes about {minutes:g} minutes of one core.", flush=True)
    print(f"$ {' '.join(command)}", flush=True)
    print(f"Progress follows from {log}.", flush=True)

    # follow the bench's log while signoff runs
    start = time.monotonic()
    output = tempfile.TemporaryFile(mode="w+")
    process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, text=True)
    shown = 0
    while True:
        finished = process.poll() is not None
        if log.is_file():
            text = log.read_text(errors="replace")
            if len(text) < shown:
                shown = 0
            for line in text[shown:].splitlines(keepends=True):
                if not line.endswith("\n") and not finished:
                    break
                print(f"[{(time.monotonic() - start) / 60:5.1f} min] {line.rstrip()}", flush=True)
                shown += len(line)
        if finished:
            break
        time.sleep(POLL_S)

    # the figures, the verdict on each row and where the logs are
    output.seek(0)
    print(output.read(), end="", flush=True)
    print(f"Logs: {log.parent}", flush=True)
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
