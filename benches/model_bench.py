#!/usr/bin/env python3
"""The loop's parameters measured from the transistor blocks at one corner, and the model's figures.

signoff runs it as the command bench `model`. By hand:
    model_bench.py export RUN_FOLDER TARGET    the run's parameters, with the run named as their source
    model_bench.py table PARAMS TARGET         the pump table derived from a parameter file
"""

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop_measure as measure  # noqa: E402
from model import loop, noise  # noqa: E402
from model import step as model_step  # noqa: E402
from model.params import CODES, REFERENCE_HZ, BandLaw, LoopParams, ParamsError  # noqa: E402

PUMP_TABLE = ROOT / "model/pump_table.json"
REGISTERS = ROOT / "logic/registers.sv"
LOGIC_BENCH = ROOT / "benches/logic_bench.py"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FIT_CODES = (31, 28, 24, 20, 16, 12, 8, 4, 0)
FIT_VCTRL = (0.3, 0.6, 0.9)
STEPS_PER_CYCLE = 50
CAP_CODE = 16
CAP_LEVEL = 0.55
CAP_STEP = 0.1

CARRIER_HZ = 3.1e9
KICKS_PER_NODE = 16
KICK_SPACING = 4
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 5e-12
ISF_STEPS_PER_CYCLE = 60
BIAS_POINTS = 7
NOISE_START, NOISE_STOP, NOISE_PER_DECADE = 1e3, 1e9, 4
WHITE_HZ = 200e6
SHORT_F = 1e-2

# vbt's step as on 0e2390b; the weaker lines take more, to stand above the time step's error
LINE_STEP_V = {"vbt": 2e-3}
LINE_OTHER_STEP_V = 5e-3
LINE_START_CYCLES = 20
LINE_HOLD_S = 10e-9
LINE_VBT_HOLD_S = 30e-9
LINE_WINDOW_S = 5e-9
LINE_STEPS_PER_CYCLE = 20
LINE_NOISE_PER_DECADE = 10

NOISE_SCALE = 16
STEP_LAG = 200e-12
HOLD_CYCLES, LOCK_CYCLES, LAG_CYCLES = 1, 4, 16
# resolves a cycle's charge of about 11 fC: 1e-17 C reads the same response within 0.03% at 1.4 times the CPU
CHARGE_TOLERANCE = 1e-16
LAG_BAND = (1e6, 6e6)

OFFSETS = np.logspace(math.log10(10e3), math.log10(50e6), 241)


class BenchError(Exception):
    pass


# ngspice runs

class Deck:
    """One ngspice deck in the run folder, with the corner's header, the cells and the kit's standard cells."""

    seconds = 0.0
    by_name = {}
    lock = threading.Lock()

    def __init__(self, folder, name, title):
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells' netlist")
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
        self.folder, self.name = folder, name
        self.lines = [title, f".include {header}", f".include {netlist}", f".include {library}"]

    def add(self, *lines):
        self.lines.extend(lines)

    def run(self, *control):
        deck, log = self.folder / f"{self.name}.sp", self.folder / f"{self.name}.log"
        deck.write_text("\n".join([*self.lines, ".control", "set num_threads=1", *control, "quit", ".endc", ".end"]) + "\n")
        code, text, settled, spent = ngspice(deck, log)
        stage = re.sub(r"_c?\d+$", "", self.name)
        with Deck.lock:
            Deck.seconds += spent
            Deck.by_name[stage] = Deck.by_name.get(stage, 0.0) + spent
        failure = re.search(r"(?mi)^.*(error|fatal|timestep too small|aborted|failed).*$", settled)
        if code != 0 or failure:
            line = failure.group(0).strip() if failure else "no message"
            raise BenchError(f"ngspice failed in the {self.name} run (exit {code}): {line}; see {log}")
        return text

    def data(self, name, columns):
        return measure.read_columns(self.folder / f"{name}.data", columns)


def ngspice(deck, log):
    """Run ngspice in batch on deck in its folder, its output in log: the exit code, the log, the log
    without failed homotopy steps, each of which is followed by the next method, so only the outcome counts,
    and the run's own CPU seconds, which stay its own when decks run side by side."""
    # line-buffered, so that ngspice's notes on stderr never land inside a printed line
    with open(log, "w") as output:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                   cwd=deck.parent)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    seconds = usage.ru_utime + usage.ru_stime
    return process.returncode, text, re.sub(r"(?i)warning: (dynamic gmin|true gmin|source) stepping failed", "", text), seconds


def children_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def printed(text, names):
    """Values that a deck printed as 'value NAME = NUMBER'; every name must be there."""
    # ngspice's stderr notes can land on the same line, right after the number
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    found = {name: float(value) for name, value in re.findall(rf"(?m)^value (\S+) = ({number})(?=\s*$|Note:|Warning:)", text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"the deck printed {', '.join(bad)} as not a number")
    return found


# instances by port name, so that the bench follows the cells' own port lists

NETLIST_TEXT = {}


def subckt_ports(cell):
    path = os.environ["SIGNOFF_NETLIST"]
    if path not in NETLIST_TEXT:
        NETLIST_TEXT[path] = Path(path).read_text()
    match = re.search(rf"(?mi)^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", NETLIST_TEXT[path])
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return [token for token in match.group(1).replace("\n+", " ").split() if "=" not in token]


def instance(label, cell, nets, copy=None):
    """An instance of cell, or of the bench's own copy of it with the same ports."""
    ports = subckt_ports(cell)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"{cell} has ports {', '.join(unknown)} that the bench does not know")
    return f"{label} " + " ".join(nets[port] for port in ports) + f" {copy or cell}"


def subckt_text(cell):
    """The cell's subcircuit from the netlist, .subckt to .ends."""
    subckt_ports(cell)
    match = re.search(rf"(?msi)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", NETLIST_TEXT[os.environ["SIGNOFF_NETLIST"]])
    if not match:
        raise BenchError(f"the netlist's subcircuit {cell} has no .ends")
    return match.group(0)


def pfd_at_rest(label, up="up", dn="dn"):
    """A start for the operating point of a PFD whose ref and fb are low.

    With the slip path's three flops beside the window's, gmin stepping found no operating point in the
    phase detector and pump deck at any corner, and source stepping then failed in the bias cell; this start
    places the flops' outputs at rest.
    """
    high = vdd()
    return (f".nodeset v({up})=0 v({dn})=0 v({label}.busy)=0 v({label}.active)=0 v({label}.apart)=0"
            f" v({label}.rstb)={high} v({label}.both_n)={high} v({label}.clear_n)={high}")


def has_port(cell, port):
    return port in subckt_ports(cell)


