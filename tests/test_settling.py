import pathlib
import subprocess
import sys

import numpy as np
import pytest

from pawl import MeasurementError
from pawl.settling import (
    fall, fall_windows, low_supply_peak, overshoot, peak, peak_windows, settle, settle_windows,
)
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


def damped(time, start, tau, period, level=1.0):
    elapsed = np.clip(time - start, 0, None)
    return level * (1 - np.exp(-elapsed / tau) * np.cos(2 * np.pi * elapsed / period))


def damped_peak(tau, period, level=1.0):
    # the first maximum of 1 - exp(-t/tau) cos(wt), where tan(wt) = -1/(w tau)
    omega_tau = 2 * np.pi * tau / period
    time = (np.pi - np.arctan(1 / omega_tau)) * tau / omega_tau
    return level * (1 + np.exp(-time / tau) * omega_tau / np.sqrt(1 + omega_tau**2))


def two_damped(time, first_tau, second_tau, period=4e-6):
    # as two_ramps, with a damped ring on each ramp
    voltage = two_ramps(time, 2e-6, 2e-6)
    first = time < 55e-6
    voltage[first] = damped(time[first], 0.0, first_tau, period)
    second = time >= 60e-6
    voltage[second] = damped(time[second], 60e-6, second_tau, period)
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


# peak and overshoot

def test_damped_peak():
    # tau 2 us over a 4 us period rings 38.67% above the final value
    voltage = damped(TIME, 5e-6, 2e-6, 4e-6)
    top = peak(TIME, voltage, 5e-6, 55e-6)
    _, final = settle(TIME, voltage, 5e-6, 55e-6)
    assert damped_peak(2e-6, 4e-6) == pytest.approx(1.386678, abs=1e-6)
    assert top == pytest.approx(damped_peak(2e-6, 4e-6), abs=1e-4)
    assert overshoot(top, final) == pytest.approx(100 * (damped_peak(2e-6, 4e-6) - 1), abs=0.01)


def test_bump_of_known_height():
    time = np.array([0, 10, 20, 21, 50]) * 1e-6
    voltage = np.array([0.0, 1.0, 1.05, 1.0, 1.0])
    top = peak(time, voltage, 0.0, 50e-6)
    assert top == pytest.approx(1.05, abs=1e-12)
    assert overshoot(top, 1.0) == pytest.approx(5.0, abs=1e-9)


def test_bump_outside_the_window_does_not_count():
    time = np.array([0, 10, 20, 21, 50, 60, 61, 100]) * 1e-6
    voltage = np.array([0.0, 1.0, 1.05, 1.0, 1.0, 1.0, 1.02, 1.0])
    assert peak(time, voltage, 0.0, 50e-6) == pytest.approx(1.05)
    assert peak(time, voltage, 50e-6, 100e-6) == pytest.approx(1.02)


def test_peak_at_an_interpolated_window_start():
    # falling from 2 V at 10 us to 1 V at 20 us, the window from 15 us opens at 1.5 V
    time = np.array([0, 10, 20, 50]) * 1e-6
    voltage = np.array([0.0, 2.0, 1.0, 1.0])
    assert peak(time, voltage, 15e-6, 50e-6) == pytest.approx(1.5, abs=1e-12)


def test_peak_at_an_interpolated_window_end():
    # rising from 1 V at 40 us to 2 V at 60 us, the window to 50 us closes at 1.5 V
    time = np.array([0, 10, 40, 60]) * 1e-6
    voltage = np.array([0.0, 1.0, 1.0, 2.0])
    assert peak(time, voltage, 0.0, 50e-6) == pytest.approx(1.5, abs=1e-12)


def test_pulse_during_the_ramp_falls_by_its_height():
    # up to 0.3 V, back to 0 V, then the rise to 1 V
    time = np.array([0, 3, 5, 10, 20, 50]) * 1e-6
    voltage = np.array([0.0, 0.3, 0.0, 0.0, 1.0, 1.0])
    assert fall(time, voltage, 0.0, 50e-6) == pytest.approx(0.3, abs=1e-12)


def test_settling_overshoot_is_also_a_fall():
    time = np.array([0, 10, 20, 21, 50]) * 1e-6
    voltage = np.array([0.0, 1.0, 1.05, 1.0, 1.0])
    assert fall(time, voltage, 0.0, 50e-6) == pytest.approx(0.05, abs=1e-12)


def test_monotonic_rise_does_not_fall():
    assert fall(TIME, exponential(TIME, 5e-6, 2e-6), 5e-6, 55e-6) == 0.0


def two_pulses(first, second):
    time = np.array([0, 3, 5, 20, 50, 52, 55, 58, 60, 70, 100]) * 1e-6
    voltage = np.array([0.0, first, 0.0, 1.0, 1.0, 0.0, 0.0, second, 0.0, 1.0, 1.0])
    return time, voltage


