#!/usr/bin/env python3
"""Closed-loop runs of the synthesizer in ngspice, for signoff's command bench or by hand.

full: every block on transistors, the logic calibrating from one band above the target frequency.
settle and transistors: the two runs of the specification's two-run form, for corners where the full
run exceeds 30 minutes. Each starts with a fit of the transistor ring at that corner, so that they
run side by side as two benches.
preset: a development run released on a given band, with any blocks as behavioural stand-ins.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import loop_measure as measure
import model_bench
from model import step as model_step
from model.params import CODES, BandLaw

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("bias", "ring", "phase_buffer", "divider_buffer", "divider", "counter", "pfd", "pump", "loop_filter")
REFERENCE_PERIOD = 10e-9
CONTROLS = ["b0", "b1", "b2", "b3", "b4", "s0", "s1", "s2", "s3", "s4", "n0", "n1", "n2", "n3", "n4",
            "p0", "p1", "p2", "p3", "force2", "hold", "edge", "high", "load", "gate", "bypass"]
STATUS = ["q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "borrow", "window", "slip"]
SAVED = ["ref", "fb", "vctrl", "b0", "b1", "b2", "b3", "b4", "s0", "s1", "s2", "s3", "s4", "hold", "force2", "gate", *STATUS[:9]]
DRIVEN = ["b4", "b3", "b2", "b1", "b0", "s4", "s3", "s2", "s1", "s0", "p3", "p2", "p1", "p0", "force2", "hold",
          "edge", "high", "load", "gate"]
RESOLVED_SAVED = [*SAVED, "lock", "window", "slip"]
MONITORS = ["lock", "unreachable", "moves4", "moves3", "moves2", "moves1", "moves0", "measured2", "measured1", "measured0"]
# the ring's bias filter bypass, the logic's last output
BYPASS = "bypass"
SUPPLY_RAMP = 5e-9
RESET_RELEASE = 50e-9
TRANSISTOR_CYCLES = 10
# the transistor run's phase error at release
PHASE_STEP = 200e-12
# settling run: the charge tolerance of its resolved segment and the reference step, each of one sign and
# size at every corner
SETTLE_CHARGE_TOLERANCE = 1e-17
SETTLE_STEP = 300e-12
# the calibrated band leaves vctrl up to 0.1 V from its lock point, which C1 takes up through R1 in a tail of
# about 1 ns decaying with 450 ns at slow, so the step waits 2 us from release
SETTLE_BEFORE_STEP = 2.0e-6
# the charge tolerance tightens this long before the step: the static error's change from the default
# tolerance (about 20 ps) settles within it, and the lock figure is read over its last ten cycles
RESOLVED_BEFORE_STEP = 0.4e-6
SETTLE_AFTER_STEP = 0.5e-6
CALIBRATION_STOP = 3.5e-6
SETTLE_BOUND = CALIBRATION_STOP + SETTLE_BEFORE_STEP + SETTLE_AFTER_STEP


def pump_scale(band):
    """Pump scale s for a band code, the table the logic holds."""
    return model_bench.read_pump_table()[band]


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("full", "settle", "transistors", "preset"))
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--band", type=int, help="preset run: band at release; settling run: start band instead of one below the target")
    parser.add_argument("--settle-step", type=float, default=100e-12, help="settling run: largest time step")
    parser.add_argument("--charge-tolerance", type=float, default=SETTLE_CHARGE_TOLERANCE,
                        help="settling run: charge tolerance of its resolved segment")
    parser.add_argument("--reference-step", type=float, default=SETTLE_STEP,
                        help="settling run: the reference step, positive when the reference comes later")
    parser.add_argument("--resolved-before-step", type=float, default=RESOLVED_BEFORE_STEP,
                        help="settling run: how long before the step the charge tolerance tightens")
    parser.add_argument("--stop", type=float, default=2.5e-6)
    parser.add_argument("--step", type=float, default=10e-12)
    parser.add_argument("--vctrl", type=float, default=0.6, help="preset run: control voltage at release")
    parser.add_argument("--delay", type=float, default=3e-9, help="preset run: reference delay, which sets the phase error")
    parser.add_argument("--models", default="", help="preset run: comma-separated blocks run as behavioural stand-ins")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--probe", type=float, default=0, help="stop the full run after this time and print its CPU time")
    options = parser.parse_args()
    if options.mode == "preset" and options.band is None:
        parser.error("a preset run needs --band")
    return options


class Run:
    """One ngspice deck in the run folder, with the corner's header and cells."""

    def __init__(self, folder, name):
        self.folder, self.name = folder, name
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells' netlist")
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        # kit cells of the top and the bench; ngspice keeps the first copy where the netlist has one too
        self.lines = [f"blequa {name}", f".include {header}", f".include {netlist}", f".include {library}"]

    def add(self, *lines):
        self.lines.extend(lines)

    def simulate(self, stop, step, saved, initial="uic", method="trap", pause=None, checkpoints=(), script=None, options=""):
        """Run the transient and read the saved nodes; pause = (time, control lines) runs those lines at that time;
        at each of the checkpoints the nodes so far are written to NAME.partial.data, so that a run stopped
        before its end leaves what it reached; script replaces the plain run by its own control lines, built
        with leg() so that every stop is checked."""
        data = self.folder / f"{self.name}.data"
        columns = " ".join(name if name.startswith("i(") else f"v({name})" for name in saved)
        run = leg(None, first=True)
        if pause is not None:
            run = [*leg(f"time > {pause[0]:.6e}", first=True), *pause[1], "delete all", *leg(None)]
        if script is not None:
            if pause is not None or checkpoints:
                raise ValueError("a run takes a script, a pause or checkpoints, one at most")
            run = list(script)
        if checkpoints:
            if pause is not None:
                raise ValueError("a run takes a pause or checkpoints, not both")
            run = []
            for index, moment in enumerate(checkpoints):
                run += [*leg(f"time > {moment:.6e}", first=not index),
                        f"wrdata {self.folder / f'{self.name}.partial.data'} {columns}", f'echo "checkpoint_s = {moment:.6e}"', "delete all"]
            run += leg(None)
        self.add("* undo the trtol of 1 that xspice devices impose, which tripled the time points", f".option method={method} xtrtol=7 {options}".rstrip(),
                 f".tran {step} {stop} 0 {step} {initial}",
                 ".control", "set num_threads=1", f"let tranend = {stop:.6e}", *run,
                 f"wrdata {data} {columns}",
                 "quit", ".endc", ".end")
        self.text = self.execute()
        return measure.read_columns(data, saved)

    def execute(self):
        """Write the deck, run ngspice on it, and return its log; any error, abort or failed step stops the bench."""
        deck, log = self.folder / f"{self.name}.sp", self.folder / f"{self.name}.log"
        deck.write_text("\n".join(self.lines) + "\n")
        code, text, settled, self.seconds = model_bench.ngspice(deck, log)
        trigger = re.search(r"(?mi)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted|failed).*$", settled)
        if code != 0 or trigger:
            # ngspice's own abort message first, since the stand-ins' notes at t = 0 also say "Error"
            lines = settled.splitlines()
            failure = next((line for pattern in (r"(?i)timestep too small|aborted|doAnalyses: \w+:", r"(?i)^\s*(error|fatal)\b",
                                                 r"(?i)error|fatal|failed")
                            for line in lines if re.search(pattern, line)), "no message")
            ended = re.search(r"(?m)^analysis_ended_s = (\S+), before its stop", text)
            where = f" (the analysis ended at {float(ended.group(1)) * 1e6:.4f} us, before its stop)" if ended else ""
            raise SystemExit(f"ngspice failed in the {self.name} run (exit {code}): {failure.strip()}{where}; see {log}")
        return text


