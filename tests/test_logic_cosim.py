import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/logic_cosim.sp"
COUNT_LINE = ".param startup_cycles=20\n"

sys.path.insert(0, str(ROOT / "tests/logic"))
from harness import PERIOD_NS, STARTUP_CYCLES  # noqa: E402

EXPECTED = {
    "band_final": 10,
    "band_moves": 4,
    "measurements": 4,
    "s_final": json.loads((ROOT / "model/pump_table.json").read_text())["s"][10],
    "p_final": 4,
    "hold_final": 0,
    "force2_final": 0,
    "lock_final": 1,
    "unreachable_final": 0,
    "edge_high": 1,
    "edge_side_high": 1,
    "edge_band_final": 31,
    "edge_band_moves": 0,
    "edge_measurements": 2,
    "edge_unreachable": 1,
    "edge_hold_final": 0,
    "burst_hold": 0,
    "burst_lock": 1,
    "manual_band_final": 12,
    "manual_band_moves": 0,
    "manual_measurements": 0,
    "manual_unreachable": 0,
    "manual_lock": 1,
    "manual_load": 0,
    "bypass_reset": 1,
    "bypass_final": 0,
}

# with 20 cycles of start-up: the first clock edge after reset release at 35 ns, the
# write of N on it, the restart one edge later and the start-up count, four counts of
# 36 cycles, and the release on the last fold; then the bridges' and the logic's own
# delays. the tie cells change at 2 us, so the write is at 2005 ns and the restart at
# 2015 ns. the 16th slip is sampled at 3955 ns, so the restart comes at 3965 ns, and the
# manual band is released 21 edges later. the deck moves every event after each start-up
# by the difference of the RTL's count from 20
LATE_NS = PERIOD_NS * (STARTUP_CYCLES - 20)
COUNT_NS = PERIOD_NS * STARTUP_CYCLES
EDGES_NS = {"gate_ns": 320, "load_ns": 20, "read_ns": 20, "release_ns": 1695 + LATE_NS,
            "restart_ns": 2015 + LATE_NS, "slip_restart_ns": 3965 + 2 * LATE_NS,
            "manual_release_ns": 4175 + 3 * LATE_NS, "bypass_open_ns": 45 + COUNT_NS,
            "bypass_restart_ns": 2015 + LATE_NS, "bypass_reopen_ns": 2015 + LATE_NS + COUNT_NS,
            "bypass_slip_restart_ns": 3965 + 2 * LATE_NS, "bypass_slip_reopen_ns": 3965 + 2 * LATE_NS + COUNT_NS}
TIMES_NS = {name: (edge - 0.5, edge + 0.5) if name in ("gate_ns", "load_ns", "read_ns") else (edge, edge + 1)
            for name, edge in EDGES_NS.items()}


def run(deck):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    return result.returncode, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (-?[\d.eE+-]+)\s*$", text)}, text


@pytest.fixture(scope="module")
def library():
    build = subprocess.run(["make", "logic"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    return ROOT / "build/logic/loop_logic.so"


def deck_for_rtl(folder):
    """The deck with the RTL's start-up count in place of the 20 it is written for."""
    text = DECK.read_text()
    assert text.count(COUNT_LINE) == 1, f"no single line {COUNT_LINE.strip()} in {DECK}"
    deck = folder / DECK.name
    deck.write_text(text.replace(COUNT_LINE, f".param startup_cycles={STARTUP_CYCLES}\n"))
    return deck


def test_sequence(library, tmp_path):
    code, values, text = run(deck_for_rtl(tmp_path))
    assert code == 0, text[-3000:]
    for name, expected in EXPECTED.items():
        assert name in values, f"no {name} in the deck's output"
        assert values[name] == expected, f"{name} = {values[name]}, expected {expected}"
    for name, (low, high) in TIMES_NS.items():
        assert name in values, f"no {name} in the deck's output"
        assert low <= values[name] <= high, f"{name} = {values[name]}"


def test_missing_library(library, tmp_path):
    deck = tmp_path / "logic_cosim.sp"
    deck.write_text(DECK.read_text().replace("build/logic/loop_logic.so", "build/logic/absent.so"))
    code, values, text = run(deck)
    assert code != 0
    assert not set(values) & set(EXPECTED)
