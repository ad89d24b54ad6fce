"""Time-step simulation of the loop's analog side, one reference period a call."""

import math
from collections import deque

import numpy as np

from .params import REFERENCE_HZ

GAUSS_NODES, GAUSS_WEIGHTS = (list(map(float, values)) for values in np.polynomial.legendre.leggauss(6))
# longest stretch that one Gauss-Legendre rule spans in the phase integral
QUADRATURE_SPAN = 2e-9
# a pump out of compliance is looked at again after this long
COMPLIANCE_RECHECK = 0.5e-9
PRESCALE = 8
FORCED_RATIO = 16


class Trajectory:
    """v(t) = a + b t + c exp(-rate t) from the start of a segment."""

    __slots__ = ("a", "b", "c", "rate")

    def __init__(self, a, b=0.0, c=0.0, rate=0.0):
        self.a, self.b, self.c, self.rate = a, b, c, rate

    def at(self, t):
        return self.a + self.b * t + (self.c * math.exp(-self.rate * t) if self.c else 0.0)

    def slope(self, t):
        return self.b - (self.rate * self.c * math.exp(-self.rate * t) if self.c else 0.0)


class Segment:
    """Filter and control-line voltages while the pump current and the mode stay the same.

    Free: C2 dv/dt = I - (v - z)/R1 and C1 dz/dt = (v - z)/R1, solved through the total charge
    C2 v + C1 z, which grows as I t, and the difference v - z, which relaxes with R1 C1 C2/(C1 + C2).
    Clamped: out sits at the compliance limit and the C1 node charges towards it through R1.
    Held: both nodes relax to the hold level.
    """

    def __init__(self, plant, current, mode, level=0.0):
        r1, c1, c2 = plant.r1, plant.c1, plant.c2
        total = c1 + c2
        v, z = plant.v_out, plant.v_zero
        if mode == "free":
            charge = c2 * v + c1 * z
            final = current * r1 * c1 / total
            rate = total / (r1 * c1 * c2)
            self.out = Trajectory((charge + c1 * final) / total, current / total, c1 * (v - z - final) / total, rate)
            self.zero = Trajectory((charge - c2 * final) / total, current / total, -c2 * (v - z - final) / total, rate)
        elif mode == "clamped":
            self.out = Trajectory(level)
            self.zero = Trajectory(level, 0.0, z - level, 1 / (r1 * c1))
        else:
            rate = 1 / plant.hold_tau
            self.out = Trajectory(level, 0.0, v - level, rate)
            self.zero = Trajectory(level, 0.0, z - level, rate)
        self.ring = self._lagged(self.out, plant.v_lag, plant.extra_pole)
        self.direct = plant.direct

    @staticmethod
    def _lagged(source, start, tau):
        """Response of tau dy/dt + y = source(t) from y(0) = start, as (forced part, free amplitude, tau)."""
        if tau == 0:
            return None
        if source.c and abs(1 - source.rate * tau) < 1e-6:
            tau *= 1 + 1e-3
        gain = 1 / (1 - source.rate * tau) if source.c else 0.0
        forced = Trajectory(source.a - source.b * tau, source.b, source.c * gain, source.rate)
        return forced, start - forced.at(0.0), tau

    def lag_volts(self, t):
        if self.ring is None:
            return self.out.at(t)
        forced, free, tau = self.ring
        return forced.at(t) + free * math.exp(-t / tau)

    def ring_volts(self, t):
        if self.ring is None:
            return self.out.at(t)
        return self.direct * self.out.at(t) + (1 - self.direct) * self.lag_volts(t)


