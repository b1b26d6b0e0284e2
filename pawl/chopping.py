"""Chopped outputs measured over whole chopping periods."""

import argparse

import numpy as np

from . import MeasurementError, run, sweep
from .waveform import read, require_real, require_scale

LEAST_PERIODS = 4
PERIOD_SPREAD = 0.01


def rising_edges(time, phase, threshold):
    """Return the times at which the phase rises through threshold, interpolated between samples."""
    time, phase = sweep(time, phase, "time", "phase")
    above = phase > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    share = (threshold - phase[index]) / (phase[index + 1] - phase[index])
    return time[index] + share * (time[index + 1] - time[index])


def whole_periods(edges, start, end, least=LEAST_PERIODS):
    """Return the rising edges that bound the whole periods inside [start, end].

    Every period in the window must be the same to within PERIOD_SPREAD, so that a window that still
    holds the divider's first, longer periods or a stopped phase is refused.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= end)]
    if len(inside) < least + 1:
        raise MeasurementError(f"the window {start:g} s to {end:g} s holds {max(len(inside) - 1, 0)} whole "
                               f"chopping periods, {least} are needed")
    periods = np.diff(inside)
    if periods.max() > (1 + PERIOD_SPREAD) * periods.min():
        raise MeasurementError(f"the chopping period runs from {periods.min():.4g} s to {periods.max():.4g} s "
                               f"in the window {start:g} s to {end:g} s")
    return inside


def _piece(time, values, start, end):
    inside = (time > start) & (time < end)
    piece_time = np.concatenate(([start], time[inside], [end]))
    piece_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return piece_time, piece_values


def average(time, values, edges):
    """Return the time average of values from the first to the last edge."""
    time, values = sweep(time, values, "time", "values")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the chopping periods are not inside the run")
    piece_time, piece_values = _piece(time, values, edges[0], edges[-1])
    return float(np.trapezoid(piece_values, piece_time) / (edges[-1] - edges[0]))


def ripple(time, values, edges):
    """Return the largest peak-to-peak swing within one chopping period, over the periods between the edges.

    Each period is taken alone, so that what is left of the settling adds only its change over one period.
    """
    time, values = sweep(time, values, "time", "values")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the chopping periods are not inside the run")
    swings = []
    for start, end in zip(edges[:-1], edges[1:]):
        _, piece_values = _piece(time, values, start, end)
        swings.append(piece_values.max() - piece_values.min())
    return float(max(swings))


def offset_gain(output_high, output_low, injected_high, injected_low):
    """Return the change of the output over the change of the injected offset, in V/V."""
    if injected_high == injected_low:
        raise MeasurementError("both runs inject the same offset, so no gain follows")
    return (output_high - output_low) / (injected_high - injected_low)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Average of a chopped output over whole chopping periods.")
    parser.add_argument("data", help="wrdata file of a tran run")
    parser.add_argument("--vector", required=True)
    parser.add_argument("--phase", required=True, help="the chopping phase, whose rising edges bound the periods")
    parser.add_argument("--vdd", type=float, required=True, help="the phase's high level; edges are taken at half of it")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--end", type=float, required=True)
    parser.add_argument("--name", required=True, help="the figure's name")
    arguments = parser.parse_args(argv)

    def measure():
        waveform = read(arguments.data)
        require_scale(waveform, "time", arguments.data)
        values = require_real(waveform.vector(arguments.vector), arguments.vector, arguments.data)
        phase = require_real(waveform.vector(arguments.phase), arguments.phase, arguments.data)
        edges = whole_periods(rising_edges(waveform.scale, phase, arguments.vdd / 2), arguments.start, arguments.end)
        return [(arguments.name, average(waveform.scale, values, edges))]

    return run(measure, "pawl.chopping")


if __name__ == "__main__":
    raise SystemExit(main())
