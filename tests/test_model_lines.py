import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop, noise  # noqa: E402
from model.params import LoopParams  # noqa: E402

# the bench script shares its name with the model package, so it is loaded under another name
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FREQUENCIES = np.logspace(3, 9, 61)


def white_line(gain, volts, bypassed=None):
    line = {"gain_hz_v": gain, "node": "n", "freq_hz": FREQUENCIES.tolist(),
            "psd_v2_hz": [volts ** 2] * FREQUENCIES.size}
    if bypassed is not None:
        line["bypassed_psd_v2_hz"] = [bypassed ** 2] * FREQUENCIES.size
    return line


def quiet_ring():
    node = {"count": 8, "state": "input", "isf_phase": list((np.arange(16) + 0.5) / 16), "isf_s_per_c": [2e3] * 16,
            "bias_v": [-0.3, 0.3], "freq_hz": FREQUENCIES.tolist(), "psd_a2_hz": [[1e-24] * 61, [1e-24] * 61]}
    return {"f0_hz": 3.1e9, "white_hz": 200e6, "phase": [0.0, 0.5], "input_v": [-0.3, 0.3], "output_v": [0.3, -0.3],
            "nodes": {"collector": node}}


def lines_params(**changes):
    lines = {"vbt": white_line(6.9e9, 46e-9, bypassed=46e-9), "vcas": white_line(0.015e9, 40e-9),
             **{f"lev{k}": white_line(0.3e9, 16e-9) for k in range(1, 5)}} | changes
    return LoopParams.from_law(9.2, 4.72, 0.18, noise={
        "ring": quiet_ring(), "lines": {name: line for name, line in lines.items() if line is not None},
        "pump": {"freq_hz": [1e3, 1e9], "psd_a2_hz_per_unit": [1e-24, 1e-24]},
        "filter": {"freq_hz": [1e3, 1e9], "psd_a2_hz": [1e-25, 1e-25]}})


# a line's frequency modulation

def test_white_line_is_k_v_over_f_squared():
    offsets = np.logspace(4, 8, 9)
    result = noise.line_phase_noise(white_line(6.9e9, 46e-9), offsets)
    assert result == pytest.approx((6.9e9 * 46e-9 / offsets) ** 2, rel=1e-9)
    # 6.9 GHz/V and 46 nV/rtHz are -73.0 dBc/Hz at 1 MHz
    assert noise.ssb_dbc(result[4]) == pytest.approx(-72.98, abs=0.01)


def test_line_outside_the_loop_band_is_free_running():
    params = lines_params()
    gain = loop.loop_gain(params, 31, 1, 18, 0.6)
    offsets = np.logspace(3, 9, 61)
    sources = noise.loop_phase_noise(params, gain, offsets)
    assert sources["line vbt"][-1] == pytest.approx((6.9e9 * 46e-9 / offsets[-1]) ** 2, rel=0.01)
    assert sources["line vbt"][0] < 1e-3 * (6.9e9 * 46e-9 / offsets[0]) ** 2
    # the same shaping as the ring's own noise
    free = noise.ring_phase_noise(params.noise["ring"], offsets)["collector"]
    assert sources["line vbt"] / noise.line_phase_noise(params.noise["lines"]["vbt"], offsets) == pytest.approx(
        sources["ring collector"] / free, rel=1e-9)


def test_line_gain_sign_does_not_matter():
    offsets = np.array([1e6])
    assert noise.line_phase_noise(white_line(-0.3e9, 16e-9), offsets) == pytest.approx(
        noise.line_phase_noise(white_line(0.3e9, 16e-9), offsets))


# missing or broken lines

@pytest.mark.parametrize("name", noise.RING_LINES)
def test_params_missing_a_line_fail(name):
    params = lines_params(**{name: None})
    gain = loop.loop_gain(params, 31, 1, 18, 0.6)
    with pytest.raises(ValueError, match=name):
        noise.loop_phase_noise(params, gain, np.logspace(3, 9, 61))


def test_params_without_lines_fail():
    params = lines_params()
    del params.noise["lines"]
    gain = loop.loop_gain(params, 31, 1, 18, 0.6)
    with pytest.raises(ValueError, match="tuning lines"):
        noise.loop_phase_noise(params, gain, np.logspace(3, 9, 61))
    with pytest.raises(ValueError):
        bench.jitter_figures(params, loop.pump_table(params))


