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


def lock_line(phase_error, charge):
    """Line through each cycle's charge against its phase error: (slope, the error where it
    crosses zero, rms residual). The detector's and pump's switching charge moves that zero off
    the lead computed from the offset sink alone."""
    phase_error = np.asarray(phase_error, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if len(phase_error) != len(charge):
        raise BenchError("phase errors and charges differ in number")
    if len(phase_error) < 3 or np.ptp(phase_error) == 0:
        raise BenchError("too few distinct cycles to fit a lock point")
    slope, intercept = np.polyfit(phase_error, charge, 1)
    if slope == 0:
        raise BenchError("the charge does not follow the phase error")
    residual = charge - (slope * phase_error + intercept)
    return float(slope), float(-intercept / slope), float(np.sqrt(np.mean(residual ** 2)))


def sign_against_lock(phase_error, charge, icp, slope_tolerance=0.3, spread=3.0, least=5):
    """The correction's sign judged against the run's own lock point.

    A cycle decides only where the line puts it further from the lock point than `spread` times
    the fit's rms residual; it is right when its charge has the sign of its error past the lock
    point. The slope must lie within `slope_tolerance` of the pump's current `icp`. Returns a
    dict with slope, lock, rms, decisive, right and ok.
    """
    slope, lock, rms = lock_line(phase_error, charge)
    offset = np.asarray(phase_error, dtype=float) - lock
    charge = np.asarray(charge, dtype=float)
    decisive = np.abs(slope * offset) > spread * rms
    right = decisive & (np.sign(charge) == np.sign(offset))
    slope_ok = abs(slope / icp - 1) <= slope_tolerance
    count, correct = int(decisive.sum()), int(right.sum())
    return {"slope": slope, "lock": lock, "rms": rms, "decisive": count, "right": correct,
            "slope_ok": slope_ok, "ok": bool(slope_ok and count >= least and correct == count)}


def output_frequency(edges, start, stop):
    """Mean frequency over [start, stop] from interpolated edge times: cycles over time."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or start < edges[0] or stop > edges[-1] or stop <= start:
        raise BenchError("the frequency window is not covered by the edge record")
    index = np.arange(len(edges), dtype=float)
    return (np.interp(stop, edges, index) - np.interp(start, edges, index)) / (stop - start)


def frequency_error_ppm(edges, start, stop, target):
    return (output_frequency(edges, start, stop) / target - 1.0) * 1e6
