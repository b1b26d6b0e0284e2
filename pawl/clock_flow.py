"""Clock flow bench: the OpenROAD flow run afresh, then the routed clock logic's slack and violations from its reports."""

import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import MeasurementError, run

ROOT = Path(__file__).resolve().parent.parent
REPORTS = ROOT / "build/flow/reports"
TOP = "pawl_chop_clock"
CORNERS = ("slow", "fast")
STA = {"setup": "worst slack max", "hold": "worst slack min", "registers": "registers",
       "unclocked": "unclocked_registers", "antenna": "antenna_violations"}
BBOX = re.compile(r"^\s*bbox = \( [^,]+, [^)]+ \) - \( [^,]+, [^)]+ \) on Layer \S+\s*$")


def number(text, pattern, report):
    """The one number that follows the pattern in a report."""
    values = re.findall(rf"^{pattern}\s+(-?\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{report} holds {len(values)} lines of '{pattern}', not one")
    return float(values[0])


def read(folder, name, since):
    """A report's text; one missing, or older than this run of the flow, cannot give a figure."""
    path = Path(folder) / name
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    if path.stat().st_mtime < since:
        raise MeasurementError(f"{path} is older than this run of the flow")
    return path.read_text()


def corner_figures(text, corner, report):
    """Setup and hold slack, registers, unclocked registers and antenna violations at one corner alone."""
    if f"corner {corner}" not in text.splitlines():
        raise MeasurementError(f"{report} is not the {corner} corner's")
    figures = {key: number(text, pattern, report) for key, pattern in STA.items()}
    if figures["registers"] < 1:
        raise MeasurementError(f"{report} counts no registers")
    return figures


def route_violations(text):
    """Violations that the detailed router left: each is a type line, a srcs line and a bbox line."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise MeasurementError("the router's report is not made of whole violation entries")
    for index in range(0, len(lines), 3):
        kind, sources, box = lines[index:index + 3]
        if not (re.match(r"^\s*violation type: \S", kind) and re.match(r"^\s*srcs:", sources) and BBOX.match(box)):
            raise MeasurementError(f"the router's report has an entry it cannot read: {kind.strip()}")
    return len(lines) // 3


def klayout_violations(text, top=TOP):
    """Markers in KLayout's DRC database of the final GDS."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasurementError(f"the KLayout DRC database cannot be read: {error}") from None
    if database.tag != "report-database" or database.findtext("top-cell") != top:
        raise MeasurementError(f"the KLayout DRC database is not {top}'s")
    items = database.find("items")
    if items is None:
        raise MeasurementError("the KLayout DRC database has no items section")
    return len(items.findall("item"))


def figures(folder=REPORTS, since=0.0):
    """Every figure of the bench from the flow's reports in folder, none older than since."""
    corners = {}
    for corner in CORNERS:
        report = f"sta_{corner}.rpt"
        corners[corner] = corner_figures(read(folder, report, since), corner, report)
    if corners["slow"]["registers"] != corners["fast"]["registers"]:
        raise MeasurementError("the slow and fast corners count different registers")
    drc = klayout_violations(read(folder, "6_drc.lyrdb", since)) + route_violations(read(folder, "5_route_drc.rpt", since))

    lines = []
    for corner in CORNERS:
        lines += [(f"setup_slack_{corner}_ns", corners[corner]["setup"]),
                  (f"hold_slack_{corner}_ns", corners[corner]["hold"])]
    lines += [("setup_slack_ns", min(corners[corner]["setup"] for corner in CORNERS)),
              ("hold_slack_ns", min(corners[corner]["hold"] for corner in CORNERS)),
              ("registers", corners["slow"]["registers"]),
              ("unclocked_registers", max(corners[corner]["unclocked"] for corner in CORNERS)),
              ("drc_violations", drc),
              ("antenna_violations", max(corners[corner]["antenna"] for corner in CORNERS))]
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")

    # make would keep reports of an earlier run of the same sources, so the flow is made to run again
    (REPORTS / "timing.done").unlink(missing_ok=True)
    since = time.time() - 1
    with open(folder / "make_flow.log", "w") as log:
        built = subprocess.run(["make", "--no-print-directory", "flow"], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if built.returncode != 0:
        raise MeasurementError(f"make flow failed with {built.returncode}; see {folder / 'make_flow.log'}")
    return figures(REPORTS, since)


if __name__ == "__main__":
    sys.exit(run(main, "clock_flow"))
