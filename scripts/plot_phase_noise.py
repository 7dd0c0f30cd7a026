#!/usr/bin/env python3
"""Phase noise by source from a model bench run's phase_noise.txt, as a small PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    path = Path(source)
    if path.is_dir():
        path = path / "model" / "phase_noise.txt"
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        sys.exit(f"{path}: no header line")
    corner, rest = lines[0][2:].split(" ", 1)
    carrier, names = rest.split(": ", 1)
    names = names.split(", ")[1:]
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        sys.exit(f"{path}: {data.shape} columns for {len(names)} sources")
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for index, name in enumerate(names, 1):
        axes.semilogx(data[:, 0], 10 * np.log10(data[:, index] / 2), label=name)
    axes.semilogx(data[:, 0], 10 * np.log10(data[:, 1:].sum(axis=1) / 2), "k--", linewidth=1, label="sum of these")
    # the modulator falls far below the others near the carrier
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -170))
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"estimate from sensitivities and device noise (model), {corner}, "
                   f"{float(carrier.split()[0]) / 1e9:.3f} GHz", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_phase_noise.py RUN_FOLDER_OR_FILE OUT.png")
    main(sys.argv[1], sys.argv[2])
