"""Frequency and hold of a loop judged on block means of the ring's time error, and the rule
that stops a run on two successive checks under the limits."""

from fractions import Fraction

import numpy as np

T_REF = 4e-9
SPAN = 90
BLOCK = 30
ESTIMATOR = "block means"


class SettleError(ValueError):
    """A record the estimator can't judge."""


def _finite_vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SettleError(f"{name} is not a list of numbers") from error
    if array.ndim != 1:
        raise SettleError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise SettleError(f"{name} holds a value that is not a finite number")
    return array


def ring_time_error(fb_error_s, ratios, n, k, m, t_ref=T_REF):
    """The ring's time error at each divided edge, in seconds.

    fb_error_s[i] is divided edge i's time less its reference edge's, and ratios[i] is the count
    of the cycle that ends at edge i (edge i - 1 to edge i). The modulator's own phase, the
    running sum of ratio - (N + K/M) in output periods, is taken off, so a ring running at
    exactly (N + K/M) / t_ref gives a constant.
    """
    errors = _finite_vector(fb_error_s, "fb_error_s")
    counts = _finite_vector(ratios, "ratios")
    if len(errors) != len(counts):
        raise SettleError(f"{len(errors)} edge errors against {len(counts)} ratios")
    if len(errors) == 0:
        raise SettleError("the record is empty")
    if np.any(counts != np.round(counts)) or np.any(counts < 1):
        raise SettleError("a divide ratio is not a whole number of one or more")
    if not (m >= 1 and 0 <= k < m and n >= 1) or not (t_ref > 0 and np.isfinite(t_ref)):
        raise SettleError(f"N = {n}, K = {k}, M = {m}, t_ref = {t_ref} is not a channel")

    # exact in integers, since the running sum reaches millions of output periods
    mean = Fraction(n * m + k, m)
    excess = np.cumsum(counts.astype(np.int64) * m - (n * m + k))
    phase = excess / m
    period = t_ref / float(mean)
    return errors - period * phase


def block_figures(time_error_s, t_ref=T_REF, span=SPAN, block=BLOCK):
    """Frequency error and hold over the last `span` cycles, from its block means.

    The frequency error is the difference of the last and first block means over their spacing,
    positive when the ring runs fast (its edges come ever earlier). Hold is the largest step
    between successive block means."""
    if not (isinstance(span, int) and isinstance(block, int) and block >= 1 and span % block == 0
            and span // block >= 2):
        raise SettleError(f"a span of {span} cycles does not hold two or more blocks of {block}")
    if not (t_ref > 0 and np.isfinite(t_ref)):
        raise SettleError(f"t_ref = {t_ref} is not a period")
    errors = _finite_vector(time_error_s, "time_error_s")
    if len(errors) < span:
        raise SettleError(f"{len(errors)} cycles, fewer than the span of {span}")

    means = errors[-span:].reshape(-1, block).mean(axis=1)
    spacing = (len(means) - 1) * block * t_ref
    signed = -(means[-1] - means[0]) / spacing * 1e6
    hold = float(np.max(np.abs(np.diff(means))))
    return {"freq_err_ppm": abs(float(signed)), "freq_err_signed_ppm": float(signed),
            "hold_ps": hold * 1e12, "estimator": ESTIMATOR, "span": span, "block": block}


class TwoCheckStop:
    """Stop once two successive checks, spacing_s apart, are both under the limits."""

    def __init__(self, freq_limit_ppm=10.0, hold_limit_ps=2.0, spacing_s=40e-9):
        if not (freq_limit_ppm > 0 and hold_limit_ps > 0 and spacing_s > 0):
            raise SettleError("limits and spacing must be positive")
        self.freq_limit_ppm = freq_limit_ppm
        self.hold_limit_ps = hold_limit_ps
        self.spacing_s = spacing_s
        self.previous = None

    def passes(self, figures):
        try:
            freq, hold = figures["freq_err_ppm"], figures["hold_ps"]
        except (KeyError, TypeError) as error:
            raise SettleError("the figures lack freq_err_ppm or hold_ps") from error
        if not (np.isfinite(freq) and np.isfinite(hold)):
            raise SettleError("a figure is not a finite number")
        return freq <= self.freq_limit_ppm and hold <= self.hold_limit_ps

    def check(self, time_s, figures):
        """True only when this check and the one spacing_s before it both pass.

        A check nearer than spacing_s to the one before it is an error, since a pair closer
        together would say less about lock held."""
        if not np.isfinite(time_s):
            raise SettleError(f"check time {time_s} is not a number")
        passed = self.passes(figures)
        if self.previous is not None:
            gap = time_s - self.previous[0]
            if gap < self.spacing_s * (1 - 1e-6):
                raise SettleError(f"check at {time_s * 1e9:.3f} ns is only {gap * 1e9:.3f} ns "
                                  f"after the one before, not {self.spacing_s * 1e9:.1f} ns")
        stop = passed and self.previous is not None and self.previous[1]
        self.previous = (time_s, passed)
        return stop

    def log_line(self, time_s, figures):
        return (f"{time_s * 1e6:.3f} us: {figures['freq_err_ppm']:.2f} ppm "
                f"({figures['freq_err_signed_ppm']:+.2f}), hold {figures['hold_ps']:.3f} ps "
                f"[{figures['estimator']} of {figures['block']} cycles over {figures['span']}; "
                f"limits {self.freq_limit_ppm:g} ppm, {self.hold_limit_ps:g} ps]")
