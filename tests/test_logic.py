import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "logic").glob("*.sv"))
BENCH = ROOT / "tests/calibration_tb.sv"
CASES = 779

sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tests/logic")]
import logic_bench  # noqa: E402
from harness import (LOCK_CYCLES, LOCK_TIMEOUT, LOSS_SLIPS, SLIP_SPAN, STARTUP_CYCLES, Loop, SequenceModel,  # noqa: E402
                     rtl_parameter)


def figures(text, names=("cases", "failures", "most_measurements", "worst_margin_mhz")):
    found = dict(re.findall(r"(?m)^(\w+) = (-?[\d.]+)$", text))
    for name in names:
        if name not in found:
            pytest.fail(f"the bench printed no {name}:\n{text[-2000:]}")
    return {name: float(value) for name, value in found.items()}


def check(result):
    text = result.stdout + result.stderr
    values = figures(text)
    assert values["failures"] == 0, text[-4000:]
    assert result.returncode == 0, text[-4000:]
    assert values["cases"] == CASES
    assert values["most_measurements"] <= 5
    assert values["worst_margin_mhz"] < 0


@pytest.mark.parametrize("top", ["loop_logic", "blequa_logic"])
def test_lint(top):
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top, *map(str, SOURCES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def run_verilator(tmp_path, top, bench, sources, rising):
    """Builds the bench with Verilator, with GAIN_RISING set, and runs it."""
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", top, f"-GGAIN_RISING={rising}",
         "--Mdir", str(tmp_path / "obj"), "-o", top, str(bench), *map(str, sources)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr[-4000:]
    return subprocess.run([str(tmp_path / "obj" / top)], capture_output=True, text=True, timeout=300)


def run_icarus(tmp_path, top, bench, sources, rising):
    """Builds the bench with Icarus, with GAIN_RISING set, and runs it."""
    image = tmp_path / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", f"-P{top}.GAIN_RISING={rising}", "-o", str(image), str(bench),
                            *map(str, sources)], capture_output=True, text=True)
    assert build.returncode == 0 and not build.stderr, build.stderr
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("rising", [1, 0])
def test_bench_verilator(tmp_path, rising):
    check(run_verilator(tmp_path, "calibration_tb", BENCH, [ROOT / "logic/calibration.sv"], rising))


@pytest.mark.parametrize("rising", [1, 0])
def test_bench_icarus(tmp_path, rising):
    check(run_icarus(tmp_path, "calibration_tb", BENCH, [ROOT / "logic/calibration.sv"], rising))


def test_figures_missing():
    with pytest.raises(pytest.fail.Exception):
        figures("cases = 251\nfailures = 0\n")


# the counter preset from blequa_logic's own outputs, N written only through the register port

PRESET_BENCH = ROOT / "tests/logic/preset_tb.sv"


def check_preset(run):
    text = run.stdout + run.stderr
    values = figures(text, ("gates", "releases", "failures"))
    assert run.returncode == 0, text[-3000:]
    assert values["failures"] == 0, text[-3000:]
    assert values["releases"] == 3 and values["gates"] >= 3, text[-3000:]


@pytest.mark.parametrize("rising", [1, 0])
def test_preset_icarus(tmp_path, rising):
    check_preset(run_icarus(tmp_path, "preset_tb", PRESET_BENCH, SOURCES, rising))


def test_preset_verilator(tmp_path):
    check_preset(run_verilator(tmp_path, "preset_tb", PRESET_BENCH, SOURCES, 0))


# reset test

def test_reset_clean(tmp_path):
    assert logic_bench.reset_test(tmp_path) == 0


def reset_test_with(tmp_path, monkeypatch, name, line, replacement):
    """The reset test on a copy of the logic with one line of one source replaced."""
    copy = tmp_path / "logic"
    shutil.copytree(ROOT / "logic", copy)
    source = copy / name
    text = source.read_text()
    assert text.count(line) == 1
    source.write_text(text.replace(line, replacement, 1))
    monkeypatch.setattr(logic_bench, "SOURCES", sorted(copy.glob("*.sv")))
    return logic_bench.reset_test(tmp_path)


def test_reset_finds_a_flop_without_reset(tmp_path, monkeypatch):
    # the three measurement bits stay unknown in reset, on both the core and the wrapper
    assert reset_test_with(tmp_path, monkeypatch, "calibration.sv", "\n            measurements <= '0;\n", "\n") >= 6


def test_reset_finds_the_bypass_without_reset(tmp_path, monkeypatch):
    # bypass stays unknown in reset, on both the core and the wrapper
    assert reset_test_with(tmp_path, monkeypatch, "sequencer.sv",
                           "            released <= 1'b0;\n            bypass <= 1'b1;\n        end else if (restart) begin\n",
                           "            released <= 1'b0;\n        end else if (restart) begin\n") >= 2


# the counts are set once, in blequa_logic, and the bench takes them from there

@pytest.mark.parametrize("name", ["STARTUP_CYCLES", "LOCK_TIMEOUT"])
def test_count_set_once(name):
    defaults = [path.name for path in SOURCES for _ in re.finditer(rf"\b{name}\s*=", path.read_text())]
    assert defaults == ["blequa_logic.sv"]
    assert rtl_parameter(name) == (STARTUP_CYCLES if name == "STARTUP_CYCLES" else LOCK_TIMEOUT)


def test_rtl_parameter_missing():
    with pytest.raises(RuntimeError):
        rtl_parameter("NO_SUCH_COUNT")


# the bench's readers

