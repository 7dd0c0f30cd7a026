import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import buf  # noqa: E402
import flam_bench as fb  # noqa: E402
import vco  # noqa: E402

STATE = """* Intermediate Transient Solution
* Circuit: flam ring, band 25, vtune 0.3500 v
* Recorded at simulation time: 5.5e-09
.ic v(vdd) = 0.7
.ic v(vtune) = 0.35
.ic v(b0) = 0.7
.ic v(iu_ring) = 0.347525
.ic v(xring.fix_gate) = 0.376225
.ic v(p2) = 1.5e-05
.ic v(xbuf_out.bias) = 0.353154
"""


def write_state(tmp_path, text=STATE):
    path = tmp_path / "run.ic"
    path.write_text(text)
    return path


# saved states

def test_state_is_read_by_node(tmp_path):
    state = fb.read_state(write_state(tmp_path))
    assert state["iu_ring"] == pytest.approx(0.347525)
    assert state["xring.fix_gate"] == pytest.approx(0.376225)
    assert state["p2"] == pytest.approx(1.5e-5)
    assert len(state) == 7


def test_missing_empty_or_garbled_state_raises(tmp_path):
    with pytest.raises(fb.BenchError, match="missing"):
        fb.read_state(tmp_path / "none.ic")
    with pytest.raises(fb.BenchError, match="no node voltages"):
        fb.read_state(write_state(tmp_path, "* Circuit: nothing\n"))
    with pytest.raises(fb.BenchError, match="not a node voltage"):
        fb.read_state(write_state(tmp_path, STATE.replace("= 0.376225", "= nan")))
    with pytest.raises(fb.BenchError, match="not a node voltage"):
        fb.read_state(write_state(tmp_path, STATE + ".ic v(p3) =\n"))


def test_preset_leaves_out_the_driven_nodes(tmp_path):
    state = fb.read_state(write_state(tmp_path))
    lines = buf.preset_lines(state).splitlines()
    assert lines == [".ic v(iu_ring)=0.347525", ".ic v(xring.fix_gate)=0.376225",
                     ".ic v(p2)=1.5e-05", ".ic v(xbuf_out.bias)=0.353154"]


def test_state_of_driven_nodes_alone_raises(tmp_path):
    state = fb.read_state(write_state(tmp_path, ".ic v(vdd) = 0.7\n.ic v(b3) = 0\n"))
    with pytest.raises(fb.BenchError):
        buf.preset_lines(state)


def test_wrnodev_state_reads_back(tmp_path):
    # a real simulator run, so that a change of wrnodev's format fails here
    fb.write_spiceinit(tmp_path)
    deck = ("* state\nV1 a 0 0.7\nR1 a b 1k\nR2 b 0 3k\n"
            f".control\nop\nwrnodev run.ic\necho {fb.DONE_MARK}\n.endc\n.end\n")
    fb.run_deck(tmp_path, "state", deck)
    state = fb.read_state(tmp_path / "run.ic")
    assert state["a"] == pytest.approx(0.7)
    assert state["b"] == pytest.approx(0.525)


# decks

def test_deck_gets_presets_saves_and_its_state_file():
    deck = vco.ring_deck("h.sp", "n.sp", 25, 0.35, 5e-9, 3e-12, "seed01.raw", "", buf.COPIES)
    lines = ".ic v(p1)=0.1\n.ic v(p2)=0.6\n"
    changed = buf.with_state(deck, "seed01.raw", "v(p2) v(clkout)", "seed01.ic", lines)
    body, control = changed.split("\n.control\n")
    assert body.endswith(lines + ".save v(p2) v(clkout)")
    assert "write seed01.raw v(p2) v(clkout)\nwrnodev seed01.ic\n" in control
    assert "v(p1)" not in control
    assert control.index("tran") < control.index("wrnodev") < control.index(fb.DONE_MARK)


def test_deck_without_its_write_line_raises():
    deck = vco.ring_deck("h.sp", "n.sp", 25, 0.35, 5e-9, 3e-12, "seed01.raw", "", buf.COPIES)
    with pytest.raises(fb.BenchError):
        buf.with_state(deck, "other.raw", "v(p2)", "seed01.ic")
    with pytest.raises(fb.BenchError):
        buf.with_state(deck.replace(".control\n", ""), "seed01.raw", "v(p2)", "seed01.ic")


# preset state held

def held_run(drift):
    """Vectors whose iu_ring moves by `drift` (relative) from 1 ns on."""
    time = np.linspace(0, 4e-9, 4001)
    iu_ring = 0.35 * (1 + drift * (time > 1e-9))
    return time, {"v(iu_ring)": iu_ring, "v(iu_cp)": np.full_like(time, 0.37)}


def test_held_state_passes_within_tolerance():
    time, vectors = held_run(0.5 * buf.HELD_TOLERANCE)
    buf.check_held(time, vectors, 2e-9, {"iu_ring": 0.35, "iu_cp": 0.37}, "run")


@pytest.mark.parametrize("drift", [2e-3, -2e-3])
def test_moved_state_raises_either_way(drift):
    time, vectors = held_run(drift)
    with pytest.raises(fb.BenchError, match="iu_ring"):
        buf.check_held(time, vectors, 2e-9, {"iu_cp": 0.37, "iu_ring": 0.35}, "run")
    # before the move it held
    buf.check_held(time, vectors, 0.5e-9, {"iu_cp": 0.37, "iu_ring": 0.35}, "run")


