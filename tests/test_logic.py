import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "logic/calibration.sv"]
WRAPPER = ROOT / "logic/loop_logic.sv"
BENCH = ROOT / "tests/calibration_tb.sv"


def figures(text):
    found = dict(re.findall(r"(?m)^(\w+) = (-?[\d.]+)$", text))
    for name in ("cases", "failures", "most_measurements", "worst_margin_mhz"):
        if name not in found:
            pytest.fail(f"the bench printed no {name}:\n{text[-2000:]}")
    return {name: float(value) for name, value in found.items()}


def check(result):
    text = result.stdout + result.stderr
    values = figures(text)
    assert values["failures"] == 0, text[-4000:]
    assert result.returncode == 0, text[-4000:]
    assert values["cases"] == 251
    assert values["most_measurements"] <= 5
    assert values["worst_margin_mhz"] < 0


def test_lint():
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", "loop_logic", *map(str, SOURCES), str(WRAPPER)],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_bench_verilator(tmp_path):
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "calibration_tb",
         "--Mdir", str(tmp_path / "obj"), "-o", "calibration_tb", str(BENCH), *map(str, SOURCES)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr[-4000:]
    check(subprocess.run([str(tmp_path / "obj/calibration_tb")], capture_output=True, text=True, timeout=300))


def test_bench_icarus(tmp_path):
    image = tmp_path / "calibration_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), *map(str, SOURCES)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    check(subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300))


def test_figures_missing():
    with pytest.raises(pytest.fail.Exception):
        figures("cases = 251\nfailures = 0\n")
