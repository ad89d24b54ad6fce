import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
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
