"""Clock flow bench: make flow, then the routed clock logic's slack and violations from its reports."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasurementError, run

ROOT = Path(__file__).resolve().parent.parent
REPORTS = ROOT / "build/flow/reports"
CORNERS = ("slow", "fast")


def number(text, pattern, report):
    """The one number that follows the pattern in a report."""
    values = re.findall(rf"^{pattern}\s+(-?\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{report} holds {len(values)} lines of '{pattern}', not one")
    return float(values[0])


def read(name):
    path = REPORTS / name
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text()


def corner_figures(corner):
    """Setup and hold slack, unclocked registers and antenna violations at one corner alone."""
    report = f"sta_{corner}.rpt"
    text = read(report)
    if f"corner {corner}" not in text.splitlines():
        raise MeasurementError(f"{report} is not the {corner} corner's")
    return {"setup": number(text, "worst slack max", report), "hold": number(text, "worst slack min", report),
            "registers": number(text, "registers", report),
            "unclocked": number(text, "unclocked_registers", report),
            "antenna": number(text, "antenna_violations", report)}


def route_violations(text):
    """Violations that the detailed router left, one 'violation type' entry each."""
    return len(re.findall(r"^\s*violation type", text, re.MULTILINE))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")
    with open(folder / "make_flow.log", "w") as log:
        built = subprocess.run(["make", "--no-print-directory", "flow"], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if built.returncode != 0:
        raise MeasurementError(f"make flow failed with {built.returncode}; see {folder / 'make_flow.log'}")

    figures = {corner: corner_figures(corner) for corner in CORNERS}
    klayout = read("6_drc_count.rpt").split()
    if len(klayout) != 1 or not klayout[0].isdigit():
        raise MeasurementError("6_drc_count.rpt holds no single count")
    drc = int(klayout[0]) + route_violations(read("5_route_drc.rpt"))

    lines = []
    for corner in CORNERS:
        lines += [(f"setup_slack_{corner}_ns", figures[corner]["setup"]),
                  (f"hold_slack_{corner}_ns", figures[corner]["hold"])]
    lines += [("setup_slack_ns", min(figures[corner]["setup"] for corner in CORNERS)),
              ("hold_slack_ns", min(figures[corner]["hold"] for corner in CORNERS)),
              ("registers", figures["slow"]["registers"]),
              ("unclocked_registers", max(figures[corner]["unclocked"] for corner in CORNERS)),
              ("drc_violations", drc),
              ("antenna_violations", max(figures[corner]["antenna"] for corner in CORNERS))]
    return lines


if __name__ == "__main__":
    sys.exit(run(main, "clock_flow"))
