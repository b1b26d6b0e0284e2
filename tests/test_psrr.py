import pathlib
import subprocess
import sys

import numpy as np
import pytest

from pawl import MeasurementError
from pawl.psrr import frequency_label, psrr_db
from pawl.waveform import write

ROOT = pathlib.Path(__file__).parent.parent


def sweep(points_per_decade, start=10.0, stop=10e6):
    decades = np.log10(stop / start)
    count = int(np.floor(decades * points_per_decade + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / points_per_decade)


def zero_response(frequency, floor=1e-3, zero=2e3):
    # ripple rises above the zero, as behind a loop that runs out of gain
    return floor * (1 + 1j * frequency / zero)


def pole_response(frequency, level=0.5, pole=1e3):
    return level / (1 + 1j * frequency / pole)


def run_psrr(path, *arguments):
    return subprocess.run(
        [sys.executable, "-m", "pawl.psrr", str(path), *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def parse(stdout):
    lines = dict(line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in lines.items()}


# known answers

def test_zero_on_a_point():
    frequency = sweep(10)
    assert np.any(np.isclose(frequency, 10e3))
    expected = 60 - 10 * np.log10(1 + 25)
    assert psrr_db(frequency, zero_response(frequency)) == pytest.approx(expected, abs=1e-9)


def test_first_order_pole_between_points():
    # 7 points a decade miss 10 khz, the dense sweep sets the tolerance
    frequency = sweep(7, start=13.0)
    assert not np.any(np.isclose(frequency, 10e3, rtol=1e-3))
    expected = -20 * np.log10(0.5 / np.sqrt(1 + 100))
    assert psrr_db(frequency, pole_response(frequency)) == pytest.approx(expected, abs=0.02)
    assert psrr_db(sweep(50), pole_response(sweep(50))) == pytest.approx(expected, abs=1e-3)


def test_interpolation_is_in_log_frequency():
    # 20 db a decade is a straight line in log frequency, so it is exact
    frequency = np.array([3e3, 30e3])
    magnitude = 1e-3 * frequency / 1e3
    assert psrr_db(frequency, magnitude) == pytest.approx(40.0, abs=1e-9)


def test_magnitude_not_real_part():
    # at 10 khz the zero gives a phase of 79 degrees, so the real part alone is wrong by 14 db
    frequency = sweep(10)
    response = zero_response(frequency)
    expected = 60 - 10 * np.log10(26)
    assert psrr_db(frequency, response) == pytest.approx(expected, abs=1e-9)
    assert psrr_db(frequency, response.real) == pytest.approx(60.0, abs=1e-9)


def test_gain_above_one_is_negative_rejection():
    frequency = sweep(10)
    assert psrr_db(frequency, 2.0 * np.ones_like(frequency)) == pytest.approx(-20 * np.log10(2), abs=1e-9)


def test_other_frequency():
    frequency = sweep(10)
    expected = 60 - 10 * np.log10(1 + 2500)
    assert psrr_db(frequency, zero_response(frequency), at=100e3) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("start, stop", [(10e3, 1e6), (1e3, 10e3)])
def test_sweep_ending_on_the_frequency(start, stop):
    frequency = sweep(10, start, stop)
    expected = 60 - 10 * np.log10(26)
    assert psrr_db(frequency, zero_response(frequency)) == pytest.approx(expected, abs=1e-9)


# sweeps that do not cover the frequency

@pytest.mark.parametrize("start, stop", [(20e3, 1e6), (10, 9e3)])
def test_frequency_outside_the_sweep_fails(start, stop):
    frequency = sweep(10, start, stop)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        psrr_db(frequency, zero_response(frequency))


def test_zero_response_fails():
    frequency = sweep(10)
    with pytest.raises(MeasurementError, match="zero"):
        psrr_db(frequency, np.zeros_like(frequency))


def test_negative_magnitude_fails():
    frequency = sweep(10)
    with pytest.raises(MeasurementError, match="magnitude"):
        psrr_db(frequency, -np.ones_like(frequency))


def test_labels():
    assert frequency_label(10e3) == "10k"
    assert frequency_label(1e6) == "1meg"
    assert frequency_label(2.5e3) == "2p5k"
    assert frequency_label(100) == "100"


# command line

def test_command_line_complex_vector(tmp_path):
    frequency = sweep(10)
    path = tmp_path / "psrr.txt"
    write(path, "frequency", frequency, {"v(vref)": zero_response(frequency), "v(p)": pole_response(frequency)})
    result = run_psrr(path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["psrr_10k_db"] == pytest.approx(60 - 10 * np.log10(26), abs=1e-5)
    result = run_psrr(path, "--vector", "v(p)")
    assert parse(result.stdout)["psrr_10k_db"] == pytest.approx(-20 * np.log10(0.5 / np.sqrt(101)), abs=1e-5)


def test_command_line_magnitude_vector(tmp_path):
    frequency = sweep(10)
    path = tmp_path / "psrr.txt"
    write(path, "frequency", frequency, {"vm(vref)": np.abs(zero_response(frequency))})
    result = run_psrr(path, "--frequency", "100e3")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["psrr_100k_db"] == pytest.approx(60 - 10 * np.log10(2501), abs=1e-5)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " frequency v(vref) v(vref)\n",
        " frequency v(vref) v(vref)\n 1e3 1e-3 0\n 1e4 1e-3 zz\n 1e5 1e-3 0\n",
        " frequency v(vref) v(vref)\n 1e3 1e-3 0\n 1e4 nan 0\n 1e5 1e-3 0\n",
        " frequency v(vref) v(vref)\n 1e3 1e-3 0\n 1e4 1e-3\n 1e5 1e-3 0\n",
        " frequency v(vref)\n 1e3 1e-3 0\n 1e4 1e-3 0\n 1e5 1e-3 0\n",
        " frequency v(vref) v(vref)\n 1e3 1e-3 0\n 1e5 1e-3 0\n 1e4 1e-3 0\n",
        " frequency v(vref) v(vref)\n 2e4 1e-3 0\n 1e5 1e-3 0\n 1e6 1e-3 0\n",
        " frequency vdb(vref)\n 1e3 -60\n 1e4 -60\n 1e5 -60\n",
        " time v(vref)\n 1e3 1e-3\n 1e4 1e-3\n 1e5 1e-3\n",
    ],
    ids=[
        "empty",
        "header_only",
        "text",
        "nan",
        "ragged",
        "column_count",
        "not_increasing",
        "frequency_not_covered",
        "decibels",
        "not_an_ac_run",
    ],
)
def test_command_line_rejects(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = run_psrr(path)
    assert result.returncode != 0
    assert result.stderr.startswith("python3 -m pawl.psrr: error:")
    assert result.stdout == ""


def test_command_line_missing_file(tmp_path):
    result = run_psrr(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr
