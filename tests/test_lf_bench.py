"""The filter deck's measurements on a filter stand-in with a known settling time and switch."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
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

# In calibration vtune follows the selected level through 1 kOhm and {cap}: from a 0.3 V step
# it is within 1 mV after tau ln(300). Running, vtune hangs off R3 through a {switch} Ohm switch.
STAND_IN = """* filter stand-in
.subckt flam_lf vdd vss vctrl vtune cal_lo cal_mid cal_hi vlo vmid vhi
R1 vctrl c1_top 5.5k
C1 c1_top vss 44p
R3 vctrl r3_end 8.8k
Bcal level vss V = (v(cal_lo) > 0.35) ? v(vlo) : ((v(cal_hi) > 0.35) ? v(vhi) : v(vmid))
Bdrive vtune vss I = ((v(cal_lo) > 0.35) + (v(cal_mid) > 0.35) + (v(cal_hi) > 0.35)) * (v(vtune) - v(level)) / 1k
Bswitch r3_end vtune I = ((v(cal_lo) + v(cal_mid) + v(cal_hi)) < 0.35) * (v(r3_end) - v(vtune)) / {switch}
C3 vtune vss {cap}
Rleak vctrl vss {leak}
.ends flam_lf
"""


def run_deck(tmp_path, cap="2p", switch=500, leak="350Meg"):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    fb.write_spiceinit(tmp_path)
    cells = (ROOT / "blocks" / "flam_bias.sp").read_text()
    deck = (ROOT / "benches" / "lf.sp").read_text().split("\n", 1)[1]
    text = ("* filter deck on a stand-in\n" + HEADER.format(pdk=pdk) + cells
            + STAND_IN.format(cap=cap, switch=switch, leak=leak) + deck)
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    return fb.log_values(result.stdout)


def test_settling_switch_and_leakage(tmp_path):
    values = run_deck(tmp_path)
    expected = 2.0 * np.log(300e-3 / 1e-3)
    assert values["tran_complete"] == 1 and values["dc_complete"] == 1
    assert values["cal_lo_settle_ns"] == pytest.approx(expected, abs=0.6)
    assert values["cal_hi_settle_ns"] == pytest.approx(expected, abs=0.6)
    assert values["switch_ron_max_ohm"] == pytest.approx(500, rel=0.02)
    # 0.5 V across 350 MOhm at the top of the sweep
    assert values["leak_max_na"] == pytest.approx(0.5 / 350e6 * 1e9, rel=0.05)


def test_slower_filter_reads_slower(tmp_path):
    values = run_deck(tmp_path, cap="4p", switch=1000)
    assert values["cal_lo_settle_ns"] == pytest.approx(4.0 * np.log(300), abs=1.0)
    assert values["switch_ron_min_ohm"] == pytest.approx(1000, rel=0.02)
