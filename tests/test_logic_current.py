import os
import stat

import numpy as np
import pytest

from pawl import MeasurementError
from pawl.logic_current import (check_phases, deck, drawn_current, rising_edges, supply_current, window)
from pawl.waveform import write

VDD = 1.8


def record(frequency, division, chop, leakage=0.2e-6, charge=50e-15, step=0.05e-9, ph_division=None):
    """PH and the supply's current of a logic that draws leakage and a charge at every rising clk edge."""
    start, stop = window(frequency, division)
    time = np.arange(0, stop + step / 2, step)
    period = 1 / frequency
    # a triangle of 0.4 ns base after each rising edge, of area charge
    width = 0.4e-9
    since_edge = (time - 0.5 * period) % period
    pulse = np.clip(1 - np.abs(since_edge - width / 2) / (width / 2), 0, None) * 2 * charge / width
    current = -(leakage + (pulse if chop else np.zeros_like(time)))
    ph_division = ph_division or division
    if chop:
        ph = np.where(((time - 100e-9) % (ph_division * period)) >= ph_division * period / 2, VDD, 0.0)
        ph[time < 100e-9] = 0.0
    else:
        ph = np.zeros_like(time)
    return time, ph, current


def test_window():
    start, stop = window(40e6, 16)
    assert start == pytest.approx(1.3e-6) and stop == pytest.approx(2.9e-6)
    start, stop = window(32e6, 32)
    assert start == pytest.approx(3.1e-6) and stop == pytest.approx(7.1e-6)


def test_deck():
    text = deck("header.spice", "logic.spice", VDD, 40e6, 16, True)
    assert text.startswith("pawl-bridge clock logic")
    assert "vcdiv0 drive_cdiv0 0 0\n" in text and "vcdiv1 drive_cdiv1 0 1.8\n" in text
    assert "pulse(0 1.8 1.25e-08 5e-10 5e-10 1.2e-08 2.5e-08)" in text
    assert "tran 5e-11 2.9e-06" in text
    assert "pwl(0 0 1e-07 0 1.005e-07 1.8)" in text
    assert "num_threads=1" in text
    off = deck("header.spice", "logic.spice", VDD, 32e6, 8, False)
    assert "vchop drive_chop 0 0\n" in off and "vcdiv0 drive_cdiv0 0 1.8\n" in off


def test_rising_edges():
    time = np.linspace(0, 1e-6, 1001)
    values = np.sin(2 * np.pi * 4e6 * time)
    edges = rising_edges(time, values, 0.0, 0.1e-6, 0.9e-6)
    assert edges == pytest.approx([0.25e-6, 0.5e-6, 0.75e-6], abs=1e-12)
    assert rising_edges(time, values, 0.5, 0, 1e-6)[0] == pytest.approx(np.arcsin(0.5) / (2 * np.pi * 4e6), rel=1e-3)


@pytest.mark.parametrize("frequency, division", [(40e6, 16), (32e6, 32), (80e6, 4)])
def test_drawn_current_known(frequency, division):
    leakage, charge = 0.2e-6, 50e-15
    time, ph, current = record(frequency, division, True, leakage, charge)
    assert drawn_current(time, current, frequency, division) == pytest.approx(leakage + charge * frequency, rel=2e-3)


def test_drawn_current_sign():
    time, _, current = record(40e6, 16, False, leakage=0.3e-6)
    assert drawn_current(time, current, 40e6, 16) == pytest.approx(0.3e-6)
    assert drawn_current(time, -current, 40e6, 16) == pytest.approx(-0.3e-6)


def test_drawn_current_short_run():
    time, _, current = record(40e6, 16, True)
    cut = time < 2e-6
    with pytest.raises(MeasurementError, match="window"):
        drawn_current(time[cut], current[cut], 40e6, 16)


def test_phases_pass():
    time, ph, _ = record(40e6, 16, True)
    check_phases(time, ph, VDD, 40e6, 16, True)
    time, ph, _ = record(40e6, 16, False)
    check_phases(time, ph, VDD, 40e6, 16, False)


