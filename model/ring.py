"""The ring's impulse sensitivity from charge kicks, and its time-error noise from node currents.

A charge q put on a node at phase x of the cycle moves every later edge by h(x) q (seconds per
coulomb). A node's noise current i(t), frozen at the cycle's bias points, then moves the edges
at dx/dt = h i, so the ring's free-running time error has the one-sided density

    S_x(f) = [ mean(h^2 S_white) + sum over devices (mean(h sigma_flicker))^2 ] / (2 pi f)^2

where the white part is cyclostationary (the whole ISF counts) and each device's flicker part
is one process whose level follows the bias (only the ISF's mean counts)."""

import numpy as np

from .params import ModelError


def kick_steps(edges, kicks, skip_cycles):
    """The step in edge time that each kick leaves, by least squares.

    edges: rising-edge times of one node; kicks: kick times, rising. The edges follow
    a cubic in n (the period and a slow drift) plus a step after each kick; the first
    skip_cycles edges after a kick (one count, or one for each kick) are left out while the
    ring's swing recovers. Returns the steps (s) and the fit's rms residual."""
    edges, kicks = np.asarray(edges, dtype=float), np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or len(edges) < 8 or np.any(np.diff(edges) <= 0):
        raise ModelError("the kick fit needs eight or more rising edges in order")
    if len(kicks) == 0 or np.any(np.diff(kicks) <= 0):
        raise ModelError("the kicks must be one or more rising times")
    if kicks[0] <= edges[2] or kicks[-1] >= edges[-3]:
        raise ModelError("every kick must have edges before and after it")
    period = np.median(np.diff(edges))
    n = np.round((edges - edges[0]) / period)
    if np.any(np.diff(n) != 1):
        # a kicked edge lands far from its slot only if the ring lost a cycle
        n = np.arange(len(edges), dtype=float)
    skips = np.broadcast_to(np.asarray(skip_cycles, dtype=int), kicks.shape)
    keep = np.ones(len(edges), dtype=bool)
    after = np.searchsorted(edges, kicks)
    for index, skip in zip(after, skips):
        keep[index:index + skip] = False
    scaled = n / n[-1]
    columns = [np.ones(len(edges)), n, scaled ** 2, scaled ** 3]
    columns += [(np.arange(len(edges)) >= index).astype(float) for index in after]
    bounds = np.concatenate([after, [len(edges)]])
    if any(np.count_nonzero(keep[start:stop]) < 2 for start, stop in zip(bounds[:-1], bounds[1:])):
        raise ModelError("two kicks leave too few edges between them for the fit")
    design = np.column_stack(columns)[keep]
    solution, *_ = np.linalg.lstsq(design, edges[keep], rcond=None)
    residual = edges[keep] - design @ solution
    return solution[4:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(edges, kicks):
    """Each kick's place in its cycle, 0 to 1 from the rising edge before it."""
    edges, kicks = np.asarray(edges, dtype=float), np.asarray(kicks, dtype=float)
    before = np.searchsorted(edges, kicks) - 1
    if np.any(before < 0) or np.any(before + 1 >= len(edges)):
        raise ModelError("a kick lies outside the edges")
    return (kicks - edges[before]) / (edges[before + 1] - edges[before])


def periodic_interp(x, xp, fp):
    """Linear interpolation of samples over one cycle (phases 0 to 1), wrapping at the ends."""
    xp, fp = np.asarray(xp, dtype=float) % 1.0, np.asarray(fp, dtype=float)
    if len(xp) < 2 or xp.shape != fp.shape:
        raise ModelError("the sensitivity needs two or more samples, each with a phase")
    order = np.argsort(xp)
    xp, fp = xp[order], fp[order]
    return np.interp(np.asarray(x, dtype=float) % 1.0, np.concatenate([xp - 1, xp, xp + 1]),
                     np.concatenate([fp, fp, fp]))


def time_noise(f, sensitivity, currents, white_index=-1):
    """Free-running time-error density (s^2/Hz) of one node.

    f: frequencies (Hz) of the currents; sensitivity: h at each bias point (s/C);
    currents: densities (A^2/Hz) shaped (bias points, devices, frequencies), each device's
    current into the node; the white floor of each is its value at f[white_index]."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(sensitivity, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 3 or currents.shape[0] != len(h) or currents.shape[2] != len(f):
        raise ModelError("the currents need one density per bias point, device and frequency")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(h))) or np.any(currents < 0):
        raise ModelError("a noise current or sensitivity is negative or not a number")
    white = currents[:, :, white_index]
    flicker = np.sqrt(np.clip(currents - white[:, :, None], 0, None))
    white_part = np.mean(h ** 2 * white.sum(axis=1))
    flicker_part = np.sum(np.mean(h[:, None, None] * flicker, axis=0) ** 2, axis=0)
    return (white_part + flicker_part) / (2 * np.pi * f) ** 2
