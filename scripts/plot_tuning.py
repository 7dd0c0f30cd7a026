#!/usr/bin/env python3
"""Plot the ring's tuning curves at one corner: f against vtune for a few bands.

Usage: plot_tuning.py RUN_FOLDER OUT.png
RUN_FOLDER is a vco bench corner folder (build/signoff/flam.sim.vco/spec/vco/tt) whose
header.spice and cells.spice signoff wrote; the sweep runs in RUN_FOLDER/tuning.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flam_bench as fb  # noqa: E402
import vco  # noqa: E402

BANDS = (0, 4, 8, 12, 16, 20, 24, 28, 31)
VTUNE = np.linspace(0.2, 0.5, 7)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
    header, cells = folder / "header.spice", folder / "cells.spice"
    vdd = fb.corner_params(header.read_text())["vdd"]
    work = folder / "tuning"
    work.mkdir(exist_ok=True)
    fb.write_spiceinit(work)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for band in BANDS:
        guess = 5e9
        curve = []
        for value in VTUNE:
            frequency, _ = vco.measure(work, header, cells, vdd, band, value, guess, 2e-9)
            curve.append(frequency)
            guess = frequency
        axes.plot(VTUNE, np.array(curve) / 1e9, marker=".", label=f"band {band}")
    axes.axhspan(4.0, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title("Flam ring tuning curves at tt (transistors, vco bench netlist)", fontsize=9)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    main()
