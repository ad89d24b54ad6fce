import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# the bench script shares its name with the model package, so it is loaded under another name
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


class Folder:
    """Stands in for a deck whose run left its data files in a folder."""

    def __init__(self, folder):
        self.folder = folder

    def data(self, name, columns):
        return bench.measure.read_columns(self.folder / f"{name}.data", columns)


def write(path, rows):
    np.savetxt(path, np.asarray(rows))


# values printed by a deck

def test_printed_values_are_read():
    text = "noise\nvalue up_16 = 4.13e-05\nvalue dn_16 = -4.12e-05\nvalue hold = 0.5954\n"
    assert bench.printed(text, ["up_16", "dn_16", "hold"]) == {"up_16": 4.13e-05, "dn_16": -4.12e-05, "hold": 0.5954}


def test_printed_value_followed_by_a_note_is_read():
    text = "value dn_22 = -6.32264E-05Note: Starting dynamic gmin stepping\nvalue up_22 = 6.3e-05\n"
    assert bench.printed(text, ["dn_22", "up_22"]) == {"dn_22": -6.32264e-05, "up_22": 6.3e-05}


def test_missing_or_garbled_printed_value_fails():
    with pytest.raises(bench.BenchError, match="dn_16"):
        bench.printed("value up_16 = 4.13e-05\n", ["up_16", "dn_16"])
    with pytest.raises(bench.BenchError):
        bench.printed("value up_16 = nan\n", ["up_16"])
    with pytest.raises(bench.BenchError):
        bench.printed("value up_16 = 4.1.3e-05x\n", ["up_16"])
    with pytest.raises(bench.BenchError):
        bench.printed("value up_16 = 4.13e-05Note\n", ["up_16"])


# instances from the netlist's own port lists

def test_instance_follows_the_port_order(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt loop_filter vdd gnd ihold hold edge\n+ high out\nr1 out zero 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    bench.NETLIST_TEXT.clear()
    line = bench.filter_instance("vctrl")
    assert line == "xfilter vdd 0 ihold hold edge high vctrl loop_filter"
    assert bench.has_port("loop_filter", "ihold")


def test_unknown_port_or_cell_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt loop_filter vdd gnd hold out zero\nr1 out zero 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    bench.NETLIST_TEXT.clear()
    with pytest.raises(bench.BenchError, match="zero"):
        bench.filter_instance("vctrl")
    with pytest.raises(bench.BenchError, match="nokit_cell"):
        bench.subckt_ports("nokit_cell")


# filter values from the admittance

def admittance_file(folder, r1, c1, c2, conductance=0.0):
    frequency = np.logspace(3, 9, 61)
    omega = 2 * np.pi * frequency
    admittance = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1) + conductance
    impedance = 1 / admittance
    write(folder / "impedance.data", np.column_stack([frequency, impedance.real, frequency, impedance.imag]))


def test_filter_values_of_a_known_network(tmp_path):
    admittance_file(tmp_path, 17e3, 12.5e-12, 0.52e-12)
    r1, c1, c2, misfit, table = bench.fit_impedance(Folder(tmp_path))
    assert (r1, c1, c2) == pytest.approx((17e3, 12.5e-12, 0.52e-12), rel=1e-6)
    assert misfit < 1e-6
    assert len(table["freq_hz"]) == 61


def test_filter_values_tell_c1_from_c2(tmp_path):
    admittance_file(tmp_path, 35e3, 6e-12, 0.14e-12)
    r1, c1, c2, _, _ = bench.fit_impedance(Folder(tmp_path))
    assert (r1, c1, c2) == pytest.approx((35e3, 6e-12, 0.14e-12), rel=1e-6)


def test_filter_far_from_any_network_fails(tmp_path):
    admittance_file(tmp_path, 17e3, 12.5e-12, 0.52e-12, conductance=1e-4)
    with pytest.raises(bench.BenchError, match="poor"):
        bench.fit_impedance(Folder(tmp_path))


def test_missing_impedance_file_fails(tmp_path):
    with pytest.raises(bench.measure.MeasureError):
        bench.fit_impedance(Folder(tmp_path))


# pump compliance

def compliance_files(folder, low, high, icp=40e-6):
    volts = np.arange(0, 1.2001, 0.01)
    # each side keeps its current until out comes within reach of its rail, then falls linearly
    up = icp * np.clip((1.2 - volts) / (1.2 - high) * 0.9, 0, 1)
    dn = -icp * np.clip(volts / low * 0.9, 0, 1)
    write(folder / "compliance_up.data", np.column_stack([volts, up]))
    write(folder / "compliance_dn.data", np.column_stack([volts, dn]))


def test_compliance_limits(tmp_path):
    compliance_files(tmp_path, 0.2, 1.0)
    low, high = bench.compliance(Folder(tmp_path))
    assert low == pytest.approx(0.2, abs=0.011)
    assert high == pytest.approx(1.0, abs=0.011)


def test_compliance_with_a_pump_of_the_wrong_sign_fails(tmp_path):
    compliance_files(tmp_path, 0.2, 1.0, icp=-40e-6)
    with pytest.raises(bench.BenchError, match="sign"):
        bench.compliance(Folder(tmp_path))


# lag of the delivered charge

def lagged_response(pole, zero, gain=1.0, count=24, period=10e-9):
    """Charge per period, over Icp times the error, through g (1 + s zero)/(1 + s pole) after a step of the error."""
    direct = zero / pole
    ends = [(k + 1) * period for k in range(count)]
    cumulative = [sum(gain * (1 - (1 - direct) * math.exp(-(end - j * period) / pole)) for j in range(k + 1))
                  for k, end in enumerate(ends)]
    return np.diff(np.concatenate([[0.0], cumulative]))