@pytest.mark.parametrize("first, second", [(0.4, 0.1), (0.1, 0.4)], ids=["larger_first", "larger_second"])
def test_fall_per_window(first, second):
    time, voltage = two_pulses(first, second)
    assert fall_windows(time, voltage, [0, 55e-6], [45e-6, 100e-6]) == pytest.approx([first, second])


def test_fall_outside_the_run_fails():
    with pytest.raises(MeasurementError):
        fall(TIME, np.ones_like(TIME), -10e-6, 50e-6)


def test_monotonic_rise_has_no_overshoot():
    voltage = exponential(TIME, 5e-6, 2e-6)
    top = peak(TIME, voltage, 5e-6, 55e-6)
    _, final = settle(TIME, voltage, 5e-6, 55e-6)
    assert top == final
    assert overshoot(top, final) == 0.0


def test_peak_is_never_below_final():
    generator = np.random.default_rng(1)
    voltage = 1.0 + 0.01 * generator.standard_normal(len(TIME))
    for end in [10e-6, 33.333e-6, 55e-6, 120e-6]:
        _, final = settle(TIME, voltage, 0.0, end, tolerance=1.0)
        assert peak(TIME, voltage, 0.0, end) >= final


def test_larger_peak_first():
    voltage = two_damped(TIME, 2e-6, 1e-6)
    first, second = peak_windows(TIME, voltage, [0, 60e-6], [55e-6, 120e-6])
    assert first == pytest.approx(damped_peak(2e-6, 4e-6), abs=1e-4)
    assert second == pytest.approx(damped_peak(1e-6, 4e-6), abs=1e-4)


def test_larger_peak_second():
    voltage = two_damped(TIME, 1e-6, 2e-6)
    first, second = peak_windows(TIME, voltage, [0, 60e-6], [55e-6, 120e-6])
    assert first == pytest.approx(damped_peak(1e-6, 4e-6), abs=1e-4)
    assert second == pytest.approx(damped_peak(2e-6, 4e-6), abs=1e-4)


def test_overshoot_of_a_zero_final_fails():
    with pytest.raises(MeasurementError, match="zero"):
        overshoot(0.1, 0.0)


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


@pytest.mark.parametrize("start, end", [(-1e-6, 50e-6), (0.0, 121e-6), (50e-6, 50e-6), (50e-6, 40e-6)])
def test_peak_window_outside_the_run_fails(start, end):
    with pytest.raises(MeasurementError):
        peak(TIME, np.ones_like(TIME), start, end)


