import numpy as np
import pytest

from pawl import MeasurementError, model_bench

CELSIUS = model_bench.CELSIUS


def fake_runs(monkeypatch, chopped_offset, gain_per_volt):
    """OUT's drift as an integrator would give it: proportional to the input's distance from the offset."""
    def run(bench, arm, bias, swept, vdd, name, temperature, step):
        start = float(np.interp(temperature, CELSIUS, swept))
        return gain_per_volt * (start + step - chopped_offset(temperature))
    monkeypatch.setattr(model_bench, "ota_chopped_run", run)


def test_offset_where_the_drift_stops(monkeypatch):
    swept = 200e-6 + 1e-6 * (CELSIUS - 27)
    fake_runs(monkeypatch, lambda celsius: 450e-6 - 2e-6 * (celsius - 27), 1e3)
    found = model_bench.ota_chopped(None, None, None, swept, 1.8)
    assert found == pytest.approx([450e-6 + 134e-6, 450e-6, 450e-6 - 116e-6], abs=1e-9)


def test_offset_below_the_swept_one(monkeypatch):
    swept = np.full(len(CELSIUS), 300e-6)
    fake_runs(monkeypatch, lambda celsius: -100e-6, 5e2)
    found = model_bench.ota_chopped(None, None, None, swept, 1.8)
    assert found == pytest.approx([-100e-6] * 3, abs=1e-9)


def test_a_drift_falling_with_the_step_fails(monkeypatch):
    fake_runs(monkeypatch, lambda celsius: 0.0, -1e3)
    with pytest.raises(MeasurementError):
        model_bench.ota_chopped(None, None, None, np.zeros(len(CELSIUS)), 1.8)
