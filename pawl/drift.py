"""Box-method drift of an output over a temperature sweep."""

import argparse

import numpy as np

from . import MeasurementError, run, sweep
from .waveform import read, require_real, require_scale

LOW = -40.0
HIGH = 85.0
REFERENCE = 27.0
REACH = 0.01
GAP = 12.5


def box_drift(temperature, voltage, low=LOW, high=HIGH, reference=REFERENCE, reach=REACH, gap=GAP):
    """Return (Vmax - Vmin) / (V(reference) (high - low)) in ppm/C.

    Only the points from low to high count. The sweep must reach both ends
    within reach degrees, with no two neighbouring points more than gap
    degrees apart between them, and V(reference) is interpolated linearly.
    """
    temperature, voltage = sweep(temperature, voltage, "temperature", "voltage")
    if temperature[0] > low + reach:
        raise MeasurementError(f"the sweep starts at {temperature[0]:g} C and does not reach {low:g} C")
    if temperature[-1] < high - reach:
        raise MeasurementError(f"the sweep ends at {temperature[-1]:g} C and does not reach {high:g} C")

    inside = (temperature >= low - reach) & (temperature <= high + reach)
    widest = float(np.max(np.diff(temperature[inside]))) if np.count_nonzero(inside) > 1 else high - low
    if widest > gap:
        raise MeasurementError(
            f"the sweep leaves {widest:g} C between two points, more than {gap:g} C, so a bow between them is missed"
        )
    span = voltage[inside]
    at_reference = float(np.interp(reference, temperature, voltage))
    if at_reference == 0:
        raise MeasurementError(f"the output is zero at {reference:g} C")
    return (span.max() - span.min()) / (abs(at_reference) * (high - low)) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pawl.drift",
        description="Box drift of a wrdata temperature sweep, in ppm/C.",
    )
    parser.add_argument("file", help="wrdata file of a .dc temp sweep")
    parser.add_argument("--vector", help="vector to measure (default: the first)")
    arguments = parser.parse_args(argv)

    def measure():
        waveform = read(arguments.file)
        require_scale(waveform, "temp-sweep", arguments.file)
        name = arguments.vector or waveform.first_name()
        voltage = require_real(waveform.vector(name), name, arguments.file)
        return [("box_ppm_per_c", box_drift(waveform.scale, voltage))]

    return run(measure, parser.prog)


if __name__ == "__main__":
    raise SystemExit(main())
