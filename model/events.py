"""The loop one event at a time: tri-state detector, pump pulses and offset sink, exact filter
and ring between events, the divider counting the modulator's ratios."""

import atexit
import ctypes
import math
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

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

    def step(self, q0, q1, q2, theta, current, h):
        """The three modes and ring cycles after h seconds at a constant current. Each mode
        takes exp(lambda h) and the first and second integrals of exp(lambda t) over h."""
        q_next = []
        area = 0.0
        for value, beta, row, start in zip(self.values, self.beta, self.vtune_row, (q0, q1, q2)):
            z = value * h
            if abs(z) < SERIES_LIMIT:
                growth, first, second = math.exp(z), h * (1 + z / 2 + z * z / 6), h * h * (0.5 + z / 6 + z * z / 24)
            else:
                change = math.expm1(z)
                growth, first, second = change + 1, change / value, (change - z) / (value * value)
            drive = beta * current
            q_next.append(growth * start + drive * first)
            area += row * (start * first + drive * second)
        return q_next[0], q_next[1], q_next[2], theta + self.f_offset * h + self.kvco * area

    def advance(self, q, theta, current, h):
        """State and ring cycles after h seconds at a constant current."""
        n0, n1, n2, theta = self.step(q[0], q[1], q[2], theta, current, h)
        return (n0, n1, n2), theta

    def frequency(self, q):
        return self.f_offset + self.kvco * self.vtune(q)

    def vctrl(self, q):
        return self.vctrl_row[0] * q[0] + self.vctrl_row[1] * q[1] + self.vctrl_row[2] * q[2]

    def vtune(self, q):
        return self.vtune_row[0] * q[0] + self.vtune_row[1] * q[1] + self.vtune_row[2] * q[2]

    def crossing(self, q, theta, current, target, limit):
        """Where theta reaches target within `limit`: (h, state there) with the state as
        step() gives it, or (None, state at limit). Newton on a rising theta, bracketed by
        the segment."""
        q0, q1, q2 = q
        end = self.step(q0, q1, q2, theta, current, limit)
        if end[3] < target:
            return None, end
        r0, r1, r2 = self.vtune_row
        f_offset, kvco = self.f_offset, self.kvco
        low, high = 0.0, limit
        frequency = f_offset + kvco * (r0 * q0 + r1 * q1 + r2 * q2)
        h = min(limit, max(0.0, (target - theta) / max(frequency, 1.0)))
        for _ in range(60):
            state = self.step(q0, q1, q2, theta, current, h)
            miss = state[3] - target
            if miss < 0:
                low = h
            else:
                high = h
            if abs(miss) < 1e-10:
                return h, state
            slope = f_offset + kvco * (r0 * state[0] + r1 * state[1] + r2 * state[2])
            step = h - miss / slope if slope > 0 else None
            h = step if step is not None and low < step < high else (low + high) / 2
        return h, self.step(q0, q1, q2, theta, current, h)


@dataclass
class Record:
    """Edges and states of one run: each reference edge with its feedback edge."""

    ref_times: np.ndarray
    fb_times: np.ndarray
    errors: np.ndarray
    theta_at_ref: np.ndarray
    vtune_at_ref: np.ndarray


