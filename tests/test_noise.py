import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import device_noise  # noqa: E402
import flam_bench as fb  # noqa: E402
from model import linear, noise, ring  # noqa: E402
from model.params import Filter, Loop, ModelError, Pump, Ring  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise_node.txt"

# first-order loop: C1 so large that Z = R1 over the band, C2 and C3 negligible, no delay
ICP, R1, KVCO, RATIO = 50e-6, 10e3, 2e9, 20.0
F_CROSS = ICP * R1 * KVCO / (2 * np.pi * RATIO)


def first_order_loop():
    lf = Filter(r1=R1, c1=1.0, c2=1e-22, r3=1e-3, c3=1e-22)
    return Loop(RATIO, Ring(RATIO * 250e6, 0.35, KVCO), Pump.flat(ICP), lf, f_ref=1e15)


def test_first_order_loop_crosses_where_expected():
    assert linear.unity_gain(first_order_loop()) == pytest.approx(F_CROSS, rel=1e-3)


# ---------------------------------------------------------------- known sources, known loop

def test_white_ring_time_noise_is_passed_high():
    loop = first_order_loop()
    f = noise.frequencies()
    level = 1e-36
    phase = noise.oscillator(loop, f, np.full(len(f), level))
    rms = noise.jitter(f, phase, loop.ring.f_lock)
    f1, f2 = f[0], f[-1]
    expected = np.sqrt(level * ((f2 - f1) - F_CROSS * (np.arctan(f2 / F_CROSS) - np.arctan(f1 / F_CROSS))))
    assert rms == pytest.approx(expected, rel=5e-3)
    # the low-pass transfer would give a third as much
    assert rms > 2.5 * np.sqrt(level * F_CROSS * (np.arctan(f2 / F_CROSS) - np.arctan(f1 / F_CROSS)))
    assert noise.jitter(f, 2 * phase, loop.ring.f_lock) == pytest.approx(np.sqrt(2) * rms, rel=1e-9)


def test_white_pump_current_is_passed_low():
    loop = first_order_loop()
    f = noise.frequencies()
    density = 1e-22
    phase = noise.pump(loop, f, np.full(len(f), density))
    rms = noise.jitter(f, phase, loop.ring.f_lock)
    f1, f2 = f[0], f[-1]
    integral = density * R1 ** 2 * KVCO ** 2 / F_CROSS * (np.arctan(f2 / F_CROSS) - np.arctan(f1 / F_CROSS))
    expected = np.sqrt(integral) / (2 * np.pi * loop.ring.f_lock)
    assert rms == pytest.approx(expected, rel=5e-3)


def test_switched_source_keeps_its_share():
    density = np.array([9.0, 3.0, 1.0])
    averaged = noise.switched(density, 0.25)
    assert averaged == pytest.approx([0.25 + 8 / 16, 0.25 + 2 / 16, 0.25])
    with pytest.raises(ModelError):
        noise.switched(density, 1.5)


def test_measured_density_goes_onto_the_grid_log_log():
    on = noise.on_grid([1e4, 1e6], [1e4, 1e6], [1e-20, 1e-22])
    assert noise.on_grid([1e5], [1e4, 1e6], [1e-20, 1e-22]) == pytest.approx([1e-21])
    assert on == pytest.approx([1e-20, 1e-22])
    with pytest.raises(ModelError):
        noise.on_grid([1e5], [1e4, 1e6], [1e-20, 0.0])


def test_worst_channel_in_both_orders():
    cases = [(2e-12, 4.0e9), (5e-12, 5.0e9), (3e-12, 6.0e9)]
    assert noise.worst(cases)[1] == 5.0e9
    assert noise.worst(cases[::-1])[1] == 5.0e9
    with pytest.raises(ModelError):
        noise.worst([])
    with pytest.raises(ModelError):
        noise.worst([(np.nan, 4e9), (1e-12, 5e9)])


# ---------------------------------------------------------------- impulse sensitivity

def edges_with_steps(kicks, steps, period=200e-12, count=80, drift=1e-16):
    n = np.arange(count)
    edges = 1e-9 + n * period + drift * n ** 2
    for kick, step in zip(kicks, steps):
        edges = np.where(edges > kick, edges + step, edges)
    return edges


