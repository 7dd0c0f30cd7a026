"""Lock from enable with flam_ctrl in Verilator around the corner's loop model, and a band step
in the top band pair."""

import json
import re
import resource
import subprocess
import sys
import time
from dataclasses import asdict, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lock  # noqa: E402
from model.channels import Band  # noqa: E402
from model.params import Filter, Pump  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
HARNESS = ROOT / "benches" / "logic" / "lock_harness.cpp"

# fractional channels near 4, 5 and 6 GHz, and the one with the largest block-mean floor
CHANNELS = ((16, 1, 1000), (20, 1, 1000), (23, 999, 1000), (16, 1, 17))
LIMIT_S = 5e-6
RUN_S = 8e-6
# the band step: largest static offset and the pump at its lowest-gain offset seed
STEP_T_OFF = 1.2e-9
# The ring's fixed current settles from enable in this time (to 0.5 %), the figure the vco
# bench prints as fixed_settle_ns; benches share no results, so it is set here.
FIXED_SETTLE_S = 150e-9
SINK_WIDTH_S = 0.5e-9


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class HarnessError(lock.LockError):
    """The Verilator harness could not be built or stopped answering."""


def build(folder):
    """Verilate flam_ctrl with the harness; returns the executable."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "lock_build.log"
    with open(log, "w") as out:
        result = subprocess.run(["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wno-fatal",
                                 "--x-initial", "unique", "-Mdir", str(folder / "lock_obj"),
                                 "--top-module", "flam_ctrl", *map(str, RTL), str(HARNESS),
                                 "-o", "lock_harness"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise HarnessError(f"verilator failed ({result.returncode}):\n{tail}")
    return folder / "lock_obj" / "lock_harness"


class Harness:
    """flam_ctrl behind a pipe. Every variable starts at all ones, as in the logic bench, so
    each active-low reset sees a falling edge."""

    def __init__(self, executable):
        self.process = subprocess.Popen([str(executable), "+verilator+rand+reset+1"],
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        text=True, bufsize=1)

    def command(self, name, value):
        try:
            self.process.stdin.write(f"{name} {int(value)}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise HarnessError("the harness stopped") from error
        line = self.process.stdout.readline()
        fields = line.split()
        if len(fields) != len(lock.OUTPUTS) or not all(field.isdigit() for field in fields):
            raise HarnessError(f"the harness answered {line!r} to {name} {value}")
        return [int(field) for field in fields]

    def close(self):
        self.process.stdin.close()
        code = self.process.wait(timeout=30)
        if code != 0:
            raise HarnessError(f"the harness exited with {code}")


def lock_channels(executable, corner, channels=CHANNELS, emit=print, trim=None):
    """Every channel's LockResult, each from a fresh harness."""
    results = []
    for channel in channels:
        harness = Harness(executable)
        started = time.process_time()
        try:
            result = lock.run_lock(harness, corner, channel, LIMIT_S, RUN_S, trim)
        finally:
            harness.close()
        n, k, m = channel
        took = "no lock" if result.lock_s is None else f"lock {result.lock_s * 1e6:.3f} us"
        closed = ("the loop never closed" if result.closed_s is None else
                  f"loop closed {result.closed_s * 1e6:.3f} us after enable")
        at_limit = result.at_limit
        ring = result.ring_hz / ((n + k / m) * lock.F_REF) - 1
        emit(f"lock at {n} + {k}/{m} ({(n + k / m) * 0.25:.5f} GHz): {took}, band {result.band}, "
             f"trim {result.trim}, {closed}, {result.slips} slips after closing, fastest divided "
             f"clock {result.divided_hz_max / 1e6:.0f} MHz; at 5 us "
             + ("no record" if at_limit is None else
                f"{at_limit['freq_err_ppm']:.2f} ppm, hold {at_limit['hold_ps']:.3f} ps")
             + f"; ring at the end {ring * 1e6:+.2f} ppm off the channel; status "
             + (", ".join(result.flags()) or "none")
             + f"; {time.process_time() - started:.1f} CPU s")
        for line in result.log[-3:]:
            emit(f"  check {line}")
        results.append(result)
    return results


def worst(results):
    """lock_us and freq_err_ppm: the latest lock over the channels, and the largest frequency
    error at lock or 5 us after enable. A channel that never locked gives infinity."""
    lock_us = max((float("inf") if r.lock_s is None else r.lock_s * 1e6) for r in results)
    errors = []
    for result in results:
        known = [figures["freq_err_ppm"] for figures in (result.figures, result.at_limit) if figures]
        errors.append(max(known) if known else float("inf"))
    return lock_us, max(errors)


