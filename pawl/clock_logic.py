"""Clock logic bench: the Icarus testbench of rtl/pawl_chop_clock.sv, its failures as a figure."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import MeasurementError, run

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl/pawl_chop_clock.sv", ROOT / "tests/rtl/pawl_chop_clock_tb.sv")
# the testbench checks about 59,000 phases and 2,300 restarts; far fewer means it stopped early
LEAST = {"phases": 20000, "restarts": 1000}


def counts(log):
    """Return the testbench's closing counts from its log; every one must be there, once."""
    found = {}
    for name in ("phases", "restarts", "failures"):
        values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(values) != 1:
            raise MeasurementError(f"the testbench printed {len(values)} lines of {name}, not one")
        found[name] = int(values[0])
    for name, least in LEAST.items():
        if found[name] < least:
            raise MeasurementError(f"the testbench checked only {found[name]} {name}, fewer than {least}")
    return found


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not on PATH")
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="clock_logic_"))
    image = folder / "pawl_chop_clock_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compiled.stderr.strip()}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "pawl_chop_clock_tb.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise MeasurementError(f"vvp exited with {simulated.returncode}")
    found = counts(simulated.stdout)
    return [(name, found[name]) for name in ("failures", "phases", "restarts")]


if __name__ == "__main__":
    sys.exit(run(main, "clock_logic"))