def test_line_without_gain_or_with_a_bad_density_fails():
    line = white_line(6.9e9, 46e-9)
    del line["gain_hz_v"]
    with pytest.raises(ValueError, match="gain"):
        noise.line_phase_noise(line, np.array([1e6]))
    line = white_line(float("nan"), 46e-9)
    with pytest.raises(ValueError, match="gain"):
        noise.line_phase_noise(line, np.array([1e6]))
    line = white_line(6.9e9, 46e-9)
    line["psd_v2_hz"][3] = 0.0
    with pytest.raises(ValueError, match="positive"):
        noise.line_phase_noise(line, np.array([1e6]))
    line = white_line(6.9e9, 46e-9)
    line["psd_v2_hz"] = line["psd_v2_hz"][:-1]
    with pytest.raises(ValueError):
        noise.line_phase_noise(line, np.array([1e6]))


def test_vbt_without_its_shorted_filter_density_fails():
    params = lines_params(vbt=white_line(6.9e9, 46e-9))
    with pytest.raises(bench.BenchError, match="shorted"):
        bench.jitter_figures(params, loop.pump_table(params))


# jitter shares

def test_shares_add_up_to_the_total():
    params = lines_params()
    _, figures = bench.jitter_figures(params, loop.pump_table(params))
    groups = ("ring", "vbt", "vcas", "levels", "pump", "filter")
    assert math.sqrt(sum(figures[f"jitter_{name}_ps"] ** 2 for name in groups)) == pytest.approx(figures["jitter_ps"], rel=1e-9)
    shares = [value for name, value in figures.items() if name.startswith("jitter_") and name.endswith("_pct")]
    assert sum(shares) == pytest.approx(100, rel=1e-9)
    assert len(shares) == 1 + len(noise.RING_LINES) + 2
    levels = sum(figures[f"jitter_line_lev{k}_pct"] for k in range(1, 5)) / 100 * figures["jitter_ps"] ** 2
    assert figures["jitter_levels_ps"] ** 2 == pytest.approx(levels, rel=1e-9)


def test_line_figures_at_1_mhz():
    params = lines_params()
    _, figures = bench.jitter_figures(params, loop.pump_table(params))
    assert figures["line_vbt_ghz_v"] == pytest.approx(6.9)
    assert figures["line_vbt_nv_1mhz"] == pytest.approx(46.0)
    assert figures["line_lev3_ghz_v"] == pytest.approx(0.3)


def test_unfiltered_vbt_figure():
    params = lines_params()
    _, same = bench.jitter_figures(params, loop.pump_table(params))
    assert same["jitter_vbt_unfiltered_ps"] == pytest.approx(same["jitter_vbt_ps"], rel=1e-9)
    # a filter that leaves a tenth of the density: the shorted figure is the unfiltered one
    params = lines_params(vbt=white_line(6.9e9, 46e-9 / math.sqrt(10), bypassed=46e-9))
    _, filtered = bench.jitter_figures(params, loop.pump_table(params))
    assert filtered["jitter_vbt_unfiltered_ps"] == pytest.approx(same["jitter_vbt_ps"], rel=1e-9)
    assert filtered["jitter_vbt_ps"] == pytest.approx(same["jitter_vbt_ps"] / math.sqrt(10), rel=1e-9)


# the bench's ring copy and line nodes

RING = """.subckt ring vcc vdd gnd vbt vcas vctrl {bypass}b0 b1 b2 b3 b4 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
{filter}XM0t t0 {gates} gnd gnd sg13_hv_nmos w=20u l=1u ng=4 m=8
XRB0p0 lev1 w0p0 gnd rppd w=5e-07 l=4e-05 m=1 b=0
XRA0p0 lev1 a0p0 gnd rppd w=5e-07 l=4e-05 m=1 b=0
XRB1p0 lev2 w1p0 gnd rppd w=5e-07 l=4e-05 m=1 b=0
XMF1 vdd tap1 lev1 gnd sg13_lv_nmos w=3u l=1u ng=1 m=1
XCL1 lev1 gnd cap_cmim w=3e-05 l=3e-05 m=1
XMF2 vdd tap2 lev2 gnd sg13_lv_nmos w=3u l=1u ng=1 m=1
XCL2 lev2 gnd cap_cmim w=3e-05 l=3e-05 m=1
.ends
.subckt bias vcc vdd gnd en vbn vcas ipump vbt ihold
.ends
.subckt phase_buffer vcc gnd vbn vcas inp inn outp outn
.ends
.subckt divider_buffer vcc gnd vbn vcas inp inn outp outn
.ends
"""


