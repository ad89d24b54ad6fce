"""The logic's RTL in a closed loop with the phase-domain plant, one reference period a step."""

import json
import os
import re
from pathlib import Path

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from model.params import LoopParams
from model.plant import Plant

ROOT = Path(__file__).resolve().parents[2]


def rtl_parameter(name):
    """A count as blequa_logic sets it by default, which is how the bench builds the RTL."""
    source = ROOT / "logic/blequa_logic.sv"
    found = re.findall(rf"\bparameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*[,)]", source.read_text())
    if len(found) != 1:
        raise RuntimeError(f"{source} sets {name} {len(found)} times, not once")
    return int(found[0])


PERIOD_NS = 10
STARTUP_CYCLES = rtl_parameter("STARTUP_CYCLES")
EDGE_SETTLE = rtl_parameter("EDGE_SETTLE")
LOCK_TIMEOUT = rtl_parameter("LOCK_TIMEOUT")
LOCK_CYCLES = 16
SLIP_SPAN = 32
LOSS_SLIPS = 16
MEASUREMENTS = 5
GATE_CYCLES = 32
ALPHA_RESET = 158
BAND_RESET = 15
RATIO_RESET = 20

RATIO, BAND, ALPHA, DUTY_I, DUTY_Q, SKEW_Q, STATUS, RESIDUE = range(8)
PUMP = 0x20
PUMP_TABLE = json.loads((ROOT / "model/pump_table.json").read_text())["s"]

# the typical corner until the model bench measures one: the ring bench at typ (alpha 9.88, code 0 at
# 4.42 GHz at 0.6 V, the gain falling with vctrl) with the planned span, and the filter and pump of the
# model bench at typ
TYPICAL = dict(alpha=9.88, f0_ghz=4.42, span=0.18, gain_sign=-1, corner="typ", vctrl_cap_f=1.04e-12, r1_ohm=14.3e3,
               c1_f=25.3e-12, c2_f=0.19e-12, icp_unit_a=2.56e-6, pump_low_v=0.14, pump_high_v=1.06)

SIGNALS = ("n", "band", "s", "p", "force2", "hold", "edge_hold", "edge_high", "load", "gate", "lock", "unreachable",
           "busy", "residue", "measurements", "band_moves", "read_data", "duty_i", "duty_q", "skew_q", "bypass")


def pump_default(code):
    return PUMP_TABLE[code]


def typical_params():
    path = os.environ.get("LOGIC_BENCH_PARAMS")
    if path:
        return LoopParams.load(path)
    return LoopParams.from_law(**TYPICAL)


class Outputs(dict):
    __getattr__ = dict.__getitem__


