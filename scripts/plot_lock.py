#!/usr/bin/env python3
"""Plot the typical-corner lock transient from the loop bench's settling run.

Usage: plot_lock.py RUN_FOLDER OUT.png
RUN_FOLDER is the loop bench's corner folder (build/signoff/flam.sim.loop/spec/loop/tt), whose
loop/settle.raw the bench wrote.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flam_bench as fb  # noqa: E402
import loop_measure as lm  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    vectors = fb.read_raw(folder / "loop" / "settle.raw")
    time = vectors["time"]
    vdd = float(np.max(vectors["v(ref)"]))
    ref = fb.crossings(time, vectors["v(ref)"], vdd / 2)
    divided = fb.crossings(time, vectors["v(clkdiv)"], vdd / 2)
    ref_times, error = lm.pair_edges(ref, divided, 4e-9)
    vtune = vectors["v(vtune)"]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(time * 1e6, vtune, linewidth=0.6)
    top.set_ylabel("vtune (V)")
    bottom.plot(ref_times * 1e6, error * 1e12, ".", markersize=1.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    figure.suptitle("Flam lock at tt, N = 20 + 1/3, transistors (loop bench settling run)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    main()