RESULTS = """<testsuites><testsuite name="all">
<testcase name="scenarios.a" classname="scenarios"/>
<testcase name="scenarios.b" classname="scenarios"><failure message="x"/></testcase>
<testcase name="scenarios.c" classname="scenarios"><skipped/></testcase>
</testsuite></testsuites>"""


def test_results_read(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert logic_bench.read_results(path) == {"scenarios.a": "pass", "scenarios.b": "fail", "scenarios.c": "skip"}


@pytest.mark.parametrize("text", [None, "<testsuites>", "<testsuites></testsuites>"])
def test_results_missing_or_garbled(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(path)


def test_summary_garbled(tmp_path):
    path = tmp_path / "summary.jsonl"
    path.write_text('{"case": "a", "failures": []}\n{"case": \n')
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_summary(path)


def test_lock_time_of_entry():
    assert logic_bench.lock_time({"lock_ns": 1945}) == pytest.approx(1.945)
    assert logic_bench.lock_time({"lock_ns": None}) is None


# the bench's sequence model against the numbers of the architecture

def run_model(windows, calibrated_at=None, slips=None):
    model = SequenceModel()
    slips = slips or [0] * len(windows)
    starts, restarts, locks = [], [], []
    for edge, (window, slip) in enumerate(zip(windows, slips)):
        starting, restart = model.edge(False, window, int(edge == calibrated_at), slip)
        if starting:
            starts.append(edge)
        if restart:
            restarts.append(edge)
        locks.append(model.lock)
    return starts, restarts, locks


def test_model_start_and_lock():
    quiet = [0] * 60
    starts, restarts, locks = run_model(quiet, calibrated_at=30)
    assert starts == [STARTUP_CYCLES - 1]
    # released on edge 30, 16 quiet comparisons on edges 31 to 46
    assert locks.index(1) == 30 + LOCK_CYCLES
    assert not restarts


def test_model_wide_comparison_restarts_the_count():
    windows = [0] * 40 + [1] + [0] * 40
    _, _, locks = run_model(windows, calibrated_at=30)
    assert locks.index(1) == 40 + LOCK_CYCLES


def slip_run(pattern, start=60, tail=40):
    """Released on edge 30 and locked on edge 46; the pattern's slips from edge start on, each with the window high."""
    slips = [0] * start + list(pattern) + [0] * tail
    return run_model(slips, calibrated_at=30, slips=slips)


def spread(count):
    return [1, 0] * (count - 1) + [1]


@pytest.mark.parametrize("pattern, lost", [([1] * (LOSS_SLIPS - 1), False), ([1] * LOSS_SLIPS, True),
                                           (spread(LOSS_SLIPS - 1), False), (spread(LOSS_SLIPS), True)])
def test_model_slip_count(pattern, lost):
    assert len(pattern) <= SLIP_SPAN
    _, restarts, locks = slip_run(pattern)
    assert locks[59] == 1
    # lost on the edge of the 16th slip, the restart on the next
    assert restarts == ([60 + len(pattern)] if lost else [])


@pytest.mark.parametrize("gap, lost", [(SLIP_SPAN - LOSS_SLIPS + 1, False), (SLIP_SPAN - LOSS_SLIPS, True)])
def test_model_slips_leave_the_span(gap, lost):
    half = LOSS_SLIPS // 2
    _, restarts, _ = slip_run([1] * half + [0] * gap + [1] * half)
    assert bool(restarts) == lost


def test_model_steady_slips_below_the_threshold():
    # 15 slips in every 32 comparisons, for ten spans
    period = [1] * (LOSS_SLIPS - 1) + [0] * (SLIP_SPAN - LOSS_SLIPS + 1)
    _, restarts, locks = slip_run(period * 10)
    assert not restarts and all(locks[46:])


def test_model_slips_before_lock_are_not_counted():
    # slips while lock counts, then 15 more once locked
    windows = [0] * 80
    slips = [0] * 35 + [1] * 10 + [0] * 5 + [1] * (LOSS_SLIPS - 1) + [0] * 15
    _, restarts, locks = run_model(windows, calibrated_at=30, slips=slips)
    assert locks.index(1) == 30 + LOCK_CYCLES
    assert not restarts


def test_model_window_alone_never_loses_lock():
    windows = [0] * 60 + [1] * 200
    _, restarts, locks = run_model(windows, calibrated_at=30)
    assert not restarts and all(locks[46:])


def test_model_lock_timeout():
    _, restarts, _ = run_model([1] * 500, calibrated_at=30)
    assert restarts == [30 + LOCK_TIMEOUT]


# the bench's bound against a hand-worked law

class LawStub:
    def __init__(self, frequencies):
        self.frequencies = frequencies

    def ghz(self, code, volts):
        return self.frequencies[code]


def test_bound_margin():
    loop = Loop.__new__(Loop)
    loop.params = type("Params", (), {"hold_v": 0.6})()
    frequencies = [3.0 - 0.1 * code for code in range(32)]
    loop.law = LawStub(frequencies)
    # target 2.46 GHz between codes 5 (2.5) and 6 (2.4): step 100 MHz, so 75 MHz is the bound
    assert loop.bound_margin_mhz(24.6, 5) == pytest.approx(1000 * (0.04 - 0.075))
    assert loop.bound_margin_mhz(24.6, 6) == pytest.approx(1000 * (0.06 - 0.075))
    assert loop.bound_margin_mhz(24.6, 8) == pytest.approx(1000 * (0.26 - 0.075))
