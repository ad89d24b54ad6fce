import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop, noise  # noqa: E402
from model.params import LoopParams  # noqa: E402

OFFSETS = np.logspace(3, 9, 241)


# jitter integral

def test_flat_spectrum_jitter():
    # L(f) = -100 dBc/Hz from 10 kHz to 50 MHz is 2e-10 rad^2/Hz over 49.99 MHz
    density = np.full(OFFSETS.size, 2e-10)
    expected = math.sqrt(2e-10 * (50e6 - 10e3)) / (2 * math.pi * 3.1e9)
    assert noise.jitter_s(OFFSETS, density, 3.1e9) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(5.13e-12, rel=1e-3)


def test_random_walk_spectrum_jitter():
    # S = a / f^2 integrates to a (1/f1 - 1/f2)
    density = 1e2 / OFFSETS ** 2
    expected = math.sqrt(1e2 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 3.1e9)
    assert noise.jitter_s(OFFSETS, density, 3.1e9) == pytest.approx(expected, rel=1e-4)


def test_integral_needs_the_whole_range_and_sane_values():
    with pytest.raises(ValueError):
        noise.integrate(np.logspace(5, 9, 50), np.ones(50), 10e3, 50e6)
    density = np.full(OFFSETS.size, 1e-10)
    density[100] = -1e-10
    with pytest.raises(ValueError):
        noise.integrate(OFFSETS, density, 10e3, 50e6)
    density[100] = np.nan
    with pytest.raises(ValueError):
        noise.integrate(OFFSETS, density, 10e3, 50e6)


def test_ssb_is_half_of_s_phi():
    assert noise.ssb_dbc(np.array([2e-10]))[0] == pytest.approx(-100.0)


# impulse sensitivity from kicks

def kicked_crossings(period, kicks, shift_of_phase, count=400):
    """Crossings of an ideal oscillator whose phase steps by shift_of_phase(phase) at each kick, and each kick's phase."""
    crossings, phases, offset = [], [], 0.0
    pending = list(kicks)
    for index in range(count):
        nominal = index * period
        while pending and pending[0] < nominal + offset:
            phase = ((pending.pop(0) - offset) / period) % 1.0
            phases.append(phase)
            offset += shift_of_phase(phase)
        crossings.append(nominal + offset)
    return np.array(crossings), np.array(phases)


def test_isf_recovers_shift_and_phase():
    period = 320e-12
    phases = (np.arange(16) * 5 % 16 + 0.5) / 16
    kicks = [(8 + index * 4 + phase) * period for index, phase in enumerate(phases)]

    def shift(phase):
        return 0.5e-12 * math.sin(2 * math.pi * phase) + 0.1e-12

    crossings, true_phases = kicked_crossings(period, kicks, shift, count=80)
    measured_phase, per_charge = noise.isf_from_kicks(crossings, kicks, 0.3e-15)
    assert measured_phase == pytest.approx(true_phases, abs=1e-9)
    assert per_charge * 0.3e-15 == pytest.approx([shift(phase) for phase in true_phases], abs=1e-16)


def test_isf_sign_follows_the_charge():
    period = 320e-12
    kicks = [(8 + index * 4 + 0.25) * period for index in range(4)]
    crossings, _ = kicked_crossings(period, kicks, lambda phase: 0.4e-12, count=30)
    _, positive = noise.isf_from_kicks(crossings, kicks, 0.3e-15)
    _, negative = noise.isf_from_kicks(crossings, kicks, -0.3e-15)
    assert np.all(positive > 0) and np.all(negative < 0)


def test_isf_needs_crossings_around_each_kick():
    period = 320e-12
    crossings = np.arange(30) * period
    with pytest.raises(ValueError):
        noise.isf_from_kicks(crossings, [10.2 * period, 10.9 * period], 0.3e-15)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(crossings, [10.2 * period], 0.0)


def test_periodic_fit_of_a_harmonic():
    phases = (np.arange(16) + 0.5) / 16
    values = 2 + np.cos(2 * np.pi * 2 * phases + 0.3)
    grid = noise.periodic(phases, values, grid=64)
    assert grid == pytest.approx(2 + np.cos(2 * np.pi * 2 * np.arange(64) / 64 + 0.3), abs=1e-9)