@pytest.mark.parametrize("wrong", [8, 32])
def test_phases_at_another_division(wrong):
    time, ph, _ = record(40e6, 16, True, ph_division=wrong)
    with pytest.raises(MeasurementError, match="PH"):
        check_phases(time, ph, VDD, 40e6, 16, True)


def test_phases_stuck():
    time, ph, _ = record(40e6, 16, True)
    with pytest.raises(MeasurementError, match="rose 0 times"):
        check_phases(time, np.zeros_like(ph), VDD, 40e6, 16, True)


def test_phases_half_swing():
    time, ph, _ = record(40e6, 16, True)
    with pytest.raises(MeasurementError, match="rail"):
        check_phases(time, 0.3 * VDD + 0.5 * ph, VDD, 40e6, 16, True)


def test_phases_move_with_chopping_off():
    time, ph, _ = record(40e6, 16, True)
    with pytest.raises(MeasurementError, match="phase 0"):
        check_phases(time, ph, VDD, 40e6, 16, False)


def fake_ngspice(tmp_path, monkeypatch, body):
    """An ngspice on PATH that runs body in its folder instead of a simulation."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "logic.spice"
    netlist.write_text(".subckt pawl_chop_clock VDD VSS CLK CDIV0 CDIV1 CHOP EN PH\n.ends\n")
    return header, netlist


def run_case(tmp_path, monkeypatch, chop=True, body=None, **options):
    time, ph, current = record(40e6, 16, chop, **options)
    data = tmp_path / "case.data"
    write(data, "time", time, {"v(ph)": ph, "i(vsupply)": current})
    header, netlist = fake_ngspice(tmp_path, monkeypatch, body or f"cp {data} logic_current.data")
    return supply_current(header, tmp_path / "run", VDD, 40e6, 16, chop, netlist=netlist)


def test_supply_current_through_the_run(tmp_path, monkeypatch):
    assert run_case(tmp_path, monkeypatch, leakage=0.25e-6, charge=80e-15) == pytest.approx(0.25e-6 + 80e-15 * 40e6, rel=2e-3)
    assert (tmp_path / "run" / "logic_current_on_40mhz_16.sp").is_file()
    assert (tmp_path / "run" / "logic_current_on_40mhz_16.data").is_file()


def test_supply_current_parked(tmp_path, monkeypatch):
    assert run_case(tmp_path, monkeypatch, chop=False, leakage=0.4e-6) == pytest.approx(0.4e-6, rel=1e-6)


@pytest.mark.parametrize("body", ["exit 1", "echo 'Error: no such vector'", "true"])
def test_supply_current_failed_run(tmp_path, monkeypatch, body):
    with pytest.raises(MeasurementError):
        run_case(tmp_path, monkeypatch, body=body)


def test_supply_current_garbled_data(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        run_case(tmp_path, monkeypatch, body="printf ' time v(ph) i(vsupply)\\n 0 0 x\\n' > logic_current.data")


def test_supply_current_missing_vector(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError, match="i\\(vsupply\\)"):
        run_case(tmp_path, monkeypatch, body="printf ' time v(ph)\\n 0 0\\n 1e-6 0\\n' > logic_current.data")


def test_supply_current_bad_arguments(tmp_path, monkeypatch):
    header, netlist = fake_ngspice(tmp_path, monkeypatch, "true")
    with pytest.raises(MeasurementError, match="division"):
        supply_current(header, tmp_path, VDD, 40e6, 12, True, netlist=netlist)
    with pytest.raises(MeasurementError, match="not built"):
        supply_current(header, tmp_path, VDD, 40e6, 16, True, netlist=tmp_path / "none.spice")
    with pytest.raises(MeasurementError, match="header"):
        supply_current(tmp_path / "none.spice", tmp_path, VDD, 40e6, 16, True, netlist=netlist)
