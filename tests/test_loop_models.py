import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
PERIOD = 2e-9


def count(tmp_path, preset, edges):
    """q and borrow of the counter stand-in after the gate has been open for exactly edges clk edges."""
    bits = " ".join(f"vp{bit} p{bit} 0 {1.2 * (preset >> bit & 1)}" for bit in range(7)).replace(" vp", "\nvp")
    # gate edges half a period from clk rising edges, which fall at 1 ns + k PERIOD
    opens = 20e-9
    closes = opens + edges * PERIOD
    deck = tmp_path / "counter.sp"
    deck.write_text(f"""counter stand-in
.param vdd=1.2
.include {ROOT / 'benches/loop_models.spice'}
vclk clk 0 pulse(0 1.2 1n 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
vload load 0 pwl(0 1.2 {opens - 10e-9} 1.2 {opens - 10e-9 + 50e-12} 0)
vgate gate 0 pwl(0 0 {opens} 0 {opens + 50e-12} 1.2 {closes} 1.2 {closes + 50e-12} 0)
{bits}
x1 0 0 clk load gate p0 p1 p2 p3 p4 p5 p6 q0 q1 q2 q3 q4 q5 q6 q7 borrow counter_model
.control
tran 20p {closes + 20e-9}
print v(q0)[length(v(q0))-1] v(q1)[length(v(q0))-1] v(q2)[length(v(q0))-1] v(q3)[length(v(q0))-1] v(q4)[length(v(q0))-1] v(q5)[length(v(q0))-1] v(q6)[length(v(q0))-1] v(q7)[length(v(q0))-1] v(borrow)[length(v(q0))-1]
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    values = [float(v) for v in re.findall(r"(?m)^v\(\w+\)\[[^]]+\] = ([-+0-9.eE]+)", result.stdout)]
    assert len(values) == 9, result.stdout[-2000:] + result.stderr[-2000:]
    q = sum(1 << bit for bit, value in enumerate(values[:8]) if value > 0.6)
    return q, int(values[8] > 0.6)


@pytest.mark.parametrize("preset, edges, q, borrow", [(64, 79, 241, 1), (124, 156, 224, 1), (80, 79, 1, 0), (20, 0, 20, 0)])
def test_counter_stand_in(tmp_path, preset, edges, q, borrow):
    assert count(tmp_path, preset, edges) == (q, borrow)


def stand_in_frequencies(tmp_path, law, points):
    """The ring stand-in's frequency and f/N nodes at DC for each (code, vctrl)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import loop

    path = tmp_path / "stand_in.spice"
    loop.write_stand_in(law, path, 1e-12, 20)
    values = []
    for code, volts in points:
        bits = "\n".join(f"vb{bit} b{bit} 0 {1.2 * (code >> bit & 1)}" for bit in range(5))
        deck = tmp_path / "stand_in.sp"
        deck.write_text(f"""ring stand-in
.param vdd=1.2
.include {path}
{bits}
vctrl vctrl 0 {volts}
x1 vdd 0 vctrl b0 b1 b2 b3 b4 0 0 fb f8 ring_divider_table
vvdd vdd 0 1.2
.control
op
print v(x1.frequency) v(x1.divided)
.endc
.end
""")
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
        found = dict(re.findall(r"(?m)^v\(x1\.(\w+)\) = ([-+0-9.eE]+)", result.stdout))
        assert len(found) == 2, result.stdout[-2000:] + result.stderr[-2000:]
        values.append((float(found["frequency"]), float(found["divided"])))
    return values


def test_stand_in_follows_the_band_law(tmp_path):
    from model.params import BandLaw

    # a ring that slows with vctrl, bent more at high codes
    codes, levels = [0, 8, 16, 31], [0.3, 0.6, 0.9]
    table = [[4.8, 4.4, 4.0], [3.1, 2.86, 2.62], [2.2, 2.0, 1.85], [1.32, 1.18, 1.11]]
    law = BandLaw(codes, levels, table)
    points = [(16, 0.3), (16, 0.6), (31, 0.9), (0, 0.45), (5, 0.72), (23, 0.1), (31, 1.05), (8, 0.6)]
    values = stand_in_frequencies(tmp_path, law, points)
    for (code, volts), (frequency, divided) in zip(points, values):
        assert frequency == pytest.approx(law.ghz(code, volts), rel=1e-6)
        assert divided == pytest.approx(frequency / 20, rel=1e-6)
    # through the fitted points themselves
    assert [values[index][0] for index in (0, 1, 2, 7)] == pytest.approx([2.2, 2.0, 1.11, 2.86], rel=1e-6)