# ring phase noise

def flat_ring(h, white, corner=0.0, count=8):
    frequencies = np.logspace(3, 9, 25)
    density = white * (1 + corner / frequencies)
    node = {"count": count, "state": "input", "isf_phase": list((np.arange(16) + 0.5) / 16),
            "isf_s_per_c": [h] * 16, "bias_v": [-0.3, 0.3], "freq_hz": frequencies.tolist(),
            "psd_a2_hz": [density.tolist(), density.tolist()]}
    return {"f0_hz": 3.1e9, "white_hz": 200e6, "phase": [0.0, 0.5], "input_v": [-0.3, 0.3], "output_v": [0.3, -0.3],
            "nodes": {"collector": node}}


def test_white_noise_through_a_flat_sensitivity():
    # S_phi = count w0^2 h^2 S / (2 pi f)^2
    ring = flat_ring(2e3, 1e-23)
    result = noise.ring_phase_noise(ring, np.array([1e6]))["collector"][0]
    expected = 8 * (2 * math.pi * 3.1e9) ** 2 * 2e3 ** 2 * 1e-23 / (2 * math.pi * 1e6) ** 2
    assert result == pytest.approx(expected, rel=1e-6)


def test_flicker_turns_into_phase_through_the_mean_sensitivity():
    phases = (np.arange(16) + 0.5) / 16
    slow = flat_ring(2e3, 1e-23, corner=1e6)
    odd = flat_ring(2e3, 1e-23, corner=1e6)
    odd["nodes"]["collector"]["isf_s_per_c"] = list(2e3 * math.sqrt(2) * np.sin(2 * np.pi * phases))
    flat = noise.ring_phase_noise(slow, np.array([1e4]))["collector"][0]
    symmetric = noise.ring_phase_noise(odd, np.array([1e4]))["collector"][0]
    white = noise.ring_phase_noise(flat_ring(2e3, 1e-23), np.array([1e4]))["collector"][0]
    # a sensitivity with no mean sees only the white part (the density at 200 MHz, whose flicker
    # share is 1e6/200e6); a flat one sees the flicker in full
    assert symmetric == pytest.approx(white * (1 + 1e6 / 200e6), rel=1e-3)
    assert flat == pytest.approx(white * (1 + 1e6 / 1e4), rel=0.02)


def test_noise_table_with_a_negative_density_fails():
    ring = flat_ring(2e3, 1e-23)
    ring["nodes"]["collector"]["psd_a2_hz"][0][3] = -1.0
    with pytest.raises(ValueError):
        noise.ring_phase_noise(ring, np.array([1e6]))


# loop shaping

def test_loop_shapes_the_ring_and_the_pump():
    params = LoopParams.from_law(9.2, 4.72, 0.18, noise={
        "ring": flat_ring(2e3, 1e-23),
        "lines": {name: {"gain_hz_v": 1e6, "freq_hz": [1e3, 1e9], "psd_v2_hz": [1e-16, 1e-16]} for name in noise.RING_LINES},
        "pump": {"freq_hz": [1e3, 1e9], "psd_a2_hz_per_unit": [1e-24, 1e-24]},
        "filter": {"freq_hz": [1e3, 1e9], "psd_a2_hz": [1e-25, 1e-25]}})
    gain = loop.loop_gain(params, 31, 1, 18, 0.6)
    offsets = np.logspace(3, 9, 61)
    sources = noise.loop_phase_noise(params, gain, offsets)
    free = noise.ring_phase_noise(params.noise["ring"], offsets)["collector"]
    # far above the crossover the ring is free, far below the loop removes it
    assert sources["ring collector"][-1] == pytest.approx(free[-1], rel=0.01)
    assert sources["ring collector"][0] < 1e-3 * free[0]
    # far below the crossover the pump's current noise reaches the output as N 2 pi / Icp
    duty = params.pfd_overlap_s * 100e6
    expected = 1e-24 * 18 * duty * (2 * math.pi * 31 / (18 * params.icp_unit_a)) ** 2
    assert sources["pump"][0] == pytest.approx(expected, rel=0.01)
