"""Lock from enable: the control logic stepped around this corner's loop, one event at a time.

The logic is anything with a command(name, value) method that returns its outputs (en, en_pfd,
close, t, b, cal_lo, cal_mid, cal_hi, d, prdata), as the Verilator harness of flam_ctrl does."""

import collections
import heapq
import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import events, mash, settle
from .channels import Band
from .params import F_REF, Filter, Loop, ModelError, Ring
from .spurs import lock_error

T_REF = 1 / F_REF
PCLK = 10e-9
# pclk edges sit between reference edges so that no two inputs change together
PCLK_PHASE = 1.5e-9
RESET_RELEASE = 50e-9
WRITES_FROM = 100e-9

BANDS = 32
# Each stage's current is about 70 % fixed current, so a ring enabled with its fixed-current
# filter empty runs at 30 % of its final frequency. fixed_settle_s is taken as the time to
# settle within 0.5 % of the final frequency.
FIXED_SHARE = 0.7
SETTLE_TOLERANCE = 0.005
VMON_HYSTERESIS = 5e-3

# the ring's mean frequency at the end of a run, over this many reference cycles
MEAN_CYCLES = 125

CTRL, CHANNEL, K_REG, M_REG, OVERRIDE, APPLY, STATUS = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
STATUS_BITS = ("calibrated", "locked", "lost lock", "calibration failed", "rejected", "no divided clock")
OUTPUTS = ("en", "en_pfd", "close", "t", "b", "cal_lo", "cal_mid", "cal_hi", "d", "prdata")


class LockError(ModelError):
    """A lock run or record the model can't use."""


# ---------------------------------------------------------------- ring over every band

def complete_bands(measured, at_mid=None):
    """Every band 0 to 31 from the measured ones.

    at_mid holds frequencies at vmid of further bands measured there only. A band with neither
    gets its frequency at vmid from a straight line through 1/f at vmid of the others (the
    bank's capacitor steps are equal). Both kinds take the shape of f(vtune) of the nearest
    fully measured band. The search only compares such bands with its target."""
    table = {band.number: band for band in measured}
    if len(table) < 2:
        raise LockError("two or more measured bands are needed")
    volts = measured[0].volts
    if any(tuple(band.volts) != tuple(volts) for band in measured):
        raise LockError("the measured bands are not at the same control voltages")
    middle = len(volts) // 2
    mids = {number: band.hertz[middle] for number, band in table.items()}
    for number, hertz in (at_mid or {}).items():
        if not (0 <= number < BANDS and np.isfinite(hertz) and hertz > 0):
            raise LockError(f"band {number} at {hertz} Hz can't be used")
        mids.setdefault(number, hertz)
    numbers = np.array(sorted(mids))
    inverse = np.polyfit(numbers, [1 / mids[number] for number in numbers], 1)
    full = np.array(sorted(table))
    for number in range(BANDS):
        if number in table:
            continue
        nearest = table[int(full[np.argmin(np.abs(full - number))])]
        middle_hz = mids[number] if number in mids else 1 / np.polyval(inverse, number)
        shape = np.asarray(nearest.hertz) / nearest.hertz[middle]
        table[number] = Band(number, tuple(volts), tuple(middle_hz * shape))
    return table


def band_frequency(band, vtune):
    return float(np.polyval(band.fit(), vtune))


def linear_ring(band, target, vmid):
    """The ring in this band, linear about its lock point at the target, or about vmid when the
    band can't reach the target."""
    if band.hertz[0] <= target <= band.hertz[-1]:
        v_lock, slope = band.lock_point(target)
        return Ring(f_lock=target, v_lock=v_lock, kvco=slope)
    slope = float(np.polyval(np.polyder(band.fit()), vmid))
    return Ring(f_lock=band_frequency(band, vmid), v_lock=vmid, kvco=slope)


# ---------------------------------------------------------------- the analog side

@dataclass
class Corner:
    """This corner's blocks as the lock run needs them: bands[b] for b in 0..31, pumps[t] for
    t in 0..7, the filter, the supply and the divider's delay."""

    bands: dict
    pumps: list
    filter: Filter
    vdd: float
    divider_delay: float = 0.0
    fixed_settle_s: float = 150e-9

    def __post_init__(self):
        if sorted(self.bands) != list(range(BANDS)) or len(self.pumps) != 8:
            raise LockError("the corner needs all 32 bands and all 8 trims")
        if not (self.vdd > 0 and self.fixed_settle_s > 0 and self.divider_delay >= 0):
            raise LockError("supply, settling time and divider delay must be positive")

    @property
    def levels(self):
        return (2 / 7 * self.vdd, self.vdd / 2, 5 / 7 * self.vdd)

    @property
    def window(self):
        return (3 / 10 * self.vdd, 7 / 10 * self.vdd)


