#!/usr/bin/env python3
"""Trim search on the real-number model, and the model against the transistors."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import access, macro  # noqa: E402
from trim import characterise, controller, measure, params, samples, screen, search, timing  # noqa: E402

STAGE_CODES = (0, 7)
DIES = 100


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def error_pct(model, transistor):
    """Model against transistors, in percent of the transistors' figure."""
    if not transistor > 0:
        raise macro.BenchError(f"the transistors' access time is {transistor:g} ns")
    return 100 * abs(model - transistor) / transistor


# The array keeps the column of the bit that is timed and the two words that are read, and every
# column keeps its periphery. The other cells only load idle bitlines: with the whole array the
# access time at tt, code 4, came out the same within 0.01 ps for well under half the CPU time.
KEPT = ({(word, access.BIT) for word in range(macro.WORDS)}
        | {(word, bit) for word in (access.FAR_WORD, access.NEAR_WORD) for bit in range(macro.BITS)})


def transistor_access_ns(code):
    """Read access time of the macro at code, with the access testbench's program and measures."""
    program = access.program(code)
    lines = access.measures(program)
    log = macro.simulate(program, lines, ["v(clk)", f"v(q{access.BIT})"], "read access time", "access",
                         kept=KEPT, columns=tuple(range(macro.BITS)))
    return access.worst(macro.values(log, {"t_read1", "t_read0"}))


def pulse_ratio(written, code):
    """The model's write pulse in STRESS over its normal one, at code."""
    normal, stress = written["pulse_ns"][code], written["pulse_stress_ns"][code]
    if not (normal > 0 and stress > 0):
        raise macro.BenchError(f"code {code}: write pulses of {normal:g} and {stress:g} ns")
    return stress / normal


# The CI testbench bisects the cliffs at codes 0, 4 and 7 and interpolates between them, which
# halves their cost for an error of up to 2.5 mV; the die-yield run bisects every code.
CLIFF_CODES = (0, 4, 7)


def characterisation(folder, header, netlist, cliff_codes=CLIFF_CODES):
    """(rows, tau_ns, stages, sa_sigma_mv) of the run's corner, as the parameter file needs them.
    cliff_codes None bisects the write cliffs at every code."""
    rows, tau = search.characterised(folder / "search", header, netlist)

    # bisect the write cliffs of the weakest cell
    rows = screen.with_cliffs(folder / "cliffs", header, netlist, rows, codes=cliff_codes)

    stages = timing.stages(folder / "stages", header, netlist, [row.vwl_load for row in rows], STAGE_CODES)
    sa_sigma, _ = samples.sa_sigma_mv(folder / "samples", header, netlist)
    return rows, tau, stages, sa_sigma


def body():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not header or not netlist or not corner:
        raise macro.BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set")
    vdd = macro.vdd()
    try:
        # characterise the blocks at this corner
        rows, tau, stages, sa_sigma = characterisation(folder, header, netlist)
        search.report_rows(rows)

        # hold the cheap decision to the full search on the same figures
        cheap = search.decide(search.screened(search.as_screened(rows)))
        timed = search.timed_codes(rows)
        print(f"cheap decision (code, lo, hi): {cheap}, timing simulated for codes {timed or 'none'}", flush=True)
        show("screen_mismatch", search.screen_mismatch(rows), 0)

        # write the parameter file and search on the model
        path = folder / "sram16x16.params"
        written = params.write(path, corner, vdd, rows, tau, stages, sa_sigma)
        for name in ("tau_ns", "sa_sigma_mv", "t_clk_ns", "t_out_ns"):
            show(name, written[name])
        for code in range(8):
            for name in ("pulse_ns", "t_wl_ns", "t_sense_ns"):
                show(f"{name[:-3]}{code}_ns", written[name][code])
        for code, figures in stages.items():
            show(f"split_stages{code}_mv", figures["split"], 1)
        run = controller.run_search(path, folder / "controller")
        for code, passing in enumerate(run.passing):
            print(f"model_pass{code} = {int(passing)}")
        if not run.found:
            print("window_codes = 0", flush=True)
            raise macro.BenchError("no code passes on the model")
        print(f"window_codes = {run.hi - run.lo + 1}\nlo = {run.lo}\nhi = {run.hi}\ncode = {run.code}", flush=True)
        show("pulse_ratio", pulse_ratio(written, run.code), 3)

        # search again on dies drawn without pinning, in one Icarus run
        before = macro.cpu_seconds()
        spread = controller.tally(controller.run_dies(path, folder / "dies", DIES))
        print(f"dies = {spread.dies}", flush=True)
        for code, count in enumerate(spread.codes):
            print(f"dies_code{code} = {count}")
        print(f"dies_no_code = {spread.no_code}")
        show("dies_cpu_s", macro.cpu_seconds() - before, 2)

        # access time of the model and of the transistors at the code
        model = controller.model_access_ns(path, folder / "model_access", run.code)
        show("access_ns_model", model)
        transistor = transistor_access_ns(run.code)
        show("access_ns_transistor", transistor)
        show("access_error_pct", error_pct(model, transistor), 2)

        # sigmas of the model against mismatch samples at the code
        row = rows[run.code]
        show("snm_sigma_model_mv", row.snm_sigma * 1e3, 2)
        show("snm_sigma_samples_mv", samples.snm_sigma_mv(folder / "samples", header, netlist, row.vwl_dc)[0], 2)
        show("wtp_sigma_model_mv", row.wtp_sigma * 1e3, 2)
        show("wtp_sigma_samples_mv", samples.wtp_sigma_mv(folder / "samples", header, netlist, row.vwl_load)[0], 2)
    except (search.SearchError, characterise.CharacteriseError, measure.MeasureError, timing.TimingError,
            samples.SampleError, params.ParamsError, controller.ControllerError, screen.ScreenError) as error:
        raise macro.BenchError(str(error)) from None
    macro.report("model_cpu_s", macro.cpu_seconds())


if __name__ == "__main__":
    macro.main(body)