def corner_value(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        if default is None:
            raise BenchError(f"SIGNOFF_{name} is not set")
        return default
    return float(value)


def vdd():
    return corner_value("VDD", 1.2)


def supplies():
    return ["* supplies", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}"]


def bias(ipump="ipump", ihold="ihold"):
    return instance("xbias", "bias", {"vcc": "vcc", "vdd": "vdd", "gnd": "0", "en": "vdd", "vbn": "vbn", "vcas": "vcas",
                                      "ipump": ipump, "vbt": "vbt", "ihold": ihold})


def ties(levels):
    return [f"xtie{name} {name} vdd 0 {'sg13g2_tiehi' if level else 'sg13g2_tielo'}" for name, level in levels.items()]


def bits(prefix, value, count):
    return {f"{prefix}{bit}": value >> bit & 1 for bit in range(count)}


def load_pair(name):
    """An npn13G2 pair at 1 mA plus 20 fF a side, the input of the next stage."""
    return [f"xload{name}p loadc{name}p out{name}p loade{name} 0 npn13G2 Nx=1",
            f"xload{name}n loadc{name}n out{name}n loade{name} 0 npn13G2 Nx=1",
            f"rload{name}p vcc loadc{name}p 300", f"rload{name}n vcc loadc{name}n 300",
            f"iload{name} loade{name} 0 1m", f"cload{name}p out{name}p 0 20f", f"cload{name}n out{name}n 0 20f"]


def ring_circuit(code, vctrl_source, bypass=None, ring_nets=None, copy=None):
    """Bias, ring and the four buffers with their loads, as in the loop; vctrl from the given source line.

    Where the ring has a bypass port, it is tied high (the vbt filter's resistor shorted) unless bypass gives
    the line that drives the net bypass. ring_nets moves ring ports to other nets, and copy names the bench's
    own copy of the ring to instantiate in its place.
    """
    ring = {"vcc": "vcc", "vdd": "vdd", "gnd": "0", "vbt": "vbt", "vbn": "vbn", "vcas": "vcas", "vctrl": "vctrl",
            "bypass": "bypass", **{f"b{bit}": f"b{bit}" for bit in range(5)},
            **{f"ph{k}{side}": f"ph{k}{side}" for k in range(4) for side in "pn"}} | (ring_nets or {})
    if not has_port("ring", "bypass"):
        tie = []
    elif bypass is None:
        tie = ["* vbt filter bypassed, as from reset release until the sequencer opens it", *ties({"bypass": 1})]
    else:
        tie = [bypass]

    def buffer(label, cell, stage, outputs):
        return instance(label, cell, {"vcc": "vcc", "gnd": "0", "vbn": "vbn", "vcas": "vcas", "inp": f"ph{stage}p",
                                      "inn": f"ph{stage}n", "outp": outputs[0], "outn": outputs[1]})

    return [*supplies(), bias(),
            "* the pump's reference and the filter's hold ladder, as loads of the bias outputs",
            "rpump vdd ipump 40k", "rihold ihold 0 12k",
            instance("xring", "ring", ring, copy), *tie,
            buffer("xbufi", "phase_buffer", 0, ("outip", "outin")),
            buffer("xbufd", "divider_buffer", 1, ("clkp", "clkn")),
            buffer("xbufq", "phase_buffer", 2, ("outqp", "outqn")),
            buffer("xbufx", "divider_buffer", 3, ("dummyp", "dummyn")),
            "* divider clock input and the dummy's load of the same size",
            "xcdivp clkp 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1", "xcdivn clkn 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1",
            "xcdummyp dummyp 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1", "xcdummyn dummyn 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1",
            *load_pair("i"), *load_pair("q"),
            "* band code from tie cells", *ties(bits("b", code, 5)),
            vctrl_source,
            "* start with stage 0 40 mV apart, the ring bench's kick",
            ".ic v(xring.c0p)={vcc-0.13} v(xring.c0n)={vcc-0.17}"]


def pwl(points):
    return "pwl(" + " ".join(f"{instant:.6e} {value:.6g}" for instant, value in points) + ")"


def steps(levels, edge=50e-12):
    """PWL pairs holding each (start, value) until the next, with edges of the given length."""
    points = [(0.0, levels[0][1])]
    for instant, value in levels[1:]:
        points += [(instant, points[-1][1]), (instant + edge, value)]
    return points


# ring fit: one transient a code, vctrl stepped inside it

def fit_ring(folder, fit_codes=FIT_CODES):
    """Frequency at every fitted code and control point, and the varactors' capacitance on vctrl.

    Codes run from the slowest to the fastest, and each run takes its step and windows from the period
    that the codes before it predict, so that every run has STEPS_PER_CYCLE steps in its fastest cycle.
    """
    table, capacitance, measured = {}, None, []
    for code in fit_codes:
        period = predicted_period(measured, code)
        # three and a half predicted periods hold three whole cycles with the prediction 15% short
        settle, window = 1.5 * period + 0.3e-9, 3.5 * period
        levels, windows, instant = [(0.0, FIT_VCTRL[0])], [], 2 * period + 0.3e-9
        for index, volts in enumerate(FIT_VCTRL):
            if index:
                levels.append((instant, volts))
            windows.append((instant + settle, instant + settle + window))
            instant += settle + window
        stop = instant
        if code == CAP_CODE:
            # flat at CAP_LEVEL, then a ramp of CAP_STEP; each window leaves out 1 ns for the varactor gates
            length = max(2e-9, 4 * period)
            flat = instant
            ramp = flat + 1e-9 + length
            stop = ramp + 1e-9 + length
            levels.append((flat, CAP_LEVEL))
        points = steps(levels)
        if code == CAP_CODE:
            points += [(ramp, CAP_LEVEL), (stop, CAP_LEVEL + CAP_STEP)]
        deck = Deck(folder, f"fit_c{code:02d}", f"blequa model bench ring fit, code {code}")
        deck.add(*ring_circuit(code, f"vvctrl vctrl 0 {pwl(points)}"))
        # the fastest point of the code before sets the share of a cycle that the span takes
        fastest = period * (measured[-1][2] / measured[-1][1] if measured else 0.75)
        deck.run(f"tran {fastest / STEPS_PER_CYCLE:.4e} {stop:.4e} 0 {fastest / STEPS_PER_CYCLE:.4e}",
                 f"wrdata {deck.name}.data v(ph0p)-v(ph0n) i(vvctrl)")
        data = deck.data(deck.name, ["diff", "ivctrl"])
        edges = measure.rising_edges(data["time"], data["diff"], 0.0)
        row = []
        for volts, (start, end) in zip(FIT_VCTRL, windows):
            inside = edges[(edges >= start) & (edges <= end)]
            if len(inside) < 3:
                raise BenchError(f"the ring gave {len(inside)} edges at code {code}, {volts} V")
            row.append((len(inside) - 1) / (inside[-1] - inside[0]) / 1e9)
        table[code] = row
        measured.append((code, 1 / min(row) * 1e-9, 1 / max(row) * 1e-9))
        if code == CAP_CODE:
            capacitance = vctrl_capacitance(data, edges, flat, ramp, stop)
    codes = sorted(table)
    return codes, [table[code] for code in codes], capacitance


def predicted_period(measured, code):
    """Slowest period of a code from the codes measured so far, 1/f linear in code; a guess for the first."""
    if not measured:
        return 1.2e-9
    if len(measured) == 1:
        return measured[0][1] * (9 + code) / (9 + measured[0][0])
    (code_a, slow_a, _), (code_b, slow_b, _) = measured[-2], measured[-1]
    slope = (slow_b - slow_a) / (code_b - code_a)
    return slow_b + slope * (code - code_b)


def vctrl_capacitance(data, edges, flat, ramp, stop):
    """Mean vctrl current over whole ring cycles on the ramp less that while flat, over the ramp's slope."""
    current = -data["ivctrl"]
    flat_mean = mean_over_cycles(data["time"], current, edges, flat + 1e-9, ramp)
    ramp_mean = mean_over_cycles(data["time"], current, edges, ramp + 1e-9, stop)
    slope = CAP_STEP / (stop - ramp)
    capacitance = (ramp_mean - flat_mean) / slope
    if not 20e-15 < capacitance < 2e-12:
        raise BenchError(f"the vctrl capacitance came out at {capacitance * 1e15:.1f} fF")
    return capacitance


def mean_over_cycles(time, value, edges, start, end):
    inside = edges[(edges >= start) & (edges <= end)]
    if len(inside) < 3:
        raise BenchError(f"only {len(inside)} ring edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    fine = np.linspace(inside[0], inside[-1], 4000)
    return float(np.trapezoid(np.interp(fine, time, value), fine) / (inside[-1] - inside[0]))


# pump and filter: currents, compliance, impedance, noise and hold levels

def pump_filter(folder, scales):
    """Icp per unit, compliance, the filter's R1, C1 and C2 (with the pump's output), noise and hold levels."""
    high = max(scales)
    inputs = ["up", "dn", "hold", "s0", "s1", "s2", "s3", "s4", "edge", "high"]
    deck = Deck(folder, "pump", "blequa model bench pump and filter")
    deck.add(*supplies(), bias(), ".param rpin=1 cshort=1e-18",
             "* digital inputs from sources through kit buffers",
             *[f"vsrc{name} src{name} 0 dc 0" for name in inputs],
             *[f"xbuf{name} {name} src{name} vdd 0 sg13g2_buf_1" for name in inputs],
             instance("xpump", "pump", {"vdd": "vdd", "gnd": "0", "ipump": "ipump", "up": "up", "dn": "dn",
                                        **{f"s{bit}": f"s{bit}" for bit in range(5)}, "hold": "hold", "out": "out"}),
             filter_instance("out"),
             "* out is pinned at DC through a large inductor, open at every frequency of the ac and noise runs",
             "vpin pinsrc 0 dc 0.6 ac 0", "rpin pinsrc pinmid {rpin}", "lpin pinmid out 1meg",
             "* a test current for the impedance, and a short for the noise current",
             "iac 0 out dc 0 ac 1", "cshort out 0 {cshort}")
    if not has_port("loop_filter", "ihold"):
        deck.add("* this filter takes no hold current, so the bias output gets its usual load", "rihold ihold 0 12k")
    control = []

    def set_inputs(**levels):
        return [f"alter vsrc{name} dc = {vdd() * levels.get(name, 0)}" for name in inputs]

    # currents at the table's scales, at 0.6 V
    for scale in sorted(set(scales)):
        scale_bits = bits("s", scale, 5)
        for side in ("up", "dn"):
            control += set_inputs(**{side: 1}, **scale_bits)
            control += ["op", "let current = i(vpin)", f'echo "value {side}_{scale} = $&current"']
    # compliance at the largest scale
    for side in ("up", "dn"):
        control += set_inputs(**{side: 1}, **bits("s", high, 5))
        control += [f"dc vpin 0 {vdd():.4f} 0.01", f"wrdata compliance_{side}.data i(vpin)"]
    # impedance of the idle pump and filter
    control += set_inputs() + ["alter vpin dc = 0.6", "ac dec 10 1k 1g",
                               "let zr = real(v(out))", "let zi = imag(v(out))", "wrdata impedance.data zr zi"]
    # short-circuit noise current at out: idle, and with up and dn both on
    control += ["alterparam cshort = 1e-2", "reset"]
    for name, levels in (("idle", {}), ("on", {"up": 1, "dn": 1, **bits("s", NOISE_SCALE, 5)})):
        control += set_inputs(**levels)
        control += [f"noise v(out) vpin dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                    "setplot previous", f"wrdata noise_{name}.data onoise_spectrum", "destroy all"]
    # hold levels with out free
    control += ["alterparam cshort = 1e-18", "alterparam rpin = 1e12", "reset"]
    holds = [("hold", {"hold": 1})]
    if has_port("loop_filter", "edge") and has_port("loop_filter", "high"):
        holds += [("edge_high", {"hold": 1, "edge": 1, "high": 1}), ("edge_low", {"hold": 1, "edge": 1})]
    for name, levels in holds:
        control += set_inputs(**levels) + ["op", "let volts = v(out)", f'echo "value {name} = $&volts"']
    text = deck.run(*control)
    names = [f"{side}_{scale}" for scale in sorted(set(scales)) for side in ("up", "dn")] + [name for name, _ in holds]
    values = printed(text, names)

    # pump unit: up and dn averaged, fitted through the origin
    currents = np.array([(values[f"up_{scale}"] - values[f"dn_{scale}"]) / 2 for scale in sorted(set(scales))])
    counts = np.array(sorted(set(scales)), dtype=float)
    unit = float(np.dot(currents, counts) / np.dot(counts, counts))
    if not 0.5e-6 < unit < 10e-6:
        raise BenchError(f"the pump unit came out at {unit * 1e6:.3f} uA")
    spread = float(np.max(np.abs(currents / (unit * counts) - 1)))
    mismatch = max(abs(values[f"up_{scale}"] + values[f"dn_{scale}"]) / abs(values[f"up_{scale}"] - values[f"dn_{scale}"]) * 2
                   for scale in sorted(set(scales)))
    low, high_v = compliance(deck)
    r1, c1, c2, misfit, table = fit_impedance(deck)
    filter_noise, pump_noise = pump_noise_currents(deck)
    holds = {name: values[name] for name, _ in holds}
    return {"unit": unit, "unit_spread": spread, "mismatch": mismatch, "low": low, "high": high_v,
            "r1": r1, "c1": c1, "c2": c2, "misfit": misfit, "admittance": table, "filter_noise": filter_noise, "pump_noise": pump_noise, "holds": holds}


def filter_instance(out, hold="hold", edge="edge", high="high"):
    return instance("xfilter", "loop_filter", {"vdd": "vdd", "gnd": "0", "ihold": "ihold", "hold": hold,
                                               "edge": edge, "high": high, "out": out})


def compliance(deck):
    """Out range over which each side keeps 90% of its current at 0.6 V."""
    limits = []
    for side, sign in (("up", 1), ("dn", -1)):
        data = deck.data(f"compliance_{side}", ["i"])
        volts, current = data["time"], data["i"] * sign
        reference = float(np.interp(0.6, volts, current))
        if not reference > 0:
            raise BenchError(f"the pump's {side} current at 0.6 V has the wrong sign")
        good = current >= 0.9 * reference
        middle = int(np.argmin(np.abs(volts - 0.6)))
        index = middle
        step = 1 if side == "up" else -1
        while 0 <= index + step < len(volts) and good[index + step]:
            index += step
        limits.append(float(volts[index]))
    return limits[1], limits[0]


def fit_impedance(deck):
    """R1, C1 and C2 fitted to the admittance at out from 10 kHz to 30 MHz, and the admittance itself.

    The idle pump loads out with more than its capacitance (its switches couple out to nodes that the
    dummy buffer drives), so the three values are the best lumped filter over the loop's band and the
    linear loop takes the measured admittance.
    """
    data = deck.data("impedance", ["zr", "zi"])
    frequency = data["time"]
    admittance = 1 / (data["zr"] + 1j * data["zi"])
    if len(frequency) < 20 or np.any(~np.isfinite(admittance)):
        raise BenchError("the impedance run gave too few points")
    keep = (frequency >= 10e3) & (frequency <= 30e6)
    omega, target = 2 * np.pi * frequency[keep], admittance[keep]

    def residual(logs):
        r1, c1, c2 = np.exp(logs)
        model = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)
        relative = (model - target) / np.abs(target)
        return np.concatenate([relative.real, relative.imag])

    result = least_squares(residual, np.log([17e3, 12.5e-12, 0.3e-12]), method="lm", xtol=1e-14, ftol=1e-14)
    r1, c1, c2 = np.exp(result.x)
    misfit = float(np.max(np.abs(residual(result.x))))
    if misfit > 0.15 or not (1e3 < r1 < 1e6 and 1e-12 < c1 < 100e-12 and 10e-15 < c2 < 5e-12):
        raise BenchError(f"the filter fit is poor (worst {misfit:.3f}) or out of range: R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    table = {"freq_hz": frequency.tolist(), "g_s": admittance.real.tolist(), "b_s": admittance.imag.tolist()}
    return float(r1), float(c1), float(c2), misfit, table


def pump_noise_currents(deck):
    """Short-circuit noise current at out (A^2/Hz): idle, and the on-state excess per pump unit."""
    spectra = {}
    for name in ("idle", "on"):
        data = deck.data(f"noise_{name}", ["v"])
        frequency = data["time"]
        spectra[name] = (data["v"] * 2 * np.pi * frequency * SHORT_F) ** 2
        if np.any(~np.isfinite(spectra[name])) or np.any(spectra[name] <= 0):
            raise BenchError(f"the {name} noise run gave a density that is not a positive number")
    excess = np.maximum(spectra["on"] - spectra["idle"], 0.0) / NOISE_SCALE
    return ({"freq_hz": frequency.tolist(), "psd_a2_hz": spectra["idle"].tolist()},
            {"freq_hz": frequency.tolist(), "psd_a2_hz_per_unit": excess.tolist()})


# hold settling

def hold_settling(folder, level):
    """Time constant of the hold: out and the C1 node released from 0.3 V with hold rising at 5 ns."""
    start = 0.3
    deck = Deck(folder, "hold", "blequa model bench hold settling")
    deck.add(*supplies(), bias(),
             f"vholdsrc holdsrc 0 {pwl([(0, 0), (5e-9, 0), (5.05e-9, vdd())])}",
             "xbufhold hold holdsrc vdd 0 sg13g2_buf_1",
             *ties({"up": 0, "dn": 0, "edge": 0, "high": 0, **bits("s", NOISE_SCALE, 5)}),
             instance("xpump", "pump", {"vdd": "vdd", "gnd": "0", "ipump": "ipump", "up": "up", "dn": "dn",
                                        **{f"s{bit}": f"s{bit}" for bit in range(5)}, "hold": "hold", "out": "out"}),
             filter_instance("out"),
             "* out pinned at 0.3 V through a bench switch that opens as hold rises",
             f"vpin pinsrc 0 dc {start}", f"vpinctl pinctl 0 {pwl([(0, 1), (5e-9, 1), (5.05e-9, 0)])}",
             ".model pinswitch sw vt=0.5 vh=0.1 ron=10 roff=1e13", "spin pinsrc out pinctl 0 pinswitch")
    if not has_port("loop_filter", "ihold"):
        deck.add("rihold ihold 0 12k")
    deck.run("tran 0.2n 300n", "wrdata hold.data v(out)")
    data = deck.data("hold", ["out"])
    final = float(data["out"][-1])
    if abs(final - level) > 0.02:
        raise BenchError(f"the hold run settled at {final:.3f} V against the hold level {level:.3f} V")
    outside = np.nonzero(np.abs(data["out"] - final) > 0.01)[0]
    settled = data["time"][outside[-1] + 1] - 5e-9 if outside.size else 0.0
    if settled <= 0 or outside.size == 0 or outside[-1] + 1 >= len(data["time"]) - 10:
        raise BenchError("the hold run did not settle within 10 mV")
    return settled / math.log(abs(start - final) / 0.01), settled


# phase detector and pump in one run: overlap, latency and any lag of the delivered charge

def pfd_pump_step(folder, scale, unit, vctrl_cap):
    """Transistor PFD, pump and filter in two runs: fb in lock, then STEP_LAG late in one run and early in the other.

    Half the difference of the two runs' charge in each period is the response to the step. The offset
    charge in lock, which drifts while the open loop lets vctrl wander, is common to both runs and drops out.
    """
    edges = [5e-9 + k / REFERENCE_HZ for k in range(HOLD_CYCLES + LOCK_CYCLES + LAG_CYCLES + 1)]
    # the two decks side by side, one thread each, since each takes minutes at the resolved tolerance
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(pfd_pump_run, folder, name, scale, vctrl_cap, edges, sign)
                   for name, sign in (("late", 1), ("early", -1))}
        runs = {name: future.result() for name, future in futures.items()}
    return pfd_pump_figures(runs["late"], runs["early"], edges, scale * unit)


def pfd_pump_run(folder, name, scale, vctrl_cap, edges, sign):
    period = 1 / REFERENCE_HZ
    offsets = [0.0] * (HOLD_CYCLES + LOCK_CYCLES) + [sign * STEP_LAG] * (LAG_CYCLES + 1)
    release = edges[0] + (HOLD_CYCLES - 0.5) * period
    stop = edges[-1] + 2e-9
    side = math.sqrt(vctrl_cap / 1.5e-15) * 1e-6

    def clock(name, times):
        points = [(0.0, 0.0)]
        for instant in times:
            points += [(instant - 15e-12, 0.0), (instant + 15e-12, vdd()), (instant + period / 2 - 15e-12, vdd()),
                       (instant + period / 2 + 15e-12, 0.0)]
        # the source drives an inverter pair, so its edges land on the pin a pair delay later
        return [f"v{name}src {name}src 0 {pwl(points)}", f"r{name}src {name}src {name}drive 200",
                f"x{name}a {name}mid {name}drive vdd 0 sg13g2_inv_1", f"x{name}b {name} {name}mid vdd 0 sg13g2_inv_2"]

    deck = Deck(folder, f"pfd_pump_{name}", "blequa model bench phase detector, pump and filter")
    deck.add(*supplies(), bias(),
             "* reference and feedback through a real source impedance and kit inverters",
             *clock("ref", edges), *clock("fb", [edge + offset for edge, offset in zip(edges, offsets)]),
             instance("xpfd", "pfd", {"vdd": "vdd", "gnd": "0", "ref": "ref", "fb": "fb", "up": "up", "dn": "dn",
                                      "window": "window", "slip": "slip"}),
             pfd_at_rest("xpfd"),
             "xwindowload windowb window vdd 0 sg13g2_inv_1",
             "xslipload slipb slip vdd 0 sg13g2_inv_1",
             f"vholdsrc holdsrc 0 {pwl([(0, vdd()), (release, vdd()), (release + 50e-12, 0)])}",
             "xbufhold hold holdsrc vdd 0 sg13g2_buf_1",
             *ties({"edge": 0, "high": 0, **bits("s", scale, 5)}),
             instance("xpump", "pump", {"vdd": "vdd", "gnd": "0", "ipump": "ipump", "up": "up", "dn": "dn",
                                        **{f"s{bit}": f"s{bit}" for bit in range(5)}, "hold": "hold", "out": "pumpout"}),
             "* ammeter between the pump and the filter node", "vsense pumpout vctrl 0",
             filter_instance("vctrl"),
             "* the ring's varactors on vctrl, a plate of about the capacitance that the ring fit measured",
             f"xcvaractor vctrl 0 cap_cmim w={side:.3e} l={side:.3e} m=1",
             "* at the default charge tolerance of 10 fC the step passed over the 11 fC of a cycle, and the response",
             "* read 1.09 where it is 0.93 at typ",
             f".option chgtol={CHARGE_TOLERANCE:g}")
    if not has_port("loop_filter", "ihold"):
        deck.add("rihold ihold 0 12k")
    deck.run(f"tran 10p {stop:.4e} 0 100p", f"wrdata {deck.name}.data v(ref) v(fb) v(up) v(dn) i(vsense) v(vctrl)")
    return deck.data(deck.name, ["ref", "fb", "up", "dn", "i", "vctrl"])


def pfd_pump_figures(late, early, edges, icp):
    """Overlap, delays and lock charge from the late run, and the pump's response from both runs."""
    level = vdd() / 2
    period = 1 / REFERENCE_HZ
    time = late["time"]
    ref = measure.rising_edges(time, late["ref"], level)
    up_rise = measure.rising_edges(time, late["up"], level)
    dn_rise = measure.rising_edges(time, late["dn"], level)
    up_fall = measure.rising_edges(time, -late["up"], -level)
    dn_fall = measure.rising_edges(time, -late["dn"], -level)
    if len(ref) < len(edges) - 1:
        raise BenchError(f"only {len(ref)} reference edges reached the PFD")

    def after(times, instant):
        later = times[times > instant]
        if not later.size or later[0] > instant + period / 2:
            raise BenchError(f"no PFD edge within half a period of {instant * 1e9:.2f} ns")
        return float(later[0])

    lock = range(HOLD_CYCLES + 2, HOLD_CYCLES + LOCK_CYCLES)
    overlaps, delays = [], []
    for k in lock:
        start = ref[k] - 1e-9
        both = min(after(up_fall, start), after(dn_fall, start)) - max(after(up_rise, start), after(dn_rise, start))
        overlaps.append(both)
        delays.append(after(up_rise, start) - ref[k])
    # pump delay: up rise to the current reaching half of Icp, in late periods before dn rises
    pump_delays = []
    for k in range(HOLD_CYCLES + LOCK_CYCLES + 4, HOLD_CYCLES + LOCK_CYCLES + 8):
        start = after(up_rise, ref[k] - 1e-9)
        window = (time > start) & (time < start + STEP_LAG + 0.3e-9)
        crossing = measure.rising_edges(time[window], late["i"][window], icp / 2)
        if not crossing.size:
            raise BenchError("the pump current never reached half of Icp after up rose")
        pump_delays.append(crossing[0] - start)
    charges = {name: period_charges(data, ref, len(edges)) for name, data in (("late", late), ("early", early))}
    locked = charges["late"][2:LOCK_CYCLES]
    response = (charges["late"][LOCK_CYCLES:] - charges["early"][LOCK_CYCLES:]) / (2 * icp * STEP_LAG)
    gain, pole, zero, misfit = lag_from_response(response, period)
    return {"overlap": float(np.mean(overlaps)), "pfd_delay": float(np.mean(delays)),
            "pump_delay": float(np.mean(pump_delays)), "lock_charge": float(np.mean(locked)),
            "gain": gain, "pole": pole, "zero": zero, "lag_misfit": misfit, "response": response.tolist()}


def period_charges(data, ref, count):
    """Charge into vctrl in each period after release, from 2 ns before a reference edge to 2 ns before the next."""
    time = data["time"]
    charges = []
    for k in range(HOLD_CYCLES, count - 1):
        if k + 1 >= len(ref):
            raise BenchError("the run ended before its last period")
        window = (time >= ref[k] - 2e-9) & (time <= ref[k + 1] - 2e-9)
        charges.append(float(np.trapezoid(data["i"][window], time[window])))
    return np.array(charges)


def response_at(response, period, frequencies):
    """Transfer from the phase error to the delivered charge, from its per-period step response.

    The last period's value is taken to hold from then on, so the response must have settled.
    """
    steps = np.diff(np.concatenate([[0.0], response]))
    tail = np.exp(-2j * np.pi * np.outer(frequencies, np.arange(steps.size)) * period)
    return tail @ steps


def lag_from_response(response, period):
    """Gain, pole and zero of g (1 + s tz)/(1 + s tp) that best match the pump's charge response over LAG_BAND.

    Returns g, tp, tz and the worst misfit over the band in dB and degrees, whichever is larger.
    """
    response = np.asarray(response, dtype=float)
    if response.size < 12 or np.any(~np.isfinite(response)):
        raise BenchError("too few periods after the step, or a charge that is not a number")
    if not 0.3 < response[-1] < 3:
        raise BenchError(f"the pump's charge after the step ends at {response[-1]:.2f} of Icp times the error")
    frequencies = np.logspace(np.log10(LAG_BAND[0]), np.log10(LAG_BAND[1]), 24)
    target = response_at(response, period, frequencies)
    omega = 2 * np.pi * frequencies

    def residual(values):
        gain, pole, zero = values[0], *(np.exp(values[1:]) * 1e-9)
        error = gain * (1 + 1j * omega * zero) / (1 + 1j * omega * pole) / target
        return np.concatenate([20 * np.log10(np.abs(error)), np.degrees(np.angle(error))])

    best = min((least_squares(residual, [1.0, *np.log(start)], bounds=([0.1, np.log(0.01), np.log(0.01)], [10.0, np.log(1000.0), np.log(1000.0)]))
                for start in ([30.0, 10.0], [10.0, 30.0], [100.0, 20.0])), key=lambda result: result.cost)
    gain, (pole, zero) = best.x[0], np.exp(best.x[1:]) * 1e-9
    return float(gain), float(pole), float(zero), float(np.max(np.abs(best.fun)))


# ring sensitivity and device noise at the carrier

def ring_period(folder, code, vctrl, guess):
    """The ring's period in the sensitivity deck's own circuit, from a short run without kicks.

    The band law interpolates between fitted levels and can miss the period by a percent or two; a kick
    spacing off by that much walks the kicks' phase back as fast as the schedule steps it forward, and at
    typical on 94d9cd5 the sixteen collector kicks all landed between 0.20 and 0.24 of the cycle.
    """
    deck = Deck(folder, "isf_period", "blequa model bench ring period for the sensitivity kicks")
    deck.add(*ring_circuit(code, f"vvctrl vctrl 0 dc {vctrl:.6f}"))
    step = guess / ISF_STEPS_PER_CYCLE
    deck.run(f"tran {step:.4e} {16 * guess:.4e} 0 {step:.4e}", "wrdata isf_period.data v(ph0p)-v(ph0n)")
    data = deck.data("isf_period", ["diff"])
    crossings = measure.rising_edges(data["time"], data["diff"], 0.0)
    crossings = crossings[crossings > 8 * guess]
    if len(crossings) < 5:
        raise BenchError(f"the ring gave {len(crossings)} crossings after 8 cycles of its period run, 5 needed")
    return float(np.median(np.diff(crossings)))


def phase_gap(phases):
    """The largest gap between the kicks' phases around the cycle."""
    ordered = np.sort(np.asarray(phases) % 1.0)
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1.0]]))))