def test_peak_of_a_run_that_is_not_finite_fails():
    voltage = np.ones_like(TIME)
    voltage[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        peak(TIME, voltage, 0.0, 55e-6)


def test_overlapping_windows_fail():
    with pytest.raises(MeasurementError, match="before window 1 ends"):
        settle_windows(TIME, np.ones_like(TIME), [0, 50e-6], [55e-6, 120e-6])


def test_unpaired_windows_fail():
    with pytest.raises(MeasurementError, match="do not make windows"):
        settle_windows(TIME, np.ones_like(TIME), [0, 60e-6], [55e-6])
    with pytest.raises(MeasurementError, match="do not make windows"):
        peak_windows(TIME, np.ones_like(TIME), [0, 60e-6], [55e-6])


# command line

def test_command_line_two_windows_in_order(tmp_path):
    path = tmp_path / "startup.txt"
    write(path, "time", TIME, {"v(p)": np.ones_like(TIME), "v(vref)": two_ramps(TIME, 5e-6, 2e-6)})
    result = run_settling(path, "--starts", "0,60e-6", "--ends", "55e-6,120e-6", "--vector", "v(vref)")
    assert result.returncode == 0, result.stderr
    assert values(result.stdout, "settle_us") == pytest.approx([5 * LN100, 2 * LN100], abs=0.01)
    assert values(result.stdout, "vout_end_v") == pytest.approx([1.0, 1.0], abs=1e-5)
    # monotonic ramps peak at their end value
    assert values(result.stdout, "vout_peak_v") == values(result.stdout, "vout_end_v")
    assert values(result.stdout, "overshoot_pct") == [0.0, 0.0]
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["settle_us", "vout_end_v", "vout_peak_v", "overshoot_pct", "vout_fall_v"] * 2
    assert values(result.stdout, "vout_fall_v") == [0.0, 0.0]


@pytest.mark.parametrize(
    "first_tau, second_tau", [(2e-6, 1e-6), (1e-6, 2e-6)], ids=["larger_first", "larger_second"]
)
def test_command_line_overshoot_per_window(tmp_path, first_tau, second_tau):
    path = tmp_path / "startup.txt"
    write(path, "time", TIME, {"v(vref)": two_damped(TIME, first_tau, second_tau)})
    result = run_settling(path, "--starts", "0,60e-6", "--ends", "55e-6,120e-6")
    assert result.returncode == 0, result.stderr
    peaks = [damped_peak(first_tau, 4e-6), damped_peak(second_tau, 4e-6)]
    assert values(result.stdout, "vout_peak_v") == pytest.approx(peaks, abs=1e-4)
    overshoots = [100 * (top - 1) for top in peaks]
    assert values(result.stdout, "overshoot_pct") == pytest.approx(overshoots, abs=0.01)
    lines = result.stdout.splitlines()
    assert lines[2] == f"vout_peak_v = {values(result.stdout, 'vout_peak_v')[0]:.8g}"
    assert lines[3].startswith("overshoot_pct = ")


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


def test_command_line_window_outside_the_run(tmp_path):
    path = tmp_path / "startup.txt"
    write(path, "time", TIME, {"v(vref)": two_damped(TIME, 2e-6, 1e-6)})
    result = run_settling(path, "--starts", "0,60e-6", "--ends", "55e-6,130e-6")
    assert result.returncode != 0
    assert "not inside the run" in result.stderr
    assert result.stdout == ""


def test_command_line_missing_file(tmp_path):
    result = run_settling(tmp_path / "absent.txt", "--starts", "0", "--ends", "55e-6")
    assert result.returncode != 0
    assert "no such file" in result.stderr


# a start that never comes up, and VREF while the supply is low

def test_command_line_second_start_that_stays_low_fails():
    # the second start stays at 0.05 V, inside its own 1% band, so only the level catches it
    path = ROOT / "tests/cases/startup_second_start_stuck.txt"
    result = run_settling(path, "--starts", "0,101e-6", "--ends", "100e-6,220e-6", "--level", "1.0")
    assert result.returncode != 0
    assert "never enters its band" in result.stderr
    assert result.stdout == ""


def test_command_line_low_supply_peak():
    path = ROOT / "tests/cases/startup_second_start_stuck.txt"
    result = run_settling(path, "--starts", "0", "--ends", "100e-6", "--level", "1.0", "--supply", "v(vdd)")
    assert result.returncode == 0, result.stderr
    # 0.3 V at 0.5 V of supply; the 0.05 V after the dropout at 0 V of supply is lower
    assert values(result.stdout, "low_vdd_v") == [0.3]


def test_level_within_its_share_passes():
    voltage = exponential(TIME, 0.0, 2e-6, level=0.95)
    settling, final = settle(TIME, voltage, 0.0, 55e-6, level=1.0)
    assert final == pytest.approx(0.95, abs=1e-6)
    assert settling == pytest.approx(2 * LN100, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)], ids=["larger_first", "larger_second"])
def test_low_supply_peak_takes_the_highest(first, second):
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-6
    voltage = np.array([0.0, first, 0.0, 1.0, second, 0.0, 1.0])
    supply = np.array([0.0, 0.5, 1.8, 1.8, 0.7, 0.6, 1.8])
    assert low_supply_peak(time, voltage, supply) == max(first, second)


def test_low_supply_peak_ignores_a_high_supply():
    time = np.array([0, 1, 2]) * 1e-6
    assert low_supply_peak(time, np.array([0.0, 1.0, 1.0]), np.array([0.5, 1.8, 1.8])) == 0.0
    assert low_supply_peak(time, np.array([0.0, 1.0, 1.0]), np.array([0.9, 1.8, 1.8])) is None


def test_command_line_supply_never_low_fails(tmp_path):
    path = tmp_path / "startup.txt"
    write(path, "time", TIME, {"v(vref)": exponential(TIME, 0.0, 2e-6), "v(vdd)": np.full_like(TIME, 1.8)})
    result = run_settling(path, "--starts", "0", "--ends", "55e-6", "--supply", "v(vdd)")
    assert result.returncode != 0
    assert "never lies under" in result.stderr


def test_low_supply_peak_counts_from_the_start():
    # VREF still at 1 V while the supply falls through 0.8 V, then a 0.1 V pulse on the way up
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-6
    voltage = np.array([1.0, 0.9, 0.2, 0.1, 0.0, 1.0])
    supply = np.array([1.8, 0.5, 0.0, 0.4, 0.7, 1.8])
    assert low_supply_peak(time, voltage, supply) == 0.9
    assert low_supply_peak(time, voltage, supply, start=2e-6) == 0.2
    assert low_supply_peak(time, voltage, supply, start=2.5e-6) == 0.1


def test_low_supply_peak_stops_at_the_end():
    # a power-up pulse of 0.2 V, then VREF still at 0.9 V while a later dropout takes the supply under 0.8 V
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-6
    voltage = np.array([0.0, 0.2, 1.0, 1.0, 0.9, 0.1])
    supply = np.array([0.0, 0.5, 1.8, 1.8, 0.5, 0.0])
    assert low_supply_peak(time, voltage, supply, start=0.0) == 0.9
    assert low_supply_peak(time, voltage, supply, start=0.0, end=3e-6) == 0.2