def simulate(loop, ratios, start_error, x0=None, theta_drift=0.0, compiled=True):
    """Run len(ratios) reference cycles. The first divided edge is at t = 0 and the first
    reference edge start_error before it (error = t_fb - t_ref, positive when feedback is
    late). ratios[k] is the count of the cycle that divided edge k starts. The detector is
    idle before the first edge. Filter nodes start at x0 (all at the ring's v_lock by default).
    The loop runs in C unless compiled is False; both give the same numbers.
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
    ref_times = ref_first + period * np.arange(count)
    run = _run_compiled if compiled else _run_python
    fb_times, theta_at_ref, vtune_at_ref = run(plant, pump, targets, ref_times, float(period),
                                               time, theta, q)
    if np.any(np.isnan(fb_times)):
        raise ModelError("the divider stopped before the run's end")
    return Record(ref_times, fb_times, fb_times - ref_times, theta_at_ref, vtune_at_ref)


def _run_python(plant, pump, targets, ref_times, period, time, theta, q):
    """The event loop in Python: divided edges, and theta and vtune at each reference edge."""
    count = len(ref_times)
    next_fb = 0
    next_ref = 0
    up = dn = sink = False
    reset_at = sink_end = math.inf

    fb_times = [math.nan] * count
    ref_list = ref_times.tolist()
    sink_current, sink_width, leakage = float(pump.sink_current), float(pump.sink_width), float(pump.leakage)
    reset_pulse = float(pump.reset_pulse)
    theta_at_ref = [math.nan] * count
    vtune_at_ref = [math.nan] * count

    # the modes as plain floats, and the plant's own step and rows bound once
    q0, q1, q2 = q
    step, crossing = plant.step, plant.crossing
    c0, c1, c2 = plant.vctrl_row
    r0, r1, r2 = plant.vtune_row
    currents = pump.currents
    inf = math.inf

    while next_ref < count or next_fb < count:
        ref_at = ref_list[next_ref] if next_ref < count else inf
        stop = min(ref_at, reset_at, sink_end)
        if stop == inf:
            stop = time + period
        up_current, dn_current = currents(c0 * q0 + c1 * q1 + c2 * q2)
        current = up * up_current - dn * dn_current - sink * sink_current + leakage
        span = stop - time
        fb_at = end = None
        if next_fb < count and span > 0:
            fb_at, end = crossing((q0, q1, q2), theta, current, targets[next_fb], span)
        elif next_fb < count and theta >= targets[next_fb]:
            fb_at = 0.0
            end = step(q0, q1, q2, theta, current, 0.0)
        if fb_at is not None:
            q0, q1, q2, theta = end
            time += fb_at
            theta = targets[next_fb]
            fb_times[next_fb] = time
            next_fb += 1
            if reset_at == inf:
                dn = True
            if up and dn and reset_at == inf:
                reset_at = time + reset_pulse
            continue
        # without a crossing the run goes to the segment's end, which crossing() has stepped
        q0, q1, q2, theta = end if end is not None else step(q0, q1, q2, theta, current, span)
        time = stop
        if time == reset_at:
            up = dn = False
            reset_at = inf
        if time == sink_end:
            sink = False
            sink_end = inf
        if next_ref < count and time == ref_at:
            theta_at_ref[next_ref] = theta
            vtune_at_ref[next_ref] = r0 * q0 + r1 * q1 + r2 * q2
            next_ref += 1
            if reset_at == inf:
                up = True
            if sink_width > 0:
                sink = True
                sink_end = time + sink_width
            if up and dn and reset_at == inf:
                reset_at = time + reset_pulse
        if next_ref >= count and time > ref_list[-1] + 3 * period:
            break

    return np.array(fb_times), np.array(theta_at_ref), np.array(vtune_at_ref)


# ---------------------------------------------------------------- the loop in C

KERNEL_SOURCE = Path(__file__).with_name("events_kernel.c")
# no -march=native, and no contracted multiply-adds, which would change the last bits
KERNEL_FLAGS = ("-O2", "-fPIC", "-shared", "-ffp-contract=off", "-fno-fast-math")
_KERNEL = []


class _PlantStruct(ctypes.Structure):
    _fields_ = [("values", ctypes.c_double * 3), ("beta", ctypes.c_double * 3),
                ("vtune_row", ctypes.c_double * 3), ("vctrl_row", ctypes.c_double * 3),
                ("f_offset", ctypes.c_double), ("kvco", ctypes.c_double)]


class _PumpStruct(ctypes.Structure):
    _fields_ = [("grid", ctypes.POINTER(ctypes.c_double)), ("up", ctypes.POINTER(ctypes.c_double)),
                ("dn", ctypes.POINTER(ctypes.c_double)), ("points", ctypes.c_long),
                ("sink_current", ctypes.c_double), ("sink_width", ctypes.c_double),
                ("leakage", ctypes.c_double), ("reset_pulse", ctypes.c_double)]


def kernel():
    """The compiled event loop, built once a process in a folder of its own."""
    if not _KERNEL:
        compiler = shutil.which("cc") or shutil.which("gcc")
        if compiler is None:
            raise ModelError("no C compiler (cc or gcc) for the event loop")
        folder = Path(tempfile.mkdtemp(prefix="flam_events_"))
        atexit.register(shutil.rmtree, folder, True)
        library = folder / "events_kernel.so"
        result = subprocess.run([compiler, *KERNEL_FLAGS, "-o", str(library), str(KERNEL_SOURCE), "-lm"],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"the event loop did not compile:\n{result.stderr[-2000:]}")
        loaded = ctypes.CDLL(str(library))
        loaded.flam_simulate.restype = None
        _KERNEL.append(loaded.flam_simulate)
    return _KERNEL[0]


def _doubles(values):
    array = np.ascontiguousarray(values, dtype=np.float64)
    return array, array.ctypes.data_as(ctypes.POINTER(ctypes.c_double))


def _run_compiled(plant, pump, targets, ref_times, period, time, theta, q):
    """_run_python's loop in C."""
    count = len(ref_times)
    grid, up, dn = pump._table
    # kept referenced until the call returns
    arrays = [_doubles(values) for values in (grid, up, dn, targets, ref_times, q)]
    outputs = [np.empty(count) for _ in range(3)]
    plant_struct = _PlantStruct((ctypes.c_double * 3)(*plant.values), (ctypes.c_double * 3)(*plant.beta),
                                (ctypes.c_double * 3)(*plant.vtune_row),
                                (ctypes.c_double * 3)(*plant.vctrl_row), plant.f_offset, plant.kvco)
    pump_struct = _PumpStruct(arrays[0][1], arrays[1][1], arrays[2][1], len(grid),
                              float(pump.sink_current), float(pump.sink_width), float(pump.leakage),
                              float(pump.reset_pulse))
    kernel()(ctypes.byref(plant_struct), ctypes.byref(pump_struct), ctypes.c_long(count), arrays[3][1],
             arrays[4][1], ctypes.c_double(period), ctypes.c_double(float(time)),
             ctypes.c_double(float(theta)), arrays[5][1],
             *[output.ctypes.data_as(ctypes.POINTER(ctypes.c_double)) for output in outputs])
    return tuple(outputs)
