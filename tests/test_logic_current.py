"""The clock logic's supply current: the printed mean, PH's period and the sign of the draw."""

import subprocess

import numpy as np
import pytest

from pawl import MeasurementError, logic_current
from pawl.waveform import write

VDD = 1.8
CLOCK = 40e6
MEAS_LINE = "idd_a               =  {value} from=  1.300000e-06 to=  2.900000e-06"


def log_of(*values):
    lines = ["Note: Simulation executed from .control section"]
    for value in values:
        lines += [MEAS_LINE.format(value=value), f"idd_a = {value}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("value", [-3.14001e-06, 2.5e-07])
def test_the_printed_mean_is_read_once_with_its_sign(value):
    assert logic_current.printed_mean(log_of(value), "run") == pytest.approx(value)


@pytest.mark.parametrize("log", [log_of(), log_of(-3e-6, -4e-6), log_of("nan"), log_of("-3.1x-06"),
                                 MEAS_LINE.format(value=-3e-6)])
def test_a_missing_repeated_or_garbled_mean_fails(log):
    with pytest.raises(MeasurementError):
        logic_current.printed_mean(log, "run")


def phase(division, periods=12, start=0.0, stop=None):
    period = division / CLOCK
    time = np.arange(0, periods * period, period / 200)
    running = (time >= start) & (time < (stop if stop is not None else time[-1] + 1))
    return time, np.where(running & ((time - start) % period < period / 2), VDD, 0.0)


def test_ph_at_its_division_passes_and_at_another_fails():
    time, ph = phase(16)
    logic_current.check_phases(time, ph, VDD, 2 * 16 / CLOCK, 8 * 16 / CLOCK, 16, CLOCK, True)
    with pytest.raises(MeasurementError, match="period"):
        logic_current.check_phases(time, ph, VDD, 2 * 16 / CLOCK, 8 * 16 / CLOCK, 8, CLOCK, True)
    time, ph = phase(8, periods=24)
    with pytest.raises(MeasurementError, match="period"):
        logic_current.check_phases(time, ph, VDD, 2 * 16 / CLOCK, 8 * 16 / CLOCK, 16, CLOCK, True)


def test_ph_that_stops_fails_and_ph_that_runs_unasked_fails():
    time, ph = phase(16, stop=3 * 16 / CLOCK)
    with pytest.raises(MeasurementError, match="rose"):
        logic_current.check_phases(time, ph, VDD, 4 * 16 / CLOCK, 10 * 16 / CLOCK, 16, CLOCK, True)
    logic_current.check_phases(time, ph, VDD, 4 * 16 / CLOCK, 10 * 16 / CLOCK, 16, CLOCK, False)
    time, ph = phase(16)
    with pytest.raises(MeasurementError, match="phase 0"):
        logic_current.check_phases(time, ph, VDD, 4 * 16 / CLOCK, 10 * 16 / CLOCK, 16, CLOCK, False)


def test_the_window_is_whole_ph_periods_after_the_logic_settles():
    text, start, stop = logic_current.deck("header.spice", VDD, CLOCK, 16, True, 10e-15)
    period = 16 / CLOCK
    assert start == pytest.approx(logic_current.REQUEST_S + 3 * period)
    assert stop - start == pytest.approx(logic_current.MEASURED_PERIODS * period)
    assert f"from={start:g} to={stop:g}" in text


def fake_ngspice(value, division=16):
    """A stand-in for ngspice that writes a PH record and prints value as the mean."""

    def run(command, cwd, **_):
        time, ph = phase(division, periods=int(round(3e-6 * CLOCK / division)))
        write(cwd / "logic_current.data", "time", time, {"v(ph)": ph, "i(vsupply)": np.full_like(time, value)})
        return subprocess.CompletedProcess(command, 0, stdout=log_of(value), stderr="")

    return run


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    path = tmp_path / "pawl_chop_clock.spice"
    path.write_text(".subckt pawl_chop_clock VDD VSS CLK CDIV0 CDIV1 CHOP EN PH\n.ends\n")
    monkeypatch.setattr(logic_current, "NETLIST", path)
    return path


def test_the_draw_is_the_negative_of_the_source_current(tmp_path, netlist, monkeypatch):
    monkeypatch.setattr(logic_current.subprocess, "run", fake_ngspice(-3.14e-6))
    current = logic_current.supply_current(tmp_path / "header.spice", tmp_path / "run", CLOCK, 16, vdd=VDD)
    assert current == pytest.approx(3.14e-6)
    assert (tmp_path / "run" / "logic_current_on.data").is_file()


def test_a_run_whose_ph_is_at_the_wrong_division_fails(tmp_path, netlist, monkeypatch):
    monkeypatch.setattr(logic_current.subprocess, "run", fake_ngspice(-3.14e-6, division=8))
    with pytest.raises(MeasurementError, match="period"):
        logic_current.supply_current(tmp_path / "header.spice", tmp_path / "run", CLOCK, 16, vdd=VDD)


def test_a_missing_netlist_division_or_supply_fails(tmp_path, netlist, monkeypatch):
    with pytest.raises(MeasurementError, match="division"):
        logic_current.supply_current(tmp_path / "header.spice", tmp_path, CLOCK, 12, vdd=VDD)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError, match="vdd"):
        logic_current.supply_current(tmp_path / "header.spice", tmp_path, CLOCK, 16)
    netlist.unlink()
    with pytest.raises(MeasurementError, match="not built"):
        logic_current.supply_current(tmp_path / "header.spice", tmp_path, CLOCK, 16, vdd=VDD)
