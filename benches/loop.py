#!/usr/bin/env python3
"""Closed-loop run of the synthesizer in ngspice, for signoff's command bench or by hand."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import loop_measure as measure
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("bias", "ring", "phase_buffer", "divider_buffer", "divider", "counter", "pfd", "pump", "loop_filter")
REFERENCE_PERIOD = 10e-9
CONTROLS = ["b0", "b1", "b2", "b3", "b4", "s0", "s1", "s2", "s3", "s4", "n0", "n1", "n2", "n3", "n4",
            "p0", "p1", "p2", "p3", "force2", "hold", "load", "gate"]
STATUS = ["q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "borrow", "window"]
SAVED = ["ref", "fb", "vctrl", "b0", "b1", "b2", "b3", "b4", "hold", "force2", "gate", *STATUS[:9]]
DRIVEN = ["b4", "b3", "b2", "b1", "b0", "s4", "s3", "s2", "s1", "s0", "p3", "p2", "p1", "p0", "force2", "hold", "load", "gate"]
MONITORS = ["done", "unreachable", "edge_count", "moves4", "moves3", "moves2", "moves1", "moves0",
            "measured2", "measured1", "measured0"]
RESET_RELEASE = 20e-9


def pump_scale(band):
    """Pump scale s for a band code, the table the logic holds."""
    return round(22 - 10 * (31 - band) / 31)


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--band", type=int, required=True, help="band code at release (preset run) or at start (calibrating run)")
    parser.add_argument("--calibrate", action="store_true", help="the logic calibrates from --band, then releases the loop")
    parser.add_argument("--stop", type=float, default=2.5e-6)
    parser.add_argument("--step", type=float, default=10e-12)
    parser.add_argument("--vctrl", type=float, default=0.6, help="control voltage at release, preset run")
    parser.add_argument("--delay", type=float, default=3e-9, help="reference delay, which sets the phase error at release")
    parser.add_argument("--models", default="", help="comma-separated blocks run as behavioural stand-ins")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--probe", type=float, default=0, help="stop after this time and print the CPU time only")
    return parser.parse_args()


def deck(options, folder):
    models = [name for name in options.models.split(",") if name]
    if unknown := set(models) - set(BLOCKS):
        raise SystemExit(f"unknown blocks: {', '.join(sorted(unknown))}")
    top = (ROOT / "circuits/loop.spice").read_text()
    for name in models:
        model = "buffer_model" if name.endswith("_buffer") else f"{name}_model"
        top = re.sub(rf"(?m)^(x\S+ .*) {name}$", rf"\1 {model}", top)
        if name == "divider":
            top = top.replace(" divider_model", f" divider_model ratio={options.ratio}")
    (folder / "loop_top.spice").write_text(top)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells' netlist")
    lines = [
        "blequa closed loop",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits/divider.spice'}" if "divider" not in models else "",
        f".include {ROOT / 'benches/loop_models.spice'}" if models else "",
        f".include {folder / 'loop_top.spice'}",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "",
        "* reference through a kit inverter pair, real edges",
        f"vrefsource refsource 0 pulse(0 {{vdd}} {options.delay} 30p 30p 4.97n 10n)",
        "rrefsource refsource refdrive 200",
        "xrefa refmid refdrive vdd 0 sg13g2_inv_1",
        "xrefb ref refmid vdd 0 sg13g2_inv_2",
        "",
        "* serializer and forwarded-clock inputs on the I and Q outputs",
        *load_pair("i"), *load_pair("q"),
        "",
        *(logic(options) if options.calibrate else controls(options)),
        "",
        f".ic v(xtop.xfilter.mid)={options.vctrl} v(vctrl)={options.vctrl}",
        "xtop vcc vdd 0 en ref " + " ".join(CONTROLS) + " " + " ".join(STATUS) + " fb f8 vctrl outip outin outqp outqn blequa_loop",
        f".tran {options.step} {options.probe or options.stop} 0 {options.step} uic",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {folder / 'loop.data'} " + " ".join(f"v({name})" for name in SAVED),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def load_pair(name):
    """An npn13G2 pair at 1 mA plus 20 fF a side, the input of the next stage."""
    return [
        f"xload{name}p loadc{name}p out{name}p loade{name} 0 npn13G2 Nx=1",
        f"xload{name}n loadc{name}n out{name}n loade{name} 0 npn13G2 Nx=1",
        f"rload{name}p vcc loadc{name}p 300",
        f"rload{name}n vcc loadc{name}n 300",
        f"iload{name} loade{name} 0 1m",
        f"cload{name}p out{name}p 0 20f",
        f"cload{name}n out{name}n 0 20f",
    ]


def ties(levels):
    return [f"xtie{name} {name} vdd 0 {'sg13g2_tiehi' if level else 'sg13g2_tielo'}" for name, level in levels.items()]


def logic(options):
    """The calibration logic through d_cosim, its outputs through bridges and kit buffers."""
    library = ROOT / "build/logic/loop_logic.so"
    if not library.is_file():
        raise SystemExit(f"{library} is missing: run make logic")
    inputs = ["window", "borrow", *[f"q{bit}" for bit in range(7, -1, -1)], *[f"n{bit}" for bit in range(4, -1, -1)],
              *[f"start{bit}" for bit in range(4, -1, -1)], "rst_n", "ref"]
    levels = {f"n{bit}": options.ratio >> bit & 1 for bit in range(5)}
    levels |= {f"start{bit}": options.band >> bit & 1 for bit in range(5)}
    levels["en"] = 1
    return [
        "* static configuration from tie cells",
        *ties(levels),
        "",
        "* reset falls after t = 0 so the verilated flops see the edge",
        f"vrst rst_n 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {{vdd}})",
        "",
        "* calibration logic",
        ".model logic_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)",
        ".model logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)",
        f'.model logic_cosim d_cosim(simulation="{library}" delay=200p)',
        "alogic_in [" + " ".join(inputs) + "] [" + " ".join(f"logic_{name}" for name in inputs) + "] logic_adc",
        "alogic [" + " ".join(f"logic_{name}" for name in inputs) + "] ["
        + " ".join(f"logic_{name}" for name in DRIVEN + MONITORS) + "] logic_cosim",
        "alogic_out [" + " ".join(f"logic_{name}" for name in DRIVEN) + "] [" + " ".join(f"{name}_bridge" for name in DRIVEN) + "] logic_dac",
        *[f"xbuffer_{name} {name} {name}_bridge vdd 0 sg13g2_buf_1" for name in DRIVEN],
    ]


def controls(options):
    """Static control levels from kit tie cells: band, pump scale, ratio; hold and force2 released."""
    ratio = options.ratio - 16
    levels = {f"b{bit}": options.band >> bit & 1 for bit in range(5)}
    levels |= {f"s{bit}": pump_scale(options.band) >> bit & 1 for bit in range(5)}
    levels |= {f"n{bit}": options.ratio >> bit & 1 for bit in range(5)}
    levels |= {f"p{bit}": ratio >> bit & 1 for bit in range(4)}
    levels |= {"force2": 0, "hold": 0, "load": 0, "gate": 0, "en": 1}
    return ["* static controls from tie cells", *ties(levels)]


def simulate(options):
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.sp").write_text(deck(options, folder))
    started = time.process_time()
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(folder / "loop.sp")], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    seconds = time.process_time() - started + resources_of_children()
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
        failure = next((line for line in text.splitlines() if re.search(r"(?i)error|fatal|too small|aborted", line)), "no message")
        raise SystemExit(f"ngspice failed (exit {done.returncode}): {failure.strip()}; see {folder / 'ngspice.log'}")
    return folder, seconds


def resources_of_children():
    usage = os.times()
    return usage.children_user + usage.children_system


def report(options, folder, seconds):
    print(f"cpu_s = {seconds:.1f}")
    if options.probe:
        print(f"cpu_s_per_ns = {seconds / (options.probe * 1e9):.3f}")
        return
    data = measure.read_columns(folder / "loop.data", SAVED)
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
    reference = measure.rising_edges(data["time"], data["ref"], vdd / 2)
    feedback = measure.rising_edges(data["time"], data["fb"], vdd / 2)
    errors = measure.edge_errors(reference, feedback, REFERENCE_PERIOD)
    worst = measure.worst_of_last(errors, 10)
    settled = measure.settling_time(errors, 50e-12)
    samples = reference[reference < data["time"][-1]]
    bands = measure.bus_codes(data["time"], [data[f"b{bit}"] for bit in range(5)], vdd / 2, samples)
    if options.calibrate:
        hold = np.interp(RESET_RELEASE + 10e-9, data["time"], data["hold"])
        if hold < vdd / 2:
            raise measure.MeasureError("hold is low after reset release, so the logic never ran")
        closes = measure.rising_edges(data["time"], -data["gate"], -vdd / 2)
        counts = measure.bus_codes(data["time"], [data[f"q{bit}"] for bit in range(8)] + [data["borrow"]], vdd / 2, closes + 15e-9)
        for index, count in enumerate(counts, 1):
            print(f"residue_{index} = {count - 512 if count & 256 else count}")
        print(f"measurements = {len(counts)}")
        release = closes[-1] + 20e-9 if len(closes) else data["time"][0]
        print(f"release_us = {release * 1e6:.3f}")
    print(f"phase_error_ps = {abs(worst) * 1e12:.2f}")
    print(f"phase_error_signed_ps = {worst * 1e12:.2f}")
    print(f"band_moves = {measure.code_changes(bands)}")
    print(f"band_final = {bands[-1]}")
    print(f"vctrl_final_v = {data['vctrl'][-1]:.4f}")
    print(f"settling_us = {settled * 1e6:.3f}" if settled is not None else "settling_us = nan")
    print(f"fb_mhz = {measure.frequency(feedback, 10) / 1e6:.4f}")


def main():
    options = arguments()
    folder, seconds = simulate(options)
    try:
        report(options, folder, seconds)
    except measure.MeasureError as error:
        raise SystemExit(f"loop measurement failed: {error}")


if __name__ == "__main__":
    sys.exit(main())
