#!/usr/bin/env python3
"""Parameter file of the model for one condition of the die-yield run."""

import dataclasses
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import macro, model  # noqa: E402
from trim import characterise, controller, measure, params, samples, screen, search, timing  # noqa: E402

CHARACTERISATION = "characterisation.json"
PARAMS = "sram16x16.params"


def saved(rows, tau, stages, sa_sigma):
    """The characterisation as JSON, so that a parameter file can be written again without ngspice."""
    kept = [{key: value for key, value in dataclasses.asdict(row).items() if key != "wtp_shifts"} for row in rows]
    return json.dumps({"rows": kept, "tau_ns": tau, "stages": stages, "sa_sigma_mv": sa_sigma}, indent=1)


def loaded(text):
    """(rows, tau_ns, stages, sa_sigma_mv) from the JSON of saved()."""
    try:
        found = json.loads(text)
        rows = [characterise.Margins(**row) for row in found["rows"]]
        stages = {int(code): figures for code, figures in found["stages"].items()}
        return rows, float(found["tau_ns"]), stages, float(found["sa_sigma_mv"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise params.ParamsError(f"unreadable characterisation: {error}") from None


def body():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not header or not netlist or not corner:
        raise macro.BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set")
    vdd = macro.vdd()
    try:
        # characterise the blocks at this condition and keep the figures
        rows, tau, stages, sa_sigma = model.characterisation(folder, header, netlist, cliff_codes=None)
        search.report_rows(rows)
        (folder / CHARACTERISATION).write_text(saved(rows, tau, stages, sa_sigma))
        print(f"wrote {folder / CHARACTERISATION}", flush=True)
        macro.report("characterisation_cpu_s", macro.cpu_seconds())

        # write the parameter file
        written = params.write(folder / PARAMS, corner, vdd, rows, tau, stages, sa_sigma)
        print(f"wrote {folder / PARAMS} for {written['corner']} at {written['vdd_v']:g} V", flush=True)
    except (search.SearchError, characterise.CharacteriseError, measure.MeasureError, timing.TimingError,
            samples.SampleError, params.ParamsError, controller.ControllerError, screen.ScreenError) as error:
        raise macro.BenchError(str(error)) from None


if __name__ == "__main__":
    macro.main(body)
