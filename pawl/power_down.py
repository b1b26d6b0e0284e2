"""Supply current and output while EN is low, and the wake after EN rises, from the power_down bench."""

import argparse
import pathlib

import numpy as np

from . import MeasurementError, run, sweep
from .ramps import reference_time
from .settling import overshoot, peak, settle
from .waveform import read, require_real, require_scale

VECTORS = ("v(vref)", "v(en)", "v(supply)", "i(vsupply)")
EXPECTED_V = 1.0
# EN is read as a logic level only once the supply can carry one
LIVE_V = 0.3
OFF_DELAY = 10e-6
# the off current is averaged from 70% to 95% of the off period, after the nodes have discharged
# and clear of EN's rise
OFF_WINDOW = (0.7, 0.95)
# a wake window ends this long before the next fall of EN
GUARD = 1e-6


def edges(time, en, supply):
    """Return (EN high at the first live sample, [(time, rising), ...]) with EN read against half the supply."""
    time, en = sweep(time, en, "time", "EN")
    _, supply = sweep(time, supply, "time", "supply")
    live = np.flatnonzero(supply > LIVE_V)
    if len(live) < 2:
        raise MeasurementError(f"the supply never passes {LIVE_V:g} V, so EN has no logic level")
    time, margin = time[live[0]:], (en - supply / 2)[live[0]:]
    high = margin > 0
    found = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        share = margin[index] / (margin[index] - margin[index + 1])
        found.append((float(time[index] + share * (time[index + 1] - time[index])), bool(high[index + 1])))
    return bool(high[0]), found


def average(time, values, start, end):
    """Return the time average of values over [start, end], its ends interpolated."""
    time, values = sweep(time, values, "time", "values")
    if not (time[0] <= start < end <= time[-1]):
        raise MeasurementError(f"the window {start:g} s to {end:g} s is not inside the run")
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum(np.diff(window_time) * (window_values[1:] + window_values[:-1]) / 2) / (end - start))


def off_figures(time, vref, current, fall, rise):
    """Return (supply current in uA, |VREF| in mV OFF_DELAY after the fall) of one off period.

    The source's current i(vsupply) is negative while it delivers, so the supply current is its negative.
    """
    if rise - fall <= OFF_DELAY:
        raise MeasurementError(f"EN is low for {(rise - fall) * 1e6:.3g} us, too short to read the off state")
    start, end = (fall + share * (rise - fall) for share in OFF_WINDOW)
    supply_ua = -average(time, current, start, end) * 1e6
    _, vref = sweep(time, vref, "time", "VREF")
    return supply_ua, abs(float(np.interp(fall + OFF_DELAY, time, vref))) * 1e3


def wake_figures(time, vref, rise, end, start=None):
    """Return (wake in us, overshoot in %) of VREF from EN's rise to end.

    The wake counts from start where one is given (a supply still ramping), else from the rise; the
    overshoot is the highest VREF from the rise over VREF at end.
    """
    begin = rise if start is None else max(rise, start)
    wake, final = settle(time, vref, begin, end, level=EXPECTED_V)
    return wake, overshoot(peak(time, vref, rise, end), final)


def steady_case(waveform, path):
    """Figures of the steady record: EN falls, rises, falls for a short pulse and rises again."""
    time = waveform.scale
    vref, en, supply, current = (require_real(waveform.vector(name), name, path) for name in VECTORS)
    high, found = edges(time, en, supply)
    pattern = [rising for _, rising in found]
    if not high or pattern != [False, True, False, True]:
        raise MeasurementError(f"EN must start high and fall, rise, fall and rise ({len(found)} edges found)")
    (fall1, _), (rise1, _), (fall2, _), (rise2, _) = found
    off_ua, off_vref_mv = off_figures(time, vref, current, fall1, rise1)
    wake_off, over_off = wake_figures(time, vref, rise1, fall2 - GUARD)
    wake_pulse, over_pulse = wake_figures(time, vref, rise2, float(time[-1]))
    return off_ua, off_vref_mv, {"off": (wake_off, over_off), "pulse": (wake_pulse, over_pulse)}


def ramp_case(waveform, path):
    """Figures of the ramp record: EN low from zero, rising part-way up the supply ramp.

    The wake counts from the later of EN's rise and the supply passing 1.62 V (or its own final value).
    """
    time = waveform.scale
    vref, en, supply = (require_real(waveform.vector(name), name, path) for name in VECTORS[:3])
    high, found = edges(time, en, supply)
    if high or [rising for _, rising in found] != [True]:
        raise MeasurementError(f"EN must start low and rise once ({len(found)} edges found)")
    rise = found[0][0]
    return wake_figures(time, vref, rise, float(time[-1]), start=reference_time(time, supply, "level"))


def _record(folder, name):
    path = pathlib.Path(folder) / f"power_down_{name}.data"
    waveform = read(path)
    require_scale(waveform, "time", path)
    return waveform, path


def measure(folder):
    steady, steady_path = _record(folder, "steady")
    ramp, ramp_path = _record(folder, "ramp")
    try:
        off_ua, off_vref_mv, cases = steady_case(steady, steady_path)
    except MeasurementError as error:
        raise MeasurementError(f"{steady_path}: {error}") from None
    try:
        cases["ramp"] = ramp_case(ramp, ramp_path)
    except MeasurementError as error:
        raise MeasurementError(f"{ramp_path}: {error}") from None
    lines = [("off_ua", off_ua), ("off_vref_mv", off_vref_mv),
             ("wake_us", max(wake for wake, _ in cases.values())),
             ("overshoot_pct", max(over for _, over in cases.values()))]
    for name, (wake, over) in cases.items():
        lines += [(f"wake_{name}_us", wake), (f"overshoot_{name}_pct", over)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pawl.power_down",
        description="Supply current and VREF while EN is low, worst wake and overshoot over the power_down records.",
    )
    parser.add_argument("folder", help="run folder holding power_down_steady.data and power_down_ramp.data")
    arguments = parser.parse_args(argv)
    return run(lambda: measure(arguments.folder), parser.prog)


if __name__ == "__main__":
    raise SystemExit(main())
