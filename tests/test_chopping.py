"""Averages, ripple and offset gain of chopped outputs over whole chopping periods."""

import numpy as np
import pytest

from pawl import MeasurementError, chopping
from pawl.waveform import write

PERIOD = 1e-6
STEP = 1e-9
VDD = 1.8


def chopped(periods=20, level=1.0, swing=1e-3, start=0.0):
    """A phase square wave from start and an output of level plus a triangle of swing pp in step with it."""
    time = np.arange(0, periods * PERIOD + STEP / 2, STEP)
    running = time >= start
    phase = np.where(running & (((time - start) % PERIOD) < PERIOD / 2), VDD, 0.0)
    fraction = ((time - start) % PERIOD) / PERIOD
    triangle = swing * (2 * np.abs(fraction - 0.5) - 0.5)
    return time, phase, level + np.where(running, triangle, 0.0)


def test_edges_fall_on_the_period():
    time, phase, _ = chopped(periods=5, start=0.3e-6)
    edges = chopping.rising_edges(time, phase, VDD / 2)
    assert np.allclose(np.diff(edges), PERIOD, rtol=1e-3)
    assert edges[0] == pytest.approx(0.3e-6, abs=2 * STEP)


def test_average_over_whole_periods_removes_the_ripple():
    time, phase, output = chopped(level=1.0123, swing=2e-3)
    edges = chopping.whole_periods(chopping.rising_edges(time, phase, VDD / 2), 5e-6, 19.5e-6)
    assert chopping.average(time, output, edges) == pytest.approx(1.0123, abs=1e-6)


def test_ripple_is_the_swing_within_a_period():
    time, phase, output = chopped(swing=0.8e-3)
    edges = chopping.whole_periods(chopping.rising_edges(time, phase, VDD / 2), 2e-6, 19.5e-6)
    assert chopping.ripple(time, output, edges) == pytest.approx(0.8e-3, rel=0.01)


@pytest.mark.parametrize("larger_first", [True, False])
def test_ripple_takes_the_worst_period_in_either_order(larger_first):
    time, phase, output = chopped(periods=10, swing=0.5e-3)
    worst = (time >= 3e-6) & (time < 4e-6) if larger_first else (time >= 7e-6) & (time < 8e-6)
    output = np.where(worst, 1.0 + 3 * (output - 1.0), output)
    edges = chopping.whole_periods(chopping.rising_edges(time, phase, VDD / 2), 1.5e-6, 9.5e-6)
    assert chopping.ripple(time, output, edges) == pytest.approx(1.5e-3, rel=0.01)


def test_slow_drift_adds_only_its_change_over_half_a_period():
    time, phase, output = chopped(swing=0.5e-3)
    edges = chopping.whole_periods(chopping.rising_edges(time, phase, VDD / 2), 1.5e-6, 19.5e-6)
    drifting = output + 10e-3 * time / time[-1]
    assert chopping.ripple(time, drifting, edges) == pytest.approx(0.5e-3 + 10e-3 / 20 / 2, rel=0.02)


def test_offset_gain_keeps_its_sign_and_size():
    assert chopping.offset_gain(1.016, 0.984, 3e-3, -3e-3) == pytest.approx(32e-3 / 6e-3)
    assert chopping.offset_gain(0.984, 1.016, 3e-3, -3e-3) == pytest.approx(-32e-3 / 6e-3)
    assert chopping.offset_gain(1.0003, 1.0, 3e-3, -3e-3) == pytest.approx(0.05)


def test_equal_offsets_give_no_gain():
    with pytest.raises(MeasurementError):
        chopping.offset_gain(1.0, 1.0, 3e-3, 3e-3)


def test_a_window_of_too_few_periods_fails():
    time, phase, _ = chopped(periods=5)
    with pytest.raises(MeasurementError, match="whole"):
        chopping.whole_periods(chopping.rising_edges(time, phase, VDD / 2), 1e-6, 3.5e-6)


def test_a_stopped_phase_fails():
    time, phase, _ = chopped(periods=20)
    with pytest.raises(MeasurementError):
        chopping.whole_periods(chopping.rising_edges(time, np.zeros_like(phase), VDD / 2), 0, 20e-6)


def test_a_changing_period_fails():
    time = np.arange(0, 20e-6, STEP)
    period = np.where(time < 8e-6, 2 * PERIOD, PERIOD)
    phase = np.where((time % period) < period / 2, VDD, 0.0)
    with pytest.raises(MeasurementError, match="period"):
        chopping.whole_periods(chopping.rising_edges(time, phase, VDD / 2), 0, 20e-6)


def command(tmp_path, *extra):
    return ["--vector", "v(vref)", "--phase", "v(ph)", "--vdd", str(VDD), "--start", "5e-6", "--end", "19.5e-6",
            "--name", "vref_v", *extra]


def test_command_prints_the_average(tmp_path, capsys):
    time, phase, output = chopped(level=0.9987)
    write(tmp_path / "run.data", "time", time, {"v(vref)": output, "v(ph)": phase})
    assert chopping.main([str(tmp_path / "run.data"), *command(tmp_path)]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("vref_v = ") and float(printed.split()[-1]) == pytest.approx(0.9987, abs=1e-6)


def test_command_fails_without_its_file_or_vector(tmp_path):
    assert chopping.main([str(tmp_path / "absent.data"), *command(tmp_path)]) == 1
    time, phase, output = chopped()
    write(tmp_path / "run.data", "time", time, {"v(vref)": output})
    assert chopping.main([str(tmp_path / "run.data"), *command(tmp_path)]) == 1


def test_command_fails_on_a_garbled_file(tmp_path):
    time, phase, output = chopped()
    write(tmp_path / "run.data", "time", time, {"v(vref)": output, "v(ph)": phase})
    lines = (tmp_path / "run.data").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "run.data").write_text("\n".join(lines) + "\n")
    assert chopping.main([str(tmp_path / "run.data"), *command(tmp_path)]) == 1
