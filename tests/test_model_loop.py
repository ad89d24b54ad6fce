import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop, step  # noqa: E402
from model.params import LoopParams  # noqa: E402


def second_order(icp=40e-6, kvco=600e6, ratio=20, r1=17e3, c1=12.5e-12):
    """Crossover and margin of Icp Kvco (1 + s R1 C1) / (N C1 s^2), solved by hand."""
    k = icp * kvco / (ratio * c1)
    tau = r1 * c1
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau))


# gain, crossover and margin

def test_second_order_loop_against_closed_form():
    gain = loop.LoopGain(40e-6, 600e6, 20, 17e3, 12.5e-12, 0.0, 0.0)
    fc, margin = second_order()
    assert gain.crossover_hz() == pytest.approx(fc, rel=1e-9)
    assert gain.margin_deg() == pytest.approx(margin, abs=1e-6)
    assert fc == pytest.approx(3.33e6, rel=0.01)


def test_twice_the_pump_current_is_a_different_loop():
    fc, _ = second_order(icp=80e-6)
    gain = loop.LoopGain(80e-6, 600e6, 20, 17e3, 12.5e-12, 0.0, 0.0)
    assert gain.crossover_hz() == pytest.approx(fc, rel=1e-9)
    assert fc > 1.9 * second_order()[0]


def test_delay_and_pole_cost_their_phase_at_crossover():
    plain = loop.LoopGain(40e-6, 600e6, 20, 17e3, 12.5e-12, 0.5e-12, 0.0)
    late = loop.LoopGain(40e-6, 600e6, 20, 17e3, 12.5e-12, 0.5e-12, 6e-9)
    fc = plain.crossover_hz()
    assert late.crossover_hz() == pytest.approx(fc, rel=1e-9)
    assert plain.margin_deg() - late.margin_deg() == pytest.approx(math.degrees(2 * math.pi * fc * 6e-9), rel=1e-9)
    lagged = loop.LoopGain(40e-6, 600e6, 20, 17e3, 12.5e-12, 0.5e-12, 0.0, extra_pole_s=40e-9)
    assert lagged.margin_deg() < plain.margin_deg() - 30


def test_third_pole_from_c2():
    # with C2 the margin is the lead of the zero less the lag of the pole R1 C1 C2 / (C1 + C2)
    gain = loop.LoopGain(45e-6, 600e6, 20, 17e3, 12.5e-12, 0.52e-12, 0.0)
    w = 2 * math.pi * gain.crossover_hz()
    pole = 17e3 * 12.5e-12 * 0.52e-12 / 13.02e-12
    assert gain.margin_deg() == pytest.approx(math.degrees(math.atan(w * 17e3 * 12.5e-12) - math.atan(w * pole)))


def test_measured_admittance_matches_the_lumped_filter():
    params = LoopParams.from_law(9.2, 4.72, 0.18)
    frequencies = np.logspace(3, 9, 121)
    lumped = params.admittance()
    table = {"freq_hz": frequencies.tolist(), "g_s": [lumped(f).real for f in frequencies],
             "b_s": [lumped(f).imag for f in frequencies]}
    measured = LoopParams.from_law(9.2, 4.72, 0.18, filter_admittance=table)
    plain = loop.loop_gain(params, 24, 12, 18, 0.6)
    tabled = loop.loop_gain(measured, 24, 12, 18, 0.6)
    assert tabled.crossover_hz() == pytest.approx(plain.crossover_hz(), rel=2e-3)
    assert tabled.margin_deg() == pytest.approx(plain.margin_deg(), abs=0.2)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop.LoopGain(1e-15, 1.0, 20, 17e3, 12.5e-12, 0.5e-12, 0.0).crossover_hz()


# sweep, table and worst cases

def test_pump_table_centres_crossover():
    params = LoopParams.from_law(9.2, 4.72, 0.18)
    table = loop.pump_table(params)
    assert len(table) == 32
    # Kvco/N is the same at every band of a flat fractional span, so the table is flat
    assert len(set(table)) == 1
    rows = loop.sweep(params, table)
    assert len(rows) == 48
    assert all(3.0 < row["fc_mhz"] < 4.0 for row in rows)


