#!/usr/bin/env python3
"""Every bench of the reference once at each crossing of the specification's ranges, outside CI."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDED = "signoff/pawl_bridge.toml"
LIMITS = ROOT / "signoff/pawl_bridge.limits.toml"
NAME = "pawl_crossings"
BENCHES = ("startup", "trim", "ota_loop", "buffer_loop", "psrr", "drift", "noise")

# passives set against the transistors: high with a fast nfet, low with a slow one, both at tt
PASSIVES = {"tt": ("high", "low"), "ss": ("low",), "ff": ("high",), "sf": ("low",), "fs": ("high",)}
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40, 85)

FIGURE = re.compile(r"(\w+)=(\S+)")
ROW = re.compile(r"row (\w+), ([^:]+?)(?: on the [^:]+)?: ")


def crossings():
    corners = []
    for process, levels in PASSIVES.items():
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                for level in levels:
                    supply = f"{vdd:.2f}".replace(".", "v")
                    name = f"{process}_{supply}_{'m' if temp < 0 else ''}{abs(temp)}c_{level}"
                    corners.append({"name": name, "process": process, "vdd": vdd, "temp": temp,
                                    "res": level, "cap": level})
    return corners


def configuration(corners):
    text = f'include = "{INCLUDED}"\n'
    for corner in corners:
        text += (f'\n[[corner]]\nname = "{corner["name"]}"\nprocess = "{corner["process"]}"\n'
                 f'vdd = {corner["vdd"]}\ntemp = {corner["temp"]}\nres = "{corner["res"]}"\ncap = "{corner["cap"]}"\n')
    return text


def bound(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    at = ", ".join(f"{key} {value}" for key, value in row.get("at", {}).items())
    return f"{row['name']}: {text}" + (f" at {at}" if at else "")


def binding_rows(limits):
    """Rows that hold at every corner, by their figure, with their bounds as text."""
    rows = {}
    for row in limits.get("spec", []):
        if row.get("stretch") or "corners" in row or "samples" in row:
            continue
        if "min" not in row and "max" not in row:
            continue
        rows.setdefault(row["figure"], []).append((row["name"], bound(row)))
    return rows


def expected_figures(limits, bench):
    return sorted({row["figure"].split(".", 1)[1] for row in limits.get("spec", [])
                   if row["figure"].split(".", 1)[0] == bench})


def parse_value(text):
    """The numbers of a printed figure, one or a least..greatest pair; None when garbled."""
    try:
        numbers = [float(part) for part in text.split("..")]
    except ValueError:
        return None
    if len(numbers) > 2 or not all(math.isfinite(number) for number in numbers):
        return None
    return numbers


def parse_output(output, bench, corner):
    """Figure lines of one bench at one corner as (where, {figure: text}), error lines, and row verdicts."""
    lines, errors, verdicts = [], [], {}
    for line in output.splitlines():
        verdict = ROW.match(line)
        if verdict:
            verdicts[verdict[1]] = verdict[2]
            continue
        if not line.startswith(f"{bench} {corner}") or ": " not in line:
            continue
        where, body = line[len(bench) + 1:].split(": ", 1)
        if where.split(" ")[0] != corner:
            continue
        parts = body.split(", ")
        found = [FIGURE.fullmatch(part) for part in parts]
        if all(found):
            lines.append((where, {match[1]: match[2] for match in found}))
        else:
            errors.append(body)
    return lines, errors, verdicts


def judge(text, rows, verdicts):
    """'met', 'missed' or 'failed: ...' for a printed figure under its rows, else 'not judged'."""
    if text is None:
        return "failed: not printed"
    if parse_value(text) is None:
        return f"failed: garbled value {text!r}"
    if not rows:
        return "not judged"
    missed = []
    for name, _ in rows:
        status = verdicts.get(name)
        if status is None:
            return f"failed: no verdict for row {name}"
        if status == "missed":
            missed.append(name)
        elif status != "met":
            return f"failed: row {name} {status}"
    return f"missed ({', '.join(missed)})" if missed else "met"


def records(output, bench, corner, limits):
    """CSV rows of one run: every printed figure, and each expected one that is missing."""
    rows = binding_rows(limits)
    lines, errors, verdicts = parse_output(output, bench, corner)
    if errors:
        reason = errors[0]
    elif lines:
        reason = "not printed"
    else:
        reason = (output.strip().splitlines() or ["no output"])[-1]
    table = []
    for where, figures in lines:
        for figure, text in figures.items():
            applying = rows.get(f"{bench}.{figure}", [])
            table.append([where, bench, figure, text, judge(text, applying, verdicts),
                          "; ".join(limit for _, limit in applying)])
    printed = {figure for _, figures in lines for figure in figures}
    for figure in expected_figures(limits, bench):
        if figure not in printed:
            applying = rows.get(f"{bench}.{figure}", [])
            table.append([corner, bench, figure, "", f"failed: {reason}",
                          "; ".join(limit for _, limit in applying)])
    return table


def netlists(folder):
    return sorted(path.name.removesuffix(".spice").replace(".", " ") for path in (folder / "netlists").glob("*.spice"))


def simulate(config, bench, corner, out):
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    return done.stdout + done.stderr


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="benches run at once, one ngspice thread each")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", default=str(ROOT / "doc/crossings.csv"))
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    limits = tomllib.loads(LIMITS.read_text())
    corners = crossings()
    benches = args.benches.split(",")
    folder = ROOT / "build/crossings"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / f"{NAME}.toml"
    config.write_text(configuration(corners))
    runs = ROOT / "build/signoff" / NAME

    started = time.monotonic()
    jobs = [(bench, corner["name"]) for corner in corners for bench in benches]

    def one(job):
        bench, corner = job
        output = simulate(str(config.relative_to(ROOT)), bench, corner, runs / corner / bench)
        table = records(output, bench, corner, limits)
        bad = [row for row in table if not row[4].startswith(("met", "not judged"))]
        print(f"{bench} {corner}: {len(table)} figures, {len(bad)} missed or failed", flush=True)
        return table

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        tables = list(pool.map(one, jobs))

    used = sorted({name for bench, corner in jobs for name in netlists(runs / corner / bench)})
    with open(args.out, "w", newline="") as stream:
        stream.write(f"# written by scripts/crossings.py from signoff sim of each bench once at {len(corners)} "
                     f"crossings; figures from the schematics or the extracted layout as {INCLUDED} sets, "
                     f"here {', '.join(used) or 'no netlist found'}\n")
        writer = csv.writer(stream)
        writer.writerow(["corner", "bench", "figure", "value", "met", "limit"])
        for table in tables:
            writer.writerows(table)

    rows = [row for table in tables for row in table]
    failed = sum(row[4].startswith("failed") for row in rows)
    missed = sum(row[4].startswith("missed") for row in rows)
    print(f"crossings: {len(jobs)} runs, {len(rows)} figures, {missed} missed, {failed} failed, "
          f"{time.monotonic() - started:.0f} s with {args.jobs} jobs; {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