def isf(folder, code, vctrl, period):
    """Charge kicks into a collector (xring.c0p) and a follower output (ph0p), KICK_SPACING cycles apart,
    on the period that a short run of the same circuit measures."""
    period = ring_period(folder, code, vctrl, period)
    current = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    # the ring's amplitude is still settling from its start 8 cycles in: a collector kick there read
    # 4.2 ps/fC where its neighbours in phase read 0.8 and 1.0 (typ, development run on ea90a6c)
    start = 20 * period
    kicks = {"collector": [], "follower": []}
    for index in range(2 * KICKS_PER_NODE):
        node = "collector" if index < KICKS_PER_NODE else "follower"
        phase = (index % KICKS_PER_NODE + 0.5) / KICKS_PER_NODE
        kicks[node].append(start + (index * KICK_SPACING + phase) * period)
    stop = start + (2 * KICKS_PER_NODE * KICK_SPACING + 3) * period

    def source(name, node, times):
        points = [(0.0, 0.0)]
        for instant in times:
            points += [(instant - KICK_EDGE, 0.0), (instant, current), (instant + KICK_WIDTH, current),
                       (instant + KICK_WIDTH + KICK_EDGE, 0.0)]
        return f"{name} 0 {node} {pwl(points)}"

    deck = Deck(folder, "isf", "blequa model bench ring sensitivity")
    deck.add(*ring_circuit(code, f"vvctrl vctrl 0 dc {vctrl:.6f}"),
             "* charge kicks, each of KICK_CHARGE",
             source("ikickc", "xring.c0p", kicks["collector"]), source("ikickf", "ph0p", kicks["follower"]))
    step = period / ISF_STEPS_PER_CYCLE
    deck.run(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
             "wrdata isf.data v(ph0p)-v(ph0n) v(ph3n)-v(ph3p) v(xring.c0p)-v(xring.c0n) v(xring.c3n)-v(xring.c3p) "
             "v(xring.c3p)+v(xring.c3n)")
    data = deck.data("isf", ["diff", "input", "output", "drive", "common"])
    crossings = measure.rising_edges(data["time"], data["diff"], 0.0)
    # each kick's charge sits at its middle, half a width after its ramp
    times = np.sort(np.concatenate([kicks["collector"], kicks["follower"]])) + KICK_WIDTH / 2
    phases, shifts = noise.isf_from_kicks(crossings, times, KICK_CHARGE, settle_cycles=1.0)
    order = np.argsort(np.concatenate([kicks["collector"], kicks["follower"]]))
    kinds = np.array(["collector"] * KICKS_PER_NODE + ["follower"] * KICKS_PER_NODE)[order]
    for kind in ("collector", "follower"):
        # the sensitivity is a Fourier series over the cycle, which kicks bunched in one part of it can't fix
        gap = phase_gap(phases[kinds == kind])
        if gap > 3 / KICKS_PER_NODE:
            raise BenchError(f"the {kind} kicks leave {gap:.2f} of the cycle without a kick, {3 / KICKS_PER_NODE:.2f} at most")
    measured_period = float(np.median(np.diff(crossings)))
    # one clean cycle before the first kick gives the bias variables over the cycle
    clean = crossings[(crossings > 3 * period) & (crossings < start - period)]
    if len(clean) < 2:
        raise BenchError("no whole cycle before the first kick")
    grid = np.arange(64) / 64
    instants = clean[-2] + grid * (clean[-1] - clean[-2])
    shape = {name: np.interp(instants, data["time"], data[name]) for name in ("input", "output", "drive", "common")}
    return {"phases": phases, "shifts": shifts, "kinds": kinds, "period": measured_period, "grid": grid.tolist(),
            "input": shape["input"].tolist(), "output": shape["output"].tolist(),
            "drive": (float(np.min(shape["drive"])), float(np.max(shape["drive"]))),
            "common": float(np.mean(shape["common"])) / 2}


