import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from pawl import MeasurementError
from pawl import waveform

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def run_module(module, *arguments):
    return subprocess.run(
        [sys.executable, "-m", module, *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


# files written by ngspice 45

def test_ac_file_gives_complex_vectors():
    result = waveform.read(CASES / "ngspice45_ac.txt")
    assert result.scale_name == "frequency"
    assert list(result.vectors) == ["v(out)", "v(in)"]
    out = result.vector("v(out)")
    assert np.iscomplexobj(out)
    assert out[0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    # rc of 1 kohm and 1 nf
    expected = 1 / (1 + 2j * np.pi * result.scale * 1e-6)
    assert np.allclose(out, expected, rtol=1e-6)


def test_temperature_file():
    result = waveform.read(CASES / "ngspice45_temp.txt")
    assert result.scale_name == "temp-sweep"
    assert list(result.scale) == [-40.0, 22.5, 85.0]
    assert not np.iscomplexobj(result.vector())


def test_transient_file():
    result = waveform.read(CASES / "ngspice45_tran.txt")
    assert result.scale_name == "time"
    assert result.first_name() == "v(out)"
    assert result.scale[-1] == pytest.approx(3e-6)
    assert len(result.vector("v(in)")) == len(result.scale)


def test_stored_cases_match_ngspice(tmp_path):
    # a machine without ngspice fails here rather than skipping
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "ngspice45_rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "ngspice45_rc.sp"], cwd=tmp_path, capture_output=True, check=True)
    for name, stored in (("ac.txt", "ngspice45_ac.txt"), ("dc.txt", "ngspice45_temp.txt"), ("tran.txt", "ngspice45_tran.txt")):
        fresh = waveform.read(tmp_path / name)
        kept = waveform.read(CASES / stored)
        assert fresh.scale_name == kept.scale_name
        assert list(fresh.vectors) == list(kept.vectors)
        assert np.allclose(fresh.scale, kept.scale)
        for vector in kept.vectors:
            assert np.allclose(fresh.vector(vector), kept.vector(vector))


def test_write_and_read_back(tmp_path):
    scale = np.array([1.0, 10.0, 100.0])
    vectors = {"v(a)": np.array([1 + 2j, 3 - 4j, -5j]), "vdb(a)": np.array([-1.0, -2.0, -3.0])}
    waveform.write(tmp_path / "a.txt", "frequency", scale, vectors)
    result = waveform.read(tmp_path / "a.txt")
    assert np.allclose(result.vector("v(a)"), vectors["v(a)"])
    assert np.allclose(result.vector("vdb(a)"), vectors["vdb(a)"])


def test_unknown_vector():
    result = waveform.read(CASES / "ngspice45_tran.txt")
    with pytest.raises(MeasurementError, match="no vector"):
        result.vector("v(nothere)")


# files that must fail

BAD = {
    "empty": "",
    "blank_lines": "\n\n  \n",
    "header_only": " time v(out)\n",
    "no_header": " 0.0 1.0\n 1.0 2.0\n",
    "scale_only": " time\n 0.0\n 1.0\n",
    "text_field": " time v(out)\n 0.0 1.0\n 1.0 abc\n",
    "nan_field": " time v(out)\n 0.0 1.0\n 1.0 nan\n",
    "inf_field": " time v(out)\n 0.0 1.0\n 1.0 -inf\n",
    "ragged_row": " time v(out) v(in)\n 0.0 1.0 2.0\n 1.0 1.0\n 2.0 1.0 2.0\n",
    "extra_column": " time v(out)\n 0.0 1.0 2.0\n 1.0 1.0 2.0\n",
    "missing_column": " time v(out) v(in)\n 0.0 1.0\n 1.0 1.0\n",
    "equal_scale": " time v(out)\n 0.0 1.0\n 1.0 1.0\n 1.0 1.0\n",
    "falling_scale": " temp-sweep v(out)\n 85 1.0\n 27 1.0\n -40 1.0\n",
    "repeated_vector": " time v(a) v(b) v(a)\n 0 1 2 3\n 1 1 2 3\n",
    "separate_scales": " time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n",
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_file_raises(tmp_path, case):
    path = tmp_path / f"{case}.txt"
    path.write_text(BAD[case])
    with pytest.raises(MeasurementError):
        waveform.read(path)


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_file_fails_on_the_command_line(tmp_path, case):
    path = tmp_path / f"{case}.txt"
    path.write_text(BAD[case])
    result = run_module("pawl.waveform", path)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        waveform.read(tmp_path / "absent.txt")
    result = run_module("pawl.waveform", tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_directory_is_not_a_file(tmp_path):
    with pytest.raises(MeasurementError):
        waveform.read(tmp_path)


def test_command_line_summary():
    result = run_module("pawl.waveform", CASES / "ngspice45_ac.txt")
    assert result.returncode == 0
    assert "points = 7" in result.stdout.splitlines()
    assert "vectors = 2" in result.stdout.splitlines()
