import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

# a branch whose Newton iteration can't converge once time passes 30 ns, so the transient aborts there
# with "timestep too small"
DECK = ["vin in 0 pulse(0 1 10n 1n 1n 20n 50n)", "rin in out 1k", "cout out 0 1p",
        "bstiff stiff 0 i = time > {abort} ? 1e-3*exp(v(stiff)*1e3) : 0", "rstiff stiff 0 1k", "istiff 0 stiff 1m"]


def run(tmp_path, monkeypatch, abort=30e-9):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2 vcc=2.5\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = loop.Run(tmp_path, "abort")
    deck.add(*(line.format(abort=f"{abort:.3e}") for line in DECK))
    return deck


def transients(tmp_path):
    """Transients that ngspice started: each begins from its initial conditions (uic) or an operating point."""
    return len(re.findall(r"Operating point simulation skipped by 'uic'|Initial Transient Solution",
                          (tmp_path / "abort.log").read_text()))


def test_pause_after_abort_fails_with_ngspice_message(tmp_path, monkeypatch):
    deck = run(tmp_path, monkeypatch)
    with pytest.raises(SystemExit, match=r"(?i)timestep too small.*before its stop"):
        deck.simulate(100e-9, 0.1e-9, ["out"], pause=(40e-9, ["echo paused"]))
    assert transients(tmp_path) == 1
    assert "paused" not in (tmp_path / "abort.log").read_text()


def test_resume_after_abort_starts_no_second_transient(tmp_path, monkeypatch):
    deck = run(tmp_path, monkeypatch)
    with pytest.raises(SystemExit, match=r"(?i)timestep too small.*ended at 0\.0300 us"):
        deck.simulate(100e-9, 0.1e-9, ["out"], pause=(20e-9, ["echo paused"]))
    assert transients(tmp_path) == 1


def test_checkpoints_stop_at_abort(tmp_path, monkeypatch):
    deck = run(tmp_path, monkeypatch)
    with pytest.raises(SystemExit, match=r"(?i)timestep too small"):
        deck.simulate(100e-9, 0.1e-9, ["out"], checkpoints=[10e-9, 20e-9, 40e-9, 60e-9])
    text = (tmp_path / "abort.log").read_text()
    assert transients(tmp_path) == 1
    assert re.findall(r"(?m)^checkpoint_s = (\S+)", text) == ["1.000000e-08", "2.000000e-08"]


def test_script_stop_on_a_condition_never_met_fails(tmp_path, monkeypatch):
    deck = run(tmp_path, monkeypatch, abort=1)
    script = [*loop.leg("time > 20n", first=True), "delete all",
              *loop.leg("v(out) > 2", reached="v(out)[length(time) - 1] > 2")]
    with pytest.raises(SystemExit, match="before its stop"):
        deck.simulate(100e-9, 0.1e-9, ["out"], script=script)
    assert transients(tmp_path) == 1


def test_run_without_abort_reaches_its_end(tmp_path, monkeypatch):
    deck = run(tmp_path, monkeypatch, abort=1)
    data = deck.simulate(100e-9, 0.1e-9, ["out"], pause=(40e-9, ["echo paused"]))
    assert data["time"][-1] == pytest.approx(100e-9, rel=1e-6)
    assert transients(tmp_path) == 1


def test_stop_on_a_condition_needs_its_check():
    with pytest.raises(ValueError):
        loop.leg("v(hold) < 0.6")


def test_stop_at_a_printed_vector_is_reached(tmp_path, monkeypatch):
    # $& prints the vector to six digits, below its own value here
    deck = run(tmp_path, monkeypatch, abort=1)
    script = [*loop.leg("time > 20n", first=True), "let stopat = 4.0000049e-08", "delete all", *loop.leg("time > $&stopat")]
    data = deck.simulate(100e-9, 0.1e-9, ["out"], script=script)
    assert 40e-9 < data["time"][-1] < 40.2e-9