@dataclass
class Controls:
    en: int = 0
    en_pfd: int = 0
    close: int = 0
    t: int = 4
    b: int = 16
    cal_lo: int = 0
    cal_mid: int = 1
    cal_hi: int = 0
    d: int = 16
    prdata: int = 0


class LoopPlant:
    """Ring, filter, phase detector and pump between the logic's events.

    While a cal line is high, vtune sits at that level and C1 and vctrl at vmid (the filter's
    drive settles within 20 ns, taken here as at once), and the ring runs at its measured
    f(band, level). Otherwise the filter is stepped exactly under the pump's current and the
    ring is linear in vtune about its band's lock point. The ring stops while en is low, and
    from en its fixed current settles as a first-order lag."""

    def __init__(self, corner, target_hz):
        self.corner = corner
        self.target_hz = target_hz
        self.vmid = corner.levels[1]
        self.tau = corner.fixed_settle_s / math.log(FIXED_SHARE / SETTLE_TOLERANCE)
        self.controls = Controls()
        self.x = np.full(3, self.vmid)
        self.time = 0.0
        self.theta = self.edge_theta = 0.0
        self.next_edge = None
        self.enabled_at = None
        self.up = self.dn = self.sink = False
        self.reset_at = self.sink_end = math.inf
        self.slips = 0
        self.low = self.high = 0
        self._plants = {}
        self._select()

    # ring and filter of the present band and trim
    def _select(self):
        c = self.controls
        band = self.corner.bands[c.b]
        self.pump = self.corner.pumps[c.t]
        if c.b not in self._plants:
            ring = linear_ring(band, self.target_hz, self.vmid)
            loop = Loop(self.target_hz / F_REF, ring, self.pump, self.corner.filter)
            self._plants[c.b] = (ring, events.Plant(loop))
        self.ring, self.plant = self._plants[c.b]
        self.band = band

    def driven_level(self):
        c = self.controls
        lines = (c.cal_lo, c.cal_mid, c.cal_hi)
        if sum(lines) > 1:
            raise LockError(f"cal lines {lines} high together")
        return self.corner.levels[lines.index(1)] if any(lines) else None

    def running(self):
        return bool(self.controls.en)

    def shortfall(self, time):
        return FIXED_SHARE * math.exp(-(time - self.enabled_at) / self.tau)

    def _settle_area(self, start, h):
        """Integral of the shortfall over [start, start + h]."""
        return FIXED_SHARE * self.tau * math.exp(-(start - self.enabled_at) / self.tau) * -math.expm1(-h / self.tau)

    def current(self):
        c = self.controls
        if not (c.close and c.en_pfd):
            return 0.0
        up, dn = self.pump.currents(self.x[0])
        return (self.up * up - self.dn * dn - self.sink * self.pump.sink_current + self.pump.leakage)

    def _step(self, h, current):
        """(x, theta) after h seconds at this current, without moving the plant."""
        if not self.running():
            return self.x, self.theta
        level = self.driven_level()
        if level is not None:
            frequency = band_frequency(self.band, level)
            return self.x, self.theta + frequency * (h - self._settle_area(self.time, h))
        q = self.plant.modal(self.x)
        q_next, theta = self.plant.advance(q, self.theta, current, h)
        theta -= self.ring.f_lock * self._settle_area(self.time, h)
        return self.plant.vectors @ q_next, theta

    def frequency(self, x, time):
        level = self.driven_level()
        if level is not None:
            return band_frequency(self.band, level) * (1 - self.shortfall(time))
        vtune = x[2]
        return (self.plant.f_offset + self.plant.kvco * vtune - self.ring.f_lock * self.shortfall(time))

    def _crossing(self, limit, current):
        """Seconds within limit until theta reaches the next edge, or None."""
        _, theta_end = self._step(limit, current)
        if theta_end < self.next_edge:
            return None
        low, high = 0.0, limit
        guess = (self.next_edge - self.theta) / max(self.frequency(self.x, self.time), 1.0)
        h = min(limit, max(0.0, guess))
        for _ in range(80):
            x_h, theta_h = self._step(h, current)
            miss = theta_h - self.next_edge
            if miss < 0:
                low = h
            else:
                high = h
            if abs(miss) < 1e-9 or high - low < 1e-16:
                return h
            slope = self.frequency(x_h, self.time + h)
            step = h - miss / slope if slope > 0 else None
            h = step if step is not None and low < step < high else (low + high) / 2
        return h

    def advance_to(self, stop):
        """Run to `stop`, or to the ring's next divided edge before it; returns that edge's time."""
        while self.time < stop:
            segment_end = min(stop, self.reset_at, self.sink_end)
            current = self.current()
            h = segment_end - self.time
            if self.running() and self.next_edge is not None:
                crossing = self._crossing(h, current)
                if crossing is not None:
                    self.x, _ = self._step(crossing, current)
                    self.theta = self.edge_theta = self.next_edge
                    self.time += crossing
                    self.next_edge = None
                    return self.time
            self.x, self.theta = self._step(h, current)
            self.time = segment_end
            if self.time == self.reset_at:
                self.up = self.dn = False
                self.reset_at = math.inf
            if self.time == self.sink_end:
                self.sink = False
                self.sink_end = math.inf
        return None

    def count_from_edge(self, ratio):
        """The divider counts `ratio` ring cycles from the edge it last gave."""
        self.next_edge = self.edge_theta + ratio

    # phase detector
    def reference_edge(self, time):
        c = self.controls
        if not c.en_pfd:
            return
        if self.reset_at == math.inf:
            if self.up and not self.dn:
                self.slips += 1
            self.up = True
        else:
            self.slips += 1
        if c.close and self.pump.sink_width > 0:
            self.sink = True
            self.sink_end = time + self.pump.sink_width
        if self.up and self.dn and self.reset_at == math.inf:
            self.reset_at = time + self.pump.reset_pulse

    def divided_edge(self, time):
        if not self.controls.en_pfd:
            return
        if self.reset_at == math.inf:
            if self.dn and not self.up:
                self.slips += 1
            self.dn = True
        else:
            self.slips += 1
        if self.up and self.dn and self.reset_at == math.inf:
            self.reset_at = time + self.pump.reset_pulse

    def set_controls(self, controls):
        old = self.controls
        self.controls = replace(controls)
        if controls.en and not old.en:
            self.enabled_at = self.time
            self.theta = self.edge_theta = 0.0
            self.count_from_edge(controls.d)
        if not controls.en:
            self.enabled_at = None
            self.next_edge = None
        if not controls.en_pfd:
            self.up = self.dn = False
            self.reset_at = math.inf
        if not controls.close:
            self.sink = False
            self.sink_end = math.inf
        if (controls.b, controls.t) != (old.b, old.t):
            self._select()
        level = self.driven_level()
        if level is not None:
            self.x = np.array([self.vmid, self.vmid, level])
        self.x = np.clip(self.x, 0.0, self.corner.vdd)

    def compare(self):
        """vmon: vtune against the window levels, with hysteresis; True when either changed."""
        low_trip, high_trip = self.corner.window
        vtune = self.x[2]
        low = int(vtune < low_trip + (VMON_HYSTERESIS if self.low else 0.0))
        high = int(vtune > high_trip - (VMON_HYSTERESIS if self.high else 0.0))
        changed = (low, high) != (self.low, self.high)
        self.low, self.high = low, high
        return changed


