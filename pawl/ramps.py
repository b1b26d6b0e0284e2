"""Power-up over supply ramps of every speed, and recovery from brown-outs, one record a case."""

import argparse
import pathlib

import numpy as np

from . import MeasurementError, run, sweep
from .settling import LOW_VDD, low_supply_peak, overshoot, settle
from .waveform import read, require_real, require_scale

# each case and the moment its settling counts from: the ramp's start, the source passing
# LEVEL_V (or its own final value where that is lower), or the source's return after a dropout
CASES = (
    ("ramp_1us", "start"),
    ("ramp_100us", "level"),
    ("ramp_1ms", "level"),
    ("ramp_10ms", "level"),
    ("drop_1v2", "return"),
    ("drop_0v9", "return"),
)
VECTORS = ("v(vref)", "v(vdd)", "v(supply)")
LEVEL_V = 1.62
EXPECTED_V = 1.0
RISE = 1e-6
STILL = 1e-3


def _rising(time, values, threshold, after=0):
    """Return the first time at or after index after that values reach threshold, interpolated."""
    above = np.flatnonzero(values[after:] >= threshold)
    if len(above) == 0:
        return None
    index = after + above[0]
    if index == 0 or values[index - 1] >= threshold:
        return float(time[index])
    share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def reference_time(time, supply, how):
    """Return the time in s from which a case's settling counts."""
    time, supply = sweep(time, supply, "time", "supply")
    final = float(supply[-1])
    if final <= LEVEL_V / 2:
        raise MeasurementError(f"the supply ends at {final:g} V, so the record holds no power-up")
    if how == "start":
        half = _rising(time, supply, final / 2)
        if half is None or supply[0] > STILL:
            raise MeasurementError("the supply does not ramp up from zero")
        still = np.flatnonzero(supply[: np.searchsorted(time, half)] <= supply[0] + STILL)
        return float(time[still[-1]])
    if how == "level":
        if supply[0] > STILL:
            raise MeasurementError("the supply does not ramp up from zero")
        crossing = _rising(time, supply, min(LEVEL_V, final) * (1 - RISE))
        if crossing is None:
            raise MeasurementError(f"the supply never reaches {min(LEVEL_V, final):g} V")
        return crossing
    if how == "return":
        lowest = int(np.argmin(supply))
        if supply[lowest] > final * (1 - STILL) or abs(supply[0] - final) > STILL:
            raise MeasurementError("the supply does not drop out from its final value")
        back = _rising(time, supply, final * (1 - RISE), after=lowest)
        if back is None:
            raise MeasurementError("the supply never returns to its final value")
        return back
    raise ValueError(f"unknown reference {how!r}")


def case_figures(time, vref, vdd, supply, how, level=EXPECTED_V):
    """Return (settling in us, overshoot in %, highest VREF while VDD is low or None) of one case."""
    start = reference_time(time, supply, how)
    settling, final = settle(time, vref, start, float(time[-1]), level=level)
    # VREF at low VDD counts from the source's last low point, where the power-up begins
    rising = float(time[np.flatnonzero(supply <= np.min(supply) + STILL)[-1]])
    return settling, overshoot(float(np.max(vref)), final), low_supply_peak(time, vref, vdd, start=rising)


def measure(folder, cases=CASES):
    folder = pathlib.Path(folder)
    settles, overshoots, lows, lines = [], [], [], []
    for name, how in cases:
        path = folder / f"ramps_{name}.data"
        waveform = read(path)
        require_scale(waveform, "time", path)
        vref, vdd, supply = (require_real(waveform.vector(vector), vector, path) for vector in VECTORS)
        try:
            settling, over, low = case_figures(waveform.scale, vref, vdd, supply, how)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
        settles.append(settling)
        overshoots.append(over)
        if low is not None:
            lows.append(low)
        lines += [(f"settle_{name}_us", settling), (f"overshoot_{name}_pct", over)]
    if not lows:
        raise MeasurementError(f"no record of {folder} holds VDD under {LOW_VDD:g} V")
    return [("overshoot_pct", max(overshoots)), ("settle_us", max(settles)), ("low_vdd_v", max(lows))] + lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pawl.ramps",
        description="Worst overshoot, settling and VREF at low VDD over the ramps bench's records.",
    )
    parser.add_argument("folder", help="run folder holding ramps_CASE.data for every case")
    arguments = parser.parse_args(argv)
    return run(lambda: measure(arguments.folder), parser.prog)


if __name__ == "__main__":
    raise SystemExit(main())