def test_held_check_needs_its_vectors_and_a_value():
    time, vectors = held_run(0.0)
    with pytest.raises(fb.BenchError, match="not saved"):
        buf.check_held(time, vectors, 2e-9, {"xring.fix_gate": 0.37}, "run")
    with pytest.raises(fb.BenchError):
        buf.check_held(time, {"v(iu_ring)": np.zeros_like(time)}, 2e-9, {"iu_ring": 0.0}, "run")


# buffer bias settling

PERIOD = 1 / 6e9


def biased_run(final, start, decay=2.5e-9, cycles=24, points=200):
    """Time, ring edges and a bias that decays from `start` to `final` with a ring-rate
    ripple on top."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    ripple = 0.1 * np.sin(2 * np.pi * time / PERIOD)
    bias = final + (start - final) * np.exp(-time / decay) + ripple
    edges = np.arange(0, cycles + 1) * PERIOD
    return time, bias, edges


def test_cycle_means_known_answer():
    time = np.linspace(0, 10 * PERIOD, 4001)
    square = np.where((time / PERIOD) % 1 < 0.3, 0.7, 0.0)
    means = buf.cycle_means(time, square, np.arange(0, 11) * PERIOD)
    assert means == pytest.approx(np.full(10, 0.21), abs=2e-3)
    _, bias, edges = biased_run(0.33, 0.33)
    time = np.linspace(0, 24 * PERIOD, 24 * 200 + 1)
    assert buf.cycle_means(time, bias, edges) == pytest.approx(np.full(24, 0.33), abs=1e-6)


def test_cycle_means_refuse_edges_outside_the_run():
    time, bias, edges = biased_run(0.33, 0.34)
    with pytest.raises(fb.BenchError):
        buf.cycle_means(time, bias, edges + PERIOD)
    with pytest.raises(fb.BenchError):
        buf.cycle_means(time, bias, edges[:1])


@pytest.mark.parametrize("start", [0.345, 0.315])
def test_settled_level_extrapolates_either_way(start):
    time, bias, edges = biased_run(0.33, start)
    means = buf.cycle_means(time, bias, edges)
    centres = (edges[:-1] + edges[1:]) / 2
    final, now = buf.settled_level(centres, means, time[-1])
    assert final == pytest.approx(0.33, abs=2e-5)
    assert now - final == pytest.approx((start - 0.33) * np.exp(-time[-1] / 2.5e-9), rel=2e-2)
    # the last cycle alone is still 3 mV off
    assert abs(means[-1] - 0.33) > 2e-3


def test_level_without_a_steady_decay_is_taken_as_it_ends():
    centres = np.arange(9) * PERIOD
    flat = np.full(9, 0.33)
    assert buf.settled_level(centres, flat, centres[-1]) == (0.33, 0.33)
    rising = 0.33 + 1e-3 * np.exp(centres / 1e-9)
    final, now = buf.settled_level(centres, rising, centres[-1])
    assert final == now == pytest.approx(np.mean(rising[-3:]))
    with pytest.raises(fb.BenchError):
        buf.settled_level(centres[:5], flat[:5], centres[4])


def test_settled_state_moves_only_the_biases(tmp_path):
    state = fb.read_state(write_state(tmp_path))
    moved = buf.settled_state(state, {"xbuf_out.bias": -2e-3})
    assert moved["xbuf_out.bias"] == pytest.approx(0.351154)
    assert moved["iu_ring"] == state["iu_ring"]
    assert state["xbuf_out.bias"] == pytest.approx(0.353154)
    with pytest.raises(fb.BenchError, match="xbuf_div.bias"):
        buf.settled_state(state, {"xbuf_div.bias": 1e-3})


@pytest.mark.parametrize("sign", [1, -1])
def test_bias_levels_give_clkout_drift_and_every_shift(sign):
    time, settled, edges = biased_run(0.33, 0.33)
    _, moving, _ = biased_run(0.33, 0.33 + sign * 0.01)
    # ring nodes swing about 0.35 V from an operating point of 0.36 V
    ring = 0.35 + 0.3 * np.sin(2 * np.pi * time / PERIOD)
    ring[0] = 0.36
    vectors = {"v(xbuf_div.bias)": settled, "v(xbuf_out.bias)": moving,
               "v(xbuf_dummy.bias)": settled, "v(p1)": ring, "v(p2)": ring, "v(p3)": ring}
    drift, shifts, starts = buf.bias_levels(time, vectors, edges)
    # the window's first and last four cycles are 20 cycles apart
    expected = sign * 0.01 * (np.exp(-22 * PERIOD / 2.5e-9) - np.exp(-2 * PERIOD / 2.5e-9))
    assert drift == pytest.approx(expected, rel=0.03)
    assert shifts["xbuf_out.bias"] == pytest.approx(
        -sign * 0.01 * np.exp(-time[-1] / 2.5e-9), rel=0.03)
    assert shifts["xbuf_div.bias"] == pytest.approx(0, abs=1e-7)
    assert set(shifts) == set(starts) == set(buf.BIASES)
    # the coupling capacitor's final charge is kept from the operating point
    for node in buf.BIASES:
        assert starts[node] == pytest.approx(0.33 + 0.01, abs=3e-5)
    del vectors["v(xbuf_dummy.bias)"]
    with pytest.raises(KeyError):
        buf.bias_levels(time, vectors, edges)
