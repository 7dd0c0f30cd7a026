"""Loop parameters of one corner, as the model takes them from the block runs."""

import bisect
from dataclasses import dataclass, field, replace

import numpy as np

F_REF = 250e6
T_REF = 1 / F_REF


class ModelError(ValueError):
    """Parameters or a record the model can't use."""


@dataclass(frozen=True)
class Filter:
    """flam_lf: R1 and C1 in series from vctrl, C2 on vctrl, R3 to vtune, C3 on vtune."""

    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        for name in ("r1", "c1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ModelError(f"filter {name} = {value} is not a positive value")

    def state_space(self):
        """x = (vctrl, c1_top, vtune), x' = A x + b i, with i the current into vctrl."""
        g1, g3 = 1 / self.r1, 1 / self.r3
        a = np.array([[-(g1 + g3) / self.c2, g1 / self.c2, g3 / self.c2],
                      [g1 / self.c1, -g1 / self.c1, 0.0],
                      [g3 / self.c3, 0.0, -g3 / self.c3]])
        b = np.array([1 / self.c2, 0.0, 0.0])
        return a, b

    def impedance(self, s):
        """vtune over the pump's current, at complex frequencies s."""
        s = np.asarray(s, dtype=complex)
        z_zero = self.r1 + 1 / (s * self.c1)
        z_ctrl = 1 / (s * self.c2 + 1 / z_zero + s * self.c3 / (1 + s * self.r3 * self.c3))
        return z_ctrl / (1 + s * self.r3 * self.c3)


@dataclass(frozen=True)
class Pump:
    """Up and down currents (A) against vctrl, the offset sink and the PFD's reset pulse.

    The sink takes sink_current for sink_width after each reference edge, so the loop locks
    with the reference leading by t_off = sink_width sink_current / Icp."""

    grid: tuple
    up: tuple
    dn: tuple
    reset_pulse: float = 55e-12
    sink_current: float = 0.0
    sink_width: float = 0.0
    leakage: float = 0.0

    def __post_init__(self):
        grid, up, dn = (np.asarray(v, dtype=float) for v in (self.grid, self.up, self.dn))
        if grid.ndim != 1 or len(grid) < 2 or up.shape != grid.shape or dn.shape != grid.shape:
            raise ModelError("the pump's curves need one current of each kind per grid point")
        if np.any(np.diff(grid) <= 0):
            raise ModelError("the pump's grid must rise")
        if np.any(up <= 0) or np.any(dn <= 0) or not np.all(np.isfinite(up + dn)):
            raise ModelError("a pump current is zero, negative or not a number")
        if self.reset_pulse < 0 or self.sink_width < 0 or self.sink_current < 0:
            raise ModelError("reset pulse and sink must not be negative")
        # plain floats for the event run's interpolation
        object.__setattr__(self, "_table", tuple(tuple(float(value) for value in values)
                                                 for values in (grid, up, dn)))

    @classmethod
    def flat(cls, icp, mismatch=0.0, **kwargs):
        """A pump of mean current icp whose up exceeds dn by `mismatch` of the mean."""
        up, dn = icp * (1 + mismatch / 2), icp * (1 - mismatch / 2)
        return cls(grid=(0.0, 1.0), up=(up, up), dn=(dn, dn), **kwargs)

    def currents(self, vctrl):
        """Up and down currents at vctrl, linear between grid points and held beyond the ends."""
        grid, up, dn = self._table
        if vctrl <= grid[0]:
            return up[0], dn[0]
        if vctrl >= grid[-1]:
            return up[-1], dn[-1]
        index = bisect.bisect_right(grid, vctrl) - 1
        share = (vctrl - grid[index]) / (grid[index + 1] - grid[index])
        return (up[index] + share * (up[index + 1] - up[index]),
                dn[index] + share * (dn[index + 1] - dn[index]))

    def icp(self, vctrl):
        up, dn = self.currents(vctrl)
        return (up + dn) / 2

    def offset_time(self, vctrl):
        return self.sink_width * self.sink_current / self.icp(vctrl)

    def with_mismatch(self, mismatch):
        """The same mean current with up and dn split by `mismatch` of the mean."""
        mean = (np.asarray(self.up) + np.asarray(self.dn)) / 2
        return replace(self, up=tuple(mean * (1 + mismatch / 2)), dn=tuple(mean * (1 - mismatch / 2)))

    def scaled(self, factor):
        return replace(self, up=tuple(np.asarray(self.up) * factor),
                       dn=tuple(np.asarray(self.dn) * factor),
                       sink_current=self.sink_current * factor)


@dataclass(frozen=True)
class Ring:
    """The ring in its band, linear about the lock point: f = f_lock + kvco (vtune - v_lock)."""

    f_lock: float
    v_lock: float
    kvco: float

    def __post_init__(self):
        if not (self.f_lock > 0 and self.kvco > 0):
            raise ModelError("ring frequency and gain must be positive")


@dataclass(frozen=True)
class Loop:
    """One channel's loop: ratio N + K/M, its ring, pump and filter."""

    ratio: float
    ring: Ring
    pump: Pump
    filter: Filter
    divider_delay: float = 0.0
    f_ref: float = F_REF
    extra: dict = field(default_factory=dict, compare=False)

    def icp(self):
        return self.pump.icp(self.ring.v_lock)
