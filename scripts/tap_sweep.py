#!/usr/bin/env python3
"""Box drift against the middle-arm tap, at one corner: RMA + RMB is held in units and the tap moved."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "build/xschem/pawl_bridge_core.spice"
UNIT = re.compile(r"(?m)^X(RMA|RMB)_\d+ \S+ \S+ (\S+) (.*)$")


def counts(text):
    found = UNIT.findall(text)
    if not found:
        sys.exit(f"tap_sweep: no RMA or RMB units in {CORE}")
    return {name: sum(1 for unit in found if unit[0] == name) for name in ("RMA", "RMB")}, found[0][1:]


def string(name, units, top, bottom, body):
    nodes = [top] + [f"{name.lower()}_{index}" for index in range(1, units)] + [bottom]
    return [f"X{name}_{index + 1} {nodes[index]} {nodes[index + 1]} {body[0]} {body[1]}" for index in range(units)]


def moved(text, rma, rmb):
    """The core netlist with the middle arm rebuilt as rma units from A to P and rmb from P to B."""
    _, body = counts(text)
    kept = [line for line in text.splitlines() if not UNIT.match(line)]
    end = max(index for index, line in enumerate(kept) if line.startswith(".ends"))
    units = string("RMA", rma, "A", "P", body) + string("RMB", rmb, "P", "B", body)
    return "\n".join(kept[:end] + units + kept[end:]) + "\n"


def drift(folder, corner):
    config = folder / "tap.toml"
    config.write_text(f'include = "signoff/pawl_bridge.toml"\n\n[[cell]]\nname = "pawl_bridge_core"\n'
                      f'schematic = "{(folder / "pawl_bridge_core.spice").relative_to(ROOT)}"\n')
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "drift", "--corner", corner,
                           "--schematic", "-j", "1", "--out", str(folder / "runs")],
                          cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"box_ppm_per_c=([-\d.e+]+)", done.stdout)
    if not found:
        sys.exit(f"tap_sweep: no drift figure for {folder.name}:\n{done.stdout}{done.stderr}")
    return float(found[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rma", default="8,9,10,11,12", help="RMA units, the rest of the middle arm in RMB")
    parser.add_argument("--out", default=str(ROOT / "doc/tap_sweep.csv"))
    args = parser.parse_args()

    text = CORE.read_text()
    fixed, _ = counts(text)
    total = fixed["RMA"] + fixed["RMB"]
    rows = []
    for rma in map(int, args.rma.split(",")):
        folder = ROOT / "build/tap_sweep" / f"rma_{rma}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "pawl_bridge_core.spice").write_text(moved(text, rma, total - rma))
        rows.append((rma, total - rma, drift(folder, args.corner)))
        print(f"RMA {rma} units, RMB {total - rma} units: {rows[-1][2]:.1f} ppm/C", flush=True)

    with open(args.out, "w", newline="") as stream:
        stream.write(f"# written by scripts/tap_sweep.py from signoff sim drift at {args.corner}, "
                     f"schematic of the core with its middle arm rebuilt; the design has RMA {fixed['RMA']} "
                     f"and RMB {fixed['RMB']} units\n")
        table = csv.writer(stream)
        table.writerow(["rma_units", "rmb_units", "box_ppm_per_c", "corner", "netlist"])
        table.writerows([*row, args.corner, "schematic"] for row in rows)


if __name__ == "__main__":
    main()
