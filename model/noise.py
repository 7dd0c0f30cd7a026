"""Phase noise at the output by source, through the linear loop, and its jitter integral.

Device noise comes from .noise runs and the ring's impulse sensitivity, so every figure here is
an estimate from sensitivities and device noise, never a noiseless run's jitter."""

import numpy as np

from . import linear
from .params import ModelError

BOLTZMANN = 1.380649e-23
F_START = 1e4
F_STOP = 125e6
POINTS = 600


def frequencies():
    return np.logspace(np.log10(F_START), np.log10(F_STOP), POINTS)


def on_grid(f, f_measured, density):
    """A measured density carried onto f, log-log between its points and held flat beyond."""
    f_measured, density = np.asarray(f_measured, dtype=float), np.asarray(density, dtype=float)
    if f_measured.shape != density.shape or len(f_measured) < 2 or np.any(np.diff(f_measured) <= 0):
        raise ModelError("a measured density needs one value for each of a rising list of frequencies")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ModelError("a measured density is zero, negative or not a number")
    return np.exp(np.interp(np.log(f), np.log(f_measured), np.log(density)))


def switched(density, duty, white_index=-1):
    """The cycle's average of a noise current that flows only a share `duty` of each reference
    cycle. Its white part (the value at white_index) keeps `duty` of its density, because the
    gate's harmonics fold the whole floor down; the slow part above it only duty squared."""
    density = np.asarray(density, dtype=float)
    if not 0 <= duty <= 1:
        raise ModelError(f"a duty of {duty} is not a share of the cycle")
    white = density[white_index]
    return duty * white + duty ** 2 * np.clip(density - white, 0, None)


def oscillator(loop, f, time_density):
    """The ring's free-running time error (s^2/Hz) at the output, in rad^2/Hz, passed high by
    the closed loop."""
    g = linear.open_loop(loop, f)
    return (2 * np.pi * loop.ring.f_lock) ** 2 * np.asarray(time_density) * np.abs(1 / (1 + g)) ** 2


def modulator(loop, f, order=3):
    """The MASH's quantization error (1/12 cycle squared, white) reaches the divided edge as
    (1 - z^-1)^(order - 1) of itself, in output cycles, and the loop passes it low."""
    shaped = (2 * np.sin(np.pi * f / loop.f_ref)) ** (2 * (order - 1))
    divided = 2 * shaped / (12 * loop.f_ref)
    g = linear.open_loop(loop, f)
    return (2 * np.pi) ** 2 * divided * np.abs(g / (1 + g)) ** 2


def admittance(lf, s):
    """Nodal admittance of the filter, nodes (vctrl, c1_top, vtune)."""
    g1, g3 = 1 / lf.r1, 1 / lf.r3
    return np.array([[g1 + g3 + s * lf.c2, -g1, -g3],
                     [-g1, g1 + s * lf.c1, 0],
                     [-g3, 0, g3 + s * lf.c3]])


def vtune_to_output(loop, f):
    """Output phase, in radians, for one volt on vtune, the loop closed."""
    s = 2j * np.pi * f
    g = linear.open_loop(loop, f)
    return 2 * np.pi * loop.ring.kvco / s / (1 + g)


def resistors(loop, f, temperature=300.0):
    """R1's and R3's thermal noise at vtune, each as a Norton current across its resistor."""
    lf = loop.filter
    total = np.zeros(len(f))
    for index, (resistance, node_a, node_b) in enumerate(((lf.r1, 0, 1), (lf.r3, 0, 2))):
        density = 4 * BOLTZMANN * temperature / resistance
        for k, frequency in enumerate(f):
            current = np.zeros(3, dtype=complex)
            current[node_a], current[node_b] = 1.0, -1.0
            vtune = np.linalg.solve(admittance(lf, 2j * np.pi * frequency), current)[2]
            total[k] += density * abs(vtune) ** 2
    return total * np.abs(vtune_to_output(loop, f)) ** 2


def pump(loop, f, density):
    """Pump current noise of one-sided density (A^2/Hz, averaged over the cycle) into vctrl."""
    lf = loop.filter
    gain = np.array([abs(np.linalg.solve(admittance(lf, 2j * np.pi * frequency),
                                         np.array([1.0, 0, 0], dtype=complex))[2]) for frequency in f])
    return density * gain ** 2 * np.abs(vtune_to_output(loop, f)) ** 2


def worst(cases):
    """The case of largest total jitter from (jitter, ...) tuples; ties keep the first."""
    cases = list(cases)
    if not cases:
        raise ModelError("no channel to pick the worst from")
    if not all(np.isfinite(case[0]) for case in cases):
        raise ModelError("a channel's jitter is not a number")
    return max(cases, key=lambda case: case[0])


def jitter(f, phase_noise, f_out):
    """rms jitter in seconds from a one-sided phase noise density (rad^2/Hz) over f."""
    f, phase_noise = np.asarray(f, dtype=float), np.asarray(phase_noise, dtype=float)
    if f.shape != phase_noise.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ModelError("the noise needs one density for each of a rising list of frequencies")
    if not np.all(np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise ModelError("a noise density is negative or not a number")
    return np.sqrt(np.trapezoid(phase_noise, f)) / (2 * np.pi * f_out)
