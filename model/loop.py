"""The linear loop: open-loop gain, crossover and margin over N and lock points, and the pump table."""

import cmath
import math
from dataclasses import dataclass

from scipy.optimize import brentq

from .params import CODES, REFERENCE_HZ, WINDOW

# calibration leaves the band within half a step and one count (25 MHz) of the target
COUNT_HZ = 25e6
DRIFT = 0.03
FC_TARGET_HZ = 3.5e6
NOMINAL_UNIT_A = 20e-6 / 8


@dataclass
class LoopGain:
    """G(s) = Icp/(2 pi) Z(s) 2 pi Kvco/(N s) exp(-s D) / (1 + s tau_x).

    Z is the filter with the ring's varactors on vctrl: 1/(Y(s) + s Cvar) with Y the admittance of the
    filter and idle pump, by default (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))) with C2
    counting the varactors. D is half a reference period for the PFD's sampling plus the latency, and
    g, tau_p and tau_z the transistor pump's departure from an ideal one, or in their place the
    transform of its measured step response (pump).
    """

    icp_a: float
    kvco_hz_v: float
    ratio: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    delay_s: float
    extra_pole_s: float = 0.0
    extra_zero_s: float = 0.0
    extra_gain: float = 1.0
    admittance: object = None
    varactor_f: float = 0.0
    pump: object = None

    def impedance(self, frequency):
        s = 2j * math.pi * frequency
        if self.admittance is None:
            r1, c1, c2 = self.r1_ohm, self.c1_f, self.c2_f
            return (1 + s * r1 * c1) / (s * (c1 + c2 + s * r1 * c1 * c2))
        return 1 / (self.admittance(frequency) + s * self.varactor_f)

    def departure(self, frequency):
        """The transistor pump's charge over the ideal one's at a frequency."""
        if self.pump is not None:
            return self.pump(frequency)
        s = 2j * math.pi * frequency
        return self.extra_gain * (1 + s * self.extra_zero_s) / (1 + s * self.extra_pole_s)

    def magnitude(self, frequency):
        w = 2 * math.pi * frequency
        return abs(self.icp_a * self.kvco_hz_v * self.impedance(frequency) * self.departure(frequency)) / (self.ratio * w)

    def phase_deg(self, frequency):
        w = 2 * math.pi * frequency
        return (math.degrees(cmath.phase(self.impedance(frequency)) + cmath.phase(self.departure(frequency))) - 90
                - math.degrees(w * self.delay_s))

    def value(self, frequency):
        return cmath.rect(self.magnitude(frequency), math.radians(self.phase_deg(frequency)))

    def crossover_hz(self):
        low, high = 1e3, 1e10
        if not self.magnitude(low) > 1 > self.magnitude(high):
            raise ValueError("the loop gain does not cross unity between 1 kHz and 10 GHz")
        return math.exp(brentq(lambda x: math.log(self.magnitude(math.exp(x))), math.log(low), math.log(high),
                               xtol=1e-12))

    def margin_deg(self):
        return 180 + self.phase_deg(self.crossover_hz())


def loop_gain(params, ratio, band, s, vctrl, icp_a=None):
    """The loop gain at a lock point, with the pump at s units (or icp_a) and the gain there."""
    kvco = params.band_law().kvco_mhz_v(band, vctrl) * 1e6
    current = s * params.icp_unit_a if icp_a is None else icp_a
    table = params.admittance() if params.filter_admittance else None
    return LoopGain(current, kvco, ratio, params.r1_ohm, params.c1_f, params.c2_total_f,
                    0.5 / REFERENCE_HZ + params.latency_s, params.extra_pole_s, params.extra_zero_s,
                    params.extra_gain, table, params.vctrl_cap_f,
                    params.pump_transfer() if params.pump_response else None)


def calibrated_band(law, ratio, level):
    """The band whose frequency at the hold level lies nearest the target, as calibration keeps it."""
    target = ratio * REFERENCE_HZ / 1e9
    return min(range(CODES), key=lambda code: abs(law.ghz(code, level) - target))


def band_step_ghz(law, band, level):
    """The larger frequency step to a neighbouring band at the hold level."""
    steps = [abs(law.ghz(band, level) - law.ghz(other, level)) for other in (band - 1, band + 1) if 0 <= other < CODES]
    return max(steps)


def lock_points(params, ratio, drift=DRIFT):
    """Lock points on the calibrated band: at the hold level and step/2 + 25 MHz + drift either side."""
    law = params.band_law()
    band = calibrated_band(law, ratio, params.hold_v)
    middle = law.ghz(band, params.hold_v)
    reach = band_step_ghz(law, band, params.hold_v) / 2 + COUNT_HZ / 1e9 + drift * ratio * REFERENCE_HZ / 1e9
    points = [("mid", middle, params.hold_v)]
    for name, sign in (("low", -1), ("high", 1)):
        ghz = middle + sign * reach
        points.append((name, ghz, law.vctrl_for(band, ghz, params.hold_v)))
    return band, points


def pump_table(params, fc_hz=FC_TARGET_HZ, unit_a=NOMINAL_UNIT_A):
    """Pump scale for each band that puts the crossover at fc_hz with the band at its hold level.

    The table is written against the nominal Icp = 20 uA x s/8 and an ideal pump, so the transistor
    pump's measured unit and lag act on the loop in sweep() and are not compensated here.
    """
    law = params.band_law()
    table = []
    for code in range(CODES):
        ratio = law.ghz(code, params.hold_v) * 1e9 / REFERENCE_HZ
        gain = loop_gain(params, ratio, code, 0, params.hold_v, icp_a=1.0)
        gain.extra_gain, gain.extra_pole_s, gain.extra_zero_s, gain.pump = 1.0, 0.0, 0.0, None

        def excess(current):
            gain.icp_a = current
            return gain.crossover_hz() - fc_hz

        current = brentq(excess, 1e-7, 1e-2, xtol=1e-12)
        table.append(min(max(round(current / unit_a), 1), 31))
    return table


def sweep(params, table, ratios=range(16, 32), drift=DRIFT):
    """Crossover and margin for every N at the three lock points, with the pump scale from table."""
    if len(table) != CODES or not all(isinstance(s, int) and 0 < s < 32 for s in table):
        raise ValueError("a pump table holds 32 scales from 1 to 31")
    rows = []
    for ratio in ratios:
        band, points = lock_points(params, ratio, drift)
        for name, ghz, vctrl in points:
            gain = loop_gain(params, ratio, band, table[band], vctrl)
            rows.append({"ratio": ratio, "band": band, "point": name, "ghz": ghz, "vctrl_v": vctrl,
                         "kvco_mhz_v": gain.kvco_hz_v / 1e6, "s": table[band], "fc_mhz": gain.crossover_hz() / 1e6,
                         "pm_deg": gain.margin_deg(),
                         "inside": int(WINDOW[0] <= vctrl <= WINDOW[1])})
    return rows


def extremes(rows):
    """Least and largest crossover and least margin over the rows, with the row that sets each."""
    if not rows:
        raise ValueError("no lock points")
    low = min(rows, key=lambda row: row["fc_mhz"])
    high = max(rows, key=lambda row: row["fc_mhz"])
    margin = min(rows, key=lambda row: row["pm_deg"])
    return {"bw_min_mhz": low["fc_mhz"], "bw_max_mhz": high["fc_mhz"], "pm_min_deg": margin["pm_deg"],
            "bw_min_at": low, "bw_max_at": high, "pm_min_at": margin}