def nodesets(voltages):
    """.nodeset lines from the operating point of the neighbouring bias point.

    At the fast corner the point with stage 3's collectors 90 mV apart found no operating point from scratch,
    and from the solution of the point at 44 mV it converged at once (model-ring-noise-fast.md).
    """
    if not voltages:
        return []
    pairs = [f"v({name})={value:.6g}" for name, value in sorted(voltages.items())]
    return ["* operating point of the neighbouring bias point as a start"] + [
        ".nodeset " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]


def noise_circuit(code, vctrl, bypass):
    """ring_circuit for .noise at an operating point: vctrl from a source with no ac, no initial conditions."""
    return [line for line in ring_circuit(code, f"vvctrl vctrl 0 dc {vctrl:.6f} ac 0", bypass=bypass)
            if not line.startswith(".ic")]


def ring_noise(folder, code, vctrl, sensitivity):
    """Short-circuit noise current of a collector and a follower output of stage 0 at bias points of its input.

    Stage 3's collectors are held by sources, which sets stage 0's input through stage 3's followers
    without forcing a follower against its own level. The followers' outputs and the nodes of stage 0
    are shorted for ac by large capacitors, so each node's density holds only the devices that feed it.
    """
    low, high = sensitivity["drive"]
    levels = np.linspace(low, high, BIAS_POINTS)
    common = sensitivity["common"]
    # the bias filter open, as in lock: closed, the bias cell's own noise reaches the tails unfiltered and is
    # counted here besides vbt's line
    circuit = noise_circuit(code, vctrl, "* vbt filter in, as in lock\nvbypass bypass 0 dc 0")
    shorts = (("c0p", "xring.c0p"), ("c0n", "xring.c0n"), ("ph0p", "ph0p"), ("ph0n", "ph0n"), ("ph3p", "ph3p"),
              ("ph3n", "ph3n"))
    values, nodes = {}, {"collector": [None] * BIAS_POINTS, "follower": [None] * BIAS_POINTS}
    solved = {}
    # one deck a point, the middle first, so that a point whose operating point fails stops the bench at once
    for index in sorted(range(BIAS_POINTS), key=lambda index: abs(index - BIAS_POINTS // 2)):
        volts = levels[index]
        deck = Deck(folder, f"ring_noise_{index}", "blequa model bench ring device noise")
        deck.add(*circuit,
                 "* stage 3's collectors held by sources, the nodes around stage 0 shorted for ac",
                 f"vforcep xring.c3p 0 dc {common - volts / 2:.6f}", f"vforcen xring.c3n 0 dc {common + volts / 2:.6f}",
                 *[f"cshort{name} {node} 0 {SHORT_F}" for name, node in shorts],
                 *nodesets(solved.get(index + (1 if index < BIAS_POINTS // 2 else -1))))
        control = ["op", "print all", "let input = v(ph3n)-v(ph3p)", "let output = v(xring.c0p)-v(xring.c0n)",
                   f'echo "value input_{index} = $&input"', f'echo "value output_{index} = $&output"', "destroy all"]
        for name, node in (("collector", "xring.c0p"), ("follower", "ph0p")):
            control += [f"noise v({node}) vvctrl dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                        "setplot previous", f"wrdata noise_{name}_{index}.data onoise_spectrum", "destroy all"]
        try:
            text = deck.run(*control)
        except BenchError as error:
            raise BenchError(f"the ring's noise at bias point {index} of {BIAS_POINTS} (stage 3's collectors "
                             f"{volts * 1e3:+.0f} mV apart) failed: {error}") from None
        values |= printed(text, [f"input_{index}", f"output_{index}"])
        solved[index] = {name: value for name, value in measure.printed_voltages(text).items()
                         if re.match("[a-z]", name) and not name.startswith(("value", "input", "output"))}
        for name in nodes:
            data = deck.data(f"noise_{name}_{index}", ["v"])
            density = (data["v"] * 2 * np.pi * data["time"] * SHORT_F) ** 2
            if np.any(~np.isfinite(density)) or np.any(density <= 0):
                raise BenchError(f"the {name} noise at bias point {index} is not a positive number")
            nodes[name][index] = density.tolist()
    nodes = {name: {"freq_hz": data["time"].tolist(), "psd_a2_hz": spectra} for name, spectra in nodes.items()}
    inputs = [values[f"input_{index}"] for index in range(BIAS_POINTS)]
    outputs = [values[f"output_{index}"] for index in range(BIAS_POINTS)]
    if not min(inputs) < min(sensitivity["input"]) * 0.8 or not max(inputs) > max(sensitivity["input"]) * 0.8:
        raise BenchError(f"the held bias points reach {min(inputs):.3f} to {max(inputs):.3f} V at stage 0's input, "
                         f"short of the cycle's {min(sensitivity['input']):.3f} to {max(sensitivity['input']):.3f} V")
    return inputs, outputs, nodes


def ring_noise_data(sensitivity, levels, outputs, nodes, carrier):
    """The noise record of LoopParams: ISF, bias points and densities of each node type."""
    record = {"f0_hz": carrier, "white_hz": WHITE_HZ, "phase": sensitivity["grid"], "input_v": sensitivity["input"],
              "output_v": sensitivity["output"], "nodes": {}}
    for name, state in (("collector", "input"), ("follower", "output")):
        mask = sensitivity["kinds"] == name
        record["nodes"][name] = {"count": 8, "state": state,
                                 "isf_phase": sensitivity["phases"][mask].tolist(),
                                 "isf_s_per_c": sensitivity["shifts"][mask].tolist(),
                                 "bias_v": levels if state == "input" else outputs,
                                 "freq_hz": nodes[name]["freq_hz"], "psd_a2_hz": nodes[name]["psd_a2_hz"]}
    return record


# the other lines that tune the ring: gain from DC steps, density from .noise

def ring_levels():
    """The ring's internal slice level lines (lev1, lev2, ...), from its subcircuit."""
    levels = sorted(set(re.findall(r"(?i)\blev\d+\b", subckt_text("ring"))), key=lambda name: int(name[3:]))
    if not levels:
        raise BenchError("the ring has no slice level lines lev1, lev2, ...")
    return [name.lower() for name in levels]


def line_nodes():
    """The node of each tuning line whose noise the model takes: vbt at its filtered node where the ring has one."""
    vbt = "vbt"
    if has_port("ring", "bypass"):
        if not re.search(r"(?i)\bvbtf\b", subckt_text("ring")):
            raise BenchError("the ring has a bypass port but no filtered node vbtf")
        vbt = "xring.vbtf"
    return {"vbt": vbt, "vcas": "vcas", **{name: f"xring.{name}" for name in ring_levels()}}


def stepped_ring(schedules):
    """A copy of the ring's subcircuit, ring_lines, with a source in each tuning line inside it, each driven by its
    own schedule of (time, volts): between each slice level's follower and its slice resistors (XRA and XRB), and
    for vbt between the port and the gates of the tails and followers (which sit on vbtf behind the filter).

    The levels and vbtf are internal nodes, so only this copy, written by the bench into its deck, is stepped;
    the product's netlist is left as it is.
    """
    lines = subckt_text("ring").splitlines()
    lines[0] = re.sub(r"(?i)^\.subckt\s+ring\b", ".subckt ring_lines", lines[0])
    gate = line_nodes()["vbt"].removeprefix("xring.")
    moved = {name: 0 for name in schedules}
    for index, line in enumerate(lines[1:], 1):
        if re.match(r"(?i)^xr[ab][0-9f]", line):
            for name in schedules:
                if name != "vbt":
                    line, count = re.subn(rf"(?i)\b{name}\b", f"{name}_slice", line)
                    moved[name] += count
        tokens = line.split()
        if "vbt" in schedules and re.match(r"(?i)^xm", line) and len(tokens) > 5 and tokens[2].lower() == gate:
            tokens[2] = "vbt_gate"
            line = " ".join(tokens)
            moved["vbt"] += 1
        lines[index] = line
    unmoved = [name for name, count in moved.items() if not count]
    if unmoved:
        raise BenchError(f"no slice resistor or gate of the ring hangs on {', '.join(unmoved)}")
    sources = [f"vstep{name} {name}_slice {name} {pwl(points)}" for name, points in schedules.items() if name != "vbt"]
    if "vbt" in schedules:
        # the gates hang on the port, where vbtf sits with the bypass closed: a step against vbtf dips it by the
        # gates' charge, and it recovers through the bypass switch with about 20 ns (typ, f0e9db4)
        sources.append(f"vstepvbt vbt_gate vbt {pwl(schedules['vbt'])}")
    return ["* the ring with its tuning lines stepped, the bench's own copy", *lines[:-1], *sources, lines[-1]]


def frequency(edges, start, end):
    """Mean frequency over the rising edges within a window, from a straight line through their times."""
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < 8:
        raise BenchError(f"only {inside.size} ring edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    slope, _ = np.polyfit(np.arange(inside.size), inside, 1)
    return 1 / slope


def line_gains(folder, code, vctrl, period, names):
    """Gain (Hz/V) of each tuning line from DC steps of a few mV, in two transients side by side.

    Both runs step the lines one after another and leave each stepped, one run up and the other down, so
    the difference of their frequencies holds only the steps: the ring's own settling after its start and
    the time step's error are common to both. vcas is stepped between the bias cell and the ring's port,
    vbt and the levels inside the bench's copy of the ring. vbt is stepped at the gates, since behind the
    filter the closed bypass brings vbtf to a step at the port with about 20 ns (typ, eb3c5c8).
    """
    # the ring settles for tens of ns after a step, most of it with about 8 ns (typ, development run on
    # a16e94f), so vbt, which sets most of the lines' jitter, is held longest and stepped last
    # a hold with no step before vbt, so that the other lines' last settling is not read as vbt's
    order = [name for name in names if name != "vbt"] + ["rest", "vbt"]
    windows, starts, instant = {}, {}, LINE_START_CYCLES * period
    for name in order:
        starts[name] = instant
        instant += LINE_VBT_HOLD_S if name == "vbt" else LINE_HOLD_S
        windows[name] = (instant - LINE_WINDOW_S, instant)
    stop = instant
    del starts["rest"]
    with ThreadPoolExecutor(2) as pool:
        futures = [pool.submit(line_run, folder, index, sign, code, vctrl, period, starts, stop)
                   for index, sign in enumerate((1, -1))]
        up, down = (future.result() for future in futures)
    shifts = {name: frequency(up, *windows[name]) - frequency(down, *windows[name]) for name in order}
    gains, before = {}, 0.0
    for name in order:
        if name != "rest":
            gains[name] = (shifts[name] - before) / (2 * line_step(name))
        before = shifts[name]
    return {name: gains[name] for name in names}


def line_step(name):
    return LINE_STEP_V.get(name, LINE_OTHER_STEP_V)


def line_run(folder, index, sign, code, vctrl, period, starts, stop):
    """One run of line_gains: the ring's rising edges with each line stepped by sign times its step at its start."""
    schedules = {name: steps([(0.0, 0.0), (instant, sign * line_step(name))]) for name, instant in starts.items()}
    ports = {"vcas": "vcas_ring"}
    deck = Deck(folder, f"lines_gain_{index}", "blequa model bench tuning lines, DC steps")
    deck.add(*ring_circuit(code, f"vvctrl vctrl 0 dc {vctrl:.6f}", ring_nets=ports, copy="ring_lines"),
             "* vcas stepped between the bias cell and the ring",
             *[f"vstep{name} {net} {name} {pwl(schedules[name])}" for name, net in ports.items()],
             *stepped_ring({name: points for name, points in schedules.items() if name not in ports}))
    step = period / LINE_STEPS_PER_CYCLE
    deck.run(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {deck.name}.data v(ph0p)-v(ph0n)")
    data = deck.data(deck.name, ["diff"])
    return measure.rising_edges(data["time"], data["diff"], 0.0)


def line_noise(folder, code, vctrl, common, nodes):
    """Voltage noise density (V^2/Hz) at each line's node, with the ring held at the middle of its cycle.

    vbt's is taken with the filter's bypass open, as in lock, and again with it closed, the filter's resistor
    shorted. Stage 3's collectors are held at their common level, as at the middle bias point of the ring's
    own noise runs.
    """
    bypass = has_port("ring", "bypass")
    circuit = noise_circuit(code, vctrl, f"vbypass bypass 0 dc {vdd()}")
    deck = Deck(folder, "lines_noise", "blequa model bench tuning line noise")
    deck.add(*circuit, "* stage 3's collectors held at their common level",
             f"vforcep xring.c3p 0 dc {common:.6f}", f"vforcen xring.c3n 0 dc {common:.6f}")

    def analysis(name, node):
        return [f"noise v({node}) vvctrl dec {LINE_NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                "setplot previous", f"wrdata lines_noise_{name}.data onoise_spectrum", "destroy all"]

    control = analysis("vbt_bypassed", nodes["vbt"])
    if bypass:
        control += ["alter vbypass dc = 0"]
    for name, node in nodes.items():
        control += analysis(name, node)
    deck.run(*control)
    densities = {}
    for name in ["vbt_bypassed", *nodes]:
        data = deck.data(f"lines_noise_{name}", ["v"])
        density = data["v"] ** 2
        if np.any(~np.isfinite(density)) or np.any(density <= 0):
            raise BenchError(f"the noise at {name} is not a positive number")
        densities[name] = {"freq_hz": data["time"].tolist(), "psd_v2_hz": density.tolist()}
    return densities


def lines_data(folder, code, vctrl, period, common):
    """The noise record's tuning lines: gain, node and density of each, and vbt's density with its filter shorted."""
    nodes = line_nodes()
    gains = line_gains(folder, code, vctrl, period, list(nodes))
    densities = line_noise(folder, code, vctrl, common, nodes)
    lines = {name: {"gain_hz_v": gains[name], "node": node, **densities[name]} for name, node in nodes.items()}
    lines["vbt"]["bypassed_psd_v2_hz"] = densities["vbt_bypassed"]["psd_v2_hz"]
    return lines


# the model's figures

def read_pump_table():
    try:
        record = json.loads(PUMP_TABLE.read_text())
        table = record["s"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"can't read the pump table {PUMP_TABLE}: {error}") from None
    if len(table) != CODES or not all(isinstance(s, int) and 0 < s < 32 for s in table):
        raise BenchError(f"{PUMP_TABLE} must hold 32 scales from 1 to 31")
    return table


def jitter_figures(params, table):
    """Phase noise by source at 3.1 GHz (N = 31), locked on its band at the point that runs at 3.1 GHz."""
    ratio = round(CARRIER_HZ / REFERENCE_HZ)
    law = params.band_law()
    band = loop.calibrated_band(law, ratio, params.hold_v)
    vctrl = law.vctrl_for(band, CARRIER_HZ / 1e9, params.hold_v)
    gain = loop.loop_gain(params, ratio, band, table[band], vctrl)
    sources = noise.loop_phase_noise(params, gain, OFFSETS)
    variances = {name: noise.integrate(OFFSETS, density, 10e3, 50e6) for name, density in sources.items()}
    total = sum(variances.values())
    free = noise.ring_phase_noise(params.noise["ring"], np.array([1e6]))
    groups = {}
    for name, value in variances.items():
        groups[share_group(name)] = groups.get(share_group(name), 0.0) + value
    lines = noise.ring_lines(params.noise)
    high_pass, _ = noise.closed_loop(gain, OFFSETS)
    if "bypassed_psd_v2_hz" not in lines["vbt"]:
        raise BenchError("the vbt line carries no density with its filter shorted")
    shorted = dict(lines["vbt"], psd_v2_hz=lines["vbt"]["bypassed_psd_v2_hz"])
    unfiltered = noise.integrate(OFFSETS, noise.line_phase_noise(shorted, OFFSETS) * high_pass, 10e3, 50e6)
    return sources, {"jitter_ps": picoseconds(total),
                     **{f"jitter_{name}_ps": picoseconds(value) for name, value in groups.items()},
                     "jitter_vbt_unfiltered_ps": picoseconds(unfiltered),
                     **{f"jitter_{name.replace(' ', '_')}_pct": 100 * value / total for name, value in variances.items()},
                     **{f"line_{name}_ghz_v": line["gain_hz_v"] / 1e9 for name, line in lines.items()},
                     **{f"line_{name}_nv_1mhz": float(np.sqrt(noise.line_density(line, np.array([1e6]))[0])) * 1e9
                        for name, line in lines.items()},
                     "pn_ring_free_1mhz_dbc": float(noise.ssb_dbc(sum(free.values()))[0]),
                     "pn_loop_1mhz_dbc": float(noise.ssb_dbc(sum(np.interp(1e6, OFFSETS, density)
                                                                for density in sources.values()))),
                     "jitter_band": band, "jitter_vctrl_v": vctrl, "jitter_fc_mhz": gain.crossover_hz() / 1e6}


def share_group(source):
    """The group whose jitter share a source counts in: the ring's nodes, the slice levels, or the source alone."""
    if source.startswith("ring "):
        return "ring"
    if re.fullmatch(r"line lev\d+", source):
        return "levels"
    return source.removeprefix("line ")


def picoseconds(variance):
    return math.sqrt(variance) / (2 * math.pi * CARRIER_HZ) * 1e12


def model_figures(params, table, folder):
    rows = loop.sweep(params, table)
    worst = loop.extremes(rows)
    figures = {name: value for name, value in worst.items() if not name.endswith("_at")}
    for name in ("bw_min", "bw_max", "pm_min"):
        row = worst[f"{name}_at"]
        figures[f"{name}_ratio"] = row["ratio"]
        figures[f"{name}_point_v"] = row["vctrl_v"]
    figures["lock_points_outside_window"] = sum(1 - row["inside"] for row in rows)
    # the same sweep with an ideal pump, to tell the pump's share of the margin from the rest
    ideal = loop.extremes(loop.sweep(dataclasses.replace(params, extra_gain=1.0, extra_pole_s=0.0, extra_zero_s=0.0,
                                                         pump_response=[]), table))
    figures |= {f"{name}_ideal_pump": ideal[name] for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg")}
    (folder / "loop_sweep.csv").write_text(
        "ratio,band,point,ghz,vctrl_v,kvco_mhz_v,s,fc_mhz,pm_deg\n"
        + "".join(f"{r['ratio']},{r['band']},{r['point']},{r['ghz']:.5f},{r['vctrl_v']:.4f},{r['kvco_mhz_v']:.2f},"
                  f"{r['s']},{r['fc_mhz']:.4f},{r['pm_deg']:.3f}\n" for r in rows))
    derived = loop.pump_table(params)
    figures |= {f"pump_s_c{code:02d}": s for code, s in enumerate(derived)}
    if params.noise:
        sources, jitter = jitter_figures(params, table)
        figures |= jitter
        names = list(sources)
        (folder / "phase_noise.csv").write_text(
            "offset_hz," + ",".join(name.replace(" ", "_") for name in names) + "\n"
            + "".join(f"{offset:.6e}," + ",".join(f"{sources[name][index]:.6e}" for name in names) + "\n"
                      for index, offset in enumerate(OFFSETS)))
    # a 300 ps reference step at N = 20 on its band, for the overshoot of the model's own response
    law = params.band_law()
    band = loop.calibrated_band(law, 20, params.hold_v)
    response = model_step.phase_step(params, 20, band, table[band], params.hold_v, 300e-12, 150)
    figures["step_overshoot_pct"] = float(100 * max(0.0, np.max(response)) / 300e-12)
    return figures


def lock_time(path, folder):
    """Worst lock time from the logic bench's own command, run in a folder of its own."""
    started = children_seconds()
    done = subprocess.run([sys.executable, str(LOGIC_BENCH), "lock-time", "--params", str(path), "--folder", str(folder / "logic")],
                          capture_output=True, text=True, cwd=ROOT)
    Deck.seconds += children_seconds() - started
    found = re.findall(r"(?m)^lock_time_us\s*=\s*([-+0-9.eE]+)\s*$", done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise BenchError(f"the logic bench's lock-time command failed (exit {done.returncode}): "
                         f"{(done.stderr or done.stdout).strip()[-300:]}")
    return {"lock_time_us": float(found[0])}


def revision():
    """The commit, marked where the files that make the figures differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    if commit.returncode != 0:
        return "unknown commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "model", "signoff"],
                             capture_output=True, text=True, cwd=ROOT)
    return commit.stdout.strip() + ("+changes" if changed.returncode != 0 or changed.stdout.strip() else "")


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def parameters(folder, source, with_noise=True, ring=None):
    """The corner's LoopParams measured from the blocks, with the figures of the measurements.

    Without with_noise the ISF and .noise runs are left out, and the parameters carry no noise data. ring
    is the ring fit of fit_ring() where it has been made already.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    table = read_pump_table()
    figures = {}

    codes, frequencies, capacitance = fit_ring(folder) if ring is None else ring
    gain_sign = 1 if frequencies[codes.index(CAP_CODE)][-1] > frequencies[codes.index(CAP_CODE)][0] else -1
    (folder / "bands.csv").write_text("code," + ",".join(f"f_v{v:.2f}_ghz" for v in FIT_VCTRL) + "\n"
                                      + "".join(f"{c}," + ",".join(f"{f:.5f}" for f in row) + "\n"
                                                for c, row in zip(codes, frequencies)))
    pump = pump_filter(folder, [min(table), sorted(table)[len(table) // 2], max(table)])
    hold = pump["holds"]["hold"]
    hold_tau, hold_settle = hold_settling(folder, hold)
    figures |= {"fit_vctrl_cap_ff": capacitance * 1e15, "r1_kohm": pump["r1"] / 1e3, "c1_pf": pump["c1"] * 1e12,
                "c2_filter_pf": pump["c2"] * 1e12, "filter_fit_misfit_pct": pump["misfit"] * 100, "c2_total_pf": (pump["c2"] + capacitance) * 1e12,
                "icp_unit_ua": pump["unit"] * 1e6, "icp_unit_spread_pct": pump["unit_spread"] * 100,
                "icp_mismatch_pct": pump["mismatch"] * 100, "pump_low_v": pump["low"], "pump_high_v": pump["high"],
                "hold_v": hold, "hold_settle_ns": hold_settle * 1e9}
    for name in ("edge_high", "edge_low"):
        if name in pump["holds"]:
            figures[f"{name}_v"] = pump["holds"][name]

    law = BandLaw(codes, FIT_VCTRL, frequencies)
    scale = table[loop.calibrated_band(law, 20, hold)]
    step = pfd_pump_step(folder, scale, pump["unit"], capacitance)
    figures |= {"pfd_overlap_ns": step["overlap"] * 1e9, "pfd_delay_ns": step["pfd_delay"] * 1e9,
                "pump_delay_ns": step["pump_delay"] * 1e9, "lock_charge_fc": step["lock_charge"] * 1e15,
                "extra_gain": step["gain"], "extra_pole_ns": step["pole"] * 1e9, "extra_zero_ns": step["zero"] * 1e9,
                "extra_lag_misfit_deg": step["lag_misfit"],
                "pump_step_first_ratio": step["response"][0], "pump_step_peak_ratio": max(step["response"]),
                "pump_step_last_ratio": step["response"][-1]}

    noise_data = {}
    if with_noise:
        # the loop's figures other than jitter need no device noise, so they stand when its decks fail
        try:
            ratio = round(CARRIER_HZ / REFERENCE_HZ)
            band = loop.calibrated_band(law, ratio, hold)
            vctrl = law.vctrl_for(band, CARRIER_HZ / 1e9, hold)
            sensitivity = isf(folder, band, vctrl, 1 / CARRIER_HZ)
            levels, outputs, nodes = ring_noise(folder, band, vctrl, sensitivity)
            carrier = 1 / sensitivity["period"]
            figures |= {"isf_band": band, "isf_vctrl_v": vctrl, "isf_ghz": carrier / 1e9,
                        "isf_collector_max_ps_fc": float(np.max(np.abs(sensitivity["shifts"][sensitivity["kinds"] == "collector"]))) * 1e-3,
                        "isf_follower_max_ps_fc": float(np.max(np.abs(sensitivity["shifts"][sensitivity["kinds"] == "follower"]))) * 1e-3}
            temperature = corner_value("TEMP", 27) + 273.15
            resistor = 4 * noise.BOLTZMANN * temperature / pump["r1"]
            figures["filter_noise_r1_ratio"] = float(np.interp(10e6, pump["filter_noise"]["freq_hz"],
                                                               pump["filter_noise"]["psd_a2_hz"]) / resistor)
            lines = lines_data(folder, band, vctrl, sensitivity["period"], sensitivity["common"])
            noise_data = {"ring": ring_noise_data(sensitivity, levels, outputs, nodes, carrier), "lines": lines,
                          "pump": pump["pump_noise"], "filter": pump["filter_noise"]}
        except BenchError as error:
            print(f"model bench: no device noise at this corner, so no jitter: {error}", file=sys.stderr)
            noise_data = {}
        figures["noise_measured"] = int(bool(noise_data))

    params = LoopParams(corner=corner, codes=codes, vctrl_points=list(FIT_VCTRL), f_ghz=frequencies,
                        vctrl_cap_f=capacitance, r1_ohm=pump["r1"], c1_f=pump["c1"], c2_f=pump["c2"],
                        icp_unit_a=pump["unit"], pump_low_v=pump["low"], pump_high_v=pump["high"],
                        filter_admittance=pump["admittance"],
                        pfd_overlap_s=step["overlap"], latency_s=step["pfd_delay"] + step["pump_delay"],
                        hold_v=hold, edge_low_v=pump["holds"].get("edge_low", hold),
                        edge_high_v=pump["holds"].get("edge_high", hold), hold_tau_s=hold_tau,
                        extra_gain=step["gain"], extra_pole_s=step["pole"], extra_zero_s=step["zero"],
                        pump_response=step["response"],
                        gain_sign=gain_sign, noise=noise_data, source=source)
    params.save(folder / "loop_params.json")
    return params, figures, table


def bench():
    started = time.process_time()
    source = f"signoff sim signoff/blequa.toml model --corner {os.environ.get('SIGNOFF_CORNER', 'typ')} at {revision()}"
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params, figures, table = parameters(folder, source)
    hold = params.hold_v
    law = params.band_law()
    figures |= {"f_code00_mid_ghz": law.ghz(0, hold), "f_code31_mid_ghz": law.ghz(31, hold),
                "kvco_c16_mid_mhz_v": law.kvco_mhz_v(16, hold)}
    figures |= model_figures(params, table, folder)
    figures |= lock_time(folder / "loop_params.json", folder)
    figures |= {f"cpu_{stage}_s": seconds for stage, seconds in Deck.by_name.items()}
    figures["cpu_s"] = Deck.seconds + time.process_time() - started
    show(figures)


# by hand

def export(run_folder, target):
    params = LoopParams.load(Path(run_folder) / "loop_params.json")
    params.source += f"; written by python3 benches/model_bench.py export {run_folder} {target}"
    params.save(target)


def write_table(params_path, target):
    params = LoopParams.load(params_path)
    table = loop.pump_table(params)
    record = {"generator": f"python3 benches/model_bench.py table {params_path} {target}",
              "about": "pump scale s for each band code, Icp = 20 uA x s/8, crossover near 3.5 MHz at the hold level",
              "params_source": params.source, "s": table}
    text = json.dumps(record, indent=1)
    Path(target).write_text(re.sub(r"\[\s*([^\[\]]*?)\s*\]", lambda match: "[" + re.sub(r"\s*\n\s*", " ", match.group(1)) + "]", text)
                            + "\n")
    write_register_table(table)


def write_register_table(table, path=REGISTERS):
    """The logic's reset table in logic/registers.sv, code 31 first in one packed vector."""
    text = Path(path).read_text()
    vector = ", ".join(f"5'd{s}" for s in reversed(table))
    line = f"    localparam logic [159:0] PUMP_RESET = {{{vector}}};"
    text, count = re.subn(r"^    localparam logic \[159:0\] PUMP_RESET = \{[^}]*\};$", lambda match: line, text, flags=re.M)
    if count != 1:
        raise BenchError(f"{path} must hold exactly one PUMP_RESET line")
    Path(path).write_text(text)


def register_table(path=REGISTERS):
    match = re.search(r"^    localparam logic \[159:0\] PUMP_RESET = \{([^}]*)\};$", Path(path).read_text(), flags=re.M)
    if not match:
        raise BenchError(f"no PUMP_RESET line in {path}")
    values = [int(item.strip().removeprefix("5'd")) for item in match.group(1).split(",")]
    if len(values) != CODES:
        raise BenchError(f"PUMP_RESET in {path} holds {len(values)} scales")
    return values[::-1]


def main():
    arguments = sys.argv[1:]
    try:
        if not arguments:
            bench()
        elif arguments[0] == "export" and len(arguments) == 3:
            export(*arguments[1:])
        elif arguments[0] == "table" and len(arguments) == 3:
            write_table(*arguments[1:])
        else:
            raise SystemExit("usage: model_bench.py [export RUN_FOLDER TARGET | table PARAMS TARGET]")
    except (BenchError, ParamsError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"model bench failed: {error}")


if __name__ == "__main__":
    main()
