import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.params import LoopParams, ParamsError  # noqa: E402
from model.plant import Plant  # noqa: E402

# from_law(10, 4.0, ...) runs code 10 at exactly 2.0 GHz at the 0.6 V hold level
BAND = 10


def held_plant(ratio=20, first_error=None, f0_ghz=4.0):
    plant = Plant(LoopParams.from_law(10, f0_ghz, 0.18), ratio)
    if first_error is not None:
        # ring cycles already counted, so that the first feedback edge comes first_error after the reference
        plant.divider = ratio - first_error * 2e9
    return plant


def held_cycle(plant, **controls):
    return plant.cycle(band=BAND, s=8, hold=1, **controls)


# counter

def count(ratio, f0_ghz=4.0):
    plant = held_plant(ratio, f0_ghz=f0_ghz)
    held_cycle(plant, force2=1, load=1)
    for _ in range(32):
        held_cycle(plant, force2=1, gate=1)
    held_cycle(plant, force2=1)
    out = held_cycle(plant, force2=1)
    return out["q"], out["borrow"]


@pytest.mark.parametrize("ratio, expected", [(20, (0, 0)), (19, (252, 1)), (21, (4, 0))])
def test_counter_residue_at_two_ghz(ratio, expected):
    # 32 periods of 10 ns at 2 GHz are 640 ring cycles, 80 edges of f/8, against a preset of 4N
    assert count(ratio) == expected


def test_counter_wraps_once_with_sticky_borrow():
    # 1.975 GHz gives 79 edges in the gate; preset 64 reads q = 241 with borrow, as the counter bench does
    assert count(16, f0_ghz=3.95) == (241, 1)


def test_counter_holds_without_gate_and_presets_on_load():
    plant = held_plant(20)
    out = held_cycle(plant, force2=1, load=1)
    assert (out["q"], out["borrow"]) == (80, 0)
    out = held_cycle(plant, force2=1, gate=1)
    assert out["q"] in (77, 78)
    frozen = out["q"]
    for _ in range(3):
        assert held_cycle(plant, force2=1)["q"] == frozen
    assert held_cycle(plant, force2=1, load=1, gate=1)["q"] == 80


# phase detector window

def test_window_on_hand_worked_offsets():
    plant = held_plant(20, first_error=100e-12)
    first = held_cycle(plant)
    assert first["phase_error_s"] == pytest.approx(100e-12, abs=1e-15)
    assert first["window"] == 0
    # each step moves the next period's closing reference edge, so its error shows one call later
    error = 100e-12
    for target, window in [(301e-12, 1), (-301e-12, 1), (-299e-12, 0), (299e-12, 0), (0.0, 0),
                           (1000e-12, 1), (-1000e-12, 1), (50e-12, 0)]:
        plant.phase_step(error - target)
        before = held_cycle(plant)
        after = held_cycle(plant)
        assert before["phase_error_s"] == pytest.approx(error, abs=1e-15)
        assert after["phase_error_s"] == pytest.approx(target, abs=1e-15)
        assert after["window"] == window, f"offset {target * 1e12:.0f} ps"
        error = target


def stepped_windows(plant, offsets):
    """Window and slip after each offset, reached by moving the reference edge from the previous one."""
    error, seen = 100e-12, []
    for target in offsets:
        plant.phase_step(error - target)
        held_cycle(plant)
        after = held_cycle(plant)
        assert after["phase_error_s"] == pytest.approx(target, abs=1e-15)
        seen.append((after["window"], after["slip"]))
        error = target
    return seen


def test_slip_at_its_threshold():
    plant = held_plant(20, first_error=100e-12)
    first = held_cycle(plant)
    assert (first["window"], first["slip"]) == (0, 0)
    offsets = [2.501e-9, -2.501e-9, -2.499e-9, 2.499e-9, 1e-9, 0.0, 4e-9, -4e-9]
    expected = [(1, 1), (1, 1), (1, 0), (1, 0), (1, 0), (0, 0), (1, 1), (1, 1)]
    assert stepped_windows(plant, offsets) == expected


def test_slip_threshold_from_the_parameters():
    params = LoopParams.from_law(10, 4.0, 0.18, window_threshold_s=130e-12, slip_threshold_s=1.7e-9)
    plant = Plant(params, 20)
    plant.divider = 20 - 100e-12 * 2e9
    held_cycle(plant)
    offsets = [1.701e-9, -1.701e-9, 1.699e-9, -1.699e-9, 131e-12, 129e-12]
    expected = [(1, 1), (1, 1), (1, 0), (1, 0), (1, 0), (0, 0)]
    assert stepped_windows(plant, offsets) == expected


