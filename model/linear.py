"""The linear loop with the phase detector's sampling delay: open loop, bandwidth, margin."""

import numpy as np
from scipy.optimize import brentq

from .params import ModelError

F_LOW = 1e4
F_HIGH = 1.25e8


def open_loop(loop, f):
    """G(j 2 pi f) = Icp Z(s) Kvco / (N s) e^{-s (T/2 + t_div)}, in time-error units."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    delay = 1 / (2 * loop.f_ref) + loop.divider_delay
    return (loop.icp() * loop.filter.impedance(s) * loop.ring.kvco / (loop.ratio * s)
            * np.exp(-s * delay))


def closed_loop(loop, f):
    """Output phase over the reference's, referred to the reference: N G / (1 + G)."""
    g = open_loop(loop, f)
    return loop.ratio * g / (1 + g)


def unity_gain(loop):
    """The open loop's unity-gain frequency, the loop bandwidth."""
    def excess(log_f):
        return np.log(abs(open_loop(loop, 10 ** log_f)))
    low, high = np.log10(F_LOW), np.log10(F_HIGH)
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError("the open loop does not cross unity between 10 kHz and 125 MHz")
    grid = np.linspace(low, high, 400)
    values = np.log(np.abs(open_loop(loop, 10 ** grid)))
    crossings = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if len(crossings) != 1:
        raise ModelError("the open loop crosses unity more than once")
    index = crossings[0]
    return 10 ** brentq(excess, grid[index], grid[index + 1], xtol=1e-9)


def open_loop_phase(loop, f):
    """The open loop's phase in degrees, unwrapped: the filter's own lies within -180 to 0
    degrees, the integrator adds -90 and the delay its share of the period."""
    f = np.asarray(f, dtype=float)
    delay = 1 / (2 * loop.f_ref) + loop.divider_delay
    filter_phase = np.degrees(np.angle(loop.filter.impedance(2j * np.pi * f)))
    return filter_phase - 90 - 360 * f * delay


def phase_margin(loop, f_unity=None):
    """180 degrees plus the open loop's phase at its unity-gain frequency."""
    f_unity = unity_gain(loop) if f_unity is None else f_unity
    return 180 + float(open_loop_phase(loop, f_unity))


def bandwidth_and_margin(loop):
    f_unity = unity_gain(loop)
    return f_unity, phase_margin(loop, f_unity)
