"""Fractional spurs by FFT of the event-driven run, and the reference spur from the charge's
waveform within a cycle."""

import numpy as np
from scipy.optimize import brentq
from scipy.signal import windows

from . import events, mash
from .params import ModelError

SETTLE_CYCLES = 2000
FFT_CYCLES = 1 << 14
# bins next to DC hold what is left of the start and the detrend
SKIP_BINS = 8
HARMONICS = 5


def line_spectrum(phase, window="flattop"):
    """One-sided spectrum of a phase record (radians) as sideband levels in dBc: a tone of peak
    phase A reads 20 log10(A / 2) at its bin, whatever bin it falls between."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or len(phase) < 16 or not np.all(np.isfinite(phase)):
        raise ModelError("the phase record is too short or holds values that are not numbers")
    weights = windows.get_window(window, len(phase), fftbins=True)
    spectrum = np.fft.rfft(phase * weights)
    magnitude = np.abs(spectrum) / np.sum(weights)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(magnitude)


def detrend(values):
    index = np.arange(len(values))
    return values - np.polyval(np.polyfit(index, values, 1), index)


def output_phase(loop, record):
    """The ring's phase against the ideal carrier at each reference edge, in radians."""
    f_out = loop.ratio * loop.f_ref
    cycles = record.theta_at_ref - f_out * (record.ref_times - record.ref_times[0])
    return 2 * np.pi * cycles


def fractional_spur(loop, channel, settle=SETTLE_CYCLES, cycles=FFT_CYCLES):
    """Largest line of the output phase, dBc, and its offset frequency, from a run in lock on
    the modulator's sequence for channel (N, K, M)."""
    n, k, m = channel
    ratios = mash.sequence(n, k, m, settle + cycles + 1)
    start = lock_error(loop)
    record = events.simulate(loop, ratios, start)
    phase = detrend(output_phase(loop, record)[settle:settle + cycles])
    levels = line_spectrum(phase)
    levels[:SKIP_BINS] = -np.inf
    peak = int(np.argmax(levels))
    return float(levels[peak]), peak * loop.f_ref / cycles


def lock_error(loop):
    """Static t_fb - t_ref at which one cycle's pump charge is zero."""
    pump = loop.pump
    up, dn = pump.currents(loop.ring.v_lock)
    period = 1 / loop.f_ref

    def charge(error):
        return cycle_charge(up, dn, pump, error) + pump.leakage * period

    low, high = -period / 2, period / 2 - pump.reset_pulse - pump.sink_width
    if charge(low) * charge(high) > 0:
        raise ModelError("no static phase balances the pump's charge within half a period")
    return brentq(charge, low, high, xtol=1e-16)


def cycle_charge(up, dn, pump, error):
    end = max(0.0, error) + pump.reset_pulse
    return up * end - dn * (end - error) - pump.sink_current * pump.sink_width


def pulses(loop, error):
    """(start, stop, current) of each pump pulse of a locked cycle, the reference edge at 0."""
    pump = loop.pump
    up, dn = pump.currents(loop.ring.v_lock)
    end = max(0.0, error) + pump.reset_pulse
    parts = [(0.0, end, up), (error, end, -dn)]
    if pump.sink_width > 0:
        parts.append((0.0, pump.sink_width, -pump.sink_current))
    return parts


def reference_spur(loop, error=None):
    """Largest reference sideband in dBc over the first harmonics: each harmonic of the
    cycle's current through the filter's impedance frequency-modulates the ring."""
    error = lock_error(loop) if error is None else error
    period = 1 / loop.f_ref
    levels = []
    for harmonic in range(1, HARMONICS + 1):
        omega = 2 * np.pi * harmonic * loop.f_ref
        coefficient = sum(current * (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop))
                          / (1j * omega) for start, stop, current in pulses(loop, error)) / period
        ripple = 2 * abs(coefficient) * abs(loop.filter.impedance(1j * omega))
        deviation = loop.ring.kvco * ripple / (harmonic * loop.f_ref)
        levels.append(20 * np.log10(max(deviation / 2, 1e-30)))
    return max(levels)
