"""The model against the transistor loop's response to a phase step."""

import numpy as np

from . import events
from .params import F_REF, Filter, Loop, ModelError, Pump, Ring

WINDOW_S = 0.6e-6


def loop_from_presets(ratio, kvco, icp, vtune, resistors, caps, reset_pulse=55e-12, t_off=0.0,
                      sink_width=0.0):
    """The loop of a settling run's presets. resistors and caps map R1, R3 and C1 to C3 to
    (node, node, value) at the corner, as the loop bench reads them from flam_lf; the ring
    starts at the channel's frequency at vtune. A pump with an offset sink of sink_width takes
    the current that makes the reference lead by t_off in lock."""
    try:
        lf = Filter(r1=resistors["R1"][2], c1=caps["C1"][2], c2=caps["C2"][2],
                    r3=resistors["R3"][2], c3=caps["C3"][2])
    except KeyError as error:
        raise ModelError(f"the filter has no {error.args[0]}") from error
    f_lock = float(ratio) * F_REF
    if t_off > 0 and sink_width <= 0:
        raise ModelError("an offset of the reference needs the sink's pulse width")
    sink_current = icp * t_off / sink_width if t_off > 0 else 0.0
    pump = Pump.flat(icp, reset_pulse=reset_pulse, sink_current=sink_current,
                     sink_width=sink_width if t_off > 0 else 0.0)
    return Loop(float(ratio), Ring(f_lock, vtune, kvco), pump, lf)


def step_response(loop, ratios, start_error):
    """The model's phase error per reference cycle from the same start and ratio sequence."""
    return events.simulate(loop, ratios, start_error).errors


def step_error_pct(errors, ratios, loop, window=WINDOW_S):
    """Normalised rms difference, in percent, between the model's and the transistors' phase
    error over the cycles of the first `window` seconds.

    errors[k] is the transistor run's t_fb - t_ref of reference cycle k in seconds, from the
    first compared edge on; ratios[k] the divider's count of the cycle divided edge k starts.
    The model starts from errors[0] with the filter at the ring's v_lock and is run on the same
    ratios. The rms difference is divided by the rms of the transistors' error against the
    locked phase (the model's t_off, where its pump has an offset sink) over the window.
    """
    errors = np.asarray(errors, dtype=float)
    ratios = np.asarray(ratios)
    if errors.ndim != 1 or ratios.shape != errors.shape:
        raise ModelError("the record needs one ratio for each phase error")
    if not np.all(np.isfinite(errors)):
        raise ModelError("the phase error record holds a value that is not a number")
    if np.any(np.abs(errors) >= 1 / loop.f_ref):
        raise ModelError("a phase error of a period or more: the record is not paired per cycle")
    cycles = int(round(window * loop.f_ref))
    if len(errors) < cycles:
        raise ModelError(f"the record holds {len(errors)} cycles, the window needs {cycles}")
    locked = loop.pump.offset_time(loop.ring.v_lock)
    if abs(errors[0] - locked) < 0.05 / loop.f_ref:
        raise ModelError("the record does not start with a phase step")
    model = step_response(loop, ratios[:cycles], errors[0])
    difference = model - errors[:cycles]
    return 100 * np.sqrt(np.mean(difference ** 2)) / np.sqrt(np.mean((errors[:cycles] - locked) ** 2))
