"""Measured parameters of one corner, and the ring's band law built from them."""

import bisect
import dataclasses
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator

FORMAT = "blequa-loop-params-1"
REFERENCE_HZ = 100e6
CODES = 32
WINDOW = (0.3, 0.9)


class ParamsError(ValueError):
    pass


@dataclass
class LoopParams:
    """One corner's loop parameters in SI units, except the band table in GHz.

    f_ghz[i][j] is the ring's frequency at code codes[i] and control voltage vctrl_points[j].
    c2_f is the filter's own C2 with the pump's output, vctrl_cap_f the ring's varactors on
    vctrl, so the loop sees C2 = c2_f + vctrl_cap_f. filter_admittance, where given, is the
    measured admittance of the filter and the idle pump at vctrl (freq_hz, g_s, b_s), without the
    varactors; the linear loop then takes it in place of R1, C1 and C2. extra_gain, extra_pole_s and
    extra_zero_s describe how the transistor pump's charge follows a phase error, as
    extra_gain (1 + s extra_zero_s) / (1 + s extra_pole_s) on the ideal Icp times the error.
    pump_response, where given, is the measured charge of each reference period after a step of the
    phase error, over the ideal Icp times the error; the linear loop then takes its transform in
    place of that fit, and the plant keeps the fit.
    """

    corner: str
    codes: list
    vctrl_points: list
    f_ghz: list
    vctrl_cap_f: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    icp_unit_a: float
    pump_low_v: float
    pump_high_v: float
    pfd_overlap_s: float
    latency_s: float
    window_threshold_s: float = 300e-12
    slip_threshold_s: float = 2.5e-9
    hold_v: float = 0.6
    edge_low_v: float = 0.3
    edge_high_v: float = 0.9
    hold_tau_s: float = 16e-9
    extra_gain: float = 1.0
    extra_pole_s: float = 0.0
    extra_zero_s: float = 0.0
    pump_response: list = field(default_factory=list)
    gain_sign: int = 1
    filter_admittance: dict = field(default_factory=dict)
    noise: dict = field(default_factory=dict)
    source: str = ""

    def __post_init__(self):
        self.validate()

    @property
    def c2_total_f(self):
        return self.c2_f + self.vctrl_cap_f

    def validate(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParamsError("corner must be a name")
        codes = _integers(self.codes, "codes")
        if len(codes) < 2 or codes != sorted(set(codes)) or codes[0] < 0 or codes[-1] >= CODES:
            raise ParamsError(f"codes must rise strictly within 0 to {CODES - 1}, got {self.codes}")
        if codes[0] != 0 or codes[-1] != CODES - 1:
            raise ParamsError("the band table must include codes 0 and 31, so that no code is extrapolated")
        points = _reals(self.vctrl_points, "vctrl_points")
        if len(points) < 2 or np.any(np.diff(points) <= 0):
            raise ParamsError(f"vctrl_points must rise strictly, got {self.vctrl_points}")
        table = np.asarray(self.f_ghz, dtype=float) if _nested(self.f_ghz) else None
        if table is None or table.shape != (len(codes), len(points)):
            raise ParamsError(f"f_ghz must be {len(codes)} rows of {len(points)} frequencies")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ParamsError("f_ghz holds a frequency that is not a positive number")
        for name in ("vctrl_cap_f", "r1_ohm", "c1_f", "c2_f", "icp_unit_a", "pfd_overlap_s", "window_threshold_s",
                     "slip_threshold_s", "hold_tau_s", "extra_gain"):
            if not _real(getattr(self, name)) or getattr(self, name) <= 0:
                raise ParamsError(f"{name} must be a positive number, got {getattr(self, name)!r}")
        for name in ("pump_low_v", "pump_high_v", "latency_s", "hold_v", "edge_low_v", "edge_high_v", "extra_pole_s",
                     "extra_zero_s"):
            if not _real(getattr(self, name)) or getattr(self, name) < 0:
                raise ParamsError(f"{name} must be a number of at least 0, got {getattr(self, name)!r}")
        if self.pump_response:
            response = _reals(self.pump_response, "pump_response")
            if response.size < 4:
                raise ParamsError("pump_response needs at least four periods")
        if self.extra_zero_s and not self.extra_pole_s:
            raise ParamsError("an extra zero needs its extra pole")
        if not self.window_threshold_s < self.slip_threshold_s:
            raise ParamsError("the slip threshold must lie above the window threshold")
        if not self.pump_low_v < self.pump_high_v:
            raise ParamsError("the pump's compliance range is empty")
        if self.gain_sign not in (1, -1):
            raise ParamsError("gain_sign must be +1 or -1")
        slopes = np.sign(table[:, -1] - table[:, 0])
        if np.any(slopes != self.gain_sign):
            raise ParamsError("the band table's slope over vctrl disagrees with gain_sign")
        if not isinstance(self.noise, dict) or not isinstance(self.source, str):
            raise ParamsError("noise must be a mapping and source a string")
        if self.filter_admittance:
            record = self.filter_admittance
            if not isinstance(record, dict) or set(record) != {"freq_hz", "g_s", "b_s"}:
                raise ParamsError("filter_admittance holds freq_hz, g_s and b_s")
            columns = [_reals(record[name], name) for name in ("freq_hz", "g_s", "b_s")]
            if len({column.size for column in columns}) != 1 or columns[0].size < 2:
                raise ParamsError("filter_admittance's columns differ in length")
            if np.any(np.diff(columns[0]) <= 0) or columns[0][0] <= 0 or np.any(columns[2] <= 0):
                raise ParamsError("filter_admittance needs rising frequencies and a capacitive admittance")

    def pump_transfer(self):
        """Transform of the pump's step response at a frequency, the last period held from then on."""
        steps = np.diff(np.concatenate([[0.0], np.asarray(self.pump_response, dtype=float)]))
        counts = np.arange(steps.size)
        return lambda frequency: complex(np.sum(steps * np.exp(-2j * np.pi * frequency * counts / REFERENCE_HZ)))

    def admittance(self):
        """Admittance of the filter and idle pump at a frequency, from the table or from R1, C1 and C2."""
        if not self.filter_admittance:
            r1, c1, c2 = self.r1_ohm, self.c1_f, self.c2_f
            return lambda frequency: (1j * 2 * math.pi * frequency * c2
                                      + 1j * 2 * math.pi * frequency * c1 / (1 + 1j * 2 * math.pi * frequency * r1 * c1))
        axis = np.log(self.filter_admittance["freq_hz"])
        conductance = np.asarray(self.filter_admittance["g_s"], dtype=float)
        capacitance = np.asarray(self.filter_admittance["b_s"], dtype=float) / (2 * np.pi * np.exp(axis))

        def interpolated(frequency):
            position = math.log(frequency)
            return complex(np.interp(position, axis, conductance),
                           2 * math.pi * frequency * np.interp(position, axis, capacitance))

        return interpolated

    # band law

    def band_law(self):
        return BandLaw(self.codes, self.vctrl_points, self.f_ghz)

    # files

    def to_dict(self):
        return {"format": FORMAT} | dataclasses.asdict(self)

    def save(self, path):
        text = json.dumps(self.to_dict(), indent=1, default=_plain)
        # lists of plain values on one line each
        text = re.sub(r"\[\s*([^\[\]{}]*?)\s*\]", lambda match: "[" + re.sub(r"\s*\n\s*", " ", match.group(1)) + "]", text)
        Path(path).write_text(text + "\n")

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict) or data.get("format") != FORMAT:
            raise ParamsError(f"not a {FORMAT} record")
        names = {item.name for item in dataclasses.fields(cls)}
        unknown = set(data) - names - {"format"}
        if unknown:
            raise ParamsError(f"unknown fields: {', '.join(sorted(unknown))}")
        missing = {item.name for item in dataclasses.fields(cls)
                   if item.default is dataclasses.MISSING and item.default_factory is dataclasses.MISSING} - set(data)
        if missing:
            raise ParamsError(f"missing fields: {', '.join(sorted(missing))}")
        return cls(**{name: value for name, value in data.items() if name != "format"})

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ParamsError(f"can't read {path}: {error}") from None
        return cls.from_dict(data)

    # synthetic laws

    @classmethod
    def from_law(cls, alpha, f0_ghz, span, gain_sign=1, corner="law", **values):
        """Parameters of a ring whose period is linear in code, T(code) = (alpha + code) / (alpha f0).

        span is the fractional frequency range over the control window, (f(0.9) - f(0.3)) / f(0.6),
        and the gain is flat over the window. Every other parameter takes the planned value unless given.
        """
        if not (_real(alpha) and alpha > 0 and _real(f0_ghz) and f0_ghz > 0 and _real(span) and 0 < span < 1):
            raise ParamsError("a band law needs alpha > 0, f0_ghz > 0 and 0 < span < 1")
        if gain_sign not in (1, -1):
            raise ParamsError("gain_sign must be +1 or -1")
        points = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
        codes = list(range(CODES))
        table = [[f0_ghz * alpha / (alpha + code) * (1 + gain_sign * span * (volts - 0.6) / 0.6) for volts in points]
                 for code in codes]
        planned = dict(vctrl_cap_f=0.4e-12, r1_ohm=17e3, c1_f=12.5e-12, c2_f=0.12e-12, icp_unit_a=2.5e-6,
                       pump_low_v=0.25, pump_high_v=0.95, pfd_overlap_s=0.8e-9, latency_s=1e-9,
                       source=f"band law alpha={alpha:g} f0={f0_ghz:g} GHz span={span:g} sign={gain_sign:+d}")
        return cls(corner=corner, codes=codes, vctrl_points=points, f_ghz=table, gain_sign=gain_sign,
                   **(planned | values))