def leg(condition, first=False, reached=None):
    """Control lines that run the transient on to a stop and end ngspice with exit 1 unless it got there.

    An analysis that aborts ("timestep too small") leaves ngspice in its control block with exit 0, and
    the next resume starts a new transient from time zero. condition None runs on to the end of the .tran
    line; reached is the expression that holds once a stop on another condition than time was met.
    """
    if condition is None:
        condition, reached = None, "last >= tranend * (1 - 1e-5)"
    elif reached is None:
        match = re.fullmatch(r"time > (\$&)?(\S+)", condition)
        if not match:
            raise ValueError(f"a stop on {condition!r} needs the expression that shows it was reached")
        # $& prints a vector to six digits, so the stop may come a little before the vector's own value
        reached = f"last > {match.group(2)} * (1 - 1e-5)" if match.group(1) else f"last > {match.group(2)}"
    return [*([f"stop when {condition}"] if condition else []), "run" if first else "resume",
            "let last = time[length(time) - 1]",
            f"if not({reached})", 'echo "analysis_ended_s = $&last, before its stop"', "quit 1", "end"]


def operating_point(run, scope):
    """Node voltages of a DC operating point, for the nodes whose names start with one of scope."""
    run.add(".control", "set num_threads=1", "op", "print all", "quit", ".endc", ".end")
    voltages = {name: value for name, value in measure.printed_voltages(run.execute()).items() if name.startswith(scope)}
    if not voltages:
        raise measure.MeasureError(f"the {run.name} operating point printed no node of {', '.join(scope)}")
    return voltages


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", 1.2))


def supplies():
    return ["* supplies ramp from zero, which also starts the bias and the ring",
            f"vvcc vcc 0 pwl(0 0 {SUPPLY_RAMP} {{vcc}})",
            f"vvdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})"]


def reference(delay, period=REFERENCE_PERIOD, step=0.0):
    """The reference through a kit inverter pair, with real edges; with a step, vrefselect at 1 picks a copy
    of it whose edges come that much later (earlier for a negative step)."""
    high = period / 2 - 30e-12
    lines = ["* reference through a kit inverter pair, real edges"]
    if step:
        # altering a running pulse source broke the fast corner's settling run in trap 160 ns later, so the
        # moved copy runs from the start and a DC level picks it
        lines += [f"vrefnominal refnominal 0 pulse(0 {{vdd}} {delay} 30p 30p {high} {period})",
                  f"vrefmoved refmoved 0 pulse(0 {{vdd}} {delay + step} 30p 30p {high} {period})",
                  "vrefselect refselect 0 0",
                  "brefsource refsource 0 v=v(refselect) > 0.5 ? v(refmoved) : v(refnominal)"]
    else:
        lines += [f"vrefsource refsource 0 pulse(0 {{vdd}} {delay} 30p 30p {high} {period})"]
    return lines + ["rrefsource refsource refdrive 200",
                    "xrefa refmid refdrive vdd 0 sg13g2_inv_1",
                    "xrefb ref refmid vdd 0 sg13g2_inv_2"]


def load_pair(name):
    """An npn13G2 pair at 1 mA plus 20 fF a side, the input of the next stage."""
    return [f"xload{name}p loadc{name}p out{name}p loade{name} 0 npn13G2 Nx=1",
            f"xload{name}n loadc{name}n out{name}n loade{name} 0 npn13G2 Nx=1",
            f"rload{name}p vcc loadc{name}p 300",
            f"rload{name}n vcc loadc{name}n 300",
            f"iload{name} loade{name} 0 1m",
            f"cload{name}p out{name}p 0 20f",
            f"cload{name}n out{name}n 0 20f"]