def test_kick_steps_are_recovered_each_with_its_own_size():
    kicks = [1e-9 + 20.3 * 200e-12, 1e-9 + 40.7 * 200e-12]
    for steps in ((0.3e-12, -0.5e-12), (-0.5e-12, 0.3e-12)):
        edges = edges_with_steps(kicks, steps)
        found, residual = ring.kick_steps(edges, kicks, 2)
        assert found == pytest.approx(steps, abs=1e-16)
        assert residual < 1e-15
    assert ring.kick_phases(edges, kicks) == pytest.approx([0.3, 0.7], abs=1e-3)


def test_kick_fit_skips_the_recovering_edges():
    kicks = [1e-9 + 20.5 * 200e-12]
    edges = edges_with_steps(kicks, [1e-12])
    edges[21] += 0.4e-12
    found, _ = ring.kick_steps(edges, kicks, 2)
    assert found == pytest.approx([1e-12], abs=1e-16)
    with pytest.raises(ModelError):
        ring.kick_steps(edges, [edges[0] - 1e-12], 2)
    with pytest.raises(ModelError):
        ring.kick_steps(edges, [1e-9 + 20.5 * 200e-12, 1e-9 + 21.5 * 200e-12], 2)


def test_time_noise_of_a_white_node():
    f = np.array([1e4, 1e6, 1e9])
    h = np.full(4, 2e3)
    currents = np.full((4, 1, 3), 1e-22)
    expected = (2e3) ** 2 * 1e-22 / (2 * np.pi * f) ** 2
    assert ring.time_noise(f, h, currents) == pytest.approx(expected, rel=1e-12)
    assert ring.time_noise(f, h, 2 * currents) == pytest.approx(2 * expected, rel=1e-12)


def test_flicker_counts_the_sensitivity_mean_and_white_its_rms():
    f = np.array([1e4, 1e9])
    currents = np.zeros((4, 1, 2))
    currents[:, 0, 0] = 1e-20
    currents[:, 0, 1] = 1e-22
    odd = np.array([1e3, -1e3, 1e3, -1e3])
    even = np.full(4, 1e3)
    white = 1e6 * 1e-22
    assert ring.time_noise(f, odd, currents)[0] * (2 * np.pi * 1e4) ** 2 == pytest.approx(white, rel=1e-9)
    assert ring.time_noise(f, even, currents)[0] * (2 * np.pi * 1e4) ** 2 == pytest.approx(
        white + 1e6 * (1e-20 - 1e-22), rel=1e-9)
    with pytest.raises(ModelError):
        ring.time_noise(f, even, currents[:3])
    with pytest.raises(ModelError):
        ring.time_noise(f, even, -currents)


def test_sensitivity_wraps_over_the_cycle():
    assert ring.periodic_interp([0.95, 0.05], [0.1, 0.9], [1.0, 3.0]) == pytest.approx([2.5, 1.5])


# ---------------------------------------------------------------- noise output

def noise_output():
    """The text of tests/cases/noise_node.txt: two devices into a node of 2 Ohm, each with its
    parts listed as ngspice lists them."""
    f = [1e4, 1e6, 1e9]
    first = np.array([30e-12, 5e-12, 3e-12])
    second = np.full(3, 4e-12)
    total = np.hypot(first, second)
    names = [("frequency", "frequency grid=3"), ("inoise_spectrum", "current-density"),
             ("onoise_n.xring.na", "voltage-density"), ("onoise_n.xring.na_id", "voltage-density"),
             ("onoise_n.xring.na_1overf", "voltage-density"), ("onoise_r.xring.rb", "voltage-density"),
             ("onoise_r.xring.rb_thermal", "voltage-density"), ("onoise_spectrum", "voltage-density")]
    lines = ["Title: noise case written by noise_output() in tests/test_noise.py", "Date: none",
             "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 3", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for k in range(3):
        row = [total[k], 2 * first[k], 2 * 3e-12, 2 * np.sqrt(first[k] ** 2 - 9e-24), 2 * second[k],
               2 * second[k], 2 * total[k]]
        lines.append(f" {k}\t{f[k]:.15e}")
        lines += [f"\t{value:.15e}" for value in row]
        lines.append("")
    return "\n".join(lines) + "\n"


def test_case_file_is_the_generator_output():
    assert CASE.read_text() == noise_output()


def test_device_currents_are_referred_back_to_the_node():
    f, devices = device_noise.device_currents(*device_noise.read_ascii_raw(CASE))
    assert f == pytest.approx([1e4, 1e6, 1e9])
    assert sorted(devices) == ["xring.na", "xring.rb"]
    assert devices["xring.na"] == pytest.approx(np.array([30e-12, 5e-12, 3e-12]) ** 2, rel=1e-9)
    assert devices["xring.rb"] == pytest.approx(np.full(3, 16e-24), rel=1e-9)


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(fb.BenchError):
        device_noise.read_ascii_raw(tmp_path / "none.txt")
    text = CASE.read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:len(text) - 60])
    with pytest.raises(fb.BenchError):
        device_noise.read_ascii_raw(cut)
    word = tmp_path / "word.txt"
    word.write_text(text.replace("3.000000000000000e-12", "three", 1).replace("6.000000000000000e-12", "six", 1))
    with pytest.raises(fb.BenchError):
        device_noise.read_ascii_raw(word)
    names, table = device_noise.read_ascii_raw(CASE)
    with pytest.raises(fb.BenchError):
        device_noise.device_currents([n.replace("inoise", "xnoise") for n in names], table)
    short = table.copy()
    short[:, names.index("onoise_r.xring.rb")] *= 0.5
    with pytest.raises(fb.BenchError):
        device_noise.device_currents(names, short)


