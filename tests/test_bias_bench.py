"""The bias bench's measurements on a bias stand-in whose currents rise with known time constants."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flam_bench as fb  # noqa: E402

HEADER = """* tt
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire={{0.15e-15}}
"""

# Sinks that rise as 1 - exp(-(t - delay)/tau) once the supply ramp is over: 90 % at delay + tau ln 10.
STAND_IN = """* bias stand-in with known start-up
.subckt flam_bias vdd vss en iu_cp iu_ring vlo vmid vhi vwl vwh
Bcp iu_cp vss I = {cp_scale}*4u*(time > 20n)*(1 - exp(-(time - 20n)/{cp_tau}))*(v(en) > 0.35)
Bring iu_ring vss I = 10u*(time > 20n)*(1 - exp(-(time - 20n)/{ring_tau}))*(v(en) > 0.35)
Elo vlo vss vdd vss {{2/7}}
Emid vmid vss vdd vss 0.5
Ehi vhi vss vdd vss {{5/7}}
Ewl vwl vss vdd vss 0.3
Ewh vwh vss vdd vss 0.7
Rp pbias vss 1k
Rn nbias vss 1k
Rs sink_gate vss 1k
.ends flam_bias
"""


def run_bench(tmp_path, cp_tau, ring_tau, cp_scale=1.0):
    pdk = subprocess.run(["bash", "-c", "echo ${PDK_ROOT:-/opt/pdk}"], capture_output=True,
                         text=True).stdout.strip()
    fb.write_spiceinit(tmp_path)
    deck = (ROOT / "benches" / "bias.sp").read_text().split("\n", 1)[1]
    text = ("* bias bench on a stand-in\n" + HEADER.format(pdk=pdk)
            + STAND_IN.format(cp_tau=cp_tau, ring_tau=ring_tau, cp_scale=cp_scale) + deck)
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = fb.log_values(result.stdout)
    if "startup_ns" not in values:
        raise fb.BenchError("the bench printed no start-up time")
    return values


@pytest.mark.parametrize("cp_tau, ring_tau, expected", [
    ("10n", "5n", 20 + 10 * 2.302585),
    ("5n", "10n", 20 + 10 * 2.302585),
    ("20n", "5n", 20 + 20 * 2.302585),
])
def test_startup_is_the_slower_sink(tmp_path, cp_tau, ring_tau, expected):
    values = run_bench(tmp_path, cp_tau, ring_tau)
    assert values["startup_ns"] == pytest.approx(expected, abs=0.3)
    assert abs(values["iu_cp_err_pct"]) < 0.5 and abs(values["iu_ring_err_pct"]) < 0.5


def test_current_error_sign(tmp_path):
    values = run_bench(tmp_path, "5n", "5n", cp_scale=1.05)
    assert values["iu_cp_err_pct"] == pytest.approx(5, abs=0.3)


def test_dead_sink_counts_as_the_whole_run(tmp_path):
    values = run_bench(tmp_path, "5n", "5n", cp_scale=0.0)
    assert values["startup_ns"] == pytest.approx(400, abs=1)
