"""Fractional lines of the event-driven run, judged as lines against the folded modulator
noise, the floor between them as a phase-noise density, and the reference line from the charge's
waveform within a cycle."""

import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy.ndimage import median_filter
from scipy.optimize import brentq
from scipy.signal import windows

from . import events, mash
from .params import ModelError

SETTLE_CYCLES = 2000
# 2^18 cycles, judged against its two halves: about 6 CPU seconds a run
RECORD_CYCLES = 1 << 18
F_LOW = 1e4
# a line holds within HOLD_DB when the record doubles and clears the local floor by CLEARANCE_DB
HOLD_DB = 1.5
CLEARANCE_DB = 13.0
# widths of the running medians that give the local floor, in bins of the whole record: the
# widest whose span stays within half the bin's frequency
FLOOR_BINS = (257, 513, 1025, 2049, 4097)
# bins of a half record that DC's lobe and the detrend take
EDGE_BINS = 8
# the search runs on a Hann spectrum padded fourfold; maxima closer than the main lobe belong
# to one line, and a peak within LEAKAGE_DB of a stronger peak's skirt is taken as that skirt
SEARCH_WINDOW = "hann"
PADDING = 4
LOBE_BINS = 3
LEAKAGE_DB = 10.0
# harmonics of the fractional offset named in the log when they lie below the record's reach
OFFSET_HARMONICS = 8
HARMONICS = 5
WINDOW = "flattop"


def line_spectrum(phase, window=WINDOW):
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


def noise_bandwidth(count, window=WINDOW):
    """The window's equivalent noise bandwidth in bins."""
    weights = windows.get_window(window, count, fftbins=True)
    return count * np.sum(weights ** 2) / np.sum(weights) ** 2


def detrend(values):
    index = np.arange(len(values))
    return values - np.polyval(np.polyfit(index, values, 1), index)


def output_phase(loop, record):
    """The ring's phase against the ideal carrier at each reference edge, in radians."""
    f_out = loop.ratio * loop.f_ref
    cycles = record.theta_at_ref - f_out * (record.ref_times - record.ref_times[0])
    return 2 * np.pi * cycles


@dataclass(frozen=True)
class Line:
    frequency: float
    level: float          # dBc, whole record
    half_level: float     # dBc, mean power of the two half records
    floor: float          # dBc a bin, whole record


@dataclass
class Spectrum:
    """The lines and the floor of one phase record, sampled at f_ref."""

    f_ref: float
    cycles: int
    levels: np.ndarray    # dBc a bin, whole record, Hann window
    floor: np.ndarray     # mean power a bin of the floor, dBc, whole record, Hann window
    lines: tuple
    reach: float          # lowest frequency whose lines the half records resolve

    @property
    def bin_width(self):
        return self.f_ref / self.cycles

    @property
    def frequencies(self):
        return np.arange(len(self.levels)) * self.bin_width

    def largest(self):
        return max(self.lines, key=lambda line: line.level) if self.lines else None


def _power(levels):
    return 10 ** (levels / 10)


def local_floor(levels):
    """Mean power a bin of the noise about each bin above DC's lobe, from running medians: the
    median of an exponential spread is ln 2 of its mean. NaN below the lobe."""
    edge = 2 * EDGE_BINS
    power = _power(levels[edge:])
    index = np.arange(edge, len(levels))
    floor = np.full(len(levels), np.nan)
    for width in FLOOR_BINS:
        use = (width <= np.maximum(FLOOR_BINS[0], index / 2))
        floor[edge:][use] = median_filter(power, size=width, mode="reflect")[use] / math.log(2)
    return floor


def padded_power(record, points):
    """Sideband power (level squared) of a Hann-windowed record on a grid of `points` bins."""
    weights = windows.get_window(SEARCH_WINDOW, len(record), fftbins=True)
    return np.abs(np.fft.rfft(record * weights, points)) ** 2 / np.sum(weights) ** 2


def peak_power(power, position):
    """Power at a fractional grid position, from a parabola through the log powers of the three
    points about it: within a few thousandths of a dB on a main lobe padded fourfold."""
    centre = min(max(int(round(position)), 1), len(power) - 2)
    before, middle, after = np.log(power[centre - 1:centre + 2])
    shift = position - centre
    return float(np.exp(middle + shift * (after - before) / 2 + shift ** 2 * (after - 2 * middle + before) / 2))


def skirt(distance):
    """Upper bound of the Hann window's power response `distance` bins from its peak, beyond
    the main lobe."""
    return 1 / (np.pi * distance * abs(1 - distance ** 2)) ** 2


