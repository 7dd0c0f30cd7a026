"""The analog side of Flam as the control logic sees it: ring, filter, pump, divider and vmon."""

from dataclasses import dataclass, field, replace

BANDS = 32
F_REF = 250e6
T_REF = 1 / F_REF


def band_table(f_top, span):
    """Ring frequency of every band at vmid, for a bank of equal capacitor steps.

    f(b) = f_top / (1 + a (31 - b)), with a set so that f(31) / f(0) = span, so the steps grow
    towards the fast end as the switched capacitance shrinks against the fixed part.
    """
    a = (span - 1) / (BANDS - 1)
    return [f_top / (1 + a * (BANDS - 1 - b)) for b in range(BANDS)]


@dataclass
class Parameters:
    """What the logic depends on. The table and gains can come from the block benches."""

    bands: list = field(default_factory=lambda: band_table(8.9e9, 3.7))
    gain: float = 0.4                 # Kvco / f, per volt
    drift: float = 0.0                # df / f per kelvin at fixed band and vtune
    vdd: float = 0.7
    icp_unit: float = 50e-6 / 12      # Icp = icp_unit (8 + t)
    r1: float = 6.7e3
    c1: float = 36e-12
    t_off: float = 0.8e-9             # static phase offset set by the pump's sink
    low_offset: float = 0.0           # vmon comparator offsets, V
    high_offset: float = 0.0
    hysteresis: float = 5e-3
    ring_starts: bool = True

    @property
    def vlo(self):
        return self.vdd * 2 / 7

    @property
    def vmid(self):
        return self.vdd / 2

    @property
    def vhi(self):
        return self.vdd * 5 / 7

    @property
    def vwl(self):
        return self.vdd * 3 / 10

    @property
    def vwh(self):
        return self.vdd * 7 / 10


def typical(**changes):
    return replace(Parameters(), **changes)


def slow(**changes):
    """The slow corner: the passives make the ring 0.74 times as fast, and the top step is 7.2 %."""
    return replace(Parameters(bands=band_table(0.74 * 8.9e9, 1 + 31 * 0.072)), **changes)


@dataclass
class Controls:
    en: int = 0
    en_pfd: int = 0
    close: int = 0
    band: int = 16
    trim: int = 4
    cal_lo: int = 0
    cal_mid: int = 1
    cal_hi: int = 0


class PlantError(RuntimeError):
    """Controls that the analog blocks must never see."""


class Plant:
    """The loop one divided edge at a time.

    While a cal line is high, vtune is driven to its level and C1 held at vmid. While the phase
    detector is enabled and the loop closed, each divided edge is paired with a reference edge;
    the pump gives Icp (lag - t_off) of charge, which C1 integrates and R1 turns into a
    proportional step for the next cycle. A lag beyond a whole period is a cycle slip. With the
    loop open and no cal line, vtune holds.
    """

    def __init__(self, parameters, temperature=25.0):
        self.p = parameters
        self.temperature = temperature
        self.calibration_temperature = temperature
        self.c1_voltage = parameters.vmid
        self.vtune = parameters.vmid
        self.pairing = None
        self.slips = 0
        self.low = 0
        self.high = 0
        self.largest_lag = 0.0

    def frequency(self, band, vtune):
        p = self.p
        if not 0 <= band < BANDS:
            raise PlantError(f"band {band} outside 0..31")
        thermal = 1 + p.drift * (self.temperature - self.calibration_temperature)
        return p.bands[band] * (1 + p.gain * (vtune - p.vmid)) * thermal

    def pump_current(self, trim):
        return self.p.icp_unit * (8 + trim)

    def running(self, controls):
        return bool(controls.en) and self.p.ring_starts

    def divided_edge(self, time, controls):
        """Update the loop at a divided edge at this time (s) and return vtune for the next cycle."""
        p = self.p
        cal = [controls.cal_lo, controls.cal_mid, controls.cal_hi]
        if sum(cal) > 1:
            raise PlantError(f"cal lines {cal} high together short the calibration levels")
        if sum(cal) and controls.close:
            raise PlantError("a cal line is high with the loop closed")

        if sum(cal):
            self.vtune = (p.vlo, p.vmid, p.vhi)[cal.index(1)]
            self.c1_voltage = p.vmid
            self.pairing = None
        elif controls.close and controls.en_pfd:
            if self.pairing is None:
                self.pairing = round((time - p.t_off) / T_REF)
            else:
                self.pairing += 1
            lag = time - self.pairing * T_REF - p.t_off
            if lag > T_REF:
                self.pairing += 1
                self.slips += 1
                lag -= T_REF
            elif lag < -T_REF:
                self.pairing -= 1
                self.slips += 1
                lag += T_REF
            self.largest_lag = max(self.largest_lag, abs(lag))
            charge = self.pump_current(controls.trim) * lag
            self.c1_voltage += charge / p.c1
            self.vtune = self.c1_voltage + p.r1 * charge / T_REF
        else:
            self.pairing = None
        self.vtune = min(max(self.vtune, 0.0), p.vdd)
        self.c1_voltage = min(max(self.c1_voltage, 0.0), p.vdd)
        self._compare()
        return self.vtune

    def _compare(self):
        p = self.p
        level = self.c1_voltage if self.pairing is not None else self.vtune
        low_trip = p.vwl + p.low_offset
        high_trip = p.vwh + p.high_offset
        self.low = int(level < low_trip + (p.hysteresis if self.low else 0.0))
        self.high = int(level > high_trip - (p.hysteresis if self.high else 0.0))

    def period(self, ratio, controls):
        return ratio / self.frequency(controls.band, self.vtune)

    def count(self, band, vtune, ratio, cycles):
        """Divided cycles in a window of this many reference cycles (not rounded)."""
        return cycles * T_REF * self.frequency(band, vtune) / ratio
