"""Self-checking cases of flam_ctrl in Verilator, with its loops closed around model/plant.py."""

import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

sys.path.insert(0, os.environ.get("FLAM_ROOT", str(Path(__file__).resolve().parents[2])))

from model import plant  # noqa: E402

REF_PS = 4000
PCLK_PS = 10000

CTRL, CHANNEL, K_REG, M_REG, OVERRIDE, APPLY, STATUS = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
CALIBRATED, LOCKED, LOST, FAILED, REJECTED, DEAD = (1 << i for i in range(6))
BUSY = 1 << 24

# Trim's design gain: (8 + t) times the count difference over the ratio
DESIGN_GAIN = 284 / 16
TRIM_RATIO = 13
TRIM_WINDOW = 160


class Bench:
    """Clocks, the register port, and the plant driving clk_div, low and high."""

    def __init__(self, dut, parameters, temperature=25.0):
        self.dut = dut
        self.plant = plant.Plant(parameters, temperature)
        self.edges = []
        self.events = []
        self.fault = None
        self.controls = plant.Controls()

    async def start(self, enable=True, auto_recal=False):
        dut = self.dut

        # Reset is taken on its falling edge, so it starts high
        dut.rst_n.value = 1
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        dut.clk_div.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.low.value = 0
        dut.high.value = 0
        cocotb.start_soon(Clock(dut.ref_clk, REF_PS, unit="ps").start())
        cocotb.start_soon(Clock(dut.pclk, PCLK_PS, unit="ps").start())
        await Timer(50, unit="ns")
        dut.rst_n.value = 1
        await Timer(50, unit="ns")
        cocotb.start_soon(self._divided_clock())
        if enable:
            await self.write(CTRL, 1 | (2 if auto_recal else 0))

    def now_ns(self):
        return get_sim_time("ns")

    def read_controls(self):
        dut = self.dut
        c = self.controls
        c.en = int(dut.en.value)
        c.en_pfd = int(dut.en_pfd.value)
        c.close = int(dut.close.value)
        c.band = int(dut.b.value)
        c.trim = int(dut.t.value)
        c.cal_lo = int(dut.cal_lo.value)
        c.cal_mid = int(dut.cal_mid.value)
        c.cal_hi = int(dut.cal_hi.value)
        return c

    async def _divided_clock(self):
        """The divider's output: the ratio read after edge k sets the cycle from k+1 to k+2."""
        dut = self.dut
        ratio = int(dut.d.value)
        next_edge = None
        last = (None, None, None)
        while True:
            c = self.read_controls()
            state = (c.band, c.cal_lo, c.cal_mid, c.cal_hi, c.close)
            if state != last:
                self.events.append((self.now_ns(), c.band, c.cal_lo, c.cal_mid, c.cal_hi,
                                    c.close, c.en_pfd))
                last = state
            if not self.plant.running(c):
                dut.clk_div.value = 0
                next_edge = None
                await Timer(100, unit="ns")
                continue

            now = get_sim_time("ps")
            if next_edge is None:
                next_edge = now
            dut.clk_div.value = 1
            try:
                self.plant.divided_edge(next_edge * 1e-12, c)
            except plant.PlantError as error:
                self.fault = f"{self.now_ns():.0f} ns: {error}"
                raise
            dut.low.value = self.plant.low
            dut.high.value = self.plant.high
            self.edges.append(next_edge)
            if len(self.edges) > 4096:
                del self.edges[:2048]
            period = self.plant.period(ratio, c) * 1e12
            half = max(1, round(period / 2))
            await Timer(half, unit="ps")
            dut.clk_div.value = 0
            ratio = int(dut.d.value)
            next_edge += period
            await Timer(max(1, round(next_edge) - get_sim_time("ps")), unit="ps")
            next_edge = get_sim_time("ps") + (next_edge - round(next_edge))

    async def write(self, address, data):
        dut = self.dut
        await Timer(1, unit="ns")
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await Timer(PCLK_PS, unit="ps")
        dut.penable.value = 1
        await Timer(PCLK_PS, unit="ps")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await Timer(1, unit="ns")
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await Timer(PCLK_PS, unit="ps")
        dut.penable.value = 1
        await Timer(PCLK_PS // 2, unit="ps")
        value = int(dut.prdata.value)
        await Timer(PCLK_PS // 2, unit="ps")
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def channel(self, n, k=0, m=2, frac=False, band=None, trim=None, apply=True):
        await self.write(CHANNEL, n | (0x100 if frac else 0))
        await self.write(K_REG, k)
        await self.write(M_REG, m)
        override = 0
        if band is not None:
            override |= band | 0x100
        if trim is not None:
            override |= (trim << 16) | (1 << 24)
        await self.write(OVERRIDE, override)
        if apply:
            await self.write(APPLY, 1)

    async def status(self):
        return await self.read(STATUS)

    async def wait_status(self, mask, limit_us, want=True):
        """Poll status until (status & mask) is nonzero (or zero), within a time limit."""
        end = self.now_ns() + limit_us * 1000
        while self.now_ns() < end:
            self.check_plant()
            value = await self.status()
            if bool(value & mask) == want:
                return value
            await Timer(100, unit="ns")
        raise AssertionError(f"status bits {mask:#x} not {'set' if want else 'clear'} within "
                             f"{limit_us} us (status {await self.status():#x})")

    async def hold(self, microseconds):
        end = self.now_ns() + microseconds * 1000
        while self.now_ns() < end:
            self.check_plant()
            await Timer(100, unit="ns")

    def check_plant(self):
        assert self.fault is None, self.fault

    def assert_open_at_vmid(self):
        c = self.read_controls()
        assert (c.cal_lo, c.cal_mid, c.cal_hi, c.close, c.en_pfd) == (0, 1, 0, 0, 0), \
            f"loop not open at vmid: {c}"

    def ring_at(self, band, vtune):
        return self.plant.frequency(band, vtune)

    def recent_lag(self, cycles=64):
        """Mean of the last divided edges' lag behind their reference edges, less t_off."""
        edges = self.edges[-cycles:]
        lags = [(e * 1e-12 - round((e * 1e-12 - self.plant.p.t_off) / plant.T_REF) * plant.T_REF
                 - self.plant.p.t_off) for e in edges]
        return sum(lags) / len(lags)


def expected_trim(bench, band, ratio):
    """Exact count difference at this band, and the trims whose gain lies nearest the design."""
    p = bench.plant
    low = p.count(band, p.p.vlo, TRIM_RATIO, TRIM_WINDOW)
    high = p.count(band, p.p.vhi, TRIM_RATIO, TRIM_WINDOW)
    spread = high - low
    ranked = sorted(range(8), key=lambda t: abs((8 + t) * spread - DESIGN_GAIN * ratio))
    return spread, ranked


async def calibrate_and_check(bench, ratio, limit_us=10.0):
    """Wait for lock and check the band, the trim, vtune and the phase against the plant."""
    started = bench.now_ns()
    await bench.wait_status(LOCKED, limit_us)
    took = bench.now_ns() - started
    c = bench.read_controls()
    target = ratio * plant.F_REF
    vmid = bench.plant.p.vmid

    # band: the closest at vmid, give or take one count of the 64-cycle window
    misses = {b: abs(bench.ring_at(b, vmid) / target - 1) for b in range(plant.BANDS)}
    best = min(misses.values())
    assert misses[c.band] <= best + 2 / 64, \
        f"band {c.band} is {misses[c.band]:.2%} off, band {min(misses, key=misses.get)} {best:.2%}"

    spread, ranked = expected_trim(bench, c.band, ratio)
    assert c.trim in ranked[:2], f"trim {c.trim}, nearest {ranked[:2]} (spread {spread:.2f})"
    gain_error = (8 + c.trim) * spread / (DESIGN_GAIN * ratio) - 1
    assert abs(gain_error) <= 0.15, f"loop gain {gain_error:+.1%} off after trim {c.trim}"

    await bench.hold(1.0)
    assert bench.plant.slips == 0, f"{bench.plant.slips} cycle slips"
    lag = bench.recent_lag()
    assert abs(lag) < 60e-12, f"mean phase {lag * 1e12:.0f} ps off the static offset"
    p = bench.plant.p
    assert p.vwl < bench.plant.c1_voltage < p.vwh, f"vtune {bench.plant.c1_voltage:.3f} V"
    status = await bench.status()
    assert status & (CALIBRATED | LOCKED) == CALIBRATED | LOCKED and not status & (LOST | FAILED)
    bench.dut._log.info(f"locked at {ratio * 0.25:.4f} GHz in band {c.band}, trim {c.trim}, "
                        f"vtune {bench.plant.c1_voltage:.3f} V, {took / 1000:.2f} us")
    return took


CHANNELS = [
    cocotb.Param((16, 0, 2, False), "4g0_integer"),
    cocotb.Param((20, 0, 2, False), "5g0_integer"),
    cocotb.Param((24, 0, 2, False), "6g0_integer"),
    cocotb.Param((16, 1, 7, True), "4g0_fractional"),
    cocotb.Param((19, 999, 1000, True), "5g0_fractional"),
    cocotb.Param((23, 999, 1000, True), "6g0_fractional"),
]


@cocotb.test()
async def cold_start(dut):
    """From reset: ring on, bias wait, clk_div logic released after 16 divided cycles, lock."""
    bench = Bench(dut, plant.typical())
    await bench.start(enable=False)
    bench.assert_open_at_vmid()
    assert int(dut.en.value) == 0 and int(dut.b.value) == 16
    await bench.channel(20)
    await bench.write(CTRL, 1)
    enabled = bench.now_ns()
    while int(dut.en.value) == 0:
        await Timer(4, unit="ns")
    assert bench.now_ns() - enabled < 100
    while int(dut.seq.rst_n.value) == 0:
        await Timer(4, unit="ns")
    released = bench.now_ns() - enabled
    assert 50 * 4 <= released < 50 * 4 + 300, f"clk_div logic released after {released} ns"
    released_at = enabled + released
    took = await calibrate_and_check(bench, 20)
    trim_at = min(e[0] for e in bench.events if e[2])
    closed_at = min(e[0] for e in bench.events if e[5])
    dut._log.info(f"band search {(trim_at - released_at) / 4:.0f} and trim "
                  f"{(closed_at - trim_at) / 4:.0f} reference cycles, lock flag "
                  f"{(released + took) / 1000:.2f} us after enable")


@cocotb.test()
@cocotb.parametrize(setting=CHANNELS)
async def calibrate_and_lock(dut, setting):
    """Calibration and lock at 4, 5 and 6 GHz, integer and fractional."""
    n, k, m, frac = setting
    bench = Bench(dut, plant.typical())
    await bench.start()
    await bench.channel(n, k, m, frac)
    await calibrate_and_check(bench, n + (k / m if frac else 0))


@cocotb.test()
@cocotb.parametrize(end=[
    cocotb.Param((0, 16), "band_0_at_4g0"),
    cocotb.Param((31, 24), "band_31_at_6g0"),
])
async def lock_at_band_ends(dut, end):
    """Targets at the end bands: band 0 needs the sixth count, band 31 is reached by the search."""
    band, n = end
    bands = plant.band_table(n * plant.F_REF * (3.7 if band == 0 else 1.0), 3.7)
    bench = Bench(dut, plant.typical(bands=bands))
    await bench.start()
    await bench.channel(n)
    while int(dut.seq.state.value) < 2:
        await Timer(4, unit="ns")
    searching = bench.now_ns()
    await calibrate_and_check(bench, n)
    assert int(dut.b.value) == band
    trim_at = min(e[0] for e in bench.events if e[2])
    dut._log.info(f"band search {(trim_at - searching) / 4:.0f} reference cycles")


@cocotb.test()
@cocotb.parametrize(case=[
    cocotb.Param(("beyond_top", dict(bands=plant.band_table(5.2e9, 2.0)), 24), "beyond_top"),
    cocotb.Param(("beyond_bottom", dict(bands=plant.band_table(9.0e9, 1.6)), 16),
                 "beyond_bottom"),
    cocotb.Param(("gain_low", dict(gain=0.15), 20), "kvco_low"),
    cocotb.Param(("gain_high", dict(gain=0.9), 20), "kvco_high"),
])
async def calibration_fails(dut, case):
    """A target beyond the bands or a gain beyond the trim: failed flag, loop open at vmid."""
    _, changes, n = case
    bench = Bench(dut, plant.typical(**changes))
    await bench.start()
    await bench.channel(n)
    status = await bench.wait_status(FAILED, 8.0)
    assert not status & (CALIBRATED | LOCKED | DEAD), f"status {status:#x}"
    await bench.hold(0.5)
    bench.assert_open_at_vmid()
    assert (await bench.status()) & FAILED


@cocotb.test()
async def ring_never_starts(dut):
    """No divided clock: reported, calibration failed, loop open at vmid, nothing unknown."""
    bench = Bench(dut, plant.typical(ring_starts=False))
    await bench.start()
    await bench.channel(20)
    status = await bench.wait_status(DEAD, 2.0)
    assert status & FAILED and not status & (CALIBRATED | LOCKED), f"status {status:#x}"
    bench.assert_open_at_vmid()
    assert int(dut.en.value) == 1 and int(dut.d.value) == 16


@cocotb.test()
async def ring_stops_while_locked(dut):
    """The ring dies after lock: the clk_div logic is reset, so the loop opens at vmid."""
    bench = Bench(dut, plant.typical())
    await bench.start()
    await bench.channel(20)
    await calibrate_and_check(bench, 20)
    bench.plant.p.ring_starts = False
    status = await bench.wait_status(DEAD, 1.0)
    assert status & FAILED and not status & LOCKED
    bench.assert_open_at_vmid()


@cocotb.test()
@cocotb.parametrize(change=[
    cocotb.Param(((16, 0, 2, False), (24, 0, 2, False)), "n16_to_n24"),
    cocotb.Param(((20, 0, 2, False), (20, 999, 1000, True)), "integer_to_fractional"),
])
async def change_while_locked(dut, change):
    """An accepted apply that changes the channel or mode recalibrates, auto-recalibration off."""
    before, after = change
    bench = Bench(dut, plant.typical())
    await bench.start(auto_recal=False)
    await bench.channel(*before)
    await calibrate_and_check(bench, before[0] + (before[1] / before[2] if before[3] else 0))
    await bench.channel(*after)
    await bench.wait_status(LOCKED, 1.0, want=False)
    await calibrate_and_check(bench, after[0] + (after[1] / after[2] if after[3] else 0))


async def ramp(bench, degrees, microseconds, steps=200):
    start = bench.plant.temperature
    for i in range(1, steps + 1):
        await bench.hold(microseconds / steps)
        bench.plant.temperature = start + degrees * i / steps


def band_steps(bench, since_ns):
    """(time, band, through the calibration drive) of each band change after a time."""
    steps = []
    last_band = None
    opened = False
    for time, band, _, cal_mid, _, close, _ in bench.events:
        if time < since_ns:
            last_band = band
            continue
        if not close:
            opened = True
        if last_band is not None and band != last_band:
            steps.append((time, band, opened or not close))
        if close:
            opened = False
        last_band = band
    return steps


@cocotb.test()
async def temperature_ramp(dut):
    """A ring drifting 0.1 %/K with comparator offsets: band steps, no slip, no lost lock."""
    bench = Bench(dut, plant.typical(drift=-1.0e-3, low_offset=0.012, high_offset=-0.015))
    await bench.start()
    await bench.channel(20)
    await calibrate_and_check(bench, 20)
    locked_at = bench.now_ns()
    first_band = int(dut.b.value)
    await ramp(bench, 150, 60)
    await bench.hold(3)
    steps = band_steps(bench, locked_at)
    assert len(steps) >= 2, f"band steps {steps}"
    assert [band for _, band, _ in steps] == list(range(first_band + 1, first_band + 1 + len(steps)))
    gaps = [b[0] - a[0] for a, b in zip(steps, steps[1:])]
    assert min(gaps) >= 16 * 32 * 4, f"vmon not ignored while resettling: gaps {gaps} ns"
    assert bench.plant.slips == 0 and not (await bench.status()) & LOST
    assert (await bench.status()) & LOCKED
    p = bench.plant.p
    assert p.vwl < bench.plant.c1_voltage < p.vwh
    dut._log.info(f"band steps {[(round(t), b) for t, b, _ in steps]}")


@cocotb.test()
async def band_hop_at_slow_corner(dut):
    """6 GHz at ss in the top band pair: the step into band 31 goes through the cal drive."""
    bench = Bench(dut, plant.slow(drift=-1.0e-3, low_offset=-0.01, high_offset=0.01))
    await bench.start()
    await bench.channel(24)
    await calibrate_and_check(bench, 24)
    locked_at = bench.now_ns()
    assert int(dut.b.value) >= 29
    await ramp(bench, 120, 40)
    await bench.hold(4)
    steps = band_steps(bench, locked_at)
    dut._log.info(f"band steps {[(round(t), b, drive) for t, b, drive in steps]}")
    assert steps, "no band step"
    for _, band, through_drive in steps:
        assert through_drive == (band >= 30), f"steps {steps}"
    status = await bench.status()
    assert status & LOCKED and not status & LOST, f"status {status:#x}"
    assert bench.plant.slips == 0


@cocotb.test()
async def fractional_lock_and_loss(dut):
    """N = 20, K/M = 1/3 holds lock; a sudden 25 % jump of the ring loses it and recalibrates."""
    bench = Bench(dut, plant.typical())
    await bench.start(auto_recal=True)
    await bench.channel(20, 1, 3, True)
    await calibrate_and_check(bench, 20 + 1 / 3)
    await bench.hold(6)
    status = await bench.status()
    assert status & LOCKED and not status & LOST, f"false loss of lock: {status:#x}"

    bench.plant.p.bands = [f * 1.25 for f in bench.plant.p.bands]
    await bench.wait_status(LOCKED, 3.0, want=False)
    await bench.hold(0.2)
    bench.plant.slips = 0
    await calibrate_and_check(bench, 20 + 1 / 3)


@cocotb.test()
async def loss_without_auto_recalibration(dut):
    """The same jump with auto-recalibration off: lost lock is reported and the loop stays."""
    bench = Bench(dut, plant.typical())
    await bench.start(auto_recal=False)
    await bench.channel(20, 1, 3, True)
    await calibrate_and_check(bench, 20 + 1 / 3)
    bench.plant.p.bands = [f * 1.25 for f in bench.plant.p.bands]
    status = await bench.wait_status(LOST, 3.0)
    assert status & CALIBRATED and not status & LOCKED
    await bench.hold(2)
    assert int(dut.close.value) == 1 and (await bench.status()) & LOST


@cocotb.test()
async def lock_never_comes(dut):
    """No pump current and the ring 2.5 % off: lost lock after 64 windows, nothing else."""
    bands = [f * 1.025 for f in plant.typical().bands]
    bench = Bench(dut, plant.typical(bands=bands, icp_unit=0.0))
    await bench.start(auto_recal=False)
    await bench.channel(20)
    await bench.wait_status(CALIBRATED, 4.0)
    closed_at = bench.now_ns()
    status = await bench.wait_status(LOST, 12.0)
    waited = bench.now_ns() - closed_at
    assert 60 * 32 * 4 <= waited <= 70 * 32 * 4, f"lost lock reported {waited:.0f} ns after close"
    assert status & CALIBRATED and not status & (LOCKED | FAILED), f"status {status:#x}"
    assert int(dut.close.value) == 1


@cocotb.test()
async def rejected_settings(dut):
    """N 15 and 25, M 1 and 2^20 + 1, K = M: rejected, last good setting kept, still locked."""
    bench = Bench(dut, plant.typical())
    await bench.start()
    await bench.channel(20, 1, 3, True)
    await calibrate_and_check(bench, 20 + 1 / 3)
    band = int(dut.b.value)
    for n, k, m in ((15, 1, 3), (25, 1, 3), (20, 0, 1), (20, 1, 2**20 + 1), (20, 7, 7)):
        await bench.channel(n, k, m, True)
        await bench.hold(0.3)
        status = await bench.status()
        assert status & REJECTED, f"N {n}, K {k}, M {m} accepted"
        assert status & LOCKED, f"lock dropped after rejecting N {n}, K {k}, M {m}"
        kept = (await bench.read(CHANNEL), await bench.read(K_REG), await bench.read(M_REG))
        assert kept == (20 | 0x100, 1, 3), f"setting changed to {kept}"
    assert int(dut.b.value) == band
    await bench.channel(20, 1, 2**20, True)
    await bench.hold(0.3)
    assert not (await bench.status()) & REJECTED
    await calibrate_and_check(bench, 20 + 1 / 2**20)


@cocotb.test()
async def apply_during_calibration(dut):
    """An apply during the band search waits for the calibration's end, then recalibrates."""
    bench = Bench(dut, plant.typical())
    await bench.start()
    await bench.channel(16)
    while int(dut.seq.state.value) < 2:
        await Timer(20, unit="ns")
    await bench.channel(24)
    first = bench.now_ns()
    while int(dut.close.value) == 0:
        await Timer(10, unit="ns")
        assert bench.now_ns() - first < 4000, "first calibration never closed the loop"
    assert int(dut.seq.cur_n.value) == 16, "the new setting was taken during calibration"
    assert bench.ring_at(int(dut.b.value), bench.plant.p.vmid) < 4.6e9
    await calibrate_and_check(bench, 24)


@cocotb.test()
async def reset_during_calibration(dut):
    """Reset during the trim: outputs return to their reset values at once, then a fresh lock."""
    bench = Bench(dut, plant.typical())
    await bench.start()
    await bench.channel(20)
    while int(dut.cal_lo.value) == 0 and int(dut.cal_hi.value) == 0:
        await Timer(10, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    bench.assert_open_at_vmid()
    assert int(dut.en.value) == 0 and int(dut.b.value) == 16 and int(dut.t.value) == 4
    await Timer(100, unit="ns")
    dut.rst_n.value = 1
    await Timer(100, unit="ns")
    await bench.channel(20)
    await bench.write(CTRL, 1)
    await calibrate_and_check(bench, 20)


@cocotb.test()
@cocotb.parametrize(counts=[
    cocotb.Param((185.98, 209.02), "low_098_high_002"),
    cocotb.Param((186.02, 208.98), "low_002_high_098"),
])
async def gain_count_worst_quantization(dut, counts):
    """Counts at vlo and vhi a hair either side of whole numbers: the trim stays in budget."""
    n = 16
    count_low, count_high = counts
    scale = TRIM_WINDOW * plant.T_REF / TRIM_RATIO
    vlo, vhi, vmid = 0.2, 0.5, 0.35
    f_low, f_high = count_low / scale, count_high / scale
    f_mid = (f_low + f_high) / 2
    gain = (f_high - f_low) / f_mid / (vhi - vlo)
    bands = plant.band_table(8.9e9, 3.7)
    bands[12] = f_mid
    bench = Bench(dut, plant.typical(bands=bands, gain=gain))
    await bench.start()
    await bench.channel(n, band=12)
    await bench.wait_status(CALIBRATED, 8.0)
    measured = int(dut.seq.count_high.value) - int(dut.seq.count_low.value)
    exact = count_high - count_low
    assert abs(measured - exact) < 2, f"count difference {measured} against {exact:.2f}"
    trim = int(dut.t.value)
    _, ranked = expected_trim(bench, 12, n)
    assert trim in ranked[:2], f"trim {trim}, nearest {ranked[:2]}"
    gain_error = (8 + trim) * exact / (DESIGN_GAIN * n) - 1
    assert abs(gain_error) <= 0.15, f"gain {gain_error:+.1%} off"
    dut._log.info(f"counts {int(dut.seq.count_low.value)} and {int(dut.seq.count_high.value)}, "
                  f"difference {measured} against {exact:.2f}, trim {trim}")
    await calibrate_and_check(bench, n)
