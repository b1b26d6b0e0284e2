"""Settling of an output after a supply ramp, one window a ramp."""

import argparse

import numpy as np

from . import MeasurementError, run, sweep
from .waveform import read, require_real, require_scale

TOLERANCE = 0.01
QUIET_FRACTION = 0.1
QUIET_SHARE = 0.25
LEVEL_SHARE = 0.1
LOW_VDD = 0.8


def _window(time, voltage, start, end):
    """Return (start, end, times, voltages) of one window, its ends interpolated.

    The window must lie inside the run, up to a rounding slack at its ends, and
    its start and end are clipped to the run. The last voltage is the output at
    the window end.
    """
    time, voltage = sweep(time, voltage, "time", "voltage")
    if not end > start:
        raise MeasurementError(f"the window ends at {end:g} s, not after its start at {start:g} s")
    # a window given in round figures may miss the run's own end by rounding
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasurementError(
            f"the window {start:g} s to {end:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)"
        )
    start = max(start, time[0])
    end = min(end, time[-1])
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_voltage = np.concatenate(
        ([np.interp(start, time, voltage)], voltage[inside], [np.interp(end, time, voltage)])
    )
    return start, end, window_time, window_voltage


def settle(time, voltage, start, end, tolerance=TOLERANCE, level=None):
    """Return (settling time in us, final value in V) for one window.

    The final value is the output at the end of the window. The settling time
    runs from start to the last time in the window at which the output lies
    more than tolerance |final| from it, found by linear interpolation between
    samples. Given the level that the output should reach, a final value more
    than LEVEL_SHARE of it away is an output that never entered its band.
    """
    start, end, window_time, window_voltage = _window(time, voltage, start, end)
    final = float(window_voltage[-1])
    band = tolerance * abs(final)
    if band == 0:
        raise MeasurementError(f"the output is zero at {end:g} s, so it has no settling band")
    if level is not None and abs(final - level) > LEVEL_SHARE * abs(level):
        raise MeasurementError(
            f"the output ends at {final:.6g} V in the window {start:g} s to {end:g} s, so it never enters "
            f"its band about {level:g} V"
        )
    error = window_voltage - final

    quiet = window_time >= end - QUIET_FRACTION * (end - start)
    if np.any(np.abs(error[quiet]) > QUIET_SHARE * band):
        worst = float(np.max(np.abs(error[quiet])))
        raise MeasurementError(
            f"the output still moves in the last {QUIET_FRACTION:.0%} of the window "
            f"{start:g} s to {end:g} s ({worst:.3g} V from its final {final:.6g} V)"
        )

    outside = np.flatnonzero(np.abs(error) > band)
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    # the last point outside is never the window end, whose error is zero
    edge = band if error[last] > 0 else -band
    share = (error[last] - edge) / (error[last] - error[last + 1])
    crossing = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return (crossing - start) * 1e6, final


def peak(time, voltage, start, end):
    """Return the highest output in V within one window, its ends interpolated.

    The window end is part of the window, so the peak is never below the
    final value that settle() gives for the same window.
    """
    _, _, _, window_voltage = _window(time, voltage, start, end)
    return float(np.max(window_voltage))


def fall(time, voltage, start, end):
    """Return the largest drop in V of the output below its highest value so far, within one window.

    An output that rises once gives zero; a pulse that comes back down gives its height.
    """
    _, _, _, window_voltage = _window(time, voltage, start, end)
    return float(np.max(np.maximum.accumulate(window_voltage) - window_voltage))


def low_supply_peak(time, voltage, supply, threshold=LOW_VDD, start=None, end=None):
    """Return the highest output in V at the samples in [start, end] where the supply lies under threshold.

    Start is the beginning of a power-up and end the end of its window, so the output's decay while
    the supply falls through the threshold at a later dropout does not count. Returns None where no
    sample qualifies.
    """
    time, voltage = sweep(time, voltage, "time", "voltage")
    _, supply = sweep(time, supply, "time", "supply")
    low = supply < threshold
    if start is not None:
        low &= time >= start
    if end is not None:
        low &= time <= end
    if not np.any(low):
        return None
    return float(np.max(voltage[low]))


