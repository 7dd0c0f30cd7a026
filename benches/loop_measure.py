"""Figures of a closed-loop transient: phase error, divider counts, pump charge, frequency."""

from fractions import Fraction

import numpy as np

from flam_bench import BenchError


def pair_edges(ref_edges, fb_edges, period):
    """Each reference edge with the feedback edge nearest to it, within half a period.

    Returns (reference time, phase error) arrays; the error is positive when feedback is late.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise BenchError("no reference or feedback edges to pair")
    index = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.clip(index - 1, 0, len(fb_edges) - 1)]
    after = fb_edges[np.clip(index, 0, len(fb_edges) - 1)]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    error = nearest - ref_edges
    keep = np.abs(error) < period / 2
    return ref_edges[keep], error[keep]


def cycle_counts(clock_edges, fb_edges):
    """Clock cycles in each feedback cycle, counted between the clock edges that launch them.

    The divider's delay from clock to output is the same every cycle, so the launching edge of
    each feedback edge lies the median delay before it; counting launching edges avoids a
    miscount when a clock edge falls close to a feedback edge.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) < 2 or len(clock_edges) < 2:
        raise BenchError("too few edges to count")
    inside = fb_edges[(fb_edges > clock_edges[0]) & (fb_edges <= clock_edges[-1])]
    if len(inside) < 2:
        raise BenchError("feedback edges fall outside the clock record")
    previous = clock_edges[np.searchsorted(clock_edges, inside) - 1]
    delay = np.median(inside - previous)
    period = np.median(np.diff(clock_edges))
    launch = np.searchsorted(clock_edges, inside - delay + period / 2) - 1
    return np.diff(launch), inside


def sample_code(time, bits, instants, vdd):
    """The binary word on the given bit waveforms (least significant first) at each instant."""
    word = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(bits):
        level = np.interp(instants, time, bit)
        if np.any(np.abs(level - vdd / 2) < vdd / 4):
            raise BenchError(f"bit {weight} is between levels when sampled")
        word += (level > vdd / 2).astype(int) << weight
    return word


def modulator_phase(ratios, n, k, m):
    """Running sum of (ratio - (N + K/M)): the phase, in output cycles, that the modulator
    itself puts on the feedback edges, exactly."""
    target = Fraction(n) + Fraction(k, m)
    total = Fraction(0)
    phase = [total]
    for ratio in ratios:
        total += int(ratio) - target
        phase.append(total)
    return phase


def net_charges(time, charge, instants):
    """Charge delivered between successive instants, from the filter's stored charge."""
    stored = np.interp(instants, time, charge)
    return np.diff(stored)


def sign_check(phase_error, charge, resolution):
    """Cycles whose net charge has the sign that cancels the phase error.

    Feedback late (positive error) needs positive charge on the filter. Cycles whose error is
    inside the resolution decide nothing. Returns (decisive cycles, cycles of the right sign).
    """
    phase_error = np.asarray(phase_error, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if len(phase_error) != len(charge):
        raise BenchError("phase errors and charges differ in number")
    decisive = np.abs(phase_error) > resolution
    right = decisive & (np.sign(charge) == np.sign(phase_error))
    return int(decisive.sum()), int(right.sum())


def output_frequency(edges, start, stop):
    """Mean frequency over [start, stop] from interpolated edge times: cycles over time."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or start < edges[0] or stop > edges[-1] or stop <= start:
        raise BenchError("the frequency window is not covered by the edge record")
    index = np.arange(len(edges), dtype=float)
    return (np.interp(stop, edges, index) - np.interp(start, edges, index)) / (stop - start)


def frequency_error_ppm(edges, start, stop, target):
    return (output_frequency(edges, start, stop) / target - 1.0) * 1e6
