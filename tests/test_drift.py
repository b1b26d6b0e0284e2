import pathlib
import subprocess
import sys

import numpy as np
import pytest

from pawl import MeasurementError
from pawl.drift import box_drift
from pawl.waveform import write

ROOT = pathlib.Path(__file__).parent.parent
SWEEP = np.linspace(-40, 85, 126)


def parabola(temperature, vertex, curvature, level=1.0):
    return level + curvature * (temperature - vertex) ** 2


def expected_box(vertex, curvature, level=1.0):
    # the vertex lies inside the range, so the minimum is the vertex itself
    far = max(vertex + 40, 85 - vertex)
    at_27 = parabola(27.0, vertex, curvature, level)
    return curvature * far**2 / (at_27 * 125) * 1e6


def run_drift(path, *arguments):
    return subprocess.run(
        [sys.executable, "-m", "pawl.drift", str(path), *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def parse(stdout):
    lines = dict(line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in lines.items()}


# known answers

def test_maximum_at_the_cold_end():
    # vertex at 27 c: 67 c to the cold end, 58 c to the hot end
    voltage = parabola(SWEEP, 27.0, 2e-7)
    assert np.argmax(voltage) == 0
    assert box_drift(SWEEP, voltage) == pytest.approx(expected_box(27.0, 2e-7), rel=1e-9)
    assert box_drift(SWEEP, voltage) == pytest.approx(2e-7 * 67**2 / 125 * 1e6, rel=1e-9)


def test_maximum_at_the_hot_end():
    voltage = parabola(SWEEP, 0.0, 2e-7)
    assert np.argmax(voltage) == len(SWEEP) - 1
    assert box_drift(SWEEP, voltage) == pytest.approx(expected_box(0.0, 2e-7), rel=1e-9)


def test_hump_instead_of_bowl():
    voltage = parabola(SWEEP, 40.0, -3e-7)
    span = 3e-7 * 80**2
    at_27 = 1.0 - 3e-7 * 13**2
    assert box_drift(SWEEP, voltage) == pytest.approx(span / (at_27 * 125) * 1e6, rel=1e-9)


@pytest.mark.parametrize("slope", [50e-6, -50e-6])
def test_linear_slope_of_either_sign(slope):
    voltage = 1.0 + slope * (SWEEP - 27)
    assert box_drift(SWEEP, voltage) == pytest.approx(50.0, rel=1e-9)


def test_reference_interpolated_between_points():
    # points every 5 c miss 27 c, and a line is interpolated exactly
    temperature = np.arange(-40, 86, 5.0)
    assert 27.0 not in temperature
    voltage = 2.0 + 1e-4 * (temperature - 27)
    assert box_drift(temperature, voltage) == pytest.approx(1e-4 * 125 / (2.0 * 125) * 1e6, rel=1e-9)


def test_points_beyond_the_range_do_not_count():
    temperature = np.linspace(-55, 125, 181)
    voltage = parabola(temperature, 27.0, 2e-7)
    assert box_drift(temperature, voltage) == pytest.approx(expected_box(27.0, 2e-7), rel=1e-9)


def test_ends_within_the_reach():
    temperature = np.linspace(-39.995, 84.995, 126)
    voltage = 1.0 + 1e-5 * temperature
    assert box_drift(temperature, voltage) > 0


# sweeps that do not cover the range

@pytest.mark.parametrize(
    "low, high",
    [(-39.98, 85.0), (-40.0, 84.98), (-20.0, 85.0), (-40.0, 60.0)],
)
def test_short_sweep_fails(low, high):
    temperature = np.linspace(low, high, 50)
    with pytest.raises(MeasurementError, match="does not reach"):
        box_drift(temperature, np.ones_like(temperature))


def test_zero_output_fails():
    with pytest.raises(MeasurementError, match="zero"):
        box_drift(SWEEP, np.zeros_like(SWEEP))


def test_falling_temperature_fails():
    with pytest.raises(MeasurementError, match="increase"):
        box_drift(SWEEP[::-1], np.ones_like(SWEEP))


# command line

def test_command_line_first_vector(tmp_path):
    path = tmp_path / "drift.txt"
    write(path, "temp-sweep", SWEEP, {"v(vref)": parabola(SWEEP, 0.0, 2e-7), "v(p)": np.ones_like(SWEEP)})
    result = run_drift(path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["box_ppm_per_c"] == pytest.approx(expected_box(0.0, 2e-7), rel=1e-5)


def test_command_line_named_vector(tmp_path):
    path = tmp_path / "drift.txt"
    write(path, "temp-sweep", SWEEP, {"v(p)": np.ones_like(SWEEP), "v(vref)": parabola(SWEEP, 27.0, 2e-7)})
    result = run_drift(path, "--vector", "v(vref)")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["box_ppm_per_c"] == pytest.approx(expected_box(27.0, 2e-7), rel=1e-5)
    assert parse(run_drift(path).stdout)["box_ppm_per_c"] == 0


@pytest.mark.parametrize(
    "text",
    [
        "",
        " temp-sweep v(vref)\n",
        " temp-sweep v(vref)\n -40 1.0\n 27 x\n 85 1.0\n",
        " temp-sweep v(vref)\n -40 1.0\n 27 nan\n 85 1.0\n",
        " temp-sweep v(vref)\n -40 1.0\n 27 1.0 1.0\n 85 1.0\n",
        " temp-sweep v(vref)\n -40 1.0 2.0\n 27 1.0 2.0\n 85 1.0 2.0\n",
        " temp-sweep v(vref)\n -40 1.0\n 85 1.0\n 27 1.0\n",
        " temp-sweep v(vref)\n -30 1.0\n 27 1.0\n 85 1.0\n",
        " temp-sweep v(vref)\n -40 1.0\n 27 1.0\n 80 1.0\n",
        " time v(vref)\n -40 1.0\n 27 1.0\n 85 1.0\n",
        " temp-sweep v(vref) v(vref)\n -40 1.0 0\n 27 1.0 0\n 85 1.0 0\n",
    ],
    ids=[
        "empty",
        "header_only",
        "text",
        "nan",
        "ragged",
        "column_count",
        "not_increasing",
        "cold_end_missing",
        "hot_end_missing",
        "not_a_temperature_sweep",
        "complex",
    ],
)
def test_command_line_rejects(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = run_drift(path)
    assert result.returncode != 0
    assert result.stderr.startswith("python3 -m pawl.drift: error:")
    assert result.stdout == ""


def test_command_line_missing_file(tmp_path):
    result = run_drift(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_command_line_unknown_vector(tmp_path):
    path = tmp_path / "drift.txt"
    write(path, "temp-sweep", SWEEP, {"v(vref)": np.ones_like(SWEEP)})
    result = run_drift(path, "--vector", "v(out)")
    assert result.returncode != 0
    assert "no vector" in result.stderr


# sweeps that reach both ends with too few points between them

@pytest.mark.parametrize("case", ["drift_ends_only.txt", "drift_coarse.txt"])
def test_sweep_without_points_between_the_ends_fails(case):
    result = run_drift(ROOT / "tests/cases" / case)
    assert result.returncode != 0
    assert "between two points" in result.stderr
    assert result.stdout == ""


def test_steps_of_the_bench_pass():
    temperature = np.arange(-40, 85.1, 2.5)
    assert box_drift(temperature, parabola(temperature, 27, 1e-7)) > 0