class BandLaw:
    """The ring's frequency at any code and control voltage.

    Between fitted codes the period is interpolated (monotone cubic in code), since the period is close
    to linear in code. Along vctrl each code is a cubic spline through its points, extended by straight
    lines with the end slopes outside them.
    """

    def __init__(self, codes, points, f_ghz):
        codes = np.asarray(codes, dtype=float)
        self.points = np.asarray(points, dtype=float)
        periods = 1 / np.asarray(f_ghz, dtype=float)
        if len(codes) == CODES:
            full = periods
        else:
            full = PchipInterpolator(codes, periods, axis=0)(np.arange(CODES))
        self.table = 1 / full
        self.splines = []
        for row in self.table:
            if len(self.points) >= 4:
                spline = CubicSpline(self.points, row, bc_type="not-a-knot")
                coefficients = spline.c.T.tolist()
            elif len(self.points) == 3:
                quadratic = np.polyfit(self.points - self.points[0], row, 2)
                coefficients = [[0.0, quadratic[0], quadratic[1], quadratic[2]],
                                [0.0, quadratic[0], 2 * quadratic[0] * (self.points[1] - self.points[0]) + quadratic[1],
                                 np.polyval(quadratic, self.points[1] - self.points[0])]]
            else:
                slope = (row[1] - row[0]) / (self.points[1] - self.points[0])
                coefficients = [[0.0, 0.0, slope, row[0]]]
            self.splines.append([[float(value) for value in piece] for piece in coefficients])
        self.knots = [float(value) for value in self.points]
        self.ends = [(self._inner(code, self.knots[0]), self._inner_slope(code, self.knots[0]),
                      self._inner(code, self.knots[-1]), self._inner_slope(code, self.knots[-1])) for code in range(CODES)]

    def _piece(self, code, volts):
        index = min(max(bisect.bisect_right(self.knots, volts) - 1, 0), len(self.splines[code]) - 1)
        return self.splines[code][index], volts - self.knots[index]

    def _inner(self, code, volts):
        (a, b, c, d), x = self._piece(code, volts)
        return ((a * x + b) * x + c) * x + d

    def _inner_slope(self, code, volts):
        (a, b, c, _), x = self._piece(code, volts)
        return (3 * a * x + 2 * b) * x + c

    def ghz(self, code, volts):
        """Frequency in GHz; scalar and fast, for the time-step plant."""
        low, low_slope, high, high_slope = self.ends[code]
        if volts < self.knots[0]:
            value = low + low_slope * (volts - self.knots[0])
        elif volts > self.knots[-1]:
            value = high + high_slope * (volts - self.knots[-1])
        else:
            value = self._inner(code, volts)
        # a straight extension can't stop the ring
        return max(value, self.floor_ghz(code))

    def quadratic(self, code):
        """(a, b, c) of f = a x^2 + b x + c in GHz with x = volts - the middle level, for a law of three levels."""
        if len(self.knots) != 3:
            raise ParamsError("only a law of three control levels is one quadratic a code")
        _, a, b, c = self.splines[code][1]
        return a, b, c

    def floor_ghz(self, code):
        low, _, high, _ = self.ends[code]
        return 0.05 * min(low, high)

    def kvco_mhz_v(self, code, volts):
        """Gain df/dvctrl in MHz/V, signed."""
        if volts < self.knots[0]:
            return self.ends[code][1] * 1e3
        if volts > self.knots[-1]:
            return self.ends[code][3] * 1e3
        return self._inner_slope(code, volts) * 1e3

    def vctrl_for(self, code, ghz, start=0.6):
        """Control voltage at which the code runs at ghz, by Newton's method from start."""
        volts = start
        for _ in range(60):
            slope = self.kvco_mhz_v(code, volts) / 1e3
            if slope == 0:
                break
            step = (self.ghz(code, volts) - ghz) / slope
            volts -= max(min(step, 0.5), -0.5)
            if abs(step) < 1e-9 and -0.5 < volts < 2.0:
                return volts
        raise ParamsError(f"code {code} never reaches {ghz:.4f} GHz")


def _real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _reals(values, name):
    if not isinstance(values, (list, tuple)) or not all(_real(value) for value in values):
        raise ParamsError(f"{name} must be a list of numbers")
    return np.asarray(values, dtype=float)


def _integers(values, name):
    if not isinstance(values, (list, tuple)) or not all(isinstance(value, int) and not isinstance(value, bool)
                                                       for value in values):
        raise ParamsError(f"{name} must be a list of integers")
    return list(values)


def _nested(rows):
    return isinstance(rows, (list, tuple)) and all(isinstance(row, (list, tuple)) and all(_real(value) for value in row)
                                                   for row in rows)


def _plain(value):
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, np.ndarray):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} can't be written as JSON")
