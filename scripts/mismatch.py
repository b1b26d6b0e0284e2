#!/usr/bin/env python3
"""VREF before and after trim over fixed-seed mismatch samples at tt, outside CI."""

import argparse
import csv
import math
import os
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDED = "signoff/pawl_bridge.toml"
NAME = "pawl_mismatch"
FIGURES = ("vout_code8_v", "best", "vout_v")

PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def configuration(samples):
    return (f'include = "{INCLUDED}"\n\n[[spec]]\nname = "trimmed_samples"\nfigure = "trim.vout_v"\n'
            f'samples = {samples}\nstatistic = "sigma/mean"\nstretch = true\nat = {{temp = 27}}\n'
            f'about = "output with the code chosen at 27 C, over fixed-seed mismatch samples, printed only"\n')


def sample_figures(deck, log):
    """Seed and the three figures of one sample run, from its deck and its ngspice log."""
    if not re.search(r"(?m)^\.param MC_MM_SWITCH=1\b", deck):
        return None
    seed = re.search(r"(?m)^\.option seed=(\d+)", deck)
    if not seed:
        raise ValueError("the deck sets no seed")
    printed = {}
    for name, text in PRINTED.findall(log):
        if name in FIGURES:
            if name in printed:
                raise ValueError(f"{name} is printed twice")
            printed[name] = text
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        error = re.search(r"(?m)^.*\berror\b.*$", log, re.IGNORECASE)
        raise ValueError(f"{', '.join(missing)} not printed" + (f" ({error[0].strip()})" if error else ""))
    values = {name: float(text) for name, text in printed.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError("a figure is not finite")
    code = values["best"]
    if code != int(code) or not 0 <= code <= 15:
        raise ValueError(f"code {code:g} is not one of 0 to 15")
    return int(seed[1]), values["vout_code8_v"], int(code), values["vout_v"]


def relative_sigma(values):
    """Sample standard deviation over the mean."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError("a sigma needs at least two samples")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    mean = statistics.fmean(values)
    if mean == 0:
        raise ValueError("the mean is zero")
    return statistics.stdev(values) / mean


def worst_error(values, target=1.0):
    """The largest deviation from the target, relative to it, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("no finite values")
    return max([(value - target) / target for value in values], key=abs)


def netlists(folder):
    return sorted(path.name.removesuffix(".spice").replace(".", " ") for path in (folder / "netlists").glob("*.spice"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=4, help="samples run at once, one ngspice thread each")
    parser.add_argument("--out", default=str(ROOT / "doc/mismatch.csv"))
    args = parser.parse_args()
    if args.samples < 2 or args.jobs < 1:
        parser.error("--samples must be at least 2 and --jobs at least 1")

    folder = ROOT / "build/mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / f"{NAME}.toml"
    config.write_text(configuration(args.samples))
    runs = ROOT / "build/signoff" / NAME

    started = time.monotonic()
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "trim", "--corner", "tt",
                           "--samples", str(args.samples), "-j", str(args.jobs), "--out", str(runs)],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    print(done.stdout + done.stderr, end="")

    rows, failures = [], []
    for run in sorted((runs / "spec/trim").glob("*_sample_*")):
        try:
            deck = (run / "run.sp").read_text()
            log = (run / "run.log").read_text()
            found = sample_figures(deck, log)
            if found is None:
                raise ValueError("the deck draws no mismatch")
            rows.append([*found, "ok"])
        except (OSError, ValueError) as error:
            seed = re.search(r"sample_(\d+)$", run.name)
            rows.append([seed[1] if seed else run.name, "", "", "", f"failed: {error}"])
            failures.append(run.name)
    if len(rows) != args.samples:
        failures.append(f"{len(rows)} sample runs found for {args.samples} asked")
    rows.sort(key=lambda row: int(row[0]) if str(row[0]).isdigit() else -1)

    used = netlists(runs)
    with open(args.out, "w", newline="") as stream:
        stream.write(f"# written by scripts/mismatch.py from signoff sim trim at tt and 27 C, {args.samples} "
                     f"fixed-seed mismatch samples; netlists: {', '.join(used) or 'none found'}\n")
        writer = csv.writer(stream)
        writer.writerow(["seed", "vref_code8_v", "code", "vref_trimmed_v", "status"])
        writer.writerows(rows)

    good = [row for row in rows if row[4] == "ok"]
    elapsed = time.monotonic() - started
    if len(good) >= 2:
        before = [row[1] for row in good]
        after = [row[3] for row in good]
        print(f"before trim: mean {statistics.fmean(before):.4f} V, sigma {relative_sigma(before) * 100:.3f}%")
        print(f"after trim: mean {statistics.fmean(after):.4f} V, sigma {relative_sigma(after) * 100:.3f}%, "
              f"worst {worst_error(after) * 100:+.3f}% from 1.00 V")
        codes = sorted({row[2] for row in good})
        print(f"codes chosen: {', '.join(f'{code} ({sum(row[2] == code for row in good)})' for code in codes)}")
    print(f"mismatch: {len(good)} of {args.samples} samples, {len(failures)} failed, "
          f"{elapsed:.0f} s with {args.jobs} jobs; {args.out}")
    for failure in failures:
        print(f"mismatch: failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