def overshoot(top, final):
    """Return the overshoot in percent of |final| of a peak top over a final value."""
    if final == 0:
        raise MeasurementError("the final value is zero, so it has no overshoot in percent")
    return 100.0 * (top - final) / abs(final)


def _check_windows(starts, ends):
    if len(starts) == 0 or len(starts) != len(ends):
        raise MeasurementError(f"{len(starts)} starts and {len(ends)} ends do not make windows")
    for index in range(1, len(starts)):
        if starts[index] < ends[index - 1]:
            raise MeasurementError(
                f"window {index + 1} starts at {starts[index]:g} s, before window {index} ends"
            )


def settle_windows(time, voltage, starts, ends, tolerance=TOLERANCE, level=None):
    """Settle every window in order; windows must not overlap."""
    _check_windows(starts, ends)
    return [settle(time, voltage, start, end, tolerance, level) for start, end in zip(starts, ends)]


def peak_windows(time, voltage, starts, ends):
    """Peak of every window in order; windows must not overlap."""
    _check_windows(starts, ends)
    return [peak(time, voltage, start, end) for start, end in zip(starts, ends)]


def fall_windows(time, voltage, starts, ends):
    """Largest fall of every window in order; windows must not overlap."""
    _check_windows(starts, ends)
    return [fall(time, voltage, start, end) for start, end in zip(starts, ends)]


def _times(text):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of times") from None
    if not all(np.isfinite(values)):
        raise argparse.ArgumentTypeError(f"{text!r} holds a time that is not finite")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pawl.settling",
        description="Settling time, final value, peak, overshoot and largest fall of a wrdata transient, "
        "one window a ramp.",
    )
    parser.add_argument("file", help="wrdata file of a .tran run")
    parser.add_argument("--starts", type=_times, required=True, help="ramp starts in s, comma-separated")
    parser.add_argument("--ends", type=_times, required=True, help="window ends in s, comma-separated")
    parser.add_argument("--vector", help="output vector (default: the first)")
    parser.add_argument("--level", type=float, help="level in V that every window's output must reach")
    parser.add_argument("--supply", help="supply vector; prints the highest output while it is under 0.8 V inside a window")
    arguments = parser.parse_args(argv)

    def measure():
        waveform = read(arguments.file)
        require_scale(waveform, "time", arguments.file)
        name = arguments.vector or waveform.first_name()
        voltage = require_real(waveform.vector(name), name, arguments.file)
        settled = settle_windows(waveform.scale, voltage, arguments.starts, arguments.ends, level=arguments.level)
        peaks = peak_windows(waveform.scale, voltage, arguments.starts, arguments.ends)
        falls = fall_windows(waveform.scale, voltage, arguments.starts, arguments.ends)
        lines = []
        for (settling, final), top, drop in zip(settled, peaks, falls):
            lines.append(("settle_us", settling))
            lines.append(("vout_end_v", final))
            lines.append(("vout_peak_v", top))
            lines.append(("overshoot_pct", overshoot(top, final)))
            lines.append(("vout_fall_v", drop))
        if arguments.supply:
            supply = require_real(waveform.vector(arguments.supply), arguments.supply, arguments.file)
            tops = [
                low_supply_peak(waveform.scale, voltage, supply, start=start, end=end)
                for start, end in zip(arguments.starts, arguments.ends)
            ]
            tops = [top for top in tops if top is not None]
            if not tops:
                raise MeasurementError(f"{arguments.file}: {arguments.supply} never lies under {LOW_VDD:g} V")
            lines.append(("low_vdd_v", max(tops)))
        return lines

    return run(measure, parser.prog)


if __name__ == "__main__":
    raise SystemExit(main())
