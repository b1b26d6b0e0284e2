import pathlib
import subprocess
import sys

import numpy as np
import pytest

from pawl import MeasurementError
from pawl.settling import settle, settle_windows
from pawl.waveform import write

ROOT = pathlib.Path(__file__).parent.parent
LN100 = np.log(100)


def exponential(time, start, tau, level=1.0):
    elapsed = np.clip(time - start, 0, None)
    return level * (1 - np.exp(-elapsed / tau))


def two_ramps(time, first_tau, second_tau, level=1.0):
    # first ramp at 0, dropout from 55 us to 60 us, second ramp at 60 us
    voltage = exponential(time, 0.0, first_tau, level)
    dropout = (time >= 55e-6) & (time < 60e-6)
    voltage[dropout] = level * np.exp(-(time[dropout] - 55e-6) / 0.5e-6)
    second = time >= 60e-6
    voltage[second] = exponential(time[second], 60e-6, second_tau, level)
    return voltage


def run_settling(path, *arguments):
    return subprocess.run(
        [sys.executable, "-m", "pawl.settling", str(path), *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def values(stdout, name):
    return [float(line.split(" = ")[1]) for line in stdout.splitlines() if line.startswith(f"{name} = ")]


TIME = np.linspace(0, 120e-6, 12001)


# known answers

def test_exponential():
    voltage = exponential(TIME, 5e-6, 2e-6)
    settling, final = settle(TIME, voltage, 5e-6, 55e-6)
    assert settling == pytest.approx(2 * LN100, abs=0.01)
    assert final == pytest.approx(1.0, abs=1e-9)


def test_time_counts_from_the_ramp_start():
    voltage = exponential(TIME, 5e-6, 2e-6)
    settling, _ = settle(TIME, voltage, 0.0, 55e-6)
    assert settling == pytest.approx(5 + 2 * LN100, abs=0.01)


def test_negative_output():
    voltage = exponential(TIME, 0.0, 3e-6, level=-1.2)
    settling, final = settle(TIME, voltage, 0.0, 55e-6)
    assert settling == pytest.approx(3 * LN100, abs=0.01)
    assert final == pytest.approx(-1.2, abs=1e-6)


def test_last_excursion_counts_not_the_first_entry():
    # settled by 10 us, a glitch above the band from 30 us falls back inside at 31 us
    time = np.array([0, 10, 30, 30.5, 31, 32, 50]) * 1e-6
    voltage = np.array([0.0, 1.0, 1.0, 1.03, 1.0, 1.0, 1.0])
    settling, _ = settle(time, voltage, 0.0, 50e-6)
    # 1.03 to 1.00 over 0.5 us crosses 1.01 two thirds of the way
    assert settling == pytest.approx(30.5 + 0.5 * 2 / 3, abs=1e-9)


def test_excursion_below_the_band():
    time = np.array([0, 10, 20, 21, 50]) * 1e-6
    voltage = np.array([0.0, 1.0, 0.96, 1.0, 1.0])
    settling, _ = settle(time, voltage, 0.0, 50e-6)
    assert settling == pytest.approx(20 + 0.75, abs=1e-9)


def test_final_is_the_value_at_the_window_end():
    # the band follows the end value, 0.99 rather than 1.00
    time = np.array([0, 10, 50]) * 1e-6
    voltage = np.array([0.0, 0.99, 0.99])
    settling, final = settle(time, voltage, 0.0, 50e-6)
    assert final == pytest.approx(0.99)
    assert settling == pytest.approx(10 * 0.99, abs=1e-9)


def test_already_settled_window():
    voltage = np.ones_like(TIME)
    assert settle(TIME, voltage, 0.0, 55e-6) == (0.0, 1.0)


def test_second_ramp_slower():
    voltage = two_ramps(TIME, 2e-6, 5e-6)
    (first, first_end), (second, second_end) = settle_windows(TIME, voltage, [0, 60e-6], [55e-6, 120e-6])
    assert first == pytest.approx(2 * LN100, abs=0.01)
    assert second == pytest.approx(5 * LN100, abs=0.01)
    assert first_end == pytest.approx(1.0, abs=1e-9)
    assert second_end == pytest.approx(1.0, abs=1e-5)


def test_second_ramp_faster():
    voltage = two_ramps(TIME, 5e-6, 2e-6)
    (first, _), (second, _) = settle_windows(TIME, voltage, [0, 60e-6], [55e-6, 120e-6])
    assert first == pytest.approx(5 * LN100, abs=0.01)
    assert second == pytest.approx(2 * LN100, abs=0.01)


def test_second_ramp_that_never_comes_up():
    # a core that stays off after the dropout ends near zero
    voltage = two_ramps(TIME, 2e-6, 2e-6)
    voltage[TIME >= 60e-6] = 0.0
    with pytest.raises(MeasurementError, match="zero"):
        settle_windows(TIME, voltage, [0, 60e-6], [55e-6, 120e-6])


# windows that cannot be measured

def test_still_moving_at_the_window_end():
    # 10 us of tau over a 50 us window leaves 0.7% in the last tenth
    voltage = exponential(TIME, 0.0, 10e-6)
    with pytest.raises(MeasurementError, match="still moves"):
        settle(TIME, voltage, 0.0, 50e-6)


def test_slow_ramp_is_still_moving():
    with pytest.raises(MeasurementError, match="still moves"):
        settle(TIME, TIME / 120e-6, 0.0, 100e-6)


def test_quiet_limit_is_a_quarter_of_the_band():
    # the last tenth is 5 us long, an error of 0.2% there passes and 0.3% fails
    time = np.array([0, 10, 45, 50]) * 1e-6
    settle(time, np.array([0.0, 1.0, 1.002, 1.0]), 0.0, 50e-6)
    with pytest.raises(MeasurementError, match="still moves"):
        settle(time, np.array([0.0, 1.0, 1.003, 1.0]), 0.0, 50e-6)


@pytest.mark.parametrize("start, end", [(-1e-6, 50e-6), (0.0, 121e-6), (50e-6, 50e-6), (50e-6, 40e-6)])
def test_window_outside_the_run_fails(start, end):
    with pytest.raises(MeasurementError):
        settle(TIME, np.ones_like(TIME), start, end)


def test_overlapping_windows_fail():
    with pytest.raises(MeasurementError, match="before window 1 ends"):
        settle_windows(TIME, np.ones_like(TIME), [0, 50e-6], [55e-6, 120e-6])


def test_unpaired_windows_fail():
    with pytest.raises(MeasurementError, match="do not make windows"):
        settle_windows(TIME, np.ones_like(TIME), [0, 60e-6], [55e-6])


# command line

def test_command_line_two_windows_in_order(tmp_path):
    path = tmp_path / "startup.txt"
    write(path, "time", TIME, {"v(p)": np.ones_like(TIME), "v(vref)": two_ramps(TIME, 5e-6, 2e-6)})
    result = run_settling(path, "--starts", "0,60e-6", "--ends", "55e-6,120e-6", "--vector", "v(vref)")
    assert result.returncode == 0, result.stderr
    assert values(result.stdout, "settle_us") == pytest.approx([5 * LN100, 2 * LN100], abs=0.01)
    assert values(result.stdout, "vout_end_v") == pytest.approx([1.0, 1.0], abs=1e-5)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["settle_us", "vout_end_v", "settle_us", "vout_end_v"]


def test_command_line_first_vector(tmp_path):
    path = tmp_path / "startup.txt"
    write(path, "time", TIME, {"v(vref)": two_ramps(TIME, 2e-6, 5e-6)})
    result = run_settling(path, "--starts", "0,60e-6", "--ends", "55e-6,120e-6")
    assert result.returncode == 0, result.stderr
    assert values(result.stdout, "settle_us") == pytest.approx([2 * LN100, 5 * LN100], abs=0.01)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(vref)\n",
        " time v(vref)\n 0 0\n 60e-6 1.0\n 120e-6 q\n",
        " time v(vref)\n 0 0\n 60e-6 nan\n 120e-6 1.0\n",
        " time v(vref)\n 0 0\n 60e-6\n 120e-6 1.0\n",
        " time v(vref)\n 0 0 0\n 60e-6 1 0\n 120e-6 1 0\n",
        " time v(vref)\n 0 0\n 60e-6 1.0\n 60e-6 1.0\n 120e-6 1.0\n",
        " time v(vref)\n 0 0\n 30e-6 1.0\n 100e-6 1.0\n",
        " temp-sweep v(vref)\n 0 0\n 60e-6 1.0\n 120e-6 1.0\n",
    ],
    ids=["empty", "header_only", "text", "nan", "ragged", "column_count", "not_increasing", "short_run", "not_a_transient"],
)
def test_command_line_rejects(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = run_settling(path, "--starts", "0,60e-6", "--ends", "55e-6,120e-6")
    assert result.returncode != 0
    assert result.stderr.startswith("python3 -m pawl.settling: error:")
    assert result.stdout == ""


@pytest.mark.parametrize("starts, ends", [("0,60e-6", "55e-6"), ("0,x", "55e-6,120e-6"), ("0,60e-6", "55e-6,nan")])
def test_command_line_bad_windows(tmp_path, starts, ends):
    path = tmp_path / "startup.txt"
    write(path, "time", TIME, {"v(vref)": two_ramps(TIME, 2e-6, 5e-6)})
    result = run_settling(path, "--starts", starts, "--ends", ends)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_command_line_missing_file(tmp_path):
    result = run_settling(tmp_path / "absent.txt", "--starts", "0", "--ends", "55e-6")
    assert result.returncode != 0
    assert "no such file" in result.stderr
