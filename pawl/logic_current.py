"""Supply current of the clock logic at transistor level, from the flow's netlist.

Under d_cosim the logic draws nothing from VDD, so a bench that needs its current calls supply_current
with signoff's corner header and its own run folder.
"""

import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import MeasurementError
from .waveform import read

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/flow/pawl_chop_clock.spice"
DIVISIONS = {4: (0, 0), 8: (1, 0), 16: (0, 1), 32: (1, 1)}
# chopping is asked for after the logic has sat parked, so that it starts from its reset
REQUEST_S = 100e-9
# clk's edges, as from an on-chip buffer through the 50 ohm pin resistance
EDGE_S = 0.5e-9
SETTLE_PERIODS = 2
MEASURED_PERIODS = 4


def deck(header, vdd, frequency, division, chop, load):
    """The logic alone: supply, pins through their source resistance, PH on the chopper drivers' input."""
    cdiv0, cdiv1 = DIVISIONS[division]
    period = 1 / frequency
    phase_period = division * period
    start = REQUEST_S + (SETTLE_PERIODS + 1) * phase_period
    stop = start + MEASURED_PERIODS * phase_period
    chop_source = f"pwl(0 0 {REQUEST_S:g} 0 {REQUEST_S + EDGE_S:g} {vdd:g})" if chop else "0"
    text = f"""pawl-bridge clock logic: supply current at {frequency / 1e6:g} MHz, division {division}, chopping {'on' if chop else 'off'}
.include {Path(header).resolve()}
.include {NETLIST}
vsupply vdd 0 {vdd:g}
xclock vdd 0 clk cdiv0 cdiv1 chop en ph pawl_chop_clock
* the chopper drivers' input
cload ph 0 {load:g}

vclk drive_clk 0 pulse(0 {vdd:g} {0.5 * period:g} {EDGE_S:g} {EDGE_S:g} {0.5 * period - EDGE_S:g} {period:g})
rclk drive_clk clk 50
vchop drive_chop 0 {chop_source}
rchop drive_chop chop 1k
ven drive_en 0 {vdd:g}
ren drive_en en 1k
vcdiv0 drive_cdiv0 0 {cdiv0 * vdd:g}
rcdiv0 drive_cdiv0 cdiv0 1k
vcdiv1 drive_cdiv1 0 {cdiv1 * vdd:g}
rcdiv1 drive_cdiv1 cdiv1 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ph) i(vsupply)
tran 20p {stop:g} 0 20p
meas tran idd_a avg i(vsupply) from={start:g} to={stop:g}
print idd_a
wrdata logic_current.data v(ph) i(vsupply)
.endc
.end
"""
    return text, start, stop


def rising_edges(time, values, level, start, stop):
    """Times at which values rise through level inside the window."""
    inside = (time >= start) & (time <= stop)
    above = values > level
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    return [time[index + 1] for index in crossings if inside[index + 1]]


def check_phases(time, ph, vdd, start, stop, division, frequency, chop):
    """PH must run at clk / division with chopping on, and stay in phase 0 with it off."""
    inside = (time >= start) & (time <= stop)
    if not chop:
        if np.max(ph[inside]) > 0.1 * vdd:
            raise MeasurementError("PH left phase 0 with chopping off")
        return
    edges = rising_edges(time, ph, 0.5 * vdd, start, stop)
    if len(edges) < MEASURED_PERIODS - 1:
        raise MeasurementError(f"PH rose {len(edges)} times in {MEASURED_PERIODS} of its periods")
    spacing = np.diff(edges)
    expected = division / frequency
    if np.any(np.abs(spacing - expected) > 0.02 * expected):
        raise MeasurementError(f"PH's period is {spacing.min():.4g} to {spacing.max():.4g} s, not {expected:.4g}")


def printed_mean(log, name):
    """The mean current that print gives; the meas line above it has its window after the value."""
    found = re.findall(r"(?m)^idd_a = (\S+)\s*$", log)
    if len(found) != 1:
        raise MeasurementError(f"{name}: the mean current is printed {len(found)} times")
    try:
        mean = float(found[0])
    except ValueError:
        mean = float("nan")
    if not np.isfinite(mean):
        raise MeasurementError(f"{name}: the mean current {found[0]!r} is not a number")
    return mean


def supply_current(header, folder, frequency=40e6, division=16, chop=True, load=10e-15, vdd=None):
    """Mean current the logic draws from VDD over whole PH periods after it settles, in A."""
    if not NETLIST.is_file():
        raise MeasurementError(f"{NETLIST} is not built; run make logic first")
    if division not in DIVISIONS:
        raise MeasurementError(f"the division must be one of {sorted(DIVISIONS)}")
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise MeasurementError("give vdd or set SIGNOFF_VDD") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"logic_current_{'on' if chop else 'off'}"
    text, start, stop = deck(header, vdd, frequency, division, chop, load)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise MeasurementError(f"{name}: ngspice exited with {done.returncode}: {errors[:1]}")
    mean = printed_mean(log, name)
    data = read(folder / "logic_current.data")
    (folder / "logic_current.data").rename(folder / f"{name}.data")
    check_phases(data.scale, data.vector("v(ph)"), vdd, start, stop, division, frequency, chop)
    # the source's current flows into its positive node, so the logic's draw is its negative
    return -mean


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic_current"))
    parser.add_argument("--frequency", type=float, default=40e6)
    parser.add_argument("--division", type=int, default=16)
    arguments = parser.parse_args()
    if not arguments.header:
        parser.error("give --header or set SIGNOFF_HEADER")
    for chop in (True, False):
        current = supply_current(arguments.header, arguments.folder, arguments.frequency, arguments.division, chop)
        print(f"logic_{'on' if chop else 'off'}_ua = {current * 1e6:.6g}")


if __name__ == "__main__":
    main()
