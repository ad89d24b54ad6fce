import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.params import LoopParams, ParamsError  # noqa: E402


def small_table(**changes):
    values = dict(corner="typ", codes=[0, 16, 31], vctrl_points=[0.3, 0.6, 0.9],
                  f_ghz=[[4.0, 4.4, 4.7], [2.0, 2.2, 2.35], [1.2, 1.32, 1.4]],
                  vctrl_cap_f=0.4e-12, r1_ohm=17e3, c1_f=12.5e-12, c2_f=0.12e-12, icp_unit_a=2.5e-6,
                  pump_low_v=0.25, pump_high_v=0.95, pfd_overlap_s=0.8e-9, latency_s=1e-9)
    return values | changes


# band law

def test_law_gives_code_zero_and_its_period_line():
    law = LoopParams.from_law(10, 4.0, 0.18).band_law()
    assert law.ghz(0, 0.6) == pytest.approx(4.0)
    assert law.ghz(10, 0.6) == pytest.approx(2.0)
    assert 1 / law.ghz(31, 0.6) - 1 / law.ghz(30, 0.6) == pytest.approx(1 / 40, rel=1e-9)


def test_law_span_and_gain_sign():
    rising = LoopParams.from_law(10, 4.0, 0.18, gain_sign=1).band_law()
    falling = LoopParams.from_law(10, 4.0, 0.18, gain_sign=-1).band_law()
    assert (rising.ghz(10, 0.9) - rising.ghz(10, 0.3)) / rising.ghz(10, 0.6) == pytest.approx(0.18)
    assert rising.kvco_mhz_v(10, 0.6) == pytest.approx(600.0)
    assert falling.kvco_mhz_v(10, 0.6) == pytest.approx(-600.0)
    assert falling.ghz(10, 0.3) > falling.ghz(10, 0.9)


def test_codes_between_fitted_ones_follow_the_period():
    law = LoopParams(**small_table()).band_law()
    # the period is interpolated, so code 8 lies between codes 0 and 16 in period
    assert 1 / 4.4 < 1 / law.ghz(8, 0.6) < 1 / 2.2
    assert law.ghz(16, 0.6) == pytest.approx(2.2)


def test_three_points_give_a_parabola_and_its_slope():
    law = LoopParams(**small_table()).band_law()
    assert law.ghz(0, 0.45) == pytest.approx(4.2125)
    assert law.kvco_mhz_v(0, 0.3) == pytest.approx(1500.0)
    assert law.kvco_mhz_v(0, 0.9) == pytest.approx(833.333, rel=1e-5)
    # beyond the points the law goes on straight with the end slope
    assert law.ghz(0, 1.0) == pytest.approx(4.7 + 0.0833333, rel=1e-6)


def test_vctrl_for_a_frequency():
    law = LoopParams.from_law(10, 4.0, 0.18).band_law()
    assert law.vctrl_for(10, 2.06) == pytest.approx(0.7)
    with pytest.raises(ParamsError):
        law.vctrl_for(10, 9.0)


# files

def test_save_and_load_keep_every_value(tmp_path):
    params = LoopParams.from_law(9.2, 4.72, 0.18, gain_sign=-1, extra_pole_s=35e-9, noise={"ring": {"a": [1, 2]}})
    params.save(tmp_path / "params.json")
    assert LoopParams.load(tmp_path / "params.json") == params


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        LoopParams.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"format": "blequa-loop-params-1", "corner": ')
    with pytest.raises(ParamsError):
        LoopParams.load(path)


@pytest.mark.parametrize("change", [
    {"format": "other"},
    {"r1_ohm": -17e3},
    {"c1_f": "12p"},
    {"c2_f": float("nan")},
    {"codes": [0, 16, 16]},
    {"codes": [4, 16, 31]},
    {"f_ghz": [[4.0, 4.4], [2.0, 2.2], [1.2, 1.32]]},
    {"f_ghz": [[4.0, 4.4, 4.7], [2.0, -2.2, 2.35], [1.2, 1.32, 1.4]]},
    {"vctrl_points": [0.3, 0.9, 0.6]},
    {"pump_low_v": 1.0},
    {"gain_sign": -1},
    {"gain_sign": 0},
    {"colour": "blue"},
    {"pump_response": [1.0, "x", 1.0, 1.0]},
    {"pump_response": [1.0, 1.0]},
    {"extra_zero_s": 1e-9},
    {"filter_admittance": {"freq_hz": [1e3, 1e4], "g_s": [0.0, 0.0]}},
])
def test_wrong_values_fail(tmp_path, change):
    record = {"format": "blequa-loop-params-1"} | small_table() | change
    path = tmp_path / "params.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ParamsError):
        LoopParams.load(path)


def test_missing_field_fails(tmp_path):
    record = {"format": "blequa-loop-params-1"} | small_table()
    del record["icp_unit_a"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ParamsError, match="icp_unit_a"):
        LoopParams.load(path)
