"""The loop one event at a time: tri-state detector, pump pulses and offset sink, exact filter
and ring between events, the divider counting the modulator's ratios."""

import math
from dataclasses import dataclass

import numpy as np

from .params import ModelError

# below this |lambda h| the exponential integrals go by their series
SERIES_LIMIT = 1e-4


class Plant:
    """Filter and ring in the filter's modal coordinates, stepped exactly under a constant
    pump current. theta counts ring cycles.

    The state is a tuple of three modal values, stepped in scalar arithmetic: numpy's call
    overhead on three-element arrays made up most of a long run's time."""

    def __init__(self, loop):
        a, b = loop.filter.state_space()
        values, vectors = np.linalg.eig(a)
        if np.max(np.abs(values.imag)) > 1e-6 * np.max(np.abs(values)):
            raise ModelError("the filter's modes are not real")
        vectors = vectors.real
        # back to node voltages from the modes (the lock transient keeps node voltages)
        self.vectors = vectors
        self.values = tuple(float(value) for value in values.real)
        self.inverse = np.linalg.inv(vectors)
        self.beta = tuple(float(value) for value in self.inverse @ b)
        self.vtune_row = tuple(float(value) for value in vectors[2])
        self.vctrl_row = tuple(float(value) for value in vectors[0])
        # plain floats: numpy scalars would make every step about twice as slow
        ring = loop.ring
        self.kvco = float(ring.kvco)
        self.f_offset = float(ring.f_lock - ring.kvco * ring.v_lock)

    def modal(self, x):
        return tuple(float(value) for value in self.inverse @ np.asarray(x, dtype=float))

    def _integrals(self, h):
        """exp(lambda h) and the first and second integrals of exp(lambda t) over h, each mode."""
        terms = []
        for value in self.values:
            z = value * h
            if abs(z) < SERIES_LIMIT:
                terms.append((math.exp(z), h * (1 + z / 2 + z * z / 6),
                              h * h * (0.5 + z / 6 + z * z / 24)))
            else:
                growth = math.expm1(z)
                terms.append((growth + 1, growth / value, (growth - z) / (value * value)))
        return terms

    def advance(self, q, theta, current, h):
        """State and ring cycles after h seconds at a constant current."""
        q_next = []
        area = 0.0
        for value, beta, row, (growth, first, second) in zip(q, self.beta, self.vtune_row,
                                                             self._integrals(h)):
            q_next.append(growth * value + beta * current * first)
            area += row * (value * first + beta * current * second)
        return tuple(q_next), theta + self.f_offset * h + self.kvco * area

    def frequency(self, q):
        return self.f_offset + self.kvco * self.vtune(q)

    def vctrl(self, q):
        return self.vctrl_row[0] * q[0] + self.vctrl_row[1] * q[1] + self.vctrl_row[2] * q[2]

    def vtune(self, q):
        return self.vtune_row[0] * q[0] + self.vtune_row[1] * q[1] + self.vtune_row[2] * q[2]

    def time_to(self, q, theta, current, target, limit):
        """Time within `limit` at which theta reaches target, or None. Newton on a rising
        theta, bracketed by the segment."""
        _, theta_end = self.advance(q, theta, current, limit)
        if theta_end < target:
            return None
        low, high = 0.0, limit
        h = min(limit, max(0.0, (target - theta) / max(self.frequency(q), 1.0)))
        for _ in range(60):
            q_h, theta_h = self.advance(q, theta, current, h)
            miss = theta_h - target
            if miss < 0:
                low = h
            else:
                high = h
            if abs(miss) < 1e-10:
                return h
            slope = self.frequency(q_h)
            step = h - miss / slope if slope > 0 else None
            h = step if step is not None and low < step < high else (low + high) / 2
        return h


@dataclass
class Record:
    """Edges and states of one run: each reference edge with its feedback edge."""

    ref_times: np.ndarray
    fb_times: np.ndarray
    errors: np.ndarray
    theta_at_ref: np.ndarray
    vtune_at_ref: np.ndarray


def simulate(loop, ratios, start_error, x0=None, theta_drift=0.0):
    """Run len(ratios) reference cycles. The first divided edge is at t = 0 and the first
    reference edge start_error before it (error = t_fb - t_ref, positive when feedback is
    late). ratios[k] is the count of the cycle that divided edge k starts. The detector is
    idle before the first edge. Filter nodes start at x0 (all at the ring's v_lock by default).
    """
    ratios = np.asarray(ratios, dtype=float)
    count = len(ratios)
    if count < 2 or np.any(ratios < 1):
        raise ModelError("the run needs two or more ratios of one or more")
    plant = Plant(loop)
    pump = loop.pump
    period = 1 / loop.f_ref
    v_start = loop.ring.v_lock
    x0 = np.full(3, v_start) if x0 is None else np.asarray(x0, dtype=float)
    q = plant.modal(x0)

    ref_first = -start_error
    time = min(0.0, ref_first)
    # ring cycles at the first divided edge are zero; before it the ring runs free
    theta = -(0.0 - time) * plant.frequency(q) if time < 0 else 0.0
    targets = np.concatenate([[0.0], np.cumsum(ratios)]).tolist()
    next_fb = 0
    next_ref = 0
    up = dn = sink = False
    reset_at = sink_end = math.inf

    fb_times = np.full(count, np.nan)
    ref_times = ref_first + period * np.arange(count)
    ref_list = ref_times.tolist()
    sink_current, sink_width, leakage = float(pump.sink_current), float(pump.sink_width), float(pump.leakage)
    reset_pulse = float(pump.reset_pulse)
    period = float(period)
    theta_at_ref = np.full(count, np.nan)
    vtune_at_ref = np.full(count, np.nan)

    while next_ref < count or next_fb < count:
        ref_at = ref_list[next_ref] if next_ref < count else math.inf
        stop = min(ref_at, reset_at, sink_end)
        if stop == math.inf:
            stop = time + period
        up_current, dn_current = pump.currents(plant.vctrl(q))
        current = up * up_current - dn * dn_current - sink * sink_current + leakage
        span = stop - time
        fb_at = None
        if next_fb < count and span > 0:
            fb_at = plant.time_to(q, theta, current, targets[next_fb], span)
        elif next_fb < count and theta >= targets[next_fb]:
            fb_at = 0.0
        if fb_at is not None:
            q, theta = plant.advance(q, theta, current, fb_at)
            time += fb_at
            theta = targets[next_fb]
            fb_times[next_fb] = time
            next_fb += 1
            if reset_at == math.inf:
                dn = True
            if up and dn and reset_at == math.inf:
                reset_at = time + reset_pulse
            continue
        q, theta = plant.advance(q, theta, current, span)
        time = stop
        if time == reset_at:
            up = dn = False
            reset_at = math.inf
        if time == sink_end:
            sink = False
            sink_end = math.inf
        if next_ref < count and time == ref_at:
            theta_at_ref[next_ref] = theta
            vtune_at_ref[next_ref] = plant.vtune(q)
            next_ref += 1
            if reset_at == math.inf:
                up = True
            if sink_width > 0:
                sink = True
                sink_end = time + sink_width
            if up and dn and reset_at == math.inf:
                reset_at = time + reset_pulse
        if next_ref >= count and time > ref_list[-1] + 3 * period:
            break

    if np.any(np.isnan(fb_times)):
        raise ModelError("the divider stopped before the run's end")
    return Record(ref_times, fb_times, fb_times - ref_times, theta_at_ref, vtune_at_ref)