def hop_band(path=ROOT / "rtl" / "flam_ctrl.sv"):
    """The lowest band whose steps flam_ctrl makes through the calibration drive."""
    found = re.findall(r"parameter\s+int\s+HOP_BAND\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise HarnessError(f"{path} does not give HOP_BAND once")
    return int(found[0])


def top_pair_step(corner, pump, faster, emit=print):
    """The band step of the top band pair: locked in the band that the 6 GHz channel chose, at
    the low window level, stepped to the band below."""
    slower = faster - 1
    # where vmon asks for a slower band: vtune at its low window level
    at_window = lock.band_frequency(corner.bands[faster], corner.window[0])
    ratio = at_window / lock.F_REF
    n = int(ratio)
    k = min(round((ratio - n) * (1 << 20)), (1 << 20) - 1)
    channel = (n, k, 1 << 20)
    icp = pump.icp(corner.levels[1])
    # a pump without its sink gets one, since the case asks for the largest static offset
    width = pump.sink_width or SINK_WIDTH_S
    stepped = replace(pump, sink_width=width, sink_current=STEP_T_OFF * icp / width)
    slips, lost, largest = lock.band_step(corner, faster, slower, channel, stepped)
    step = 1 - lock.band_frequency(corner.bands[slower], corner.window[0]) / at_window
    emit(f"band step {faster} to {slower} at {at_window / 1e9:.4f} GHz ({step * 100:.2f} % slower), "
         f"t_off {STEP_T_OFF * 1e9:.2f} ns, Icp {icp * 1e6:.2f} uA: {slips} cycles slipped, "
         f"{lost} edges lost at the phase detector, largest feedback lag {largest * 1e9:.3f} ns")
    return slips


def save_corner(path, measured_bands, at_mid, pumps, lf, vdd, divider_delay):
    """What the lock part took from this corner's blocks, to rerun it without the simulator."""
    data = {"bands": [[band.number, list(band.volts), list(band.hertz)] for band in measured_bands],
            "at_mid": {str(number): hertz for number, hertz in at_mid.items()},
            "pumps": [asdict(pump) for pump in pumps], "filter": asdict(lf), "vdd": vdd,
            "divider_delay": divider_delay}
    Path(path).write_text(json.dumps(data, indent=1))


def load_corner(path):
    data = json.loads(Path(path).read_text())
    bands = [Band(number, tuple(volts), tuple(hertz)) for number, volts, hertz in data["bands"]]
    at_mid = {int(number): hertz for number, hertz in data["at_mid"].items()}
    pumps = [Pump(**{key: tuple(value) if isinstance(value, list) else value
                          for key, value in pump.items()}) for pump in data["pumps"]]
    return bands, at_mid, pumps, Filter(**data["filter"]), data["vdd"], data["divider_delay"]


def model_rows(folder, measured_bands, at_mid, pumps, lf, vdd, divider_delay, icp_spread, figure,
               emit=print):
    """The model bench's lock rows: lock_us, freq_err_ppm and band_step_slips."""
    started = cpu_seconds()
    executable = build(folder)
    corner = lock.Corner(lock.complete_bands(measured_bands, at_mid), list(pumps), lf, vdd,
                         divider_delay, FIXED_SETTLE_S)
    save_corner(Path(folder) / "lock_corner.json", measured_bands, at_mid, pumps, lf, vdd, divider_delay)
    emit(f"lock transient: flam_ctrl in Verilator around the event-driven loop, fixed current "
         f"settling in {FIXED_SETTLE_S * 1e9:.0f} ns from enable, frequency and hold on block means "
         f"of {lock.settle.BLOCK} cycles over the last {lock.settle.SPAN}, checked every 40 ns "
         f"from enable; lock at the second of two checks in a row under 10 ppm and 2 ps")
    results = lock_channels(executable, corner, emit=emit)
    for result in results:
        if "calibration failed" in result.flags():
            emit(f"for comparison only, {result.channel} with the trim forced to {result.trim}:")
            lock_channels(executable, corner, (result.channel,), emit, result.trim)
    lock_us, freq = worst(results)
    if lock_us == float("inf"):
        emit(f"a channel did not lock within {RUN_S * 1e6:.0f} us of enable; lock_us is the run's length")
        lock_us = RUN_S * 1e6
    figure("lock_us", lock_us)
    if freq == float("inf"):
        emit("a channel has no frequency record at lock or at 5 us, so freq_err_ppm is not given")
    else:
        figure("freq_err_ppm", freq)

    top = next(result for result in results if result.channel == CHANNELS[2])
    route = "through the calibration drive" if top.band >= hop_band() else "directly"
    emit(f"the sequencer steps band {top.band} {route}; a direct step at the lowest-gain offset "
         f"seed (Icp x {1 - icp_spread:.4f}):")
    slips = top_pair_step(corner, pumps[top.trim].scaled(1 - icp_spread), top.band, emit)
    emit("the same step at the nominal pump current, for comparison:")
    top_pair_step(corner, pumps[top.trim], top.band, emit)
    figure("band_step_slips", slips)
    emit(f"lock part: {cpu_seconds() - started:.1f} CPU s with the Verilator build and harnesses")
