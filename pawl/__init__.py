"""Measurements on ngspice results that .meas cannot make."""

import sys


class MeasurementError(ValueError):
    """Raised when an input cannot give the measurement asked for."""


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