# ---------------------------------------------------------------- lock measurement

class LockMeter:
    """Divided edges of the closed loop and the block-mean checks on a grid from enable."""

    def __init__(self, channel, t_enable, spacing_s=40e-9, span=settle.SPAN, block=settle.BLOCK,
                 freq_limit_ppm=10.0, hold_limit_ps=2.0):
        self.channel = channel
        self.t_enable = t_enable
        self.spacing = spacing_s
        self.span, self.block = span, block
        self.stop = settle.TwoCheckStop(freq_limit_ppm, hold_limit_ps, spacing_s)
        self.times = []
        self.ratios = []
        self.next_check = 1
        self.locked_at = None
        self.figures = None
        self.log = []

    def add_edge(self, time, ratio):
        if self.times and time <= self.times[-1]:
            raise LockError(f"divided edge at {time * 1e9:.4f} ns does not follow the last")
        self.times.append(time)
        self.ratios.append(ratio)

    def check_time(self):
        return self.t_enable + self.next_check * self.spacing

    def figures_at(self, time):
        """Block figures over the last span of edges at or before `time`, or None."""
        count = int(np.searchsorted(self.times, time, side="right"))
        if count < self.span:
            return None
        n, k, m = self.channel
        errors = np.asarray(self.times[:count]) - T_REF * np.arange(count)
        ring = settle.ring_time_error(errors, self.ratios[:count], n, k, m, T_REF)
        return settle.block_figures(ring, T_REF, self.span, self.block)

    def run_checks(self, now):
        """Every grid check due at or before `now`. True once locked."""
        while self.locked_at is None and self.check_time() <= now:
            time = self.check_time()
            self.next_check += 1
            figures = self.figures_at(time)
            if figures is None:
                continue
            self.log.append(self.stop.log_line(time - self.t_enable, figures))
            if self.stop.check(time, figures):
                self.locked_at = time
                self.figures = figures
        return self.locked_at is not None


