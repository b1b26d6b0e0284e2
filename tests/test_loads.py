import pathlib
import subprocess
import sys

import numpy as np
import pytest

from pawl import MeasurementError
from pawl.loads import CURRENTS, LOADS, load_regulation, load_step, loop_gain, margins, measure, sink_limit
from pawl.waveform import Waveform, write

ROOT = pathlib.Path(__file__).parent.parent
FREQUENCY = np.logspace(1, np.log10(200e6), 400)


def two_poles(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_margin(gain, first, second):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (first**2 * second**2)
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


def probe_runs(frequency, loop):
    # equal voltage and current ratios t give T = (t - 1) / 2, so t = 2T + 1
    ratio = 2 * loop + 1
    voltage = Waveform("frequency", frequency, {"v(driver)": -ratio, "v(driven)": np.ones_like(ratio)})
    current = Waveform("frequency", frequency, {"i(vprobe)": -1 / (1 + ratio)})
    return voltage, current


def write_probe_runs(folder, case, loop, frequency=FREQUENCY):
    voltage, current = probe_runs(frequency, loop)
    write(folder / f"loop_v_{case}.data", "frequency", frequency, voltage.vectors)
    write(folder / f"loop_i_{case}.data", "frequency", frequency, current.vectors)


def write_folder(folder, second_poles):
    """A whole run: a two-pole loop for every case, a straight DC line with a knee, a recovering step."""
    for load_index, load in enumerate(LOADS):
        for current_index, current in enumerate(CURRENTS):
            second = second_poles.get((load, current), 20e6)
            write_probe_runs(folder, f"{load_index}_{current_index}", two_poles(FREQUENCY, 1000, 1e3, second))

    sunk = np.linspace(-100e-6, 100e-6, 401)
    output = 1.0 + 20 * sunk + 1000 * np.clip(sunk - 15e-6, 0, None)
    device = np.clip(16e-6 - sunk, 0, None)
    write(folder / "loads_dc.data", "i-sweep", sunk, {"v(driver)": output, "@m6[id]": -device})

    time = np.linspace(0, 35e-6, 35001)
    write(folder / "loads_step.data", "time", time, {"v(driver)": recovering_step(time)})


def recovering_step(time, start=5e-6, dip=30e-3, tau=0.5e-6):
    elapsed = np.clip(time - start, 0, None)
    return np.where(time < start, 1.0, 0.998 - dip * np.exp(-elapsed / tau))


def figures(lines):
    return dict(lines)


# known answers

def test_two_pole_margin():
    loop = two_poles(FREQUENCY, 1000, 1e3, 1e6)
    assert margins(FREQUENCY, loop) == [pytest.approx(two_pole_margin(1000, 1e3, 1e6), abs=0.05)]


def test_double_injection_returns_the_loop_gain():
    loop = two_poles(FREQUENCY, 1000, 1e3, 1e6)
    frequency, gain = loop_gain(*probe_runs(FREQUENCY, loop))
    assert np.allclose(gain, loop, rtol=1e-9)


def test_double_injection_with_unequal_ratios():
    # a driven side of finite impedance: voltage ratio 3T, current ratio 3T + 2 give T again
    loop = two_poles(FREQUENCY, 300, 2e3, 3e6)
    voltage_ratio = 3 * loop
    current_ratio = (loop * (voltage_ratio + 2) + 1) / (voltage_ratio - loop)
    voltage = Waveform("frequency", FREQUENCY, {"v(driver)": -voltage_ratio, "v(driven)": np.ones_like(loop)})
    current = Waveform("frequency", FREQUENCY, {"i(vprobe)": -1 / (1 + current_ratio)})
    _, gain = loop_gain(voltage, current)
    assert np.allclose(gain, loop, rtol=1e-9)


def test_load_regulation():
    sunk = np.linspace(-100e-6, 100e-6, 401)
    assert load_regulation(sunk, 1.0 + 30 * sunk) == pytest.approx(3.3, abs=1e-6)


def test_sink_limit():
    sunk = np.linspace(-100e-6, 100e-6, 4001)
    output = 1.0 + 2 * sunk + 1000 * np.clip(sunk - 12e-6, 0, None)
    assert sink_limit(sunk, output) == pytest.approx(22e-3 / 1002 * 1e6, abs=0.01)


def test_load_step():
    time = np.linspace(0, 35e-6, 35001)
    dip, recovery = load_step(time, recovering_step(time))
    assert dip == pytest.approx(32.0, abs=0.1)
    assert recovery == pytest.approx(0.5 * np.log(30), abs=0.002)


def test_whole_run(tmp_path):
    write_folder(tmp_path, {})
    result = figures(measure(tmp_path))
    expected = two_pole_margin(1000, 1e3, 20e6)
    assert result["pm_min_deg"] == pytest.approx(expected, abs=0.05)
    assert result["dv_load_mv"] == pytest.approx(2.2, abs=1e-6)
    assert result["output_device_sinking_ua"] == pytest.approx(6.0, abs=1e-6)
    assert result["step_dip_mv"] == pytest.approx(32.0, abs=0.1)


# unequal worst cases, in both orders

def dipping_loop(bump_at):
    """A loop that falls through 0 dB at 10^5 Hz, rises through it at 10^5.75 and falls again at 10^6.25.

    Its phase is -20 degrees a decade with a 30 degree dip centred on one of the crossings.
    """
    exponent = np.linspace(1, 8.3, 4000)
    level = np.interp(exponent, [1, 5.5, 6, 8.3], [40, -5, 5, -41])
    phase = -20 * exponent - 30 * np.exp(-(((exponent - bump_at) / 0.3) ** 2))
    crossings = np.array([5, 5.75, 6.25])
    expected = 180 - 20 * crossings - 30 * np.exp(-(((crossings - bump_at) / 0.3) ** 2))
    return 10**exponent, 10 ** (level / 20) * np.exp(1j * np.radians(phase)), expected


@pytest.mark.parametrize("bump_at", [5, 6.25])
def test_every_crossing_in_either_order(bump_at):
    frequency, loop, expected = dipping_loop(bump_at)
    result = margins(frequency, loop)
    assert result == pytest.approx(list(expected), abs=0.05)
    assert min(result) == pytest.approx(min(expected), abs=0.05)


def test_least_crossing_of_a_case(tmp_path):
    write_folder(tmp_path, {})
    frequency, loop, expected = dipping_loop(6.25)
    write_probe_runs(tmp_path, "2_0", loop, frequency)
    result = figures(measure(tmp_path))
    assert result["pm_50p_sink_deg"] == pytest.approx(min(expected), abs=0.05)
    assert result["pm_min_deg"] == pytest.approx(min(expected), abs=0.05)


@pytest.mark.parametrize("worst", [("open", "sink"), ("50p", "source")])
def test_least_margin_of_the_signed_off_loads(tmp_path, worst):
    write_folder(tmp_path, {worst: 2e6, ("1n", "idle"): 0.5e6})
    result = figures(measure(tmp_path))
    assert result["pm_min_deg"] == pytest.approx(two_pole_margin(1000, 1e3, 2e6), abs=0.05)
    assert result["pm_1n_min_deg"] == pytest.approx(two_pole_margin(1000, 1e3, 0.5e6), abs=0.05)
    assert result["pm_1n_min_deg"] < result["pm_min_deg"]


@pytest.mark.parametrize("worst", ["sink", "source"])
def test_least_margin_at_10_pf(tmp_path, worst):
    write_folder(tmp_path, {("10p", worst): 3e6, ("50p", "idle"): 2e6})
    result = figures(measure(tmp_path))
    assert result["pm_10p_min_deg"] == pytest.approx(two_pole_margin(1000, 1e3, 3e6), abs=0.05)
    assert result["pm_min_deg"] == pytest.approx(two_pole_margin(1000, 1e3, 2e6), abs=0.05)


# inputs that must fail

def test_missing_case(tmp_path):
    write_folder(tmp_path, {})
    (tmp_path / "loop_i_2_1.data").unlink()
    with pytest.raises(MeasurementError):
        measure(tmp_path)


def test_garbled_case(tmp_path):
    write_folder(tmp_path, {})
    path = tmp_path / "loop_v_0_0.data"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        measure(tmp_path)


def test_runs_on_other_frequencies():
    loop = two_poles(FREQUENCY, 1000, 1e3, 1e6)
    voltage, current = probe_runs(FREQUENCY, loop)
    current.scale = current.scale * 1.01
    with pytest.raises(MeasurementError):
        loop_gain(voltage, current)


def test_loop_that_never_crosses():
    loop = two_poles(FREQUENCY, 1e6, 1e3, 1e12)
    with pytest.raises(MeasurementError):
        margins(FREQUENCY, loop)


def test_sweep_that_stops_short():
    sunk = np.linspace(-50e-6, 100e-6, 301)
    with pytest.raises(MeasurementError):
        load_regulation(sunk, 1.0 + 30 * sunk)


def test_step_not_settled():
    time = np.linspace(0, 35e-6, 35001)
    with pytest.raises(MeasurementError):
        load_step(time, recovering_step(time, tau=10e-6))


def test_command_line(tmp_path):
    write_folder(tmp_path, {})
    done = subprocess.run(
        [sys.executable, "-m", "pawl.loads", str(tmp_path)], cwd=ROOT, capture_output=True, text=True
    )
    assert done.returncode == 0
    assert "pm_min_deg = " in done.stdout
    (tmp_path / "loads_dc.data").write_text("")
    done = subprocess.run(
        [sys.executable, "-m", "pawl.loads", str(tmp_path)], cwd=ROOT, capture_output=True, text=True
    )
    assert done.returncode == 1
    assert "error" in done.stderr
    assert done.stdout == ""
