"""Measurements on ngspice results that .meas cannot make."""

import sys

import numpy as np


class MeasurementError(ValueError):
    """Raised when an input cannot give the measurement asked for."""


def sweep(scale, values, scale_name, values_name):
    """Return the two as arrays, after the checks every measurement needs of a sweep."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values) if np.iscomplexobj(values) else np.asarray(values, dtype=float)
    if scale.shape != values.shape or scale.ndim != 1:
        raise MeasurementError(f"{scale_name} and {values_name} must be vectors of one length")
    if len(scale) < 2:
        raise MeasurementError("the run needs at least two points")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasurementError("the run holds a value that is not finite")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"the {scale_name} does not increase")
    return scale, values


def run(main, program):
    """Run a command-line entry, turning input errors into exit status 1."""
    try:
        lines = main()
    except (MeasurementError, OSError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.8g}")
    return 0