def test_lock_points_reach_step_count_and_drift():
    params = LoopParams.from_law(9.2, 4.72, 0.18)
    law = params.band_law()
    band, points = loop.lock_points(params, 31)
    middle = law.ghz(band, 0.6)
    step_ghz = max(abs(law.ghz(band, 0.6) - law.ghz(other, 0.6)) for other in (band - 1, band + 1))
    reach = step_ghz / 2 + 0.025 + 0.03 * 3.1
    assert [name for name, _, _ in points] == ["mid", "low", "high"]
    assert points[1][1] == pytest.approx(middle - reach)
    assert law.ghz(band, points[2][2]) == pytest.approx(middle + reach, rel=1e-9)


def rows_with(values):
    return [{"fc_mhz": fc, "pm_deg": pm, "ratio": ratio} for ratio, (fc, pm) in enumerate(values, 16)]


def test_extremes_in_both_orders():
    values = [(3.1, 58.0), (2.4, 61.0), (5.9, 54.5), (3.6, 60.0)]
    for order in (values, values[::-1]):
        worst = loop.extremes(rows_with(order))
        assert worst["bw_min_mhz"] == 2.4
        assert worst["bw_max_mhz"] == 5.9
        assert worst["pm_min_deg"] == 54.5


def test_extremes_of_nothing_fail():
    with pytest.raises(ValueError):
        loop.extremes([])


def test_wrong_table_fails():
    params = LoopParams.from_law(9.2, 4.72, 0.18)
    with pytest.raises(ValueError):
        loop.sweep(params, [18] * 31)
    with pytest.raises(ValueError):
        loop.sweep(params, [18] * 31 + [0])


# step response

def test_step_response_starts_at_the_step_and_settles():
    params = LoopParams.from_law(9.2, 4.72, 0.18)
    errors = step.phase_step(params, 20, 12, 18, 0.6, 300e-12, 200)
    assert errors[0] == pytest.approx(-300e-12, abs=1e-15)
    assert abs(errors[-1]) < 2e-12
    assert np.max(errors) < 0.3 * 300e-12


def test_step_response_rings_with_an_extra_pole():
    calm = step.phase_step(LoopParams.from_law(9.2, 4.72, 0.18), 20, 12, 18, 0.6, 300e-12, 80)
    ringing = step.phase_step(LoopParams.from_law(9.2, 4.72, 0.18, extra_pole_s=40e-9), 20, 12, 18, 0.6, 300e-12, 80)
    assert np.max(ringing) > 2 * np.max(calm)


def test_release_starts_from_its_error_and_takes_the_step():
    params = LoopParams.from_law(9.2, 4.72, 0.18)
    lock = params.band_law().vctrl_for(12, 2.0, 0.6)
    errors = step.release_response(params, 20, 12, 18, lock, 150e-12, 120, 300e-12, 200)
    assert errors[0] == pytest.approx(150e-12, abs=2e-12)
    # edge k is errors[k - 1]
    assert abs(errors[118]) < 5e-12
    assert errors[119] - errors[118] == pytest.approx(-300e-12, abs=5e-12)
    assert abs(errors[-1]) < 5e-12


def test_release_in_lock_matches_the_step_response():
    params = LoopParams.from_law(9.2, 4.72, 0.18)
    lock = params.band_law().vctrl_for(12, 2.0, 0.6)
    released = step.release_response(params, 20, 12, 18, lock, 1e-15, 40, 300e-12, 120)
    stepped = step.phase_step(params, 20, 12, 18, lock, 300e-12, 81)
    assert np.max(np.abs(released[39:] - stepped)) < 1e-12


def test_release_off_frequency_drifts_by_the_gain_sign():
    # the ring above the target brings the feedback edges earlier, so the error falls first
    params = LoopParams.from_law(9.2, 4.72, 0.18)
    law = params.band_law()
    lock = law.vctrl_for(12, 2.0, 0.6)
    faster = lock + 0.05 if law.ghz(12, lock + 0.05) > 2.0 else lock - 0.05
    errors = step.release_response(params, 20, 12, 18, faster, 200e-12, 150, 300e-12, 200)
    assert errors[1] < errors[0] - 20e-12
    assert abs(errors[148]) < 50e-12


