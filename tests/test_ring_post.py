import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ring_post as post  # noqa: E402


def sine(freq, cycles=20, points=50, phase=0.0, amplitude=0.3):
    time = np.arange(cycles * points + 1) / (points * freq)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


# frequency from crossings

def test_frequency_of_known_sine():
    time, signal = sine(2.5e9, phase=0.3)
    assert post.frequency(time, [signal]) == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_tells_double_rate():
    time, signal = sine(5e9, cycles=30)
    assert post.frequency(time, [signal]) == pytest.approx(5e9, rel=1e-4)


def test_frequency_counts_only_inside_window():
    slow_time, slow = sine(1e9, cycles=10)
    fast_time, fast = sine(2e9, cycles=20)
    time = np.concatenate((slow_time, slow_time[-1] + fast_time[1:]))
    signal = np.concatenate((slow, fast[1:]))
    assert post.frequency(time, [signal], stop=9.9e-9) == pytest.approx(1e9, rel=1e-4)
    assert post.frequency(time, [signal], start=10.1e-9) == pytest.approx(2e9, rel=1e-4)


def test_only_rising_edges_are_taken():
    time, signal = sine(1e9)
    rising = post.rising_crossings(time, signal)
    falling = post.rising_crossings(time, -signal)
    assert rising[0] == pytest.approx(1e-9, rel=1e-3)
    assert falling[0] == pytest.approx(0.5e-9, rel=1e-3)


def test_too_few_cycles_fail():
    time, signal = sine(1e9, cycles=8)
    with pytest.raises(post.MeasureError):
        post.frequency(time, [signal], cycles=16)
    with pytest.raises(post.MeasureError):
        post.frequency(time, [signal], start=7.5e-9)


def test_flat_signal_fails():
    time = np.linspace(0, 1e-8, 500)
    with pytest.raises(post.MeasureError):
        post.frequency(time, [np.full_like(time, 0.1)], cycles=12)


# stepped control segments

def stepped(freqs, levels, unit=1e-9, points=100):
    """A sine whose frequency follows a stepped vctrl, segments as in the bench."""
    lengths = [3.4] + [2.75] * (len(levels) - 1)
    time = np.arange(int(sum(lengths) * points) + 1) * unit / points
    edges = np.cumsum([0.0] + lengths) * unit
    vctrl = np.full_like(time, levels[-1])
    rate = np.full_like(time, freqs[-1])
    for i, level in enumerate(levels):
        inside = (time >= edges[i]) & (time < edges[i + 1])
        vctrl[inside] = level
        rate[inside] = freqs[i]
        if i > 0:
            ramp = inside & (time < edges[i] + 0.25 * unit)
            share = (time[ramp] - edges[i]) / (0.25 * unit)
            vctrl[ramp] = levels[i - 1] + share * (level - levels[i - 1])
    phase = np.concatenate(([0.0], np.cumsum(np.diff(time) * rate[:-1])))
    table = {"time": time, "v(vctrl)": vctrl}
    for stage, name in enumerate(post.PHASES):
        table[name] = np.sin(2 * np.pi * phase - stage * np.pi / 4)
    return table


def test_stepped_frequencies_of_known_segments():
    freqs = [5.0e9, 4.8e9, 4.5e9, 4.2e9, 4.1e9]
    table = stepped(freqs, post.VCTRL, unit=0.2e-9)
    measured = post.stepped_frequencies(table, post.VCTRL)
    assert measured == pytest.approx([f / 1e9 for f in freqs], rel=2e-3)


def test_stepped_frequencies_keep_order_of_levels():
    freqs = [2.0e9, 2.2e9, 2.5e9, 2.7e9, 2.8e9]
    table = stepped(freqs, post.VCTRL, unit=0.5e-9)
    measured = post.stepped_frequencies(table, post.VCTRL)
    assert measured[0] < measured[-1]
    assert measured == pytest.approx([f / 1e9 for f in freqs], rel=2e-3)


def test_missing_level_fails():
    table = stepped([2e9, 2.1e9, 2.2e9], (0.3, 0.6, 0.9), unit=0.5e-9)
    with pytest.raises(post.MeasureError):
        post.stepped_frequencies(table, post.VCTRL)


# overlap and band range

def test_overlap_share_of_narrower_band():
    wide = [1.0, 1.1, 1.2, 1.25, 1.3]
    narrow = [1.2, 1.25, 1.3, 1.35, 1.4]
    assert post.overlap_pct(wide, narrow) == pytest.approx(50.0)
    assert post.overlap_pct(narrow, wide) == pytest.approx(50.0)