class Plant:
    """The loop's analog side at one corner, advanced one reference period per call of cycle().

    Timing, with period k running from reference edge k to reference edge k + 1:

    - The controls passed to cycle() act from edge k to edge k + 1, as if the logic's flops changed
      exactly on edge k.
    - The PFD takes the reference edge at edge k and a feedback edge whenever the divider has counted
      ratio ring cycles (16 with force2 high, since the logic keeps p at 0 during calibration) since
      the last one. up and dn rise on their own edges, an edge on a side already high is lost, and
      both fall pfd_overlap_s after the later of the two has risen. The pump follows up and dn
      latency_s later, at extra_gain times s units, and stops at its compliance limits. The ring
      follows vctrl through the lag (1 + s extra_zero_s) / (1 + s extra_pole_s) where the
      parameters give one.
    - hold high steers the pump off and pulls out and the C1 node to the hold level (0.6 V, or with
      edge high the window edge chosen by high) with the time constant hold_tau_s.
    - The counter presets to 4N in a period with load high. With gate high and load low it counts
      down on every rising edge of the ring divided by 8 in the period. The q and borrow returned are
      its outputs at edge k + 1, where the logic's flops sample them.
    - window is the PFD's window output from just after edge k + 1 to just after edge k + 2: 1 when
      the last comparison whose reset ended before edge k + 1 had up XOR dn longer than the threshold,
      or when up is still high at edge k + 1. A logic flop on edge k + 2 reads it.
    - slip is the PFD's coarse window, set the same way as window at slip_threshold_s.
    - phase_error_s is dn rise minus up rise (feedback minus reference, positive when feedback lags)
      of the last comparison whose second edge came in period k, or nan if none did.
    - vctrl_v and f_ghz are the control voltage and the ring's frequency at edge k + 1.
    - phase_step(seconds) delays every later reference edge by seconds, so the next period lasts
      10 ns + seconds.
    """

    def __init__(self, params, ratio, vctrl=None, reference_period=1 / REFERENCE_HZ):
        if not isinstance(ratio, int) or not 16 <= ratio <= 31:
            raise ValueError(f"ratio must be an integer from 16 to 31, got {ratio!r}")
        self.params, self.ratio, self.period = params, ratio, reference_period
        self.law = params.band_law()
        self.r1, self.c1, self.c2 = params.r1_ohm, params.c1_f, params.c2_total_f
        self.hold_tau, self.extra_pole = params.hold_tau_s, params.extra_pole_s
        # the lag (1 + s tz)/(1 + s tp) acts on the ring's control as tz/tp of vctrl plus the rest through tp
        self.direct = params.extra_zero_s / params.extra_pole_s if params.extra_pole_s else 1.0
        self.time = 0.0
        self.shift = 0.0
        start = params.hold_v if vctrl is None else vctrl
        self.v_out = self.v_zero = self.v_lag = self.v_ring = float(start)
        # ring cycles since the last feedback edge and since the last f/8 edge
        self.divider = 0.0
        self.prescaler = 0.0
        self.up = self.dn = False
        self.up_time = self.dn_time = 0.0
        self.reset_time = None
        self.seen = self.held = False
        self.seen_slip = self.held_slip = False
        self.pump_events = deque()
        self.pump_up = self.pump_dn = False
        self.count, self.borrow = 4 * ratio, False
        self.window = 1
        self.slip = 1

    # controls

    def phase_step(self, seconds):
        if not -self.period < self.shift + seconds < self.period:
            raise ValueError("a reference step must stay within one period")
        self.shift += seconds

    def cycle(self, band, s, force2=0, hold=0, edge=0, high=0, load=0, gate=0):
        for name, value, top in (("band", band, 31), ("s", s, 31)):
            if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or not 0 <= value <= top:
                raise ValueError(f"{name} must be an integer from 0 to {top}, got {value!r}")
        flags = {"force2": force2, "hold": hold, "edge": edge, "high": high, "load": load, "gate": gate}
        for name, value in flags.items():
            if value not in (0, 1):
                raise ValueError(f"{name} must be 0 or 1, got {value!r}")
        self.band, self.current = int(band), s * self.params.icp_unit_a * self.params.extra_gain
        self.target = FORCED_RATIO if force2 else self.ratio
        self.counting = bool(gate) and not load
        if hold:
            self.hold_level = self.params.hold_v
            if edge:
                self.hold_level = self.params.edge_high_v if high else self.params.edge_low_v
        else:
            self.hold_level = None
        self.error = math.nan

        start = self.time
        end = start + self.period + self.shift
        self.shift = 0.0
        self._reference_edge(start)
        now = start
        while now < end:
            upcoming = [end]
            if self.reset_time is not None:
                upcoming.append(self.reset_time)
            if self.pump_events:
                upcoming.append(self.pump_events[0][0])
            now = self._advance(now, max(min(upcoming), now))
            self._events(now)
        self.time = end
        if load:
            self.count, self.borrow = 4 * self.ratio, False
        self.window = int(self.held or self.up)
        self.slip = int(self.held_slip or self.up)
        return {"q": self.count % 256, "borrow": int(self.borrow), "window": self.window, "slip": self.slip,
                "phase_error_s": self.error, "vctrl_v": self.v_out, "f_ghz": self.law.ghz(self.band, self.v_ring)}

    # phase detector

    def _reference_edge(self, now):
        if self.up:
            return
        self.up, self.up_time = True, now
        self.pump_events.append((now + self.params.latency_s, "up", True))
        if self.dn:
            self._both(now)

    def _feedback_edge(self, now):
        if self.dn:
            return
        self.dn, self.dn_time = True, now
        self.pump_events.append((now + self.params.latency_s, "dn", True))
        if self.up:
            self._both(now)

    def _both(self, now):
        apart = now - min(self.up_time, self.dn_time)
        self.seen = apart > self.params.window_threshold_s
        self.seen_slip = apart > self.params.slip_threshold_s
        self.error = self.dn_time - self.up_time
        self.reset_time = now + self.params.pfd_overlap_s

    def _events(self, now):
        if self.reset_time is not None and self.reset_time <= now:
            self.up = self.dn = False
            self.held = self.seen
            self.held_slip = self.seen_slip
            self.reset_time = None
            self.pump_events.append((now + self.params.latency_s, "up", False))
            self.pump_events.append((now + self.params.latency_s, "dn", False))
        while self.pump_events and self.pump_events[0][0] <= now:
            _, side, level = self.pump_events.popleft()
            if side == "up":
                self.pump_up = level
            else:
                self.pump_dn = level

    # analog state

    def _segment(self, length):
        """The segment that starts now, and how long it may run before its mode changes."""
        if self.hold_level is not None:
            return Segment(self, 0.0, "held", self.hold_level), length
        # a ring whose frequency falls with vctrl has up and dn crossed into the pump at the loop top
        current = self.params.gain_sign * self.current * (self.pump_up - self.pump_dn)
        limit = self.params.pump_high_v if current > 0 else self.params.pump_low_v
        if current == 0:
            return Segment(self, 0.0, "free"), length
        if (self.v_out - limit) * current >= 0:
            # at the limit the pump feeds R1 alone, beyond it the pump is off
            if abs(self.v_out - limit) < 1e-9 and (limit - self.v_zero) * current >= 0:
                return Segment(self, current, "clamped", limit), length
            return Segment(self, 0.0, "free"), min(length, COMPLIANCE_RECHECK)
        segment = Segment(self, current, "free")
        reach = _first_reach(segment.out, limit, length, 1 if current > 0 else -1)
        if reach is None:
            return segment, length
        segment.limit = (reach, limit)
        return segment, reach

    def _advance(self, now, until):
        """Run from now towards until; stops early at a feedback edge or a compliance limit."""
        segment, span = self._segment(until - now)
        need = self.target - self.divider
        cycles = self._phase(segment, span)
        if need <= 0 or cycles >= need:
            span = self._crossing(segment, span, need)
            cycles = max(need, 0.0)
            self._move(segment, span, cycles)
            self.divider = 0.0
            self._feedback_edge(now + span)
            return now + span
        self._move(segment, span, cycles)
        if getattr(segment, "limit", None) and span == segment.limit[0]:
            self.v_out = segment.limit[1]
        return now + span

    def _move(self, segment, span, cycles):
        self.v_out, self.v_zero = segment.out.at(span), segment.zero.at(span)
        self.v_ring = segment.ring_volts(span)
        self.v_lag = segment.lag_volts(span)
        self.divider += cycles
        self.prescaler += cycles
        edges = math.floor(self.prescaler / PRESCALE)
        self.prescaler -= edges * PRESCALE
        if self.counting and edges:
            self.count -= edges
            if self.count < 0:
                self.borrow = True

    def _frequency(self, segment, t):
        return self.law.ghz(self.band, segment.ring_volts(t)) * 1e9

    def _phase(self, segment, span):
        """Ring cycles from the segment's start to span, by Gauss-Legendre quadrature."""
        if span <= 0:
            return 0.0
        pieces = max(1, math.ceil(span / QUADRATURE_SPAN))
        width = span / pieces
        total = 0.0
        for piece in range(pieces):
            left = piece * width
            for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
                total += weight * self._frequency(segment, left + (node + 1) * width / 2)
        return total * width / 2

    def _crossing(self, segment, span, need):
        """Time in the segment at which the ring has run need cycles, by Newton's method in a bracket."""
        if need <= 0:
            return 0.0
        low, high = 0.0, span
        t = span * need / self._phase(segment, span)
        for _ in range(40):
            excess = self._phase(segment, t) - need
            if abs(excess) < 1e-9:
                return t
            if excess > 0:
                high = t
            else:
                low = t
            step = t - excess / self._frequency(segment, t)
            t = step if low < step < high else (low + high) / 2
        return t


def _first_reach(trajectory, limit, length, direction):
    """First time within length at which the trajectory reaches limit from the given side, or None."""

    def beyond(t):
        return (trajectory.at(t) - limit) * direction

    candidates = [length]
    if trajectory.c and trajectory.b and trajectory.rate:
        ratio = trajectory.b / (trajectory.rate * trajectory.c)
        if ratio > 0:
            turn = -math.log(ratio) / trajectory.rate
            if 0 < turn < length:
                candidates.insert(0, turn)
    for candidate in candidates:
        if beyond(candidate) >= 0:
            low, high = 0.0, candidate
            for _ in range(60):
                middle = (low + high) / 2
                if beyond(middle) >= 0:
                    high = middle
                else:
                    low = middle
            return high
    return None
