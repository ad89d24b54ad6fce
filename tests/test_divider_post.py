import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import divider_post as post  # noqa: E402

FIN = 5e9
VDD = 1.2


def square(time, edges, high=VDD):
    """A CMOS wave that rises at each edge time and falls half way to the next."""
    wave = np.zeros_like(time)
    edges = list(edges) + [2 * edges[-1] - edges[-2]]
    for first, second in zip(edges, edges[1:]):
        wave[(time >= first) & (time < first + 0.5 * (second - first))] = high
    return wave


def outputs(ratios, latency=180e-12, start=0.0):
    """Rising edge times of an output whose successive periods hold the given input periods."""
    period = 1 / FIN
    edges = [start + latency]
    for ratio in ratios:
        edges.append(edges[-1] + ratio * period)
    return np.array(edges)


def write_bench(folder, fb_ratios, f8_ratios, windows=None, points=40):
    fb_edges = outputs(fb_ratios)
    f8_edges = outputs(f8_ratios, start=fb_edges[-1] + 2e-9)
    stop = f8_edges[-1] + 3e-9
    time = np.arange(int(stop * FIN * points)) / (FIN * points)
    vin = 0.3 * np.sin(2 * np.pi * FIN * time)
    data = np.column_stack([time, vin, square(time, fb_edges), square(time, f8_edges)])
    with open(os.path.join(folder, post.WAVES), "w") as handle:
        handle.write(" time vin fb_wave f8_wave\n")
        np.savetxt(handle, data, fmt="%.10e")
    if windows is None:
        windows = [f"window n16 {fb_edges[0] - 50e-12} {fb_edges[-1] + 50e-12} 16 fb_wave {len(fb_ratios)}",
                   f"window force2 {f8_edges[0] - 50e-12} {stop} 8 f8_wave {len(f8_ratios)}"]
    with open(os.path.join(folder, post.WINDOWS), "w") as handle:
        handle.write(f"threshold {VDD / 2}\n" + "\n".join(windows) + "\n")


# counts with known answers

def test_exact_division_has_no_error(tmp_path):
    write_bench(tmp_path, [16, 16], [8, 8, 8])
    figures = post.measure(tmp_path)
    assert figures["count_errors"] == 0
    assert figures["periods_checked"] == 5
    assert figures["div_ratio_n16"] == pytest.approx(16, abs=0.05)
    assert figures["div_ratio_force2"] == pytest.approx(8, abs=0.05)


def test_one_extra_input_period_is_an_error(tmp_path):
    write_bench(tmp_path, [16, 17], [8, 8, 8])
    assert post.measure(tmp_path)["count_errors"] == 1


def test_one_missing_input_period_is_an_error(tmp_path):
    write_bench(tmp_path, [16, 16], [8, 7, 8])
    assert post.measure(tmp_path)["count_errors"] == 1


def test_division_by_twice_the_ratio_fails_every_period(tmp_path):
    write_bench(tmp_path, [32, 32], [16, 16, 16])
    figures = post.measure(tmp_path)
    assert figures["count_errors"] == 5
    assert figures["div_ratio_n16"] == pytest.approx(32, abs=0.05)


def test_only_rising_edges_of_the_output_count(tmp_path):
    time = np.linspace(0, 10e-9, 20001)
    wave = square(time, outputs([16, 16, 16]))
    rising = post.rising_crossings(time, wave, VDD / 2)
    falling = post.rising_crossings(time, -wave, -VDD / 2)
    assert rising[0] == pytest.approx(180e-12, abs=1e-12)
    assert falling[0] == pytest.approx(180e-12 + 8 / FIN, abs=1e-12)


# inputs that must fail

def test_missing_waves_fail(tmp_path):
    write_bench(tmp_path, [16, 16], [8, 8, 8])
    os.remove(os.path.join(tmp_path, post.WAVES))
    with pytest.raises(post.MeasureError):
        post.measure(tmp_path)


def test_garbled_waves_fail(tmp_path):
    write_bench(tmp_path, [16, 16], [8, 8, 8])
    with open(os.path.join(tmp_path, post.WAVES), "a") as handle:
        handle.write("1.0e-8 0.1 garbled\n")
    with pytest.raises(post.MeasureError):
        post.measure(tmp_path)


def test_garbled_window_fails(tmp_path):
    write_bench(tmp_path, [16, 16], [8, 8, 8], windows=["window n16 0 1e-8 sixteen fb_wave 2"])
    with pytest.raises(post.MeasureError):
        post.measure(tmp_path)


def test_window_with_too_few_edges_fails(tmp_path):
    write_bench(tmp_path, [16], [8, 8, 8], windows=["window n16 0 1e-8 16 fb_wave 2"])
    with pytest.raises(post.MeasureError):
        post.measure(tmp_path)


def test_output_that_never_crosses_the_threshold_fails(tmp_path):
    write_bench(tmp_path, [16, 16], [8, 8, 8])
    waves = np.loadtxt(os.path.join(tmp_path, post.WAVES), skiprows=1)
    waves[:, 2] *= 0.4
    with open(os.path.join(tmp_path, post.WAVES), "w") as handle:
        handle.write(" time vin fb_wave f8_wave\n")
        np.savetxt(handle, waves, fmt="%.10e")
    with pytest.raises(post.MeasureError):
        post.measure(tmp_path)


def test_script_prints_no_figure_on_failure(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches/divider_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert done.returncode != 0
    assert "count_errors" not in done.stdout


def test_script_prints_figures(tmp_path):
    write_bench(tmp_path, [16, 16], [8, 8, 8])
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches/divider_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert done.returncode == 0
    assert "count_errors = 0" in done.stdout


# latency drift and the worst of it

def test_latency_drift_below_half_a_period_moves_no_count(tmp_path):
    write_bench(tmp_path, [16.3, 15.7], [8, 8.2, 7.8])
    figures = post.measure(tmp_path)
    assert figures["count_errors"] == 0
    assert figures["edge_drift_periods"] == pytest.approx(0.3, abs=0.04)


def test_latency_drift_beyond_half_a_period_is_an_error(tmp_path):
    write_bench(tmp_path, [16.7, 15.3], [8, 8, 8])
    assert post.measure(tmp_path)["count_errors"] == 2


@pytest.mark.parametrize("fb_ratios, f8_ratios", [([16.1, 15.9], [8.3, 7.7, 8]), ([16.3, 15.7], [8.1, 7.9, 8])])
def test_worst_drift_in_either_window(tmp_path, fb_ratios, f8_ratios):
    write_bench(tmp_path, fb_ratios, f8_ratios)
    assert post.measure(tmp_path)["edge_drift_periods"] == pytest.approx(0.3, abs=0.04)


def test_wiggle_at_the_input_crossing_is_not_an_edge():
    time = np.linspace(0, 2e-9, 8001)
    vin = 0.3 * np.sin(2 * np.pi * FIN * time)
    wiggle = 0.03 * np.sin(2 * np.pi * 20 * FIN * time) * (np.abs(vin) < 0.04)
    assert len(post.rising_crossings(time, vin + wiggle, 0.0)) > 9
    assert len(post.rising_crossings(time, vin + wiggle, 0.0, post.INPUT_HYSTERESIS)) == 9
