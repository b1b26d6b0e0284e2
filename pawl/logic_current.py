"""Supply current of the clock logic at transistor level, from the flow's netlist.

Under d_cosim the logic draws nothing from VDD, so a bench that needs its current calls supply_current
with signoff's corner header, a run folder of its own and the corner's supply.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, sweep
from .power_down import average
from .waveform import read, require_real, require_scale

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/flow/pawl_chop_clock.spice"
DIVISIONS = {4: (0, 0), 8: (1, 0), 16: (0, 1), 32: (1, 1)}
# chopping is asked for after the logic has sat parked, so that it starts from its reset
REQUEST_S = 100e-9
# clk's edges, as from an on-chip buffer through the 50 ohm pin resistance
EDGE_S = 0.5e-9
# largest time step: at 40 MHz / 16 it reads the running current within 1% of a 0.02 ns step
STEP_S = 0.05e-9
SETTLE_PERIODS = 2
MEASURED_PERIODS = 4
# the chopper drivers' input
LOAD_F = 10e-15
VECTORS = ("v(ph)", "i(vsupply)")

# the cases that the command line prints: (name, clk frequency, division, chopping)
CASES = (("off_40mhz", 40e6, 16, False),
         ("on_40mhz_16", 40e6, 16, True),
         ("on_32mhz_32", 32e6, 32, True),
         ("on_80mhz_32", 80e6, 32, True))


def window(frequency, division):
    """Start and end of the averaged whole PH periods, after the request and settling."""
    phase_period = division / frequency
    start = REQUEST_S + (SETTLE_PERIODS + 1) * phase_period
    return start, start + MEASURED_PERIODS * phase_period


def deck(header, netlist, vdd, frequency, division, chop, load=LOAD_F):
    """The logic alone: supply, pins through their source resistance, PH on the chopper drivers' input."""
    cdiv0, cdiv1 = DIVISIONS[division]
    period = 1 / frequency
    _, stop = window(frequency, division)
    chop_source = f"pwl(0 0 {REQUEST_S:g} 0 {REQUEST_S + EDGE_S:g} {vdd:g})" if chop else "0"
    return f"""pawl-bridge clock logic: supply current at {frequency / 1e6:g} MHz, division {division}, chopping {'on' if chop else 'off'}
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
vsupply vdd 0 {vdd:g}
xclock vdd 0 clk cdiv0 cdiv1 chop en ph pawl_chop_clock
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

* the trapezoidal rule rang in the supply's current from one point to the next, and gear at the
* default trtol stopped on a time step too small at 32 MHz
.option method=gear trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16
save {' '.join(VECTORS)}
tran {STEP_S:g} {stop:g}
wrdata logic_current.data {' '.join(VECTORS)}
.endc
.end
"""


def rising_edges(time, values, level, start, stop):
    """Times at which values rise through level inside the window, interpolated between points."""
    above = values > level
    found = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        share = (level - values[index]) / (values[index + 1] - values[index])
        crossing = time[index] + share * (time[index + 1] - time[index])
        if start <= crossing <= stop:
            found.append(float(crossing))
    return found


def check_phases(time, ph, vdd, frequency, division, chop):
    """PH must run at clk / division with chopping on, and stay in phase 0 with it off."""
    time, ph = sweep(time, ph, "time", "v(ph)")
    start, stop = window(frequency, division)
    if not (time[0] <= start and stop <= time[-1] * (1 + 1e-9)):
        raise MeasurementError("the run does not cover the measured PH periods")
    inside = (time >= start) & (time <= stop)
    if not chop:
        if np.max(ph[time >= REQUEST_S]) > 0.1 * vdd:
            raise MeasurementError("PH left phase 0 with chopping off")
        return
    edges = rising_edges(time, ph, 0.5 * vdd, start, stop)
    if len(edges) < MEASURED_PERIODS - 1:
        raise MeasurementError(f"PH rose {len(edges)} times in {MEASURED_PERIODS} of its periods")
    spacing = np.diff(edges)
    expected = division / frequency
    if np.any(np.abs(spacing - expected) > 0.02 * expected):
        raise MeasurementError(f"PH's period is {spacing.min():.4g} to {spacing.max():.4g} s, not {expected:.4g}")
    if np.min(ph[inside]) > 0.1 * vdd or np.max(ph[inside]) < 0.9 * vdd:
        raise MeasurementError("PH does not swing from rail to rail")


def drawn_current(time, supply_current, frequency, division):
    """Mean current drawn from VDD over the measured PH periods, in A.

    ngspice counts a source's current as flowing into its positive node, so the draw is its negative.
    """
    start, stop = window(frequency, division)
    return -average(time, supply_current, start, stop)


def simulate(header, folder, vdd, frequency, division, chop, load=LOAD_F, netlist=NETLIST):
    """Run the deck in folder and return its waveform."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasurementError(f"{netlist} is not built; run make logic first")
    if not Path(header).is_file():
        raise MeasurementError(f"{header}: no such header")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"logic_current_{'on' if chop else 'off'}_{frequency / 1e6:g}mhz_{division}"
    (folder / f"{name}.sp").write_text(deck(header, netlist, vdd, frequency, division, chop, load))
    data = folder / "logic_current.data"
    data.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise MeasurementError(f"{name}: ngspice exited with {done.returncode}: {errors[:1]}")
    waveform = read(data)
    data.rename(folder / f"{name}.data")
    require_scale(waveform, "time", folder / f"{name}.data")
    return waveform


def supply_current(header, folder, vdd, frequency, division, chop, load=LOAD_F, netlist=NETLIST):
    """Mean current that the logic draws from VDD over whole PH periods after it settles, in A."""
    if division not in DIVISIONS:
        raise MeasurementError(f"the division must be one of {sorted(DIVISIONS)}")
    if not (vdd > 0 and frequency > 0):
        raise MeasurementError("vdd and the clk frequency must be positive")
    waveform = simulate(header, folder, vdd, frequency, division, chop, load, netlist)
    ph = require_real(waveform.vector("v(ph)"), "v(ph)", folder)
    current = require_real(waveform.vector("i(vsupply)"), "i(vsupply)", folder)
    check_phases(waveform.scale, ph, vdd, frequency, division, chop)
    return drawn_current(waveform.scale, current, frequency, division)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pawl.logic_current", description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "build/logic_current")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    if not arguments.header or arguments.vdd is None:
        parser.error("give --header and --vdd, or run under signoff")
    try:
        for name, frequency, division, chop in CASES:
            current = supply_current(arguments.header, arguments.folder, float(arguments.vdd), frequency, division, chop)
            print(f"logic_{name}_ua = {current * 1e6:.4g}", flush=True)
    except (MeasurementError, OSError) as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