def phase_lag(pole, zero, frequency=3e6):
    omega = 2 * math.pi * frequency
    return math.degrees(math.atan(omega * pole) - math.atan(omega * zero))


def test_lag_of_a_known_network():
    gain, pole, zero, misfit = bench.lag_from_response(lagged_response(40e-9, 20e-9, 1.3), 10e-9)
    # the slow part lands in the periods after it was asked for, so pole and zero come out a little apart
    assert gain == pytest.approx(1.3, rel=0.05)
    assert pole == pytest.approx(40e-9, rel=0.25)
    assert zero == pytest.approx(20e-9, rel=0.25)
    assert phase_lag(pole, zero) == pytest.approx(phase_lag(40e-9, 20e-9), abs=3)
    assert misfit < 3


def test_ideal_pump_has_no_lag():
    gain, pole, zero, misfit = bench.lag_from_response(np.ones(24), 10e-9)
    assert gain == pytest.approx(1.0, abs=0.01)
    assert abs(phase_lag(pole, zero)) < 0.5
    assert misfit < 0.5


def test_half_the_charge_is_half_the_gain():
    gain, _, _, _ = bench.lag_from_response(np.full(24, 0.5), 10e-9)
    assert gain == pytest.approx(0.5, rel=0.01)


def test_response_at_low_frequency_is_the_final_value():
    response = lagged_response(40e-9, 20e-9)
    assert abs(bench.response_at(response, 10e-9, np.array([1e3]))[0]) == pytest.approx(response[-1], rel=1e-3)


def test_unsettled_or_short_response_fails():
    with pytest.raises(bench.BenchError):
        bench.lag_from_response(np.ones(8), 10e-9)
    with pytest.raises(bench.BenchError, match="ends"):
        bench.lag_from_response(np.linspace(0.2, 4.0, 24), 10e-9)
    response = np.ones(24)
    response[5] = np.nan
    with pytest.raises(bench.BenchError):
        bench.lag_from_response(response, 10e-9)


# pump table file

def test_pump_table_file(tmp_path, monkeypatch):
    path = tmp_path / "pump_table.json"
    monkeypatch.setattr(bench, "PUMP_TABLE", path)
    path.write_text(json.dumps({"s": [18] * 32}))
    assert bench.read_pump_table() == [18] * 32
    for broken in ('{"s": [18, 18]}', '{"s": [' + ", ".join(["18"] * 31) + ', 0]}', '{"table": 1}', "{"):
        path.write_text(broken)
        with pytest.raises(bench.BenchError):
            bench.read_pump_table()
    path.unlink()
    with pytest.raises(bench.BenchError):
        bench.read_pump_table()


# phase noise plot

def plots_module():
    import sys

    sys.path.insert(0, str(ROOT / "benches"))
    import plots

    return plots


def test_phase_noise_plot(tmp_path):
    offsets = np.logspace(4, np.log10(5e7), 20)
    rows = ["offset_hz,ring_collector,pump"] + [f"{f:.6e},{1e2 / f ** 2:.6e},{1e-10:.6e}" for f in offsets]
    (tmp_path / "phase_noise.csv").write_text("\n".join(rows) + "\n")
    plots_module().phase_noise(tmp_path, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 1000


def test_phase_noise_plot_of_a_bad_table_fails(tmp_path):
    (tmp_path / "phase_noise.csv").write_text("offset_hz,pump\n1e4,-1e-10\n1e5,1e-10\n")
    with pytest.raises(SystemExit):
        plots_module().phase_noise(tmp_path, tmp_path / "plot.png")
    (tmp_path / "phase_noise.csv").write_text("offset_hz,pump\n")
    with pytest.raises(SystemExit):
        plots_module().phase_noise(tmp_path, tmp_path / "plot.png")


def test_register_table_matches_model_table():
    assert bench.register_table() == bench.read_pump_table()


def test_register_table_written_and_read(tmp_path):
    path = tmp_path / "registers.sv"
    path.write_text("module m;\n    localparam logic [159:0] PUMP_RESET = {5'd1};\nendmodule\n")
    table = [1 + code % 31 for code in range(32)]
    bench.write_register_table(table, path)
    assert bench.register_table(path) == table
    assert "{5'd1, 5'd31, 5'd30" in path.read_text()


def test_register_table_missing_fails(tmp_path):
    path = tmp_path / "registers.sv"
    path.write_text("module m;\nendmodule\n")
    with pytest.raises(bench.BenchError):
        bench.register_table(path)
    with pytest.raises(bench.BenchError):
        bench.write_register_table([12] * 32, path)


# coverage of the cycle by the sensitivity kicks

def test_phase_gap_of_kicks_around_the_cycle():
    spread = (np.arange(16) + 0.5) / 16
    assert bench.phase_gap(spread) == pytest.approx(1 / 16)
    # the gap that wraps from the last kick to the first counts too
    assert bench.phase_gap([0.2, 0.3, 0.4]) == pytest.approx(0.8)


def test_phase_gap_of_kicks_bunched_as_on_94d9cd5():
    bunched = [0.228, 0.22, 0.214, 0.209, 0.206, 0.204, 0.204, 0.204, 0.206, 0.209, 0.213, 0.217, 0.222, 0.228, 0.234, 0.241]
    assert bench.phase_gap(bunched) > 3 / bench.KICKS_PER_NODE