def measure_lock(times, ratios, channel, t_enable, t_end, **limits):
    """(lock time from enable or None, its figures, the checks' log) of a closed-loop record.

    times are the divided edges from the first after the loop closed, ratios[i] the count of
    the cycle that ends at edge i. Checks fall every spacing_s from enable up to t_end."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) != len(ratios):
        raise LockError(f"{len(times)} edges against {len(ratios)} ratios")
    if not np.all(np.isfinite(times)) or not math.isfinite(t_enable):
        raise LockError("an edge time is not a number")
    meter = LockMeter(channel, t_enable, **limits)
    for time, ratio in zip(times, ratios):
        meter.add_edge(float(time), ratio)
    meter.run_checks(t_end)
    lock = None if meter.locked_at is None else meter.locked_at - t_enable
    return lock, meter.figures, meter.log


# ---------------------------------------------------------------- the run

@dataclass
class LockResult:
    channel: tuple
    lock_s: float
    figures: dict
    at_limit: dict
    band: int
    trim: int
    slips: int
    closed_s: float
    divided_hz_max: float
    ring_hz: float = 0.0
    status: int = 0
    log: list = field(default_factory=list)

    def flags(self):
        return [name for bit, name in enumerate(STATUS_BITS) if self.status >> bit & 1]


def mean_frequency(phases):
    """Ring cycles over seconds between the first and last (time, theta) pairs."""
    if len(phases) < 2:
        return 0.0
    (start, theta_start), (end, theta_end) = phases[0], phases[-1]
    return (theta_end - theta_start) / (end - start)


def _apb(queue, address, data):
    queue.extend([{"psel": 1, "pwrite": 1, "paddr": address, "pwdata": data},
                  {"penable": 1},
                  {"psel": 0, "penable": 0, "pwrite": 0}])


def run_lock(logic, corner, channel, limit_s=5e-6, run_s=8e-6, trim=None):
    """Enable flam_ctrl at this channel (fractional mode) and run until the two-check rule shows
    lock and limit_s has passed since enable, or run_s has passed. A trim given is forced
    through the override register."""
    n, k, m = channel
    target = (n + k / m) * F_REF
    plant = LoopPlant(corner, target)

    def command(name, value):
        fields = logic.command(name, value)
        if len(fields) != len(OUTPUTS):
            raise LockError(f"the logic returned {fields!r}")
        controls = Controls(**dict(zip(OUTPUTS, fields)))
        plant.set_controls(controls)
        return controls

    # writes sit on pclk's falling edges, one APB phase each
    writes = []
    override = 0 if trim is None else trim << 16 | 1 << 24
    for address, data in ((CHANNEL, n | 0x100), (K_REG, k), (M_REG, m), (OVERRIDE, override),
                          (APPLY, 1), (CTRL, 1)):
        _apb(writes, address, data)
    enable_phase = len(writes) - 2

    command("rst_n", 0)
    queue = [(RESET_RELEASE, 0, "rst_n", 1)]
    order = 1
    for index in range(int(run_s / T_REF) + 200):
        queue.append((index * T_REF, order, "ref", 1))
        queue.append((index * T_REF + T_REF / 2, order + 1, "ref", 0))
        order += 2
    for index in range(int(run_s / PCLK) + 60):
        queue.append((PCLK_PHASE + index * PCLK, order, "pclk", 1))
        queue.append((PCLK_PHASE + index * PCLK + PCLK / 2, order + 1, "pclk", 0))
        order += 2
    heapq.heapify(queue)

    meter = None
    t_enable = None
    phase = 0
    previous_ratio = None
    at_limit = None
    closed_at = None
    fastest = 0.0
    last_edge = None
    phases = collections.deque(maxlen=MEAN_CYCLES + 1)
    while queue:
        time, key, name, value = heapq.heappop(queue)
        if t_enable is not None and time > t_enable + run_s:
            break
        edge = plant.advance_to(time)
        if edge is not None:
            heapq.heappush(queue, (edge + corner.divider_delay, order, "div", 1))
            heapq.heappush(queue, (time, key, name, value))
            order += 1
            continue

        if name == "div":
            ratio = plant.controls.d
            plant.divided_edge(time)
            if last_edge is not None:
                fastest = max(fastest, 1 / (time - last_edge))
            last_edge = time
            if meter is not None and (plant.controls.close or meter.times):
                if closed_at is None:
                    closed_at = time
                if previous_ratio is not None:
                    meter.add_edge(time, previous_ratio)
            command("div", 1)
            plant.count_from_edge(ratio)
            previous_ratio = ratio
        elif name == "pclk":
            if value == 0 and time > WRITES_FROM and phase < len(writes):
                for signal, level in writes[phase].items():
                    command(signal, level)
                phase += 1
            command("pclk", value)
            if value == 1 and phase == enable_phase + 1 and t_enable is None:
                # the enable write is taken on this rising edge
                t_enable = time
                meter = LockMeter(channel, t_enable)
        elif name == "ref":
            command("ref", value)
            if value == 1:
                plant.reference_edge(time)
                phases.append((time, plant.theta))
                if plant.compare():
                    command("low", plant.low)
                    command("high", plant.high)
        else:
            command(name, value)

        if meter is not None:
            meter.run_checks(time)
            if at_limit is None and time >= t_enable + limit_s:
                at_limit = meter.figures_at(t_enable + limit_s)
            if meter.locked_at is not None and at_limit is not None:
                break

    if meter is None:
        raise LockError("the enable write never took place")

    # status, read combinationally with psel high
    command("paddr", STATUS)
    status = command("psel", 1).prdata
    command("psel", 0)

    lock = None if meter.locked_at is None else meter.locked_at - t_enable
    return LockResult(channel, lock, meter.figures, at_limit, plant.controls.b, plant.controls.t,
                      plant.slips, None if closed_at is None else closed_at - t_enable, fastest,
                      mean_frequency(phases), status, meter.log)


# ---------------------------------------------------------------- band step while locked

def band_step(corner, band_from, band_to, channel, pump, cycles_before=400, cycles_after=1600):
    """A locked loop in band_from steps straight to band_to: (cycles slipped, edges the phase
    detector lost, largest t_fb - t_ref).

    The loop starts locked at its static phase, on the modulator's ratios for the channel, and
    the band steps on the divided edge cycles_before. Edge j is paired with reference edge j,
    so the cycles slipped are the whole periods by which the lag has moved at the end."""
    n, k, m = channel
    target = (n + k / m) * F_REF
    plant = LoopPlant(replace(corner, pumps=[pump] * 8), target)
    controls = Controls(en=1, en_pfd=1, close=1, t=0, b=band_from, cal_mid=0)
    plant.set_controls(controls)
    # enabled long ago, so the fixed current has settled
    plant.enabled_at = -1.0
    ring = plant.ring
    plant.x = np.full(3, ring.v_lock)
    start = lock_error(Loop(target / F_REF, ring, pump, corner.filter))

    count = cycles_before + cycles_after
    ratios = mash.sequence(n, k, m, count + 1)
    # the first divided edge comes `start` after the first reference edge, at t = 0
    plant.theta = -start * target
    plant.next_edge = 0.0
    reference = 0.0
    references = 0
    edges = 0
    lags = []
    while edges < count:
        edge = plant.advance_to(reference)
        if edge is not None:
            plant.divided_edge(edge)
            lags.append(edge - T_REF * edges)
            plant.count_from_edge(ratios[edges])
            edges += 1
            if edges == cycles_before:
                plant.set_controls(replace(controls, b=band_to))
            continue
        plant.reference_edge(reference)
        references += 1
        reference = T_REF * references
    lags = np.asarray(lags)
    moved = np.mean(lags[-100:]) - np.mean(lags[cycles_before - 100:cycles_before])
    return int(round(moved / T_REF)), plant.slips, float(np.max(lags))
