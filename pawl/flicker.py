"""Flicker noise: seeded 1/f records for PWL sources, and a record's density near 1 kHz."""

import numpy as np

from . import MeasurementError, sweep

SEGMENT = 1e-3
BAND = (1e3, 4e3)
REFERENCE = 1e3


def record(density, step, count, seed, reference=REFERENCE):
    """Return count samples, step apart, of noise whose density is density (unit^2/Hz) at reference, falling as 1/f.

    The spectrum is shaped in one FFT of white Gaussian noise from the given seed, with nothing at DC.
    """
    if density <= 0 or step <= 0 or count < 16:
        raise MeasurementError("a flicker record needs a positive density and step and at least 16 samples")
    generator = np.random.default_rng(seed)
    white = np.fft.rfft(generator.standard_normal(count))
    frequency = np.fft.rfftfreq(count, step)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(density * reference / frequency[1:])
    # a unit white record carries a density of 2 step (one-sided), so it is scaled to one first
    return np.fft.irfft(white * shape / np.sqrt(2 * step), count)


def resample(time, values, step, start, end):
    """Return the means of values over the bins [start + k step, start + (k + 1) step) up to end."""
    time, values = sweep(time, values, "time", "values")
    if start < time[0] or end > time[-1] or end - start < 2 * step:
        raise MeasurementError(f"the record {start:g} s to {end:g} s is not inside the run")
    count = int(round((end - start) / step))
    edges = start + step * np.arange(count + 1)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    at_edges = np.interp(edges, time, integral)
    return np.diff(at_edges) / step


def spectrum(samples, step, segment=SEGMENT):
    """Return the frequencies and the one-sided density of a record, in unit^2/Hz.

    Welch's estimate with Hann windows of segment length, half overlapped, each with its linear trend
    removed.
    """
    samples = np.asarray(samples, dtype=float)
    length = int(round(segment / step))
    if len(samples) < length or length < 16:
        raise MeasurementError(f"the record of {len(samples)} samples is shorter than one segment of {length}")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds a value that is not finite")
    window = np.hanning(length)
    index = np.arange(length)
    spectra = []
    for first in range(0, len(samples) - length + 1, length // 2):
        piece = samples[first:first + length]
        piece = piece - np.polyval(np.polyfit(index, piece, 1), index)
        spectra.append(np.abs(np.fft.rfft(piece * window)) ** 2 * 2 * step / np.sum(window ** 2))
    return np.fft.rfftfreq(length, step), np.mean(spectra, axis=0)


def density_at(samples, step, band=BAND, segment=SEGMENT, reference=REFERENCE):
    """Return the one-sided density at reference of a record that falls as 1/f, in unit^2/Hz.

    f S(f) of the record's spectrum is averaged over the band and divided by the reference frequency.
    """
    frequency, density = spectrum(samples, step, segment)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise MeasurementError(f"the band {band[0]:g} to {band[1]:g} Hz holds fewer than two bins")
    return float(np.mean(frequency[inside] * density[inside]) / reference)


def reduction_db(density_low, density_high):
    """Return how far the chopped density lies below the unchopped one, in dB."""
    if not (density_low > 0 and density_high > 0):
        raise MeasurementError("both densities must be positive")
    return float(10 * np.log10(density_low / density_high))
