import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_measure as measure  # noqa: E402


def square(time, period, delay, high=1.2, edge=50e-12):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


def test_rising_edges_of_a_clock():
    time = np.arange(0, 100e-9, 1e-12)
    edges = measure.rising_edges(time, square(time, 10e-9, 1e-9), 0.6)
    assert len(edges) == 10
    assert edges[0] == pytest.approx(1e-9 + 25e-12, abs=1e-13)
    assert np.diff(edges) == pytest.approx(np.full(9, 10e-9), abs=1e-13)


def test_frequency_of_a_sine():
    time = np.arange(0, 20e-9, 2e-12)
    edges = measure.rising_edges(time, np.sin(2 * np.pi * 2e9 * time - 0.3), 0.0)
    assert measure.frequency(edges, 30) == pytest.approx(2e9, rel=1e-4)


@pytest.mark.parametrize("shift", [37e-12, -37e-12, 2e-9, -2e-9])
def test_edge_error_sign(shift):
    time = np.arange(0, 200e-9, 1e-12)
    reference = measure.rising_edges(time, square(time, 10e-9, 5e-9), 0.6)
    feedback = measure.rising_edges(time, square(time, 10e-9, 5e-9 + shift), 0.6)
    errors = measure.edge_errors(reference, feedback, 10e-9)
    assert errors[:, 1] == pytest.approx(np.full(len(errors), shift), abs=2e-13)


@pytest.mark.parametrize("shift", [37e-12, -37e-12, 6e-9, -6e-9])
def test_detector_errors_do_not_wrap(shift):
    """Errors beyond half a period keep their sign, as in a tri-state detector, where nearest edges would flip it."""
    reference = 5e-9 + 10e-9 * np.arange(12)
    feedback = reference + shift
    errors = measure.detector_errors(reference, feedback)
    assert len(errors) >= 11
    assert errors[:, 1] == pytest.approx(np.full(len(errors), shift), abs=1e-15)
    assert errors[0, 0] == pytest.approx(5e-9)


def test_detector_loses_a_second_edge_on_a_set_side():
    """A cycle slip: two reference edges before a feedback edge pair the first with it, and the second is lost."""
    reference = np.array([0.0, 10e-9, 20e-9, 30e-9])
    feedback = np.array([15e-9, 31e-9])
    errors = measure.detector_errors(reference, feedback)
    assert errors[:, 0] == pytest.approx([0.0, 20e-9])
    assert errors[:, 1] == pytest.approx([15e-9, 11e-9])


def test_detector_needs_both_inputs():
    with pytest.raises(measure.MeasureError):
        measure.detector_errors([1e-9, 2e-9], [])
    with pytest.raises(measure.MeasureError):
        measure.detector_errors([], [1e-9])


@pytest.mark.parametrize("tail", [[10e-12, -30e-12], [-30e-12, 10e-12]])
def test_worst_of_last_either_order(tail):
    errors = np.array([[index * 1e-8, value] for index, value in enumerate([500e-12, 20e-12, *tail])])
    assert measure.worst_of_last(errors, 3) == pytest.approx(-30e-12)
    assert measure.worst_of_last(errors, 4) == pytest.approx(500e-12)


def test_settling_time():
    values = [300e-12, -200e-12, 80e-12, 40e-12, -30e-12, 10e-12]
    errors = np.array([[index * 1e-8, value] for index, value in enumerate(values)])
    assert measure.settling_time(errors, 50e-12) == pytest.approx(3e-8)
    assert measure.settling_time(errors, 5e-12) is None


def test_bus_codes_and_changes():
    time = np.array([0.0, 1.0, 1.001, 2.0, 2.001, 3.0])
    bit0 = np.array([0, 0, 1.2, 1.2, 0, 0])
    bit1 = np.array([1.2, 1.2, 1.2, 1.2, 0, 0])
    codes = measure.bus_codes(time, [bit0, bit1], 0.6, [0.5, 1.5, 2.5])
    assert codes == [2, 3, 0]
    assert measure.code_changes(codes) == 2
    assert measure.code_changes([5, 5, 5]) == 0


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.worst_of_last(np.zeros((3, 2)), 10)
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9], 5)
    with pytest.raises(measure.MeasureError):
        measure.frequency([], -1)
    with pytest.raises(measure.MeasureError):
        measure.edge_errors([1e-9, 2e-9], [], 1e-8)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.data", ["ref"])
    garbled = tmp_path / "garbled.data"
    garbled.write_text("0 0.1\n1e-9 not-a-number\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(garbled, ["ref"])
    short = tmp_path / "short.data"
    short.write_text("0 0.1 0 0.2\n1e-9 0.3 1e-9 0.4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(short, ["ref", "fb", "band0"])
    nan = tmp_path / "nan.data"
    nan.write_text("0 0.1\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(nan, ["ref"])


# vctrl change of the transistor run

def test_vctrl_change_averages_out_the_pump_ripple():
    import loop

    time = np.linspace(0, 120e-9, 12001)
    level = 0.6 - 0.1 * time / 1e-6
    ripple = 0.02 * np.sign(np.sin(2 * np.pi * time / 10e-9 + 0.3))
    data = {"time": time, "vctrl": level + ripple}
    change = loop.vctrl_change(data, 10e-9, 110e-9)
    assert change == pytest.approx(-0.1 * 90e-9 / 1e-6, rel=0.05)


def test_vctrl_change_needs_samples():
    import loop

    data = {"time": np.array([0.0, 1e-9]), "vctrl": np.array([0.6, 0.6])}
    with pytest.raises(measure.MeasureError):
        loop.vctrl_change(data, 50e-9, 80e-9)
