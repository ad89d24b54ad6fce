import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spur  # noqa: E402


def test_lock_delay_zero_crossing():
    # 40 uA per second of delay, zero charge at 12 ps
    delays = (-60e-12, 60e-12)
    charges = [40e-6 * (delay - 12e-12) for delay in delays]
    delay, slope = spur.lock_delay(delays, charges)
    assert delay == pytest.approx(12e-12, abs=1e-15)
    assert slope == pytest.approx(40e-6, rel=1e-9)


def test_lock_delay_either_order():
    delays = (60e-12, -60e-12)
    charges = [40e-6 * (delay + 7e-12) for delay in delays]
    assert spur.lock_delay(delays, charges)[0] == pytest.approx(-7e-12, abs=1e-15)


def test_lock_delay_swapped_sign_fails():
    delays = (-60e-12, 60e-12)
    charges = [-40e-6 * delay for delay in delays]
    with pytest.raises(spur.BenchError):
        spur.lock_delay(delays, charges)


def test_lock_delay_same_delay_fails():
    with pytest.raises(spur.BenchError):
        spur.lock_delay((10e-12, 10e-12), (1e-15, 2e-15))


def test_fundamental_of_a_sine_with_drift():
    period = 10e-9
    time = np.linspace(0, period, 2001)
    wave = 0.6 + 2e-3 * np.sin(2 * np.pi * time / period + 0.3) + 1e-3 * time / period
    assert abs(spur.fundamental(time, wave, period)) == pytest.approx(2e-3, rel=2e-3)


def test_fundamental_ignores_the_second_harmonic():
    period = 10e-9
    time = np.linspace(0, period, 2001)
    wave = 1e-3 * np.cos(2 * np.pi * time / period) + 5e-3 * np.cos(4 * np.pi * time / period)
    assert abs(spur.fundamental(time, wave, period)) == pytest.approx(1e-3, rel=2e-3)


def test_fundamental_wrong_window_fails():
    time = np.linspace(0, 5e-9, 500)
    with pytest.raises(spur.BenchError):
        spur.fundamental(time, np.zeros_like(time), 10e-9)


def test_fundamental_not_a_number_fails():
    time = np.linspace(0, 10e-9, 500)
    wave = np.zeros_like(time)
    wave[10] = np.nan
    with pytest.raises(spur.BenchError):
        spur.fundamental(time, wave, 10e-9)


def test_spur_of_a_known_modulation():
    # 1 GHz/V and 0.2 mV peak: 200 kHz of deviation at 100 MHz, index 2e-3, sideband 1e-3
    assert spur.spur_dbc(1e9, 0.2e-3) == pytest.approx(-60.0, abs=1e-9)
    assert spur.spur_dbc(2e9, 0.2e-3) == pytest.approx(-60.0 + 20 * math.log10(2), abs=1e-9)


def test_spur_needs_positive_inputs():
    with pytest.raises(spur.BenchError):
        spur.spur_dbc(0.0, 1e-3)
    with pytest.raises(spur.BenchError):
        spur.spur_dbc(1e9, 0.0)


def test_largest_gain_in_both_orders():
    levels = (0.3, 0.4, 0.55, 0.65, 0.8, 0.9)
    rising = (2.0e9, 2.1e9, 2.2e9, 2.24e9, 2.3e9, 2.31e9)
    gain, gains = spur.largest_gain(levels, rising)
    assert gain == pytest.approx(1.0e9)
    assert gains == pytest.approx([1.0e9, 0.4e9, 0.1e9])
    falling = tuple(reversed(rising))
    assert spur.largest_gain(levels, falling)[0] == pytest.approx(1.0e9)


def test_largest_gain_unpaired_fails():
    with pytest.raises(spur.BenchError):
        spur.largest_gain((0.3, 0.4, 0.5), (1e9, 1.1e9, 1.2e9))


def test_plateau_frequencies():
    start, plateau, settle = 1e-9, 4e-9, 1.5e-9
    levels = (0.3, 0.4)
    time = np.linspace(0, start + 2 * plateau, 400001)
    frequency = np.where(time < start + plateau, 2.0e9, 2.5e9)
    phase = 2 * np.pi * np.cumsum(frequency) * (time[1] - time[0])
    result = spur.plateau_frequencies(time, np.sin(phase), levels, start, plateau, settle)
    assert result == pytest.approx([2.0e9, 2.5e9], rel=2e-3)


def test_plateau_without_edges_fails():
    time = np.linspace(0, 9e-9, 1000)
    with pytest.raises(spur.BenchError):
        spur.plateau_frequencies(time, np.ones_like(time), (0.3, 0.4), 1e-9, 4e-9, 1.5e-9)