class SequenceModel:
    """Sequencer and lock detector as the architecture states them, edge by edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.state, self.timer = "startup", STARTUP_CYCLES - 1
        self.hold, self.released = 1, 0
        self.quiet = 0
        self.history = []
        self.lock = self.lost = 0
        self.ratio_written = 0

    @property
    def slips(self):
        return sum(self.history)

    def edge(self, write_ratio, window, calibrated, slip=0):
        """One reference edge; returns whether the calibration starts on it and whether it restarts."""
        timeout = self.state == "release" and not self.lock and self.timer == 0
        restart = self.ratio_written or (self.state == "release" and self.lost) or timeout
        calibrate = self.state == "startup" and self.timer == 0 and not restart
        lock, quiet, history, lost = self.lock, self.quiet, self.history, self.lost
        if not self.released or restart:
            quiet = lock = lost = 0
            history = []
        else:
            if window:
                quiet = 0
            elif self.quiet + 1 >= LOCK_CYCLES:
                lock = 1
            else:
                quiet = self.quiet + 1
            # slips count from the edge after the one that set lock
            if self.lock:
                history = (self.history + [int(slip)])[-SLIP_SPAN:]
                lost = int(sum(history) >= LOSS_SLIPS)
        if restart:
            self.state, self.timer, self.hold, self.released = "startup", STARTUP_CYCLES - 1, 1, 0
        elif self.state == "startup":
            if self.timer == 0:
                self.state = "calibrate"
            else:
                self.timer -= 1
        elif self.state == "calibrate":
            if calibrated:
                self.state, self.timer, self.hold, self.released = "release", LOCK_TIMEOUT - 1, 0, 1
        elif self.state == "release":
            if not self.lock and self.timer:
                self.timer -= 1
        self.lock, self.quiet, self.history, self.lost = lock, quiet, history, lost
        self.ratio_written = int(write_ratio)
        return calibrate, restart


class Calibration:
    """What one calibration counted and kept."""

    def __init__(self, start_edge, ratio, manual):
        self.start_edge, self.ratio, self.manual = start_edge, ratio, manual
        self.counted, self.gates, self.edge_gates = [], 0, 0
        self.kept = None
        self.unreachable = None
        self.release_edge = None


class Loop:
    """One scenario: the DUT, a plant, the reference model and every check made on the way."""

    def __init__(self, dut, name, params=None):
        self.dut, self.name = dut, name
        self.params = params or typical_params()
        self.gain_rising = self.params.gain_sign > 0
        self.law = self.params.band_law()
        # reset() sets the ratio back to the register's reset value on every reset
        self.ratio = RATIO_RESET
        self.plant = Plant(self.params, self.ratio)
        self.edge = 0
        self.failures = []
        self.model = SequenceModel()
        self.writes = []
        self.window_next = self.slip_next = 1
        self.injected = []
        self.forced_band = None
        self.samples = []
        self.figures = {}
        self.last = {}
        self.table = [pump_default(code) for code in range(32)]
        self.manual = False
        self.calibrations = []
        self.calibration = None
        self.lock_edges = []
        self.restart_edges = []
        self.startups = []
        self.unknown = 0
        self.previous = None
        self.gate_run = self.load_run = self.edge_run = 0
        self.gate_band = None
        self.cut = False
        self.expect_start = None
        self.release_edge = 0
        self.previous_load_run = 0

    # checks

    def fail(self, message):
        self.failures.append(f"edge {self.edge}: {message}")
        self.dut._log.error("%s: edge %d: %s", self.name, self.edge, message)

    def check(self, condition, message):
        if not condition:
            self.fail(message)
        return condition

    # bench control

    async def begin(self, ratio=None, band=None, alpha=None, manual=False):
        """Reset, then release with the registers written in the first cycles, as a controller would."""
        dut = self.dut
        # cocotb ends every task of a test with it, the clock too
        Clock(dut.clk, PERIOD_NS, unit="ns").start()
        dut.write.value = 0
        dut.address.value = 0
        dut.write_data.value = 0
        dut.q.value = 0
        dut.borrow.value = 0
        dut.window.value = 1
        dut.slip.value = 1
        await FallingEdge(dut.clk)
        await self.reset(2)
        if ratio is not None:
            self.write(RATIO, ratio)
        if band is not None or manual:
            self.write(BAND, (band if band is not None else BAND_RESET) | (0x100 if manual else 0))
        if alpha is not None:
            self.write(ALPHA, alpha)

    async def reset(self, cycles):
        self.dut.rst_n.value = 0
        for index in range(cycles):
            await self.step(reset=True, release=index == cycles - 1)
        self.gate_run = self.load_run = self.edge_run = 0
        self.calibration = None
        self.manual = False
        self.injected, self.forced_band = [], None
        self.table = [pump_default(code) for code in range(32)]
        # the register's N goes back to its reset value, and with it the preset and the divider
        self.ratio = self.plant.ratio = RATIO_RESET

    def write(self, address, data):
        self.writes.append((address, data))

    def read_signal(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.unknown += 1
            self.fail(f"{name} is unknown ({value})")
            return 0
        if name == "residue":
            return value.to_signed()
        return int(value)

    def outputs(self):
        return Outputs({name: self.read_signal(name) for name in SIGNALS})

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            out = await self.step()
            if until and until(out):
                return out
        return None

    async def step(self, reset=False, release=False, step_s=0.0):
        """One reference period: the logic's outputs after edge k drive the plant for period k."""
        dut = self.dut
        await FallingEdge(dut.clk)
        out = self.outputs()
        if reset:
            self.check_reset(out)
        else:
            self.monitor(out)
        if step_s:
            self.plant.phase_step(step_s)
        if out.hold:
            self.forced_band = None
        band = out.band if self.forced_band is None else self.forced_band
        result = self.plant.cycle(band=band, s=out.s, force2=out.force2, hold=out.hold, edge=out.edge_hold,
                                  high=out.edge_high, load=out.load, gate=out.gate)
        self.last = result
        dut.q.value = result["q"]
        dut.borrow.value = result["borrow"]
        window_sampled, slip_sampled = self.window_next, self.slip_next
        if self.injected and not reset:
            slip_sampled = self.injected.pop(0)
            window_sampled = window_sampled or slip_sampled
        dut.window.value = window_sampled
        dut.slip.value = slip_sampled
        self.window_next, self.slip_next = result["window"], result["slip"]
        if not reset:
            self.samples.append((self.edge + 1, window_sampled, slip_sampled))

        write_ratio = False
        if self.writes and not reset:
            address, data = self.writes.pop(0)
            dut.write.value, dut.address.value, dut.write_data.value = 1, address, data
            self.apply_write(address, data)
            write_ratio = address == RATIO
        else:
            dut.write.value = 0
        if release:
            dut.rst_n.value = 1
            self.model.reset()
            self.release_edge = self.edge + 1
            self.cut = True
            # the edge before release stands for the restart edge, so the count is STARTUP_CYCLES from either
            self.startups.append(dict(kind="reset", edge=self.edge, bypass_open=None, first_gate=None))
        if not reset or release:
            calibrated = 0 if release else self.read_internal("calibrated")
            starting, restart = self.model.edge(write_ratio, window_sampled, calibrated, slip_sampled)
            if restart:
                self.restart_edges.append(self.edge + 1)
                self.startups.append(dict(kind="restart", edge=self.edge + 1, bypass_open=None, first_gate=None))
                self.cut = True
            if starting:
                self.expect_start = self.edge + 1
        self.previous = out
        self.edge += 1
        return out

    def inject_slips(self, pattern):
        """The logic samples these slips on the next edges in place of the plant's, each with the window high."""
        self.injected = [int(value) for value in pattern]

    def force_band(self, code):
        """The ring runs on this code until the logic holds vctrl again, whatever band the logic drives."""
        self.forced_band = code

    def read_internal(self, name):
        handle = self.dut
        for part in name.split("."):
            handle = getattr(handle, part)
        value = handle.value
        return int(value) if value.is_resolvable else 0

    def apply_write(self, address, data):
        if address == RATIO:
            # the counter's preset and the divider follow the register
            self.ratio = 16 + (data & 15)
            self.plant.ratio = self.ratio
        elif address == BAND:
            self.manual = bool(data & 0x100)
        elif address >= PUMP:
            self.table[address - PUMP] = data & 31

    # checks every cycle

    def check_reset(self, out):
        expected = dict(n=RATIO_RESET, band=BAND_RESET, s=pump_default(BAND_RESET), p=0, force2=1, hold=1, edge_hold=0,
                        edge_high=0, load=0, gate=0, lock=0, unreachable=0, busy=0, residue=0, measurements=0,
                        band_moves=0, bypass=1)
        for name, value in expected.items():
            self.check(out[name] == value, f"{name} = {out[name]} in reset, not {value}")

    def monitor(self, out):
        previous = self.previous or out
        self.check(out.hold == self.model.hold, f"hold = {out.hold}, the sequence expects {self.model.hold}")
        self.check(out.lock == self.model.lock, f"lock = {out.lock}, the sequence expects {self.model.lock}")
        slips = self.read_internal("lock_detector_unit.slips")
        self.check(slips == self.model.slips, f"{slips} slips counted, the sequence expects {self.model.slips}")
        self.check(out.force2 == out.hold, "force2 differs from hold")
        self.check(out.p == (0 if out.hold else self.ratio - 16), f"p = {out.p} with hold {out.hold}")
        # the plant's counter presets to 4 x self.ratio, which is then the logic's preset output
        self.check(out.n == self.ratio, f"n = {out.n}, the register holds {self.ratio}")
        self.check(out.s == self.table[out.band], f"s = {out.s} at band {out.band}, the table holds {self.table[out.band]}")
        self.check(not (out.load and out.gate), "load and gate both high")
        self.check(not out.edge_hold or out.hold, "edge hold without hold")
        self.check(not out.edge_high or out.edge_hold, "high without the edge hold")
        self.check(not (out.lock and out.hold), "lock flagged while held")
        self.check_bypass(out, previous)

        if self.expect_start == self.edge:
            self.calibration = Calibration(self.edge, self.ratio, self.manual)
            self.calibrations.append(self.calibration)
            if not self.manual:
                self.check(out.load and not previous.load, "no count when the calibration starts")
        elif out.load and not previous.load:
            self.check(self.calibration is not None and self.calibration.release_edge is None,
                       "a count outside a calibration")

        # counts
        self.load_run = self.load_run + 1 if out.load else 0
        self.edge_run = self.edge_run + 1 if out.edge_hold else 0
        if out.gate and not previous.gate:
            self.check(previous.load and self.previous_load_run >= 2, f"load high {self.previous_load_run} cycles before the gate")
            self.gate_run, self.gate_band, self.cut = 0, out.band, False
            self.check(out.band == previous.band, "band changed on the edge that opened the gate")
            if self.calibration is not None:
                self.calibration.gates += 1
                self.calibration.counted.append(out.band)
                if out.edge_hold:
                    self.calibration.edge_gates += 1
                    self.check(self.edge_run >= EDGE_SETTLE + 1, f"gate opened {self.edge_run} cycles after the edge hold")
                    self.check(out.band in (0, 31), f"edge count at code {out.band}")
                    faster = out.band == 0
                    self.check(out.edge_high == (faster == self.gain_rising), "edge count on the side away from the target")
        if out.gate:
            self.gate_run += 1
            self.check(out.band == self.gate_band, "band moved inside the gate")
        elif previous.gate and not self.cut:
            self.check(self.gate_run == GATE_CYCLES, f"gate high {self.gate_run} cycles")
        self.previous_load_run = self.load_run

        # release
        if not out.hold and previous.hold:
            self.released(out)
        if out.lock and not previous.lock:
            self.lock_edges.append(self.edge)

    def check_bypass(self, out, previous):
        """The bias filter's bypass closes on every reset and restart and opens only when its count has run."""
        starting = self.model.state == "startup"
        self.check(out.bypass == starting, f"bypass = {out.bypass} in the sequence's {self.model.state} state")
        self.check(not out.bypass or out.hold, "bypass closed after release")
        if not self.startups:
            return
        startup = self.startups[-1]
        since = self.edge - startup["edge"]
        if since < STARTUP_CYCLES:
            self.check(out.bypass, f"bypass open {since} cycles after the {startup['kind']}, before its count")
        if previous.bypass and not out.bypass and startup["bypass_open"] is None:
            startup["bypass_open"] = since
            self.check(since == STARTUP_CYCLES, f"bypass opened {since} cycles after the {startup['kind']}, "
                                                f"the count is {STARTUP_CYCLES}")
        if out.gate and not previous.gate and startup["first_gate"] is None:
            startup["first_gate"] = since

    def released(self, out):
        calibration = self.calibration
        if not self.check(calibration is not None, "released without a calibration"):
            return
        calibration.release_edge = self.edge
        calibration.kept = out.band
        calibration.unreachable = out.unreachable
        if calibration.manual:
            self.check(calibration.gates == 0, "counted with a manual band")
            return
        self.check(out.band in calibration.counted, f"kept code {out.band}, counted {calibration.counted}")
        self.check(calibration.gates - calibration.edge_gates <= MEASUREMENTS, f"{calibration.gates} counts")
        self.check(calibration.edge_gates <= 1, f"{calibration.edge_gates} edge counts")
        self.check(out.measurements == calibration.gates, f"measurements = {out.measurements}, {calibration.gates} gates seen")

    # the law

    def band_ghz(self, code, volts=None):
        return self.law.ghz(code, self.params.hold_v if volts is None else volts)

    def bound_margin_mhz(self, ratio, code):
        """Distance of the kept band from the target beyond step/2 + 25 MHz, at the hold level."""
        target, kept = ratio / 10, self.band_ghz(code)
        if target < kept:
            step = kept - self.band_ghz(code + 1) if code < 31 else 0.0
        else:
            step = self.band_ghz(code - 1) - kept if code > 0 else 0.0
        return 1000 * (abs(kept - target) - step / 2 - 0.025)

    def reach(self, ratio):
        """'in' within the mid-window range, 'edge' reached only towards a window edge, 'out' beyond, or
        'unsure' within a count of a window edge."""
        target = ratio / 10
        top = max(self.band_ghz(0, self.params.edge_low_v), self.band_ghz(0, self.params.edge_high_v))
        bottom = min(self.band_ghz(31, self.params.edge_low_v), self.band_ghz(31, self.params.edge_high_v))
        if self.band_ghz(31) <= target <= self.band_ghz(0):
            return "in"
        if abs(target - top) < 0.03 or abs(target - bottom) < 0.03:
            return "unsure"
        return "edge" if bottom < target < top else "out"

    def judge(self, calibration):
        """The kept band against the plant's law."""
        if calibration is None or calibration.kept is None:
            self.fail("no finished calibration to judge")
            return
        reach = self.reach(calibration.ratio)
        if reach == "in":
            margin = self.bound_margin_mhz(calibration.ratio, calibration.kept)
            self.check(margin <= 0, f"kept code {calibration.kept}, {margin:.1f} MHz beyond step/2 + 25 MHz")
            self.check(not calibration.unreachable, "unreachable flagged for a target in range")
        else:
            end = 0 if calibration.ratio / 10 > self.band_ghz(0) else 31
            self.check(calibration.kept == end, f"kept code {calibration.kept} for a target beyond code {end}")
            self.check(calibration.edge_gates == 1, "no edge count beyond the range")
            if reach == "edge":
                self.check(not calibration.unreachable, "unreachable flagged for a target reached at the window edge")
            elif reach == "out":
                self.check(calibration.unreachable, "unreachable not flagged for a target no band reaches")

    # results

    def record(self, path=None):
        path = path or os.environ.get("LOGIC_BENCH_SUMMARY")
        entry = {"case": self.name, "failures": self.failures, "unknown": self.unknown,
                 "calibrations": [{"ratio": c.ratio, "counted": c.counted, "kept": c.kept, "unreachable": c.unreachable,
                                   "start": c.start_edge, "release": c.release_edge} for c in self.calibrations],
                 "locks": self.lock_edges, "restarts": self.restart_edges, "startups": self.startups,
                 "figures": self.figures,
                 "lock_ns": 10 * (self.lock_edges[0] - self.release_edge) + 5 if self.lock_edges else None}
        if path:
            with open(path, "a") as summary:
                summary.write(json.dumps(entry) + "\n")
        return entry

