"""Every channel after band choice and trim, at the worst offset seed as a worst-case product."""

import itertools
from dataclasses import dataclass, replace

import numpy as np

from . import linear
from .params import F_REF, Loop, ModelError, Ring

# the loop's design point, as flam_lf is sized for it
ICP_DESIGN = 48e-6
KVCO_DESIGN = 2.0e9
N_DESIGN = 20 + 1 / 3
LOOP_GAIN_DESIGN = ICP_DESIGN * KVCO_DESIGN / N_DESIGN

# the trim's gain count: divide by 13, 160 reference cycles at vlo and at vhi
TRIM_RATIO = 13
TRIM_WINDOW = 160

F_LOW_HZ = 4.0e9
F_HIGH_HZ = 6.0e9


def channel_grid(step=50e6):
    return np.arange(F_LOW_HZ, F_HIGH_HZ + step / 2, step)


@dataclass(frozen=True)
class Band:
    """A band's measured points f(vtune), rising."""

    number: int
    volts: tuple
    hertz: tuple

    def __post_init__(self):
        volts, hertz = np.asarray(self.volts), np.asarray(self.hertz)
        if len(volts) < 3 or volts.shape != hertz.shape:
            raise ModelError(f"band {self.number}: three or more points are needed")
        if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
            raise ModelError(f"band {self.number}: f does not rise with vtune")

    def fit(self):
        return np.polyfit(self.volts, self.hertz, 2)

    def lock_point(self, target):
        """vtune where the band reaches the target, and the local gain there."""
        if not self.hertz[0] <= target <= self.hertz[-1]:
            raise ModelError(f"band {self.number} spans {self.hertz[0] / 1e9:.4f} to "
                             f"{self.hertz[-1] / 1e9:.4f} GHz, not {target / 1e9:.4f} GHz")
        fit = self.fit()
        roots = [root.real for root in np.roots(fit - np.array([0, 0, target]))
                 if abs(root.imag) < 1e-12 and self.volts[0] - 1e-9 <= root.real <= self.volts[-1] + 1e-9]
        if len(roots) != 1:
            raise ModelError(f"band {self.number}: no single vtune gives {target / 1e9:.4f} GHz")
        return roots[0], float(np.polyval(np.polyder(fit), roots[0]))

    def chord(self):
        """Gain between the band's first and last points, as the trim's two counts see it."""
        return (self.hertz[-1] - self.hertz[0]) / (self.volts[-1] - self.volts[0])

    def count_difference(self):
        """Counts between the trim's two windows, each window counting f / 13 for 160 cycles."""
        return (self.hertz[-1] - self.hertz[0]) * TRIM_WINDOW / (TRIM_RATIO * F_REF)


def choose_band(bands, mid_volts, target):
    """The band whose frequency at vmid is nearest the target: the closer of the two that
    straddle it, as the band search ends."""
    def at_mid(band):
        return float(np.interp(mid_volts, band.volts, band.hertz))
    return min(bands, key=lambda band: abs(at_mid(band) - target))


def search_band(frequency_at_mid, target, bands=32):
    """Band search as the sequencer runs it: a binary search on the frequency at vmid, then the
    closer of the two bands that straddle the target. frequency_at_mid(band) is asked once a band."""
    measured = {}

    def at_mid(band):
        if band not in measured:
            measured[band] = frequency_at_mid(band)
        return measured[band]

    low, high = 0, bands - 1
    while low < high:
        band = (low + high + 1) // 2
        if at_mid(band) > target:
            high = band - 1
        else:
            low = band
    candidates = [band for band in (low, low + 1) if band < bands]
    return min(candidates, key=lambda band: abs(at_mid(band) - target))


def choose_trim(currents, kvco, ratio):
    """Trim whose Icp brings Icp Kvco / N nearest the design value."""
    gains = np.asarray(currents) * kvco / ratio
    return int(np.argmin(np.abs(gains / LOOP_GAIN_DESIGN - 1)))


def channel_loops(target, bands, mid_volts, pumps, filter_values, icp_spread, divider_delay=0.0,
                  count_signs=(-1, 1), seed_signs=(-1, 0, 1)):
    """The loops of one channel over the worst-case terms: each gain count off by one either
    way, and the pump current off by +-icp_spread under offsets. pumps[t] is the pump at trim
    t. Returns (band, trim, lock vtune, loop) for each combination."""
    ratio = target / F_REF
    band = choose_band(bands, mid_volts, target)
    v_lock, slope = band.lock_point(target)
    chord = band.chord()
    difference = band.count_difference()
    currents = [pump.icp(v_lock) for pump in pumps]
    loops = []
    for count_sign, seed_sign in itertools.product(count_signs, seed_signs):
        counted = chord * (1 + count_sign / difference)
        trim = choose_trim(currents, counted, ratio)
        pump = pumps[trim].scaled(1 + seed_sign * icp_spread)
        ring = Ring(f_lock=target, v_lock=v_lock, kvco=slope)
        loops.append((band.number, trim, v_lock,
                      Loop(ratio, ring, pump, filter_values, divider_delay)))
    return loops


def sweep(bands, mid_volts, pumps, filter_values, icp_spread, divider_delay=0.0, targets=None):
    """Least and greatest bandwidth and least margin over the channels, each with its case."""
    targets = channel_grid() if targets is None else targets
    rows = []
    for target in targets:
        for band, trim, v_lock, loop in channel_loops(target, bands, mid_volts, pumps,
                                                      filter_values, icp_spread, divider_delay):
            bandwidth, margin = linear.bandwidth_and_margin(loop)
            rows.append(dict(target=target, band=band, trim=trim, vtune=v_lock,
                             kvco=loop.ring.kvco, icp=loop.icp(), bandwidth=bandwidth,
                             margin=margin))
    if not rows:
        raise ModelError("no channels to sweep")
    return (min(rows, key=lambda row: row["bandwidth"]), max(rows, key=lambda row: row["bandwidth"]),
            min(rows, key=lambda row: row["margin"]), rows)
