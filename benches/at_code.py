"""A one-cell deck run at the code that the trim search returns."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import characterise, measure, search  # noqa: E402


def deck(name, title, parameter, level, header, netlist):
    """benches/NAME.sp on this sample's header and netlist, with its word-line parameter set to level."""
    body = []
    for line in (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]:
        if re.match(r"\s*\.include\s+\S*cells/", line, re.I):
            continue
        if re.match(rf"\s*\.param\s+{parameter}\s*=", line, re.I):
            line = f".param {parameter}={level:.6f}"
        body.append(line)
    return [f"* {title}", f'.include "{header}"', f'.include "{netlist}"'] + body


def main(name, title, parameter, level_of, figure):
    """Search, run the deck at the returned code's level, and print NAME_mv. Any failure exits non-zero."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = search.decided(folder / "search")
        search.report(result.rows, result)
        level = level_of(result.rows[result.code])
        lines = deck(name, title, parameter, level, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        value = figure(characterise.run_log(folder, name, lines))
    except (search.SearchError, characterise.CharacteriseError, measure.MeasureError, KeyError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        return 1
    print(f"{name}_mv = {value:.3f}")
    return 0
