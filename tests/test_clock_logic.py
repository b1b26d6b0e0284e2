import pathlib

import pytest

from pawl import MeasurementError
from pawl.clock_logic import LEAST, counts

CASE = pathlib.Path(__file__).parent / "cases" / "clock_logic_tb.log"


def test_known_log():
    assert counts(CASE.read_text()) == {"phases": 58313, "restarts": 2295, "failures": 2}


def test_clean_log():
    text = CASE.read_text().replace("failures = 2", "failures = 0")
    assert counts(text)["failures"] == 0


@pytest.mark.parametrize("name", ["phases", "restarts", "failures"])
def test_missing_count(name):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(name))
    with pytest.raises(MeasurementError, match=f"0 lines of {name}"):
        counts(text)


def test_repeated_count():
    with pytest.raises(MeasurementError, match="2 lines of failures"):
        counts(CASE.read_text() + "failures = 0\n")


@pytest.mark.parametrize("value", ["-1", "x", "", "2.5"])
def test_garbled_count(value):
    text = CASE.read_text().replace("failures = 2", f"failures = {value}")
    with pytest.raises(MeasurementError):
        counts(text)


@pytest.mark.parametrize("name", sorted(LEAST))
def test_stopped_early(name):
    text = CASE.read_text()
    value = next(line for line in text.splitlines() if line.startswith(f"{name} = "))
    with pytest.raises(MeasurementError, match="fewer than"):
        counts(text.replace(value, f"{name} = {LEAST[name] - 1}"))
