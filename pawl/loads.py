"""Phase margin, load regulation and load step of the output buffer over its loads."""

import argparse
import pathlib

import numpy as np

from . import MeasurementError, run, sweep
from .waveform import read, require_real, require_scale

LOADS = ("open", "10p", "50p", "100p", "1n")
CURRENTS = ("sink", "idle", "source")
SUNK_UA = {"sink": 10.0, "idle": 0.0, "source": -100.0}
SIGNED_OFF = ("open", "10p", "50p")
SINK_RISE = 10e-3
STEP_START = 5e-6
STEP_BAND = 1e-3


def loop_gain(probe_voltage, probe_current):
    """Return frequency and loop gain from the two runs of the double injection.

    The first run holds the probe's voltage run (v(driver), v(driven)) and the
    second its current run (i(vprobe)), over the same frequencies.
    """
    require_scale(probe_voltage, "frequency", "voltage run")
    require_scale(probe_current, "frequency", "current run")
    frequency = probe_voltage.scale
    if len(frequency) != len(probe_current.scale) or np.any(frequency != probe_current.scale):
        raise MeasurementError("the voltage and current runs do not share their frequencies")
    driver = probe_voltage.vector("v(driver)")
    driven = probe_voltage.vector("v(driven)")
    current = probe_current.vector("i(vprobe)")
    if np.any(driven == 0) or np.any(current == 0):
        raise MeasurementError("the probe's driven voltage or current is zero at some frequency")
    voltage_ratio = -driver / driven
    current_ratio = (1 + current) / -current
    gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return sweep(frequency, gain, "frequency", "loop gain")


def margins(frequency, gain):
    """Return the phase margin at every 0 dB crossing of a loop gain, in degrees.

    The loop must have more than unity gain and a phase within 45 degrees of zero
    at its first frequency, and cross 0 dB at least once.
    """
    frequency, gain = sweep(frequency, gain, "frequency", "loop gain")
    if np.any(gain == 0):
        raise MeasurementError("the loop gain is zero at some frequency")
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if level[0] <= 0:
        raise MeasurementError(f"the loop gain starts at {level[0]:.1f} dB, not above unity")
    if abs(phase[0]) > 45:
        raise MeasurementError(f"the loop gain starts at {phase[0]:.1f} degrees, not near zero")
    above = level > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise MeasurementError("the loop gain never falls to 0 dB inside the sweep")
    result = []
    for index in crossings:
        fraction = level[index] / (level[index] - level[index + 1])
        at = phase[index] + fraction * (phase[index + 1] - phase[index])
        result.append(180 + at)
    return result


def load_regulation(sunk, voltage):
    """Return the output's change from 10 uA sunk to 100 uA sourced, in mV."""
    sunk, voltage = sweep(sunk, voltage, "current", "output")
    for end in (-100e-6, 10e-6):
        if not sunk[0] <= end <= sunk[-1]:
            raise MeasurementError(f"the sweep does not reach {end * 1e6:g} uA")
    change = np.interp(10e-6, sunk, voltage) - np.interp(-100e-6, sunk, voltage)
    return abs(change) * 1e3


def sink_limit(sunk, voltage):
    """Return the current sunk at which the output has risen 10 mV over its unloaded level, in uA."""
    sunk, voltage = sweep(sunk, voltage, "current", "output")
    if not sunk[0] <= 0 < sunk[-1]:
        raise MeasurementError("the sweep does not run from no load into sinking")
    rise = voltage - np.interp(0.0, sunk, voltage)
    beyond = np.nonzero((sunk > 0) & (rise > SINK_RISE))[0]
    if len(beyond) == 0:
        raise MeasurementError(f"the output holds up to the sweep's end at {sunk[-1] * 1e6:g} uA sunk")
    index = beyond[0]
    fraction = (SINK_RISE - rise[index - 1]) / (rise[index] - rise[index - 1])
    return (sunk[index - 1] + fraction * (sunk[index] - sunk[index - 1])) * 1e6


def load_step(time, voltage, start=STEP_START):
    """Return the dip in mV and the time to stay within 1 mV of the final level in us.

    The step must start inside the run, and the last tenth of what follows it
    must already lie within the band, so that the final level is settled.
    """
    time, voltage = sweep(time, voltage, "time", "output")
    if not time[0] < start < time[-1]:
        raise MeasurementError(f"the step at {start:g} s is not inside the run")
    before = np.interp(start, time, voltage)
    after = time >= start
    final = voltage[-1]
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    if np.any(np.abs(voltage[tail] - final) > STEP_BAND / 4):
        raise MeasurementError("the output has not settled by the end of the run")
    dip = (before - np.min(voltage[after])) * 1e3
    outside = np.nonzero(after & (np.abs(voltage - final) > STEP_BAND))[0]
    recovery = 0.0 if len(outside) == 0 else time[outside[-1] + 1] - start
    return dip, recovery * 1e6


def measure(folder):
    folder = pathlib.Path(folder)
    lines = []
    worst = {}
    for load_index, load in enumerate(LOADS):
        for current_index, current in enumerate(CURRENTS):
            case = f"{load_index}_{current_index}"
            frequency, gain = loop_gain(
                read(folder / f"loop_v_{case}.data"), read(folder / f"loop_i_{case}.data")
            )
            least = min(margins(frequency, gain))
            worst[load, current] = least
            lines.append((f"pm_{load}_{current}_deg", least))

    lines.append(("pm_min_deg", min(worst[load, current] for load in SIGNED_OFF for current in CURRENTS)))
    for load in ("10p", "100p", "1n"):
        lines.append((f"pm_{load}_min_deg", min(worst[load, current] for current in CURRENTS)))

    path = folder / "loads_dc.data"
    static = read(path)
    require_scale(static, "i-sweep", path)
    output = require_real(static.vector("v(driver)"), "v(driver)", path)
    lines.append(("dv_load_mv", load_regulation(static.scale, output)))
    lines.append(("sink_max_ua", sink_limit(static.scale, output)))
    names = list(static.vectors)
    if len(names) != 2:
        raise MeasurementError(f"{path}: the output and the output device's current are needed")
    device = np.abs(require_real(static.vector(names[1]), names[1], path))
    lines.append(("output_device_sinking_ua", float(np.interp(10e-6, static.scale, device)) * 1e6))

    path = folder / "loads_step.data"
    step = read(path)
    require_scale(step, "time", path)
    dip, recovery = load_step(step.scale, require_real(step.vector("v(driver)"), "v(driver)", path))
    lines.append(("step_dip_mv", dip))
    lines.append(("step_recover_us", recovery))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pawl.loads",
        description="Margins, regulation and load step of the buffer_loads bench.",
    )
    parser.add_argument("folder", help="the run's folder, with the bench's wrdata files")
    arguments = parser.parse_args(argv)
    return run(lambda: measure(arguments.folder), parser.prog)


if __name__ == "__main__":
    raise SystemExit(main())
