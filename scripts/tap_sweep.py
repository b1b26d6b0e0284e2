#!/usr/bin/env python3
"""Box drift against the middle-arm tap, at one corner: RMA + RMB is held and the tap moved."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "build/xschem/pawl_bridge_core.spice"


def lengths(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^X(RMA|RMB) .* L=([\d.]+)", text)}


def moved(text, rma, rmb):
    text = re.sub(r"(?m)^(XRMA .* L=)[\d.]+", rf"\g<1>{rma:g}", text)
    return re.sub(r"(?m)^(XRMB .* L=)[\d.]+", rf"\g<1>{rmb:g}", text)


def drift(folder, corner):
    config = folder / "tap.toml"
    config.write_text(f'include = "signoff/pawl_bridge.toml"\n\n[[cell]]\nname = "pawl_bridge_core"\n'
                      f'schematic = "{(folder / "pawl_bridge_core.spice").relative_to(ROOT)}"\n')
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "drift", "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"box_ppm_per_c=([-\d.e+]+)", done.stdout)
    if not found:
        sys.exit(f"tap_sweep: no drift figure for {folder.name}:\n{done.stdout}{done.stderr}")
    return float(found[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--shares", default="0.020,0.025,0.030,0.035,0.040,0.045",
                        help="RMA as a share of RMA + RMB")
    parser.add_argument("--out", default=str(ROOT / "doc/tap_sweep.csv"))
    args = parser.parse_args()

    text = CORE.read_text()
    fixed = lengths(text)
    total = fixed["RMA"] + fixed["RMB"]
    rows = []
    for share in map(float, args.shares.split(",")):
        rma = round(total * share, 1)
        folder = ROOT / "build/tap_sweep" / f"rma_{rma:g}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "pawl_bridge_core.spice").write_text(moved(text, rma, total - rma))
        rows.append((rma, round(total - rma, 1), drift(folder, args.corner)))
        print(f"RMA {rma:g} um, RMB {total - rma:g} um: {rows[-1][2]:.1f} ppm/C", flush=True)

    with open(args.out, "w", newline="") as stream:
        stream.write(f"# written by scripts/tap_sweep.py from signoff sim drift at {args.corner}, schematic\n")
        table = csv.writer(stream)
        table.writerow(["rma_um", "rmb_um", "box_ppm_per_c", "corner", "netlist"])
        table.writerows([*row, args.corner, "schematic"] for row in rows)


if __name__ == "__main__":
    main()