def find_lines(phase, f_ref, f_low=F_LOW, hold=HOLD_DB, clearance=CLEARANCE_DB):
    """Lines of a phase record between f_low and f_ref / 2.

    A line is a peak of the whole record's Hann spectrum that clears the local floor by
    `clearance` dB and reads within `hold` dB at the same frequency in the record's two halves,
    their power averaged. Each level is read at the peak's own frequency, so a line reads alike
    between bins. A noise peak falls by 3 dB on average when the record doubles and rarely
    clears the floor by that much."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or not np.all(np.isfinite(phase)):
        raise ModelError("the phase record holds values that are not numbers")
    count = len(phase)
    half = count // 2
    if count % 2 or half < 4 * FLOOR_BINS[-1]:
        raise ModelError(f"the phase record needs an even count of {8 * FLOOR_BINS[-1]} or more cycles, "
                         f"not {count}")
    points = PADDING * count
    fine = padded_power(detrend(phase), points)
    halves = [padded_power(detrend(part), points) for part in (phase[:half], phase[half:])]
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(fine[::PADDING])
    floor = local_floor(levels)
    fine_floor = floor[np.minimum(np.arange(len(fine)) // PADDING, len(floor) - 1)]

    bin_width = f_ref / count
    reach = max(f_low, EDGE_BINS * f_ref / half)
    first = PADDING * max(int(math.ceil(reach / bin_width)), 2 * EDGE_BINS)
    index = np.arange(first, len(fine) - 1)
    peaks = index[(fine[index] >= fine[index - 1]) & (fine[index] > fine[index + 1])
                  & (fine[index] >= fine_floor[index] * 10 ** (clearance / 10))]
    lines = []
    taken = []
    for peak in sorted(peaks, key=lambda k: -fine[k]):
        if any(abs(peak - other) <= LOBE_BINS * PADDING
               or fine[peak] <= fine[other] * skirt(abs(peak - other) / PADDING) * 10 ** (LEAKAGE_DB / 10)
               for other in taken):
            continue
        taken.append(peak)
        before, centre, after = np.log(fine[peak - 1:peak + 2])
        position = peak + 0.5 * (before - after) / (before - 2 * centre + after)
        level = 10 * np.log10(peak_power(fine, position))
        half_level = 10 * np.log10(np.mean([peak_power(part, position) for part in halves]))
        floor_level = 10 * np.log10(fine_floor[peak])
        if level >= floor_level + clearance and abs(level - half_level) <= hold:
            lines.append(Line(position * f_ref / points, level, float(half_level), float(floor_level)))
    with np.errstate(divide="ignore"):
        floor_db = 10 * np.log10(floor)
    return Spectrum(f_ref, count, levels, floor_db, tuple(lines), reach)


def floor_psd(spectrum, f):
    """The floor between the lines as a one-sided phase-noise density (rad^2/Hz) at offsets f.

    A bin's mean power over the window's noise bandwidth is L(f), the single-sideband density,
    and the phase's density is twice that. The floor is interpolated on log scales between bins
    and held flat below the lowest bin that it was taken from."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(f > spectrum.f_ref / 2):
        raise ModelError("the floor is known between 0 and half the reference rate only")
    valid = np.isfinite(spectrum.floor)
    bins = spectrum.frequencies[valid]
    density = (2 * _power(spectrum.floor[valid])
               / (noise_bandwidth(spectrum.cycles, SEARCH_WINDOW) * spectrum.bin_width))
    return np.exp(np.interp(np.log(f), np.log(bins), np.log(density)))


def offset_harmonics(channel, f_ref, count=OFFSET_HARMONICS):
    """The first harmonics of the channel's fractional offset, folded into 0 to f_ref / 2."""
    _, k, m = channel
    fraction = Fraction(k, m)
    offsets = []
    for harmonic in range(1, count + 1):
        part = (harmonic * fraction) % 1
        offsets.append(float(min(part, 1 - part)) * f_ref)
    return offsets


