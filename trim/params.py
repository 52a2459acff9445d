"""Parameter file of the real-number model."""

import math

from trim import controller, measure, timing


class ParamsError(RuntimeError):
    pass


def finite_flip(value):
    """A flip time for the model. A cell that never flipped in the write testbench gets the length
    of its window, which outlasts every pulse, so that the model fails its write as well."""
    return timing.FLIP_WINDOW_NS if math.isinf(value) else value


def parameters(corner, vdd, rows, tau_ns, stages, sa_sigma_mv):
    """Every name of the parameter file, from the search's rows and VWL time constant, the timing
    stages ({code: figures} at the simulated codes) and the sense amplifier's offset sigma in mV."""
    if [row.code for row in rows] != list(range(8)):
        raise ParamsError("the search must give one row for each of the eight codes")
    unmeasured = [row.code for row in rows if not (math.isfinite(row.cliff) and math.isfinite(row.stress_cliff))]
    if unmeasured:
        raise ParamsError(f"the write flip's cliff or STRESS cliff is not measured at codes {unmeasured}")
    if len(stages) < 2:
        raise ParamsError("the timing stages need at least two simulated codes")
    try:
        def spread(name):
            return measure.across_codes({code: figures[name] for code, figures in stages.items()})

        found = {
            "corner": corner,
            "vdd_v": vdd,
            "tau_ns": tau_ns,
            "vwl_dc_v": [row.vwl_dc for row in rows],
            "vwl_load_v": [row.vwl_load for row in rows],
            "snm_mv": [row.snm * 1e3 for row in rows],
            "snm_sigma_mv": [row.snm_sigma * 1e3 for row in rows],
            "wtp_mv": [row.wtp * 1e3 for row in rows],
            "wtp_sigma_mv": [row.wtp_sigma * 1e3 for row in rows],
            "flip_ns": [finite_flip(row.flip) for row in rows],
            "flip_weak_ns": [finite_flip(row.flip_weak) for row in rows],
            "cliff_mv": [row.cliff * 1e3 for row in rows],
            "stress_cliff_mv": [row.stress_cliff * 1e3 for row in rows],
            "pulse_ns": spread("pulse"),
            "pulse_stress_ns": [row.pulse_stress for row in rows],
            "split_mv": [row.split * 1e3 for row in rows],
            "sa_sigma_mv": sa_sigma_mv,
            "t_clk_ns": max(figures["t_clk"] for figures in stages.values()),
            "t_wl_ns": spread("t_wl"),
            "t_sense_ns": spread("t_sense"),
            "t_out_ns": max(figures["t_out"] for figures in stages.values()),
        }
    except KeyError as error:
        raise ParamsError(f"the timing stages lack {error}") from None
    except measure.MeasureError as error:
        raise ParamsError(str(error)) from None
    for name, value in found.items():
        values = value if isinstance(value, list) else [value]
        if name != "corner" and not all(isinstance(item, (int, float)) and math.isfinite(item) for item in values):
            raise ParamsError(f"{name} holds a value that is not finite: {values}")
    return found


def write(path, corner, vdd, rows, tau_ns, stages, sa_sigma_mv):
    """Write the parameter file of one corner and return the parameters written."""
    found = parameters(corner, vdd, rows, tau_ns, stages, sa_sigma_mv)
    try:
        controller.write_params(path, found)
    except controller.ControllerError as error:
        raise ParamsError(str(error)) from None
    return found
