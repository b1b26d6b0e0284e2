"""Supply rejection from an .ac run with a 1 V ac source on VDD."""

import argparse

import numpy as np

from . import MeasurementError, run, sweep
from .waveform import read, require_scale

FREQUENCY = 10e3


def psrr_db(frequency, response, at=FREQUENCY):
    """Return -20 log10 |Vout| at the frequency given, in dB.

    The response is complex, or a real magnitude in V (vm). The magnitude in dB
    is interpolated linearly in log frequency, and the frequency must lie
    inside the sweep.
    """
    frequency, response = sweep(frequency, response, "frequency", "response")
    if np.any(frequency <= 0):
        raise MeasurementError("the frequency must be positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(
            f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)"
        )
    if not np.iscomplexobj(response) and np.any(response < 0):
        raise MeasurementError("a real response must be a magnitude, and it holds a negative value")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasurementError("the response is zero at some frequency, so it has no level in dB")
    level = np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(magnitude))
    return -float(level)


def frequency_label(value):
    for divisor, suffix in ((1e9, "g"), (1e6, "meg"), (1e3, "k"), (1, "")):
        if value >= divisor:
            return f"{value / divisor:g}{suffix}".replace(".", "p")
    return f"{value:g}".replace(".", "p")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pawl.psrr",
        description="Supply rejection of a wrdata .ac run, in dB.",
    )
    parser.add_argument("file", help="wrdata file of an .ac run, 1 V ac on VDD")
    parser.add_argument("--vector", help="output vector (default: the first)")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="in Hz (default 10e3)")
    arguments = parser.parse_args(argv)

    def measure():
        waveform = read(arguments.file)
        require_scale(waveform, "frequency", arguments.file)
        name = arguments.vector or waveform.first_name()
        if name.startswith(("vdb(", "db(", "vp(", "ph(")):
            raise MeasurementError(f"{arguments.file}: {name!r} is not the output voltage or its magnitude")
        rejection = psrr_db(waveform.scale, waveform.vector(name), arguments.frequency)
        return [(f"psrr_{frequency_label(arguments.frequency)}_db", rejection)]

    return run(measure, parser.prog)


if __name__ == "__main__":
    raise SystemExit(main())