def record_cycles(channel, f_ref, longest=2 * RECORD_CYCLES):
    """RECORD_CYCLES, doubled up to `longest` while a harmonic of the fractional offset lies in
    the band but below the half record's reach."""
    offsets = [offset for offset in offset_harmonics(channel, f_ref) if offset >= F_LOW]
    cycles = RECORD_CYCLES
    while cycles < longest and offsets and min(offsets) < EDGE_BINS * f_ref / (cycles // 2):
        cycles *= 2
    return cycles


def run_phase(loop, channel, settle=SETTLE_CYCLES, cycles=RECORD_CYCLES):
    """The output phase over `cycles` reference cycles in lock on the modulator's sequence."""
    n, k, m = channel
    ratios = mash.sequence(n, k, m, settle + cycles + 1)
    record = events.simulate(loop, ratios, lock_error(loop))
    return output_phase(loop, record)[settle:settle + cycles], record


def fractional_spur(loop, channel, settle=SETTLE_CYCLES, cycles=None):
    """The lines and floor of the output phase for channel (N, K, M), and the run's phase errors
    in lock for the reference line."""
    cycles = record_cycles(channel, loop.f_ref) if cycles is None else cycles
    phase, record = run_phase(loop, channel, settle, cycles)
    return find_lines(phase, loop.f_ref), record.errors[settle:settle + cycles]


@dataclass
class ChannelRun:
    """One channel's run at one mismatch: its spectrum and its reference line (dBc)."""

    channel: tuple
    mismatch: float
    spectrum: Spectrum
    reference: float

    def name(self):
        n, k, m = self.channel
        return f"{n} + {k}/{m}, up/dn mismatch {self.mismatch * 100:+.2f} %"

    def floor_variance(self):
        """The floor's phase variance (rad^2) from F_LOW to f_ref / 2."""
        f = np.logspace(np.log10(F_LOW), np.log10(self.spectrum.f_ref / 2), 400)
        return float(np.trapezoid(floor_psd(self.spectrum, f), f))


def worst_line(runs):
    """The run with the largest line and that line, or (None, None) when no run has one."""
    found = [(run.spectrum.largest(), run) for run in runs if run.spectrum.lines]
    if not found:
        return None, None
    line, run = max(found, key=lambda pair: pair[0].level)
    return run, line


def worst_floor(runs):
    """The run whose floor holds the most phase variance in the band."""
    if not runs:
        raise ModelError("no spur runs to choose from")
    return max(runs, key=lambda run: run.floor_variance())


def unresolved(run):
    """Harmonics of the run's fractional offset that lie in the band below the record's reach."""
    return [(harmonic, offset) for harmonic, offset in
            enumerate(offset_harmonics(run.channel, run.spectrum.f_ref), start=1)
            if F_LOW <= offset < run.spectrum.reach]


def lock_error(loop):
    """Static t_fb - t_ref at which one cycle's pump charge is zero."""
    pump = loop.pump
    up, dn = pump.currents(loop.ring.v_lock)
    period = 1 / loop.f_ref

    def charge(error):
        return cycle_charge(up, dn, pump, error) + pump.leakage * period

    low, high = -period / 2, period / 2 - pump.reset_pulse
    if charge(low) * charge(high) > 0:
        raise ModelError("no static phase balances the pump's charge within half a period")
    return brentq(charge, low, high, xtol=1e-16)


def cycle_charge(up, dn, pump, error):
    end = max(0.0, error) + pump.reset_pulse
    return up * end - dn * (end - error) - pump.sink_current * pump.sink_width


def pulses(loop, error):
    """(start, stop, current) of each pump pulse of a locked cycle, the reference edge at 0;
    error may be an array of cycles' errors, which gives arrays of starts and stops."""
    pump = loop.pump
    up, dn = pump.currents(loop.ring.v_lock)
    error = np.asarray(error, dtype=float)
    end = np.maximum(0.0, error) + pump.reset_pulse
    parts = [(0.0, end, up), (error, end, -dn)]
    if pump.sink_width > 0:
        parts.append((0.0, pump.sink_width, -pump.sink_current))
    return parts


def reference_spur(loop, error=None):
    """Largest reference sideband in dBc over the first harmonics: each harmonic of the
    cycle's current through the filter's impedance frequency-modulates the ring. error is the
    static phase error, or the errors of a run's cycles, whose harmonics are averaged."""
    errors = np.atleast_1d(lock_error(loop) if error is None else np.asarray(error, dtype=float))
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("the phase errors for the reference line are missing or not numbers")
    period = 1 / loop.f_ref
    levels = []
    for harmonic in range(1, HARMONICS + 1):
        omega = 2 * np.pi * harmonic * loop.f_ref
        coefficient = np.mean(sum(current * (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop))
                                  / (1j * omega) for start, stop, current in pulses(loop, errors))) / period
        ripple = 2 * abs(coefficient) * abs(loop.filter.impedance(1j * omega))
        deviation = loop.ring.kvco * ripple / (harmonic * loop.f_ref)
        levels.append(20 * np.log10(max(deviation / 2, 1e-30)))
    return max(levels)
