import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flam_bench as fb  # noqa: E402


def square(frequency, duty, periods=20, points=400, delay=0.0):
    time = np.linspace(0, periods / frequency, periods * points + 1)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0)


def test_frequency_known_answer():
    time, wave = square(5e9, 0.5)
    assert fb.frequency(time, wave, 0.35) == pytest.approx(5e9, rel=1e-3)
    time, wave = square(2.5e9, 0.5)
    assert fb.frequency(time, wave, 0.35) == pytest.approx(2.5e9, rel=1e-3)


def test_duty_cycle_known_answer_and_edges():
    time, wave = square(5e9, 0.3)
    assert fb.duty_cycle(time, wave, 0.35) == pytest.approx(0.3, abs=0.005)
    assert fb.duty_cycle(time, 0.7 - wave, 0.35) == pytest.approx(0.7, abs=0.005)


def test_crossings_interpolate_and_keep_edge_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert fb.crossings(time, wave, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert fb.crossings(time, wave, 0.25, "fall") == pytest.approx([1.75])
    with pytest.raises(ValueError):
        fb.crossings(time, wave, 0.25, "both")


def test_flat_signal_has_no_frequency():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(fb.BenchError):
        fb.frequency(time, np.zeros_like(time), 0.35)


def test_log_values_and_check_log():
    log = "junk\nf_ghz = 5.5\nnot = a number\nf_ghz = 6e0\nflam_bench_done\n"
    assert fb.log_values(log) == {"f_ghz": 6.0}
    fb.check_log(log, "ok")
    with pytest.raises(fb.BenchError):
        fb.check_log("f = 1\n", "no end mark")
    with pytest.raises(fb.BenchError):
        fb.check_log("doAnalyses: TRAN:  Timestep too small\nflam_bench_done\n", "aborted")


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-12 1.5 1e-12 2.5\n")
    time, (first, second) = fb.read_wrdata(good, 2)
    assert list(time) == [0, 1e-12] and list(first) == [1, 1.5] and list(second) == [2, 2.5]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-12 x 1e-12 2.5\n")
    with pytest.raises(fb.BenchError):
        fb.read_wrdata(garbled, 2)
    with pytest.raises(fb.BenchError):
        fb.read_wrdata(good, 3)
    with pytest.raises(fb.BenchError):
        fb.read_wrdata(tmp_path / "missing.txt", 1)


def test_corner_params():
    header = "* ss_hot\n.param vdd=0.665\n.param rscale=1.15\n.param cscale=1.15\n" \
        ".param cwire={0.15e-15*1.15*1}\n"
    values = fb.corner_params(header)
    assert values["vdd"] == 0.665 and values["cwire"] == pytest.approx(0.1725e-15)
    with pytest.raises(fb.BenchError):
        fb.corner_params(".param vdd=0.7\n")


def test_figure_refuses_nan(capsys):
    fb.figure("f_ghz", 5.0)
    assert capsys.readouterr().out == "f_ghz = 5\n"
    with pytest.raises(fb.BenchError):
        fb.figure("f_ghz", float("nan"))


def write_raw(path, names, table, points=None):
    header = "Title: test\nPlotname: Transient Analysis\nFlags: real\n" \
        f"No. Variables: {len(names)}\nNo. Points: {points or len(table)}\nVariables:\n"
    header += "".join(f"\t{i}\t{name}\tvoltage\n" for i, name in enumerate(names))
    Path(path).write_bytes(header.encode() + b"Binary:\n" + np.asarray(table, "<f8").tobytes())


def test_read_raw(tmp_path):
    table = [[0.0, 1.0, 2.0], [1e-12, 1.5, 2.5], [2e-12, 1.75, 3.0]]
    write_raw(tmp_path / "ok.raw", ["time", "v(a)", "V(B)"], table)
    vectors = fb.read_raw(tmp_path / "ok.raw")
    assert list(vectors["v(b)"]) == [2.0, 2.5, 3.0]
    assert list(vectors["time"]) == [0, 1e-12, 2e-12]
    write_raw(tmp_path / "short.raw", ["time", "v(a)", "v(b)"], table, points=4)
    with pytest.raises(fb.BenchError):
        fb.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n 0 0\n")
    with pytest.raises(fb.BenchError):
        fb.read_raw(tmp_path / "text.raw")
    with pytest.raises(fb.BenchError):
        fb.read_raw(tmp_path / "none.raw")


def test_read_raw_of_ngspice(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nV1 a 0 PULSE(0 1 0 1p 1p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n"
                    ".control\nset filetype=binary\ntran 1p 3n\nwrite rc.raw v(a) v(b)\n"
                    f"echo {fb.DONE_MARK}\n.endc\n.end\n")
    log = fb.run_deck(tmp_path, "rc", deck.read_text())
    assert fb.DONE_MARK in log
    # the run's own CPU time is recorded under its deck, and a tiny deck takes little
    assert 0 < fb.CPU_SECONDS[str(deck)] < 30
    vectors = fb.read_raw(tmp_path / "rc.raw")
    time, charged = vectors["time"], vectors["v(b)"]
    # one time constant after the edge the capacitor holds 1 - 1/e of the step
    assert np.interp(1e-9, time, charged) == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_run_rungs_moves_on_only_past_a_stall(monkeypatch, tmp_path):
    outcomes = iter(["stall", "stall", "ok"])
    ran, stalls = [], []

    def run_deck(folder, name, text):
        ran.append(text)
        if next(outcomes) == "stall":
            raise fb.BenchError(f"{name}.log: doAnalyses: TRAN:  Timestep too small")
        return "done"

    monkeypatch.setattr(fb, "run_deck", run_deck)
    rungs = [lambda k=k: f"deck {k}" for k in range(3)]
    log, index = fb.run_rungs(tmp_path, "x", rungs, ("timestep too small",),
                              lambda i, error: stalls.append(i))
    assert (log, index, ran, stalls) == ("done", 2, ["deck 0", "deck 1", "deck 2"], [0, 1])
    # a stall on the last rung, or any other failure, is raised
    monkeypatch.setattr(fb, "run_deck", lambda *a: (_ for _ in ()).throw(fb.BenchError("Timestep too small")))
    with pytest.raises(fb.BenchError):
        fb.run_rungs(tmp_path, "x", rungs[:1], ("timestep too small",))
    monkeypatch.setattr(fb, "run_deck", lambda *a: (_ for _ in ()).throw(fb.BenchError("unknown subckt")))
    with pytest.raises(fb.BenchError, match="unknown subckt"):
        fb.run_rungs(tmp_path, "x", rungs, ("timestep too small",))


PAUSED_DECK = """* rc, source held until the bench places it
V1 a 0 PULSE(0 1 1 10p 10p 0.5n 1n)
R1 a b 1k
C1 b 0 0.1p
.save v(a) v(b)
.control
set filetype=binary
stop when time > 2n
tran 1p 20n 0 1p uic
.endc
.end
"""


def test_run_paused_places_a_source_and_stops_where_told(tmp_path):
    fb.write_spiceinit(tmp_path)
    ends = []

    def on_pause(raw):
        vectors = fb.read_raw(raw)
        ends.append(vectors["time"][-1])
        if len(ends) == 1:
            return ["alter @v1[pulse] = [ 0 1 3n 10p 10p 0.5n 1n ]"], 5.0000004e-9
        return None

    log = fb.run_paused(tmp_path, "rc", PAUSED_DECK, "v(a) v(b)", on_pause)
    assert any(line.strip() == fb.DONE_MARK for line in log.splitlines())
    assert ends[0] == pytest.approx(2e-9, abs=5e-12) and ends[1] == pytest.approx(5e-9, abs=5e-12)
    # the pause comes after the time asked for, to its last digit
    assert ends[1] > 5.0000004e-9
    assert fb.CPU_SECONDS[str(tmp_path / "rc.sp")] > 0
    vectors = fb.read_raw(tmp_path / "rc.raw")
    # the source stayed low until the pause placed its first edge at 3 ns, 5 ps to half swing
    edges = fb.crossings(vectors["time"], vectors["v(a)"], 0.5)
    assert edges[0] == pytest.approx(3.005e-9, abs=2e-12) and len(edges) == 2


def test_run_paused_runs_to_the_end_and_fails_a_broken_deck(tmp_path):
    fb.write_spiceinit(tmp_path)
    ends = []

    def resume_once(raw):
        ends.append(fb.read_raw(raw)["time"][-1])
        return ([], None) if len(ends) == 1 else None

    fb.run_paused(tmp_path, "rc", PAUSED_DECK, "v(a) v(b)", resume_once)
    assert ends == pytest.approx([2e-9, 20e-9], rel=1e-2)
    with pytest.raises(fb.BenchError, match="unknown subckt"):
        fb.run_paused(tmp_path, "broken", PAUSED_DECK.replace("R1 a b 1k", "X1 a b nosuch"),
                      "v(a) v(b)", lambda raw: None)