def test_disjoint_bands_give_negative_overlap():
    assert post.overlap_pct([1.0, 1.1], [1.2, 1.3]) == pytest.approx(-100.0)


def test_least_overlap_in_both_orders():
    band = lambda low: [low, low + 0.1, low + 0.2, low + 0.3, low + 0.4]
    first_worst = {0: band(2.0), 1: band(1.8), 2: band(1.72)}
    second_worst = {0: band(2.0), 1: band(1.92), 2: band(1.72)}
    assert post.least_overlap(first_worst) == pytest.approx(50.0)
    assert post.least_overlap(second_worst) == pytest.approx(50.0)
    assert post.overlap_pct(first_worst[1], first_worst[2]) == pytest.approx(80.0)
    assert post.overlap_pct(second_worst[0], second_worst[1]) == pytest.approx(80.0)


def test_band_range_picks_end_bands():
    bands = {0: [4.0, 4.1, 4.2, 4.3, 4.4], 1: [1.2, 1.25, 1.3, 1.35, 1.4], 2: [2.0, 2.1, 2.2, 2.3, 2.4]}
    assert post.band_range(bands) == (1.2, 4.4)
    swapped = {0: bands[1], 1: bands[0], 2: bands[2]}
    assert post.band_range(swapped) == (1.2, 4.4)


def test_span_steps_needs_falling_bands():
    bands = {0: [1.9, 2.0, 2.1, 2.2, 2.3], 1: [2.0, 2.1, 2.2, 2.3, 2.4]}
    with pytest.raises(post.MeasureError):
        post.least_span_steps(bands)


def test_span_steps_of_known_bands():
    bands = {0: [2.0, 2.1, 2.2, 2.3, 2.4], 1: [1.9, 1.95, 2.0, 2.05, 2.1]}
    assert post.least_span_steps(bands) == pytest.approx(0.2 / 0.2)


# control gain

def test_kvco_of_linear_band():
    vctrl = post.VCTRL
    freqs = [1.0 + 0.5 * v for v in vctrl]
    assert post.kvco(vctrl, freqs) == pytest.approx((0.5, 0.5, 0.5))


def test_kvco_keeps_sign_and_ends():
    vctrl = post.VCTRL
    freqs = [2.0, 2.05, 2.2, 2.3, 2.31]
    low, mid, high = post.kvco(vctrl, freqs)
    assert low == pytest.approx(0.5)
    assert mid == pytest.approx(0.625)
    assert high == pytest.approx(0.1)
    assert post.kvco(vctrl, [-f for f in freqs])[1] == pytest.approx(-0.625)


def test_kvco_needs_every_point():
    with pytest.raises(post.MeasureError):
        post.kvco((0.3, 0.6, 0.9), [1.0, 1.1, 1.2])


# band law

def test_law_fit_returns_alpha():
    codes = np.arange(32)
    freqs = 1.0 / (0.02 * (11.0 + codes))
    alpha, misfit = post.law_fit(codes, freqs)
    assert alpha == pytest.approx(11.0)
    assert misfit == pytest.approx(0.0, abs=1e-9)


def test_law_fit_rejects_rising_bands():
    codes = np.arange(32)
    with pytest.raises(post.MeasureError):
        post.law_fit(codes, 1.0 + 0.1 * codes)


# vctrl capacitance

def test_charge_step_of_known_capacitor():
    freq, cap = 2e9, 150e-15
    time, signal = sine(freq, cycles=40, points=100)
    volts = np.interp(time, [0, 8e-9, 12e-9, 20e-9], [0.55, 0.55, 0.65, 0.65])
    ripple = 20e-6 * np.sin(2 * np.pi * 2 * freq * time)
    current = cap * np.gradient(volts, time) + ripple
    charge = post.charge_step(time, current, signal, 8e-9, time[-1])
    assert charge / 0.1 == pytest.approx(cap, rel=0.02)


def test_vctrl_capacitance_of_stepped_run():
    freqs = [2.0e9] * 5
    table = stepped(freqs, post.VCTRL, unit=0.5e-9, points=200)
    cap = 400e-15
    table["ictrl"] = -cap * np.gradient(table["v(vctrl)"], table["time"])
    assert post.vctrl_capacitance(table) == pytest.approx(cap, rel=0.02)
    table["ictrl"] = -table["ictrl"]
    with pytest.raises(post.MeasureError):
        post.vctrl_capacitance(table)


# hold margin