def test_slip_threshold_default_and_order():
    params = LoopParams.from_law(10, 4.0, 0.18)
    assert params.slip_threshold_s == 2.5e-9 and params.window_threshold_s == 300e-12
    with pytest.raises(ParamsError):
        LoopParams.from_law(10, 4.0, 0.18, slip_threshold_s=200e-12)
    with pytest.raises(ParamsError):
        LoopParams.from_law(10, 4.0, 0.18, slip_threshold_s=0.0)


def test_window_high_while_feedback_is_missing():
    # N = 31 at 2 GHz: feedback every 15.5 ns, so up is still high at the next reference edge
    plant = held_plant(31)
    first = held_cycle(plant)
    assert first["window"] == first["slip"] == 1 and math.isnan(first["phase_error_s"])
    second = held_cycle(plant)
    assert second["phase_error_s"] == pytest.approx(15.5e-9, rel=1e-9)
    assert second["window"] == second["slip"] == 1


def test_phase_step_moves_error_by_its_own_sign():
    plant = held_plant(20, first_error=0.0)
    held_cycle(plant)
    plant.phase_step(250e-12)
    held_cycle(plant)
    assert held_cycle(plant)["phase_error_s"] == pytest.approx(-250e-12, abs=1e-15)


# pump and filter

def test_charge_of_one_comparison():
    params = LoopParams.from_law(10, 4.0, 0.18)
    plant = Plant(params, 20)
    plant.divider = 20 - 1e-9 * 2e9
    start = params.c2_total_f * plant.v_out + params.c1_f * plant.v_zero
    out = plant.cycle(band=BAND, s=8)
    charge = params.c2_total_f * plant.v_out + params.c1_f * plant.v_zero - start
    assert out["phase_error_s"] == pytest.approx(1e-9, abs=1e-15)
    # up for 1 ns more than dn at 8 units of 2.5 uA
    assert charge == pytest.approx(20e-6 * 1e-9, rel=1e-9)
    assert out["vctrl_v"] > 0.6


def test_pump_stops_at_its_compliance():
    params = LoopParams.from_law(10, 4.0, 0.18)
    plant = Plant(params, 20, vctrl=0.9)
    plant.divider = 20 - 5e-9 * 2e9
    start = params.c2_total_f * plant.v_out + params.c1_f * plant.v_zero
    out = plant.cycle(band=BAND, s=31)
    charge = params.c2_total_f * plant.v_out + params.c1_f * plant.v_zero - start
    assert out["vctrl_v"] <= params.pump_high_v + 1e-9
    assert 0 < charge < 77.5e-6 * 5e-9


def test_hold_pulls_to_the_edge_levels():
    params = LoopParams.from_law(10, 4.0, 0.18)
    for edge, high, level in [(0, 0, 0.6), (0, 1, 0.6), (1, 1, 0.9), (1, 0, 0.3)]:
        plant = Plant(params, 20, vctrl=0.45)
        for _ in range(30):
            out = plant.cycle(band=BAND, s=8, hold=1, edge=edge, high=high)
        assert out["vctrl_v"] == pytest.approx(level, abs=1e-6)


@pytest.mark.parametrize("gain_sign", [1, -1])
def test_loop_locks_from_hold(gain_sign):
    params = LoopParams.from_law(10, 4.7, 0.18, gain_sign=gain_sign)
    plant = Plant(params, 24)
    errors = [plant.cycle(band=10, s=17)["phase_error_s"] for _ in range(300)]
    assert abs(errors[-1]) < 1e-12
    assert plant.law.ghz(10, plant.v_ring) == pytest.approx(2.4, rel=1e-6)


def test_wrong_controls_fail():
    plant = held_plant()
    for controls in ({"band": 32, "s": 8}, {"band": 3, "s": -1}, {"band": 3.0, "s": 8},
                     {"band": 3, "s": 8, "hold": 2}, {"band": 3, "s": 8, "gate": None}):
        with pytest.raises(ValueError):
            plant.cycle(**controls)
    with pytest.raises(ValueError):
        Plant(LoopParams.from_law(10, 4.0, 0.18), 32)
