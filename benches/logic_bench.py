#!/usr/bin/env python3
"""The logic's RTL against the phase-domain plant under cocotb and Icarus, with its reset test."""

import argparse
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "logic").glob("*.sv"))
TOP = "blequa_logic"

# cocotb's runner hands its own sys.path to the simulator's Python
sys.path[:0] = [str(ROOT), str(ROOT / "tests/logic")]
from model.params import LoopParams, ParamsError  # noqa: E402


class BenchError(Exception):
    pass


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", nargs="?", default="bench", choices=("bench", "lock-time"),
                        help="bench: every scenario and the reset test; lock-time: N = 16 to 31 from reset with --params")
    parser.add_argument("--params", help="LoopParams file of the corner; the bench's typical law without it")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/logic_bench")))
    parser.add_argument("--case", help="run the scenarios whose names match this pattern")
    return parser.parse_args()


def gain_rising(params_path):
    if not params_path:
        from harness import TYPICAL
        return TYPICAL["gain_sign"] > 0
    return LoopParams.load(params_path).gain_sign > 0


def simulate(folder, environment, test_filter=None, params_path=None):
    """Build the RTL for cocotb, run the scenarios and return the per-test results."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build, always=True, timescale=("1ns", "1ps"),
                 parameters={"GAIN_RISING": int(gain_rising(params_path))}, log_file=folder / "build.log")
    results = runner.test(test_module="scenarios", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                          results_xml=str(folder / "results.xml"), extra_env=environment, test_filter=test_filter,
                          log_file=folder / "scenarios.log", seed=1)
    return read_results(results)


def read_results(path):
    """Test name to 'pass', 'fail' or 'skip' from cocotb's JUnit file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable results from cocotb ({error})")
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if case.find("skipped") is not None:
            outcome[name] = "skip"
        elif case.find("failure") is not None or case.find("error") is not None:
            outcome[name] = "fail"
        else:
            outcome[name] = "pass"
    if not outcome:
        raise BenchError("cocotb reported no test")
    return outcome


def read_summary(path):
    if not path.is_file():
        return []
    entries = []
    for line in path.read_text().splitlines():
        try:
            entries.append(json.loads(line))
        except ValueError:
            raise BenchError(f"unreadable line in {path}: {line[:80]}")
    return entries


def reset_test(folder):
    """The RTL in Icarus with every input unknown during reset; returns the unknown output bits."""
    image = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/logic/reset_tb.sv"),
                            *map(str, SOURCES)], capture_output=True, text=True)
    if build.returncode != 0 or build.stderr.strip():
        raise BenchError(f"iverilog failed on the reset test: {(build.stderr or build.stdout).strip()[:2000]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    found = re.search(r"(?m)^unknown_outputs = (\d+)$", run.stdout)
    checks = re.search(r"(?m)^checks = (\d+)$", run.stdout)
    if run.returncode != 0 or not found or not checks or int(checks.group(1)) == 0:
        raise BenchError(f"the reset test did not finish: {(run.stdout + run.stderr)[-1000:]}")
    return int(found.group(1))


def bench(folder, options):
    summary = folder / "summary.jsonl"
    summary.unlink(missing_ok=True)
    environment = {"LOGIC_BENCH_SUMMARY": str(summary)}
    if options.params:
        environment["LOGIC_BENCH_PARAMS"] = str(Path(options.params).resolve())
    outcome = simulate(folder, environment, options.case, options.params)
    entries = read_summary(summary)
    ran = {name: result for name, result in outcome.items() if result != "skip"}
    recorded = sum(len(entry["failures"]) for entry in entries)
    # a scenario that failed without recording a check, a crash for example, is one failure
    silent = max(0, sum(result == "fail" for result in ran.values())
                 - sum(1 for entry in entries if entry["failures"]))
    if len(entries) != len(ran):
        silent += abs(len(ran) - len(entries))
    for entry in entries:
        for failure in entry["failures"]:
            print(f"failed: {entry['case']}: {failure}")
    for name, result in ran.items():
        if result == "fail":
            print(f"failed test: {name}")
    locks = [entry for entry in entries if entry["case"].startswith("lock_from_reset")]
    times = [lock_time(entry) for entry in locks]
    figures = {"failures": recorded + silent, "cases": len(ran),
               "unknown_outputs": reset_test(folder) + sum(entry["unknown"] for entry in entries)}
    if times and all(value is not None for value in times):
        figures["lock_time_us"] = max(times)
    return figures


def lock_time(entry):
    """Reset release to the lock flag, from a scenario's record, in us."""
    return None if entry.get("lock_ns") is None else entry["lock_ns"] / 1000


def lock_times(folder, options):
    if not options.params:
        raise BenchError("lock-time needs --params FILE")
    try:
        LoopParams.load(options.params)
    except ParamsError as error:
        raise BenchError(str(error))
    output = folder / "lock_time.jsonl"
    output.unlink(missing_ok=True)
    environment = {"LOGIC_BENCH_PARAMS": str(Path(options.params).resolve()), "LOGIC_BENCH_LOCK_TIME": str(output)}
    outcome = simulate(folder, environment, "lock_time", options.params)
    entries = read_summary(output)
    if outcome.get("scenarios.lock_time") != "pass" and not any(name.endswith("lock_time") and result == "pass"
                                                               for name, result in outcome.items()):
        raise BenchError(f"the lock-time run failed: {outcome}; see {folder / 'scenarios.log'}")
    figures = {}
    for entry in entries:
        ratio = int(entry["case"].rsplit("n", 1)[1])
        if lock_time(entry) is None:
            raise BenchError(f"no lock at N = {ratio}")
        figures[f"lock_time_n{ratio}_us"] = lock_time(entry)
    if len(figures) != 16:
        raise BenchError(f"lock times for {len(figures)} of 16 ratios")
    figures["lock_time_us"] = max(figures.values())
    return figures


def main():
    options = arguments()
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = children_cpu()
    try:
        figures = bench(folder, options) if options.mode == "bench" else lock_times(folder, options)
    except BenchError as error:
        raise SystemExit(f"logic bench failed: {error}")
    figures["cpu_s"] = children_cpu() - start
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