def test_hold_margin_of_known_bands():
    cold = np.array([2.30, 2.20, 2.10])
    hot = np.array([2.25, 2.15, 2.05])
    sets = {(-40, "2.375"): cold, (125, "2.375"): hot}
    # held hot at 2.15 with 0.05 either side: the cold band reaches 2.30 and 2.10
    # held cold at 2.20: the hot band reaches 2.25 and 2.05
    assert post.hold_margin(sets, 0.05) == pytest.approx(0.0, abs=1e-12)
    assert post.hold_margin(sets, 0.02) == pytest.approx(0.03)


def test_hold_margin_in_both_orders():
    low = np.array([2.30, 2.20, 2.10])
    shifted = np.array([2.40, 2.30, 2.20])
    first = {(-40, "2.375"): low, (125, "2.375"): shifted}
    second = {(-40, "2.375"): shifted, (125, "2.375"): low}
    assert post.hold_margin(first, 0.02) == pytest.approx(-0.02)
    assert post.hold_margin(second, 0.02) == pytest.approx(-0.02)


def test_hold_margin_needs_two_temperatures():
    with pytest.raises(post.MeasureError):
        post.hold_margin({(-40, "2.375"): np.array([2.3, 2.2, 2.1])}, 0.02)


def test_hold_bands_interpolate_between_measured_codes():
    bands = {c: [2.0, 1.9, 1.8, 1.7, 1.6] for c in range(32)}
    hold = {}
    for code, ratio in zip(post.HOLD_CODES, (1.00, 1.02, 1.04)):
        for temp in post.HOLD_TEMPS:
            for supply in post.HOLD_SUPPLIES:
                hold[(code, temp, supply)] = [2.0 * ratio, 1.8 * ratio, 1.6 * ratio]
    middle = (post.HOLD_CODES[0] + post.HOLD_CODES[1]) / 2
    result = post.hold_bands(bands, hold, int(middle))
    share = (int(middle) - post.HOLD_CODES[0]) / (post.HOLD_CODES[1] - post.HOLD_CODES[0])
    assert result[(-40, "2.375")] == pytest.approx(np.array([2.0, 1.8, 1.6]) * (1 + 0.02 * share))
    assert post.hold_bands(bands, hold, 0)[(125, "2.625")] == pytest.approx([2.0, 1.8, 1.6])
    assert post.hold_bands(bands, hold, 31)[(125, "2.625")] == pytest.approx(np.array([2.0, 1.8, 1.6]) * 1.04)


def test_needed_codes_reach_the_range():
    bands = {0: [4.0, 3.8], 1: [3.2, 3.0], 2: [2.0, 1.8], 3: [1.7, 1.5], 4: [1.5, 1.3]}
    assert post.needed_codes(bands) == [1, 2, 3]


# inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_table(str(tmp_path / "ring_c0.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ring_c0.txt"
    path.write_text("time diff\n1e-12 0.1\n2e-12 nonsense\n")
    with pytest.raises(post.MeasureError):
        post.read_table(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "ring_c0.txt"
    path.write_text("time diff\n1e-12\n2e-12\n")
    with pytest.raises(post.MeasureError):
        post.read_table(str(path))


def test_script_fails_on_empty_folder(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ring_post.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


# device voltages over the saved node tables

def saved_nodes():
    """Nodes that the ring deck writes to its ring_nodes tables."""
    with open(os.path.join(ROOT, "benches/ring.sp")) as handle:
        line = next(text for text in handle if "wrdata ring_nodes_c" in text)
    return line.split()[2:]


def write_nodes(folder, levels, drop=()):
    names = [name for name in saved_nodes() if name not in drop]
    time = np.linspace(0, 1e-9, 5)
    for code in (0, 31):
        columns = [time] + [np.full_like(time, levels.get(name, 0.5)) for name in names]
        with open(folder / f"ring_nodes_c{code}.txt", "w") as handle:
            handle.write(" ".join(["time", *names]) + "\n")
            np.savetxt(handle, np.column_stack(columns))


def test_lv_voltage_includes_bypass_gate(tmp_path):
    write_nodes(tmp_path, {"v(vdd)": 1.2, "v(vcc_ring)": 2.5})
    assert post.device_voltages(str(tmp_path))[1] == pytest.approx(1.2)
    write_nodes(tmp_path, {"v(vdd)": 1.2, "v(vcc_ring)": 2.5, "v(xring.bypass_b)": 1.3})
    assert post.device_voltages(str(tmp_path))[1] == pytest.approx(1.3)


def test_lv_voltage_needs_filtered_bias(tmp_path):
    write_nodes(tmp_path, {"v(vdd)": 1.2}, drop=("v(xring.vbtf)",))
    with pytest.raises(post.MeasureError):
        post.device_voltages(str(tmp_path))