def netlist(tmp_path, monkeypatch, filtered):
    text = RING.format(bypass="bypass " if filtered else "", gates="vbtf" if filtered else "vbt",
                       filter="XRbt vbt vbtf gnd rppd w=5e-07 l=2e-04 m=1 b=0\n"
                              "XMBP vbtf bypass_b vbt vbt sg13_lv_pmos w=2u l=0.13u ng=1 m=1\n" if filtered else "")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    bench.NETLIST_TEXT.clear()
    return text


def test_stepped_ring_moves_only_the_slice_resistors(tmp_path, monkeypatch):
    product = netlist(tmp_path, monkeypatch, filtered=False)
    copy = bench.stepped_ring({"lev1": [(0.0, 0.0), (1e-9, 2e-3)], "lev2": [(0.0, 0.0)]})
    text = "\n".join(copy)
    assert ".subckt ring_lines vcc vdd gnd vbt vcas vctrl b0" in text
    assert "XRB0p0 lev1_slice w0p0" in text and "XRA0p0 lev1_slice a0p0" in text and "XRB1p0 lev2_slice w1p0" in text
    assert "XMF1 vdd tap1 lev1 gnd" in text and "XCL1 lev1 gnd" in text
    assert "vsteplev1 lev1_slice lev1 pwl(" in text
    assert copy[-1] == ".ends" and copy[-2].startswith("vsteplev2 ")
    assert (tmp_path / "cells.spice").read_text() == product


def test_stepped_ring_steps_vbt_at_the_gates(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, filtered=False)
    text = "\n".join(bench.stepped_ring({"vbt": [(0.0, 0.0), (1e-9, 2e-3)], "lev1": [(0.0, 0.0)]}))
    assert "XM0t t0 vbt_gate gnd gnd" in text and "vstepvbt vbt_gate vbt pwl(" in text
    netlist(tmp_path, monkeypatch, filtered=True)
    text = "\n".join(bench.stepped_ring({"vbt": [(0.0, 0.0), (1e-9, 2e-3)], "lev1": [(0.0, 0.0)]}))
    assert "XM0t t0 vbt_gate gnd gnd" in text and "vstepvbt vbt_gate vbt pwl(" in text
    # the filter and its bypass switch stay on the filtered node
    assert "XRbt vbt vbtf gnd" in text and "XMBP vbtf bypass_b vbt vbt" in text


def test_stepped_ring_fails_for_a_level_without_slices(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, filtered=False)
    with pytest.raises(bench.BenchError, match="lev5"):
        bench.stepped_ring({"lev1": [(0.0, 0.0)], "lev5": [(0.0, 0.0)]})


def test_line_nodes_follow_the_vbt_filter(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, filtered=False)
    assert bench.line_nodes() == {"vbt": "vbt", "vcas": "vcas", "lev1": "xring.lev1", "lev2": "xring.lev2"}
    netlist(tmp_path, monkeypatch, filtered=True)
    assert bench.line_nodes()["vbt"] == "xring.vbtf"


def test_filtered_ring_without_its_node_fails(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, filtered=True)
    (tmp_path / "cells.spice").write_text((tmp_path / "cells.spice").read_text().replace("vbtf", "vbtx"))
    bench.NETLIST_TEXT.clear()
    with pytest.raises(bench.BenchError, match="vbtf"):
        bench.line_nodes()


def test_ring_circuit_ties_the_bypass_closed(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, filtered=False)
    lines = bench.ring_circuit(6, "vvctrl vctrl 0 dc 0.6")
    assert not any("bypass" in line for line in lines)
    netlist(tmp_path, monkeypatch, filtered=True)
    lines = bench.ring_circuit(6, "vvctrl vctrl 0 dc 0.6")
    ring = next(line for line in lines if line.startswith("xring "))
    assert ring.split()[7] == "bypass"
    assert "xtiebypass bypass vdd 0 sg13g2_tiehi" in lines
    lines = bench.ring_circuit(6, "vvctrl vctrl 0 dc 0.6", bypass="vbypass bypass 0 dc 0")
    assert "vbypass bypass 0 dc 0" in lines and "xtiebypass bypass vdd 0 sg13g2_tiehi" not in lines


def test_phase_noise_plot_with_the_lines(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import plots

    offsets = np.logspace(4, np.log10(5e7), 20)
    names = ["ring_collector", "line_vbt", "line_vcas", "line_lev1", "line_lev2", "pump"]
    rows = ["offset_hz," + ",".join(names)] + [f"{f:.6e}," + ",".join(f"{1e2 / f ** 2:.6e}" for _ in names) for f in offsets]
    (tmp_path / "phase_noise.csv").write_text("\n".join(rows) + "\n")
    plots.phase_noise(tmp_path, tmp_path / "plot.png", "a run")
    assert (tmp_path / "plot.png").stat().st_size > 1000