def ties(levels):
    return [f"xtie{name} {name} vdd 0 {'sg13g2_tiehi' if level else 'sg13g2_tielo'}" for name, level in levels.items()]


def bits(prefix, value, count):
    return {f"{prefix}{bit}": value >> bit & 1 for bit in range(count)}


def top_instance():
    return ("xtop vcc vdd 0 en ref " + " ".join(CONTROLS) + " " + " ".join(STATUS)
            + " fb f8 vctrl outip outin outqp outqn blequa_loop")


# logic outputs that reach transistor blocks in every run; the others reach only stand-ins in the settling run
ANALOG_DRIVEN = ("s4", "s3", "s2", "s1", "s0", "hold", "edge", "high")


def logic(ratio, band, stand_ins=False, monitored=()):
    """The logic through d_cosim, its outputs through bridges and kit buffers; it takes the tie cells' n as a write of N,
    and start as a write of the start band, with the manual bit low.

    With stand_ins, the static configuration comes from sources and only the outputs that reach transistor
    blocks get a kit buffer, which saves about a fifth of the settling run's devices. The monitored outputs
    (of MONITORS) get a bridge to a node of the same name.
    """
    library = ROOT / "build/logic/loop_logic.so"
    if not library.is_file():
        raise SystemExit(f"{library} is missing: run make logic")
    if unknown := set(monitored) - set(MONITORS):
        raise ValueError(f"no logic output {', '.join(sorted(unknown))}")
    inputs = ["manual", "slip", "window", "borrow", *[f"q{bit}" for bit in range(7, -1, -1)],
              *[f"n{bit}" for bit in range(4, -1, -1)], *[f"start{bit}" for bit in range(4, -1, -1)], "rst_n", "ref"]
    levels = bits("n", ratio, 5) | bits("start", band, 5) | {"manual": 0}
    if stand_ins:
        static = ["* static configuration, read only by the logic and the stand-ins",
                  *[f"v{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in levels.items()], *ties({"en": 1})]
        buffered = [name for name in DRIVEN if name in ANALOG_DRIVEN]
    else:
        static = ["* static configuration from tie cells", *ties(levels | {"en": 1})]
        buffered = [*DRIVEN, BYPASS]
    driven = [*DRIVEN, BYPASS]
    return [
        *static,
        "* reset falls after t = 0 so the verilated flops see the edge",
        f"vrst rst_n 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {{vdd}})",
        "* calibration logic",
        ".model logic_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)",
        ".model logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)",
        f'.model logic_cosim d_cosim(simulation="{library}" delay=200p)',
        "alogic_in [" + " ".join(inputs) + "] [" + " ".join(f"logic_{name}" for name in inputs) + "] logic_adc",
        "alogic [" + " ".join(f"logic_{name}" for name in inputs) + "] ["
        + " ".join(f"logic_{name}" for name in [*DRIVEN, *MONITORS, BYPASS]) + "] logic_cosim",
        "alogic_out [" + " ".join(f"logic_{name}" for name in driven) + "] ["
        + " ".join(f"{name}_bridge" if name in buffered else name for name in driven) + "] logic_dac",
        *[f"xbuffer_{name} {name} {name}_bridge vdd 0 sg13g2_buf_1" for name in buffered],
        *([f"alogic_monitor [{' '.join(f'logic_{name}' for name in monitored)}] [{' '.join(monitored)}] logic_dac"]
          if monitored else []),
    ]


def fixed_controls(ratio, band, hold):
    """Controls from tie cells, the loop released; hold comes from a source through a kit buffer where given."""
    levels = bits("b", band, 5) | bits("s", pump_scale(band), 5) | bits("n", ratio, 5) | bits("p", ratio - 16, 4)
    levels |= {"force2": 0, "edge": 0, "high": 0, "load": 0, "gate": 0, "bypass": 0, "en": 1}
    lines = ["* static controls from tie cells"]
    if hold:
        lines += [f"vholdsource holdsource 0 pulse({{vdd}} 0 {hold} 50p 50p 1 2)",
                  "xbufferhold hold holdsource vdd 0 sg13g2_buf_1"]
    else:
        levels["hold"] = 0
    return lines + ties(levels)


def loop_top(folder, replace=None):
    """The loop top, with instance lines rewritten where a run replaces blocks by stand-ins."""
    top = (ROOT / "circuits/loop.spice").read_text()
    if replace:
        top = replace(top)
    path = folder / "loop_top.spice"
    path.write_text(top)
    return [f".include {ROOT / 'circuits/divider.spice'}", f".include {ROOT / 'benches/loop_models.spice'}", f".include {path}"]


def without(top, names):
    """The loop top less the instance lines of the named blocks."""
    for name in names:
        top = re.sub(rf"(?m)^{name} .*\n", "", top)
    return top


def target_band(law, ratio):
    """The band whose mid-window frequency lies nearest the target."""
    return min(range(CODES), key=lambda code: abs(law.ghz(code, 0.6) - ratio * 0.1))


def alpha(law):
    """alpha of the straight law 1/f = k (alpha + code) at 0.6 V."""
    slope, offset = np.polyfit(range(CODES), [1 / law.ghz(code, 0.6) for code in range(CODES)], 1)
    return offset / slope


def write_stand_in(law, path, capacitance, ratio):
    """Ring and divider together as a subcircuit whose frequency is the model's own band law: at each code a
    quadratic in vctrl through the three fitted levels, straight beyond them with the end slopes. Two
    oscillators give f/N and f/8 directly, so the analog time step follows the divided clocks; f/8 is a digital
    node, so settle_top gives the counter stand-in a digital clock."""
    low_level, middle, high_level = law.knots

    def lookup(values):
        return "pwl(v(code), " + ", ".join(f"{code}, {value:.8e}" for code, value in enumerate(values)) + ")"

    quadratics = np.array([law.quadratic(code) for code in range(CODES)])
    ends = np.array(law.ends)
    inside = f"{lookup(quadratics[:, 2])}+{lookup(quadratics[:, 1])}*v(dv)+{lookup(quadratics[:, 0])}*v(dv)*v(dv)"
    below = f"{lookup(ends[:, 0])}+{lookup(ends[:, 1])}*(v(vctrl)-{low_level})"
    above = f"{lookup(ends[:, 2])}+{lookup(ends[:, 3])}*(v(vctrl)-{high_level})"
    floor = lookup([law.floor_ghz(code) for code in range(CODES)])
    path.write_text("\n".join([
        ".subckt ring_divider_table vdd gnd vctrl b0 b1 b2 b3 b4 force2 hold fb f8",
        "* the varactors' load on vctrl, which is part of the loop filter's C2",
        f"cvctrl vctrl gnd {capacitance:.4e}",
        "bcode code gnd v=" + "+".join(f"{1 << bit}*u(v(b{bit})-{vdd() / 2})" for bit in range(5)),
        f"bdv dv gnd v=v(vctrl)-{middle}",
        "* ring frequency in GHz",
        f"bfrequency frequency gnd v=max(v(vctrl) < {low_level} ? {below} : (v(vctrl) > {high_level} ? {above} : {inside}), {floor})",
        f"bdivided divided gnd v=v(frequency)/{ratio}",
        "beighth eighth gnd v=v(frequency)/8",
        "aoscfb divided fbclock osc",
        "* f/8 stays digital, since it clocks only the counter stand-in",
        "aosc8 eighth f8 osc",
        ".model osc d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=150e-12 fall_delay=150e-12)",
        "aout [fbclock] [fb] out",
        ".model out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        ".ends", ""]))


# settling run: ring, divider and counter as stand-ins fitted at the corner, the bias, PFD, pump and filter
# on transistors, the logic acting. One transient: the logic calibrates and releases the loop, which pulls
# in at ngspice's default charge tolerance; RESOLVED_BEFORE_STEP before the step the tolerance tightens to
# one that resolves the pump's sub-femtocoulomb charges, and the lock figure, the step and the model
# comparison come from that resolved segment. ngspice applies an option changed between a stop and the
# resume from the next time point.

def settle_top(top):
    top = without(top, ("xring", "xbufi", "xbufd", "xbufq", "xbufx", "xcdummyp", "xcdummyn", "xdiv"))
    top = top.replace("xcount ", "xringdiv vdd gnd vctrl b0 b1 b2 b3 b4 force2 hold fb f8 ring_divider_table\nxcount ", 1)
    return re.sub(r"(?m)^(xcount .*) counter$", r"\1 counter_core", top)


def released(data):
    """Times at which hold fell, after the logic came out of reset."""
    level = vdd() / 2
    late = data["time"] > RESET_RELEASE
    return measure.rising_edges(data["time"][late], -data["hold"][late], -level)


def settle(folder, law, capacitance, ratio, band, max_step=100e-12, tolerance=SETTLE_CHARGE_TOLERANCE, step=SETTLE_STEP,
           resolved=RESOLVED_BEFORE_STEP):
    """Calibration from band, release, pull-in, then the resolved segment with the reference stepped by step
    SETTLE_BEFORE_STEP after release; returns the data, the step and resolved times, and the CPU time."""
    level = vdd() / 2
    stand_in = folder / "settle_ring_divider.spice"
    write_stand_in(law, stand_in, capacitance, ratio)
    run = Run(folder, "settle")
    run.add(f".include {stand_in}", *loop_top(folder, settle_top), *supplies(),
            "* the stand-in drives no phase outputs",
            "routip outip vcc 1k", "routin outin vcc 1k", "routqp outqp vcc 1k", "routqn outqn vcc 1k",
            *reference(3e-9, step=step), *logic(ratio, band, stand_ins=True, monitored=("lock",)), top_instance())
    before = round(SETTLE_BEFORE_STEP / REFERENCE_PERIOD)
    # the copies switch a quarter period after a reference edge, where both are high
    script = [*leg("time > 100n", first=True),
              "delete all", *leg(f"v(hold) < {level}", reached=f"v(hold)[length(time) - 1] < {level}"),
              f"meas tran heldedge when v(ref)={level} rise=last",
              f"let stepat = heldedge + {before * REFERENCE_PERIOD + REFERENCE_PERIOD / 4:.6e}",
              f"let resolveat = stepat - {resolved:.6e}",
              f"let stopat = stepat + {SETTLE_AFTER_STEP:.6e}",
              'echo "settle_step_at_s = $&stepat"', 'echo "settle_resolved_at_s = $&resolveat"',
              "delete all", *leg("time > $&resolveat"),
              f"option chgtol={tolerance:.3g}",
              "delete all", *leg("time > $&stepat"),
              "alter vrefselect dc = 1",
              "delete all", *leg("time > $&stopat")]
    # gear: under trap a detector edge crossed in one long step at the default charge tolerance, or the first step
    # after a source's breakpoint, can send the Newton iteration to NaN, after which no shorter step recovers
    data = run.simulate(SETTLE_BOUND, max_step, RESOLVED_SAVED, method="gear", script=script)
    if len(released(data)) < 1:
        raise measure.MeasureError(f"the calibration was not released by {data['time'][-1] * 1e6:.2f} us")
    step_at, resolved_at = settle_moment(run.text, "step"), settle_moment(run.text, "resolved")
    if data["time"][-1] < step_at + SETTLE_AFTER_STEP - 1e-9:
        raise measure.MeasureError(f"the settling run ended at {data['time'][-1] * 1e6:.3f} us, before its settling after the step")
    return data, step_at, resolved_at, run.seconds


def settle_moment(text, name):
    """The time that the settling run's log gives as settle_NAME_at_s, printed once."""
    found = re.findall(rf"(?m)^settle_{name}_at_s = (\S+)\s*$", text)
    if len(found) != 1:
        raise measure.MeasureError(f"the settling run printed {len(found)} settle_{name}_at_s lines, one expected")
    return float(found[0])


def calibration_figures(data):
    """Residues, band moves and release of a run in which the logic calibrates."""
    level = vdd() / 2
    reference_edges = measure.rising_edges(data["time"], data["ref"], level)
    hold = np.interp(RESET_RELEASE + 10e-9, data["time"], data["hold"])
    if hold < level:
        raise measure.MeasureError("hold is low after reset release, so the logic never ran")
    closes = measure.rising_edges(data["time"], -data["gate"], -level)
    counts = measure.bus_codes(data["time"], [data[f"q{bit}"] for bit in range(8)] + [data["borrow"]], level, closes + 15e-9)
    samples = reference_edges[reference_edges > RESET_RELEASE + 20e-9]
    bands = measure.bus_codes(data["time"], [data[f"b{bit}"] for bit in range(5)], level, samples)
    figures = {f"residue_{index}": count - 512 if count & 256 else count for index, count in enumerate(counts, 1)}
    figures |= {"measurements": len(counts), "band_start": bands[0], "band_moves": measure.code_changes(bands),
                "band_final": bands[-1]}
    falls = released(data)
    if len(falls):
        # the filter's hold level just before release
        figures |= {"release_us": falls[-1] * 1e6, "held_vctrl_v": float(np.interp(falls[-1] - 2e-9, data["time"], data["vctrl"]))}
    return figures


def lock_figures(data):
    """Calibration figures and the lock over the last ten reference cycles of a whole run."""
    level = vdd() / 2
    feedback = measure.rising_edges(data["time"], data["fb"], level)
    errors = measure.edge_errors(measure.rising_edges(data["time"], data["ref"], level), feedback, REFERENCE_PERIOD)
    figures = calibration_figures(data) | {"vctrl_final_v": float(data["vctrl"][-1]), "fb_mhz": measure.frequency(feedback, 10) / 1e6}
    worst = measure.worst_of_last(errors, 10)
    settled = measure.settling_time(errors, 50e-12, start=figures.get("release_us", 0) * 1e-6)
    if settled is not None:
        figures["settling_us"] = settled * 1e6
    return figures | {"phase_error_ps": abs(worst) * 1e12, "phase_error_signed_ps": worst * 1e12}


def released_errors(data):
    """Detector pairs from the last reference edge under hold before the first release on, as (reference
    edge, error) rows, that edge's row first; and the release time."""
    level = vdd() / 2
    falls = released(data)
    if not len(falls):
        raise measure.MeasureError("hold never fell, so the loop was not released")
    # a restart of calibration raises hold again; the pairs run on from the first release
    release = float(falls[0])
    reference_edges = measure.rising_edges(data["time"], data["ref"], level)
    pairs = measure.detector_errors(reference_edges, measure.rising_edges(data["time"], data["fb"], level))
    held = reference_edges[reference_edges < release]
    if not len(held):
        raise measure.MeasureError("no reference edge before the release")
    edges = reference_edges[reference_edges >= held[-1]]
    # every reference edge from the held one on must have closed a pair, or the loop lost an edge
    rows = {round(edge * 1e12): error for edge, error in pairs}
    missing = [edge for edge in edges[:-1] if round(edge * 1e12) not in rows]
    if missing:
        raise measure.MeasureError(f"no detector pair for the reference edge at {missing[0] * 1e9:.2f} ns")
    return np.array([(edge, rows[round(edge * 1e12)]) for edge in edges[:-1]]), release


def resolved_figures(data, step_at, resolved_at):
    """Lock before the step and at the end, both in the resolved segment, and whether the logic kept its lock
    through the step."""
    level = vdd() / 2
    errors, release = released_errors(data)
    before, after = errors[errors[:, 0] < step_at], errors[errors[:, 0] >= step_at]
    lock_error, end_error = measure.worst_of_last(before, 10), measure.worst_of_last(after, 10)
    worst = max(lock_error, end_error, key=abs)
    late = data["time"] > release
    sets = measure.rising_edges(data["time"][late], data["lock"][late], level)
    clears = measure.rising_edges(data["time"][late], -data["lock"][late], -level)
    holds = measure.rising_edges(data["time"][late], data["hold"][late], level)
    kept = len(sets) == 1 and sets[0] < step_at and not len(clears) and not len(holds)
    # the logic samples window and slip on the reference edge
    edges = errors[:, 0]
    window = measure.bus_codes(data["time"], [data["window"]], level, edges[edges >= step_at])
    slip = measure.bus_codes(data["time"], [data["slip"]], level, edges[edges > release])
    figures = {"resolved_from_us": (resolved_at - release) * 1e6, "release_error_ps": errors[0, 1] * 1e12,
               "lock_error_ps": lock_error * 1e12, "vctrl_lock_v": float(np.interp(before[-1, 0], data["time"], data["vctrl"])),
               "step_end_error_ps": end_error * 1e12, "phase_error_ps": abs(worst) * 1e12, "phase_error_signed_ps": worst * 1e12,
               "lock_kept": int(kept), "restarts": len(holds), "lock_drops": len(clears),
               "step_wide_cycles": int(sum(window)), "slips": int(sum(slip))}
    if len(sets):
        figures["lock_flag_us"] = (sets[0] - release) * 1e6
    for name, start, rows in (("settling_us", release, before), ("step_settling_ns", step_at, after)):
        settled = measure.settling_time(rows, 50e-12, start=start)
        if settled is not None:
            figures[name] = (settled - start) * (1e9 if name.endswith("ns") else 1e6)
    return figures


def model_agreement(data, params, ratio, step_at, step):
    """The model released from the run's own start (band, scale, held vctrl and first error) and stepped on
    the same reference edge, against the run; each response less its mean over the ten edges before the
    step, the largest difference after it as a share of the step."""
    level = vdd() / 2
    errors, release = released_errors(data)
    first = int(np.argmax(errors[:, 0] >= step_at))
    if first < 11 or len(errors) - first < 20:
        raise measure.MeasureError(f"{first - 1} edges between release and the step and {len(errors) - first} after it, 10 and 20 needed")
    band = measure.bus_codes(data["time"], [data[f"b{bit}"] for bit in range(5)], level, [step_at])[0]
    scale = measure.bus_codes(data["time"], [data[f"s{bit}"] for bit in range(5)], level, [step_at])[0]
    held = float(np.interp(release - 2e-9, data["time"], data["vctrl"]))
    try:
        expected = model_step.release_response(params, ratio, band, scale, held, float(errors[0, 1]), first, step, len(errors) - 1)
    except ValueError as error:
        raise measure.MeasureError(f"the model can't start from the run's release: {error}")
    run, model = errors[1:, 1], expected
    run_after = run[first - 1:] - np.mean(run[first - 11:first - 1])
    model_after = model[first - 1:] - np.mean(model[first - 11:first - 1])
    difference = np.abs(run_after - model_after)
    return {"model_error_pct": 100 * float(np.max(difference)) / abs(step), "model_step_scale": scale,
            "model_error_cycle": int(np.argmax(difference)), "step_first_error_ps": run_after[0] * 1e12,
            "model_first_error_ps": float(model_after[0]) * 1e12}


# transistor run: every block on transistors but the idle counter, released near lock on the target band

# the nodes that settle slowly after power-up: the bias outputs, the pump's reference, cascode levels,
# dummy and its follower's sink gate (53 kOhm to 0.6 pF) and Miller nodes, and the filter
PRESET_NODES = ("xtop.vbn", "xtop.vcas", "xtop.vbt", "xtop.ihold", "xtop.ipump", "xtop.xpump.vbn", "xtop.xpump.vcasp", "xtop.xpump.vcasn",
                "xtop.xpump.dummy", "xtop.xpump.sink", "xtop.xpump.comp", "xtop.xpump.drive", "xtop.xfilter.zero", "vctrl")
# the ring's slice nodes and their feed levels, which reach their levels through the feed resistors within tens
# of nanoseconds after the supplies ramp and pull the ring's frequency down meanwhile
RING_PRESET = re.compile(r"xtop\.xring\.([asw][0-3][pn]\w+|lev[1-4]|tap[1-4]|vbtf)$")
PRESET_END = 25e-9
TRANSISTOR_FIT_CODES = (31, 24, 16, 8, 0)
RETIME_AFTER = PRESET_END + 5e-9


def warm_start(folder, ratio, band):
    """DC operating point of the bias, ring, pump and filter with hold high and the PFD outputs low.

    From a supply ramp the pump's decoupled reference and cascode levels and the filter's C1 take up to
    1 us to settle, and the ring's slice nodes some tens of nanoseconds. The transistor run presets these
    slow nodes to their operating-point voltages instead.
    """
    def replace(top):
        top = without(top, ("xbufi", "xbufd", "xbufq", "xbufx", "xcdummyp", "xcdummyn", "xdiv", "xcount", "xpfd"))
        return top.replace("xpump ", "xupoff vdd gnd up tielo\nxdnoff vdd gnd dn tielo\nxpump ", 1)

    run = Run(folder, "warm")
    run.add(*loop_top(folder, replace), "* the outputs of the blocks left out float; a shunt to ground keeps them defined",
            ".option rshunt=1e12", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vrefsource ref 0 0",
            "routip outip vcc 1k", "routin outin vcc 1k", "routqp outqp vcc 1k", "routqn outqn vcc 1k",
            *fixed_controls(ratio, band, 1e-6), top_instance())
    voltages = operating_point(run, ("xtop.", "vctrl"))
    missing = [name for name in PRESET_NODES if name not in voltages]
    if missing:
        raise measure.MeasureError(f"the warm operating point printed no {', '.join(missing)}")
    ring = [name for name in voltages if RING_PRESET.match(name)]
    if len(ring) < 128:
        raise measure.MeasureError(f"the warm operating point printed {len(ring)} ring slice nodes, at least 128 expected")
    return {name: voltages[name] for name in (*PRESET_NODES, *ring)}, run.seconds


def presets(voltages):
    """Bench switches that hold each slow node at its operating-point voltage from the end of the supply ramp to PRESET_END."""
    start = SUPPLY_RAMP + 1e-9
    lines = ["* presets: once the supplies are up, each slow node is held at its operating-point voltage",
             "* through 100 Ohm until the switches open",
             f"vpresetcontrol presetcontrol 0 pwl(0 0 {start} 0 {start + 100e-12} 1 {PRESET_END} 1 {PRESET_END + 100e-12} 0)",
             ".model presetswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12"]
    for index, (name, value) in enumerate(sorted(voltages.items())):
        lines += [f"vpreset{index} preset{index} 0 {value:.6g}",
                  f"spreset{index} {name} preset{index} presetcontrol 0 presetswitch"]
    return lines


def transistors(folder, law, ratio, band):
    """The loop on transistors, released near lock on the given band with a small phase error.

    The supplies ramp at the start, and the bias, ring, pump and filter nodes that would take up to 1 us to
    settle are held at their operating point with hold high (warm_start) until PRESET_END. The whole
    loop's own operating point does not converge at the slow and fast corners (the npn13G2 self-heating
    limiter receives NaN in gmin stepping, with the divider in the circuit), so it is not used. Once the
    ring and divider have run past RETIME_AFTER, the run pauses after three feedback edges, takes the
    reference period from the second and third, moves the reference so that its edges lead the feedback edges by
    PHASE_STEP, and releases hold two reference periods later, once the detector pairs those edges.
    """
    warm, warm_seconds = warm_start(folder, ratio, band)
    guess = ratio / law.ghz(band, 0.6) * 1e-9
    pause = RETIME_AFTER + 3.1 * guess
    level = vdd() / 2
    # the divider's first edge after the presets comes from its start-up state, so the period is read after it
    retime = [f"meas tran fbfirst when v(fb)={level} rise=2 from={RETIME_AFTER:.6e}",
              f"meas tran fbsecond when v(fb)={level} rise=3 from={RETIME_AFTER:.6e}",
              "let period = fbsecond - fbfirst",
              f"let first = fbsecond + period * ceil(({pause + 1e-9:.6e} - fbsecond + {PHASE_STEP}) / period) - {PHASE_STEP}",
              "let high = period / 2 - 30p",
              "let release = first + 2 * period - 2n",
              f"alter @vrefsource[pulse] = [ 0 {vdd()} $&first 30p 30p $&high $&period ]",
              f"alter @vholdsource[pulse] = [ {vdd()} 0 $&release 50p 50p 1 2 ]"]
    run = Run(folder, "transistors")
    run.add(*loop_top(folder, lambda top: re.sub(r"(?m)^(xcount .*) counter$", r"\1 counter_clock_load", top)),
            *supplies(), *reference(3e-9, guess), *load_pair("i"), *load_pair("q"),
            "* hold falls once the reference has been moved",
            *fixed_controls(ratio, band, 1), *presets(warm), top_instance())
    stop = pause + 3 * guess + (TRANSISTOR_CYCLES + 1.5) * guess
    data = run.simulate(stop, 10e-12, ["ref", "fb", "vctrl", "hold", "xtop.clkp", "xtop.clkn"], method="gear",
                        pause=(pause, retime))
    release = measure.rising_edges(data["time"], -data["hold"], -level)
    if len(release) != 1:
        raise measure.MeasureError(f"hold fell {len(release)} times in the transistor run, once expected")
    release = float(release[0])
    feedback = measure.rising_edges(data["time"], data["fb"], level)
    reference_edges = measure.rising_edges(data["time"], data["ref"], level)
    ring = measure.rising_edges(data["time"], data["xtop.clkp"] - data["xtop.clkn"], 0.0)
    late = feedback[feedback > release]
    if len(late) < TRANSISTOR_CYCLES + 1:
        raise measure.MeasureError(f"only {len(late)} feedback edges after release, {TRANSISTOR_CYCLES + 1} needed")
    counts = [int(np.sum((ring > start) & (ring <= end))) for start, end in zip(late, late[1:])]
    # pairs as the detector forms them from the first edges on; those closed after release judge the loop
    paired = measure.detector_errors(reference_edges, feedback)
    errors = paired[paired[:, 0] + paired[:, 1].clip(min=0) > release]
    if len(errors) < TRANSISTOR_CYCLES:
        raise measure.MeasureError(f"only {len(errors)} detector pairs after release, {TRANSISTOR_CYCLES} needed")
    errors = errors[:TRANSISTOR_CYCLES]
    mean = float(np.mean(errors[:, 1]))
    if abs(mean) < 20e-12:
        raise measure.MeasureError(f"mean phase error {mean * 1e12:.1f} ps is too small to show the sign of the correction")
    held_vctrl = float(np.interp(release - 1e-9, data["time"], data["vctrl"]))
    gain = np.sign(law.ghz(band, held_vctrl + 0.1) - law.ghz(band, held_vctrl - 0.1))
    first, last = errors[0, 0], errors[-1, 0] + max(errors[-1, 1], 0)
    swing = vctrl_change(data, first, last)
    period = measure.frequency(reference_edges[reference_edges > release], TRANSISTOR_CYCLES) ** -1
    return {"transistor_count_errors": sum(count != ratio for count in counts),
            "transistor_periods_counted": len(counts),
            "transistor_cycles_per_fb": float(np.mean(counts)),
            "transistor_error_first_ps": float(errors[0, 1]) * 1e12,
            "transistor_error_last_ps": float(errors[-1, 1]) * 1e12,
            "transistor_error_mean_ps": mean * 1e12, "transistor_vctrl_change_mv": swing * 1e3,
            "transistor_correction_ok": int(np.sign(swing) == np.sign(mean) * gain),
            "transistor_held_vctrl_v": held_vctrl, "transistor_release_ns": release * 1e9,
            "transistor_reference_mhz": 1e-6 / period}, run.seconds + warm_seconds


def vctrl_change(data, first, last):
    """Change of vctrl averaged over the reference period that ends at last against the one that starts at first.

    vctrl at a single detector edge carries the pump's current through R1 and reads a few millivolts either way.
    """
    def mean(start, end):
        inside = (data["time"] >= start) & (data["time"] <= end)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no vctrl samples between {start:.4g} and {end:.4g} s")
        time = data["time"][inside]
        return float(np.trapezoid(data["vctrl"][inside], time) / (time[-1] - time[0]))

    return mean(last - REFERENCE_PERIOD, last) - mean(first, first + REFERENCE_PERIOD)


# full run: every block on transistors, the logic calibrating

def full(folder, ratio, band, stop, probe):
    run = Run(folder, "full")
    run.add(*loop_top(folder), *supplies(), *reference(3e-9), *load_pair("i"), *load_pair("q"),
            *logic(ratio, band), top_instance(),
            "* only the vectors that are written out are kept: with every node kept, ngspice reached 14 GB and was",
            "* killed after about 3 hours of the run on a6f4eb4",
            ".save " + " ".join(f"v({name})" for name in SAVED))
    # the CML cells' clock edges break Newton above about 11.5 ps (divider-timestep-abort.md)
    # it runs for hours, so it leaves its vectors so far every 250 ns
    end = probe or stop
    return run.simulate(end, 5e-12, SAVED, checkpoints=list(np.arange(250e-9, end, 250e-9))), run.seconds


def preset(folder, options):
    models = [name for name in options.models.split(",") if name]
    if unknown := set(models) - set(BLOCKS):
        raise SystemExit(f"unknown blocks: {', '.join(sorted(unknown))}")

    def replace(top):
        for name in models:
            model = "buffer_model" if name.endswith("_buffer") else f"{name}_model"
            top = re.sub(rf"(?m)^(x\S+ .*) {name}$", rf"\1 {model}", top)
        return top.replace(" divider_model", f" divider_model ratio={options.ratio}")

    run = Run(folder, "preset")
    run.add(*loop_top(folder, replace), *supplies(), *reference(options.delay), *load_pair("i"), *load_pair("q"),
            *fixed_controls(options.ratio, options.band, 0),
            f".ic v(xtop.xfilter.zero)={options.vctrl} v(vctrl)={options.vctrl} v(xtop.ph0p)=0.05 v(xtop.ph0n)=0",
            top_instance())
    return run.simulate(options.stop, options.step, ["ref", "fb", "vctrl"]), run.seconds


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    options = arguments()
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if options.mode == "preset":
            data, seconds = preset(folder, options)
            level = vdd() / 2
            errors = measure.edge_errors(measure.rising_edges(data["time"], data["ref"], level),
                                         measure.rising_edges(data["time"], data["fb"], level), REFERENCE_PERIOD)
            show({"phase_error_ps": abs(measure.worst_of_last(errors, 10)) * 1e12,
                  "vctrl_final_v": float(data["vctrl"][-1]), "cpu_s": seconds})
            return
        if options.mode == "transistors":
            # the transistor run needs only the target band and the gain's sign, so only the ring is fitted
            codes, frequencies, _ = model_bench.fit_ring(folder, TRANSISTOR_FIT_CODES)
            fit_seconds = model_bench.Deck.seconds
            # few codes, so the period runs straight between them, as it nearly does (1/f = k (alpha + code))
            periods = 1 / np.asarray(frequencies)
            law = BandLaw(list(range(CODES)), model_bench.FIT_VCTRL,
                          (1 / np.array([np.interp(range(CODES), codes, column) for column in periods.T]).T).tolist())
            target = target_band(law, options.ratio)
            show({"fit_cpu_s": fit_seconds, "fit_target_band": target, "fit_mid_ghz": law.ghz(target, 0.6)})
            checks, seconds = transistors(folder, law, options.ratio, target)
            show(checks | {"transistor_band": target, "transistor_cpu_s": seconds, "cpu_s": fit_seconds + seconds})
            return
        source = f"signoff sim signoff/blequa.toml loop --corner {os.environ.get('SIGNOFF_CORNER', 'typ')} at {model_bench.revision()}"
        ring = model_bench.fit_ring(folder)
        codes, frequencies, capacitance = ring
        law = BandLaw(codes, model_bench.FIT_VCTRL, frequencies)
        target = target_band(law, options.ratio)
        start = max(target - 1, 0) if options.band is None else options.band
        fitted = {"fit_target_band": target, "fit_mid_ghz": law.ghz(target, 0.6), "fit_alpha": alpha(law)}
        if options.mode == "settle":
            # the settling run needs only the ring fit, so it runs beside the pump, filter and detector decks
            # that the model comparison needs at its end
            with ThreadPoolExecutor(1) as pool:
                settling = pool.submit(settle, folder, law, capacitance, options.ratio, start, options.settle_step,
                                       options.charge_tolerance, options.reference_step, options.resolved_before_step)
                params, fit_figures, _ = model_bench.parameters(folder, source, with_noise=False, ring=ring)
                data, step_at, resolved_at, seconds = settling.result()
            fit_seconds = model_bench.Deck.seconds
            figures = calibration_figures(data)
            if resolved_at > step_at - 10 * REFERENCE_PERIOD or resolved_at < figures["release_us"] * 1e-6:
                raise measure.MeasureError("the resolved segment must start after release and hold ten cycles before the step")
            show(fit_figures | {"fit_cpu_s": fit_seconds} | fitted | figures | resolved_figures(data, step_at, resolved_at)
                 | {"step_ps": options.reference_step * 1e12}
                 | model_agreement(data, params, options.ratio, step_at, options.reference_step)
                 | {"settle_cpu_s": seconds, "cpu_s": fit_seconds + seconds})
            return
        params, fit_figures, _ = model_bench.parameters(folder, source, with_noise=False, ring=ring)
        fit_seconds = model_bench.Deck.seconds
        show(fit_figures | {"fit_cpu_s": fit_seconds} | fitted)
        if options.mode == "full":
            data, seconds = full(folder, options.ratio, start, options.stop, options.probe)
            if options.probe:
                show({"cpu_s": seconds, "cpu_s_per_ns": seconds / (options.probe * 1e9)})
                return
            show(lock_figures(data) | {"cpu_s": seconds})
            return
    except measure.MeasureError as error:
        raise SystemExit(f"loop measurement failed: {error}")


if __name__ == "__main__":
    sys.exit(main())
