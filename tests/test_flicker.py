"""Seeded flicker records and the density of a record near 1 kHz."""

import numpy as np
import pytest

from pawl import MeasurementError, flicker

STEP = 2e-6
DENSITY = (50e-9) ** 2


def test_record_carries_its_density_at_1_khz():
    samples = flicker.record(DENSITY, STEP, 1000, seed=1)
    estimates = [flicker.density_at(flicker.record(DENSITY, STEP, 1000, seed=seed), STEP) for seed in range(1, 41)]
    assert np.mean(estimates) == pytest.approx(DENSITY, rel=0.15)
    assert len(samples) == 1000


def test_one_short_record_lands_within_a_factor_of_2():
    for seed in (3, 7, 11):
        estimate = flicker.density_at(flicker.record(DENSITY, STEP, 1000, seed=seed), STEP)
        assert DENSITY / 2 < estimate < DENSITY * 2


def test_density_follows_the_square_of_the_amplitude():
    samples = flicker.record(DENSITY, STEP, 1000, seed=5)
    assert flicker.density_at(2 * samples, STEP) == pytest.approx(4 * flicker.density_at(samples, STEP), rel=1e-9)


def test_a_seed_repeats_its_record():
    assert np.array_equal(flicker.record(DENSITY, STEP, 500, seed=9), flicker.record(DENSITY, STEP, 500, seed=9))
    assert not np.array_equal(flicker.record(DENSITY, STEP, 500, seed=9), flicker.record(DENSITY, STEP, 500, seed=10))


def test_an_offset_and_a_slow_ramp_add_nothing():
    samples = flicker.record(DENSITY, STEP, 1000, seed=2)
    ramp = 0.7 + 1e-3 * np.arange(1000) / 1000
    assert flicker.density_at(samples + ramp, STEP) == pytest.approx(flicker.density_at(samples, STEP), rel=0.05)


def test_resample_takes_bin_means():
    time = np.linspace(0, 10e-6, 1001)
    means = flicker.resample(time, 3 * time, 2e-6, 0, 10e-6)
    assert np.allclose(means, 3 * np.array([1e-6, 3e-6, 5e-6, 7e-6, 9e-6]))


def test_resample_refuses_a_window_outside_the_run():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        flicker.resample(time, time, 2e-6, 0, 12e-6)


@pytest.mark.parametrize(("low", "high", "expected"), [(1e-14, 1e-15, 10.0), (1e-15, 1e-14, -10.0), (4e-14, 1e-14, 6.0206)])
def test_reduction_in_either_order(low, high, expected):
    assert flicker.reduction_db(low, high) == pytest.approx(expected, abs=1e-3)


def test_reduction_needs_two_densities():
    with pytest.raises(MeasurementError):
        flicker.reduction_db(1e-14, 0)
    with pytest.raises(MeasurementError):
        flicker.reduction_db(float("nan"), 1e-14)


def test_a_short_or_broken_record_fails():
    with pytest.raises(MeasurementError):
        flicker.density_at(np.zeros(100), STEP)
    samples = flicker.record(DENSITY, STEP, 1000, seed=4)
    samples[10] = np.nan
    with pytest.raises(MeasurementError):
        flicker.density_at(samples, STEP)


@pytest.mark.parametrize(("density", "step", "count"), [(0, STEP, 1000), (-DENSITY, STEP, 1000), (DENSITY, 0, 1000),
                                                        (DENSITY, STEP, 8)])
def test_a_record_refuses_a_density_step_or_length_it_cannot_give(density, step, count):
    with pytest.raises(MeasurementError):
        flicker.record(density, step, count, seed=1)


def test_a_band_without_two_bins_fails():
    samples = flicker.record(DENSITY, STEP, 1000, seed=6)
    with pytest.raises(MeasurementError, match="band"):
        flicker.density_at(samples, STEP, band=(1e3, 1.5e3))
