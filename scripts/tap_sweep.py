#!/usr/bin/env python3
"""Box drift against the middle-arm tap, at one corner: RMA + RMB is held in units and the tap moved."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem/pawl_bridge_core.sch"
ARM = {"RMA": ("A", "P"), "RMB": ("P", "B")}


def counts(text):
    found = dict(re.findall(r"name=(RMA|RMB)\[(\d+):0\]", text))
    if set(found) != set(ARM):
        sys.exit(f"tap_sweep: RMA and RMB are not both arrays in {SCHEMATIC}")
    return {name: int(top) + 1 for name, top in found.items()}


def moved(text, units):
    """The core schematic with each middle-arm array at the given width, its inner nodes relabelled."""
    for name, count in units.items():
        top, bottom = ARM[name]
        inner = f"{name.lower()}[{count - 2}:0]" if count > 1 else None
        text = re.sub(rf"name={name}\[\d+:0\]", f"name={name}[{count - 1}:0]" if count > 1 else f"name={name}", text)
        text = re.sub(rf"lab={top},{name.lower()}\[\d+:0\]", f"lab={top},{inner}" if inner else f"lab={top}", text)
        text = re.sub(rf"lab={name.lower()}\[\d+:0\],{bottom}", f"lab={inner},{bottom}" if inner else f"lab={bottom}",
                      text)
    return text


def netlist(folder, units):
    """Netlist the moved schematic with xschem, as make netlist does, and check its middle arm."""
    (folder / SCHEMATIC.name).write_text(moved(SCHEMATIC.read_text(), units))
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/xschem/xschemrc"
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(folder),
                           SCHEMATIC.name], cwd=folder, capture_output=True, text=True)
    raw = folder / "pawl_bridge_core.spice"
    if done.returncode != 0 or not raw.is_file():
        sys.exit(f"tap_sweep: xschem did not netlist {folder.name}:\n{done.stdout}{done.stderr}")
    lines = [re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", line) for line in raw.read_text().splitlines()
             if line != ".end"]
    for name, count in units.items():
        drawn = sum(1 for line in lines if re.match(rf"X{name}(\[\d+\])? ", line))
        if drawn != count:
            sys.exit(f"tap_sweep: {folder.name} netlists {drawn} units of {name}, not {count}")
    raw.write_text("\n".join(lines) + "\n")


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

    fixed = counts(SCHEMATIC.read_text())
    total = fixed["RMA"] + fixed["RMB"]
    rows = []
    for rma in map(int, args.rma.split(",")):
        folder = ROOT / "build/tap_sweep" / f"rma_{rma}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist(folder, {"RMA": rma, "RMB": total - rma})
        rows.append((rma, total - rma, drift(folder, args.corner)))
        print(f"RMA {rma} units, RMB {total - rma} units: {rows[-1][2]:.1f} ppm/C", flush=True)

    with open(args.out, "w", newline="") as stream:
        stream.write(f"# written by scripts/tap_sweep.py from signoff sim drift at {args.corner}, "
                     f"schematic of the core with its middle-arm arrays resized; the design has RMA {fixed['RMA']} "
                     f"and RMB {fixed['RMB']} units\n")
        table = csv.writer(stream)
        table.writerow(["rma_units", "rmb_units", "box_ppm_per_c", "corner", "netlist"])
        table.writerows([*row, args.corner, "schematic"] for row in rows)


if __name__ == "__main__":
    main()