# ---------------------------------------------------------------- netlist reading

VCO = (ROOT / "blocks" / "flam_vco.sp").read_text()


def test_fixed_current_network_of_the_ring():
    members = device_noise.fixed_current_network(VCO)
    assert {"nfix_top", "nfix_bot", "rfix", "nin_top", "nin_bot", "rin"} <= members
    # the filter on the fixed current's mirror gate, its bypass and its driver belong to it
    assert {"rfilt", "cfilt", "nbyp_n", "nbyp_p", "ndrv_top"} <= members
    assert not members & {"nns_bot", "nns_top", "rns", "nps_top", "ntc_bot", "ns1_n1", "noff_n"}
    line = device_noise.instance("Xring", "flam_vco", VCO, device_noise.LOCKED_PORTS)
    assert line.split()[1:6] == ["vdd", "0", "en", "vdd", "vtune"]


def test_an_unknown_port_fails():
    odd = VCO.replace(".subckt flam_vco vdd vss en close vtune", ".subckt flam_vco vdd vss en trim vtune")
    assert odd != VCO
    with pytest.raises(fb.BenchError):
        device_noise.instance("Xring", "flam_vco", odd, device_noise.LOCKED_PORTS)


def test_a_node_beyond_the_rails_voids_the_run():
    device_noise.check_rails(["v(xring.nsum)", "v(p1)"], np.array([[0.4, 0.7]]), 0.7, "case")
    with pytest.raises(fb.BenchError):
        device_noise.check_rails(["v(xring.s1_ntop)"], np.array([[-8.9e3]]), 0.7, "case")
    with pytest.raises(fb.BenchError):
        device_noise.check_rails(["v(xring.s1_ptop)"], np.array([[0.8]]), 0.7, "case")


def test_kicks_cover_the_cycle_and_leave_room_for_the_fit():
    period = 200e-12
    kicks, stop = device_noise.plan_kicks(1e-9, period)
    assert list(kicks) == list(device_noise.STAGE_NODES + device_noise.BIAS_NODES)
    stage = np.concatenate([kicks[node][0] for node in device_noise.STAGE_NODES])
    phases = np.sort(((stage - 1e-9) / period) % 1)
    assert len(np.unique(np.round(phases, 6))) == 3 * device_noise.STAGE_KICKS
    assert np.max(np.diff(phases)) < 1.5 / (3 * device_noise.STAGE_KICKS)
    times = np.concatenate([kicks[node][0] for node in kicks])
    skips = np.where(np.arange(len(times)) < 3 * device_noise.STAGE_KICKS, device_noise.STAGE_SKIP,
                     device_noise.BIAS_SKIP)
    # each kick leaves two or more fitted edges before the next
    assert np.all(np.diff(times) / period > skips[:-1] + 2)
    assert stop > times[-1] + 2 * period
    for node in kicks:
        assert sum(kicks[node][1]) == 0