def test_release_with_the_feedback_leading_starts_from_its_error():
    # the detector paired the held reference edge with a feedback edge 7.5 ns before it
    params = LoopParams.from_law(9.2, 4.72, 0.18)
    lock = params.band_law().vctrl_for(12, 2.0, 0.6)
    errors = step.release_response(params, 20, 12, 18, lock, -7.5e-9, 150, 300e-12, 200)
    assert errors[0] == pytest.approx(-7.5e-9, abs=2e-12)
    assert -7.5e-9 < errors[1] < errors[0] + 1e-9
    assert abs(errors[148]) < 50e-12


@pytest.mark.parametrize("error_s, step_edge", [(0.0, 10), (-10.5e-9, 10), (6e-9, 10), (100e-12, 1), (100e-12, 31)])
def test_release_rejects_a_start_it_cannot_take(error_s, step_edge):
    with pytest.raises(ValueError):
        step.release_response(LoopParams.from_law(9.2, 4.72, 0.18), 20, 12, 18, 0.6, error_s, step_edge, 300e-12, 30)


def linear_step(params, ratio, band, s, vctrl, step_s, count, current_scale=1.0):
    """Phase error of the continuous linear loop, -step/(1 + G), at the reference edges."""
    icp = s * params.icp_unit_a * current_scale
    kvco = params.band_law().kvco_mhz_v(band, vctrl) * 1e6
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_total_f
    # 1/(1 + G) = s^2 (C1 + C2 + s R1 C1 C2) / (that + Icp Kvco (1 + s R1 C1) / N)
    numerator = np.array([r1 * c1 * c2, c1 + c2, 0.0, 0.0])
    denominator = np.polyadd(numerator, icp * kvco / ratio * np.array([r1 * c1, 1.0]))
    fine = np.arange(count * 20) * 0.5e-9
    _, response, _ = signal.lsim((numerator, denominator), U=np.ones(fine.size), T=fine)
    return -step_s * np.interp(np.arange(count) * 10e-9, fine, response)


def test_step_response_follows_the_linear_loop():
    # well inside the PFD's linear range the sampled loop stays within 10% of the step of the linear one
    params = LoopParams.from_law(9.2, 4.72, 0.18)
    errors = step.phase_step(params, 20, 12, 18, 0.6, 100e-12, 60)
    assert np.max(np.abs(errors - linear_step(params, 20, 12, 18, 0.6, 100e-12, 60))) < 10e-12
    doubled = linear_step(params, 20, 12, 18, 0.6, 100e-12, 60, current_scale=2.0)
    assert np.max(np.abs(errors - doubled)) > 20e-12


# measured pump response

def test_ideal_pump_response_changes_nothing():
    plain = loop.loop_gain(LoopParams.from_law(9.2, 4.72, 0.18), 20, 12, 18, 0.6)
    measured = loop.loop_gain(LoopParams.from_law(9.2, 4.72, 0.18, pump_response=[1.0] * 16), 20, 12, 18, 0.6)
    assert measured.crossover_hz() == pytest.approx(plain.crossover_hz(), rel=1e-9)
    assert measured.margin_deg() == pytest.approx(plain.margin_deg(), abs=1e-9)


def test_half_the_charge_is_half_the_gain():
    halved = loop.loop_gain(LoopParams.from_law(9.2, 4.72, 0.18, pump_response=[0.5] * 16), 20, 12, 18, 0.6)
    scaled = loop.loop_gain(LoopParams.from_law(9.2, 4.72, 0.18, extra_gain=0.5), 20, 12, 18, 0.6)
    assert halved.crossover_hz() == pytest.approx(scaled.crossover_hz(), rel=1e-9)


def test_late_charge_costs_margin():
    # half the charge one period late: half a period more of delay for that half at low frequency
    late = loop.loop_gain(LoopParams.from_law(9.2, 4.72, 0.18, pump_response=[0.5] + [1.0] * 15), 20, 12, 18, 0.6)
    plain = loop.loop_gain(LoopParams.from_law(9.2, 4.72, 0.18), 20, 12, 18, 0.6)
    fc = plain.crossover_hz()
    assert plain.margin_deg() - late.margin_deg() == pytest.approx(math.degrees(math.pi * fc * 10e-9), rel=0.1)


def test_pump_table_ignores_the_measured_pump():
    plain = LoopParams.from_law(9.2, 4.72, 0.18)
    measured = LoopParams.from_law(9.2, 4.72, 0.18, pump_response=[0.5] * 16, extra_gain=0.5)
    assert loop.pump_table(measured) == loop.pump_table(plain)
