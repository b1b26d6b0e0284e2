#!/usr/bin/env python3
"""The datasheet's curves as PNGs in doc/.

Every curve comes from a signoff sim run made here, core and OTA pair extracted, except the transistor
histogram of the mismatch figure, which reads doc/mismatch.csv as make mismatch left it.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import matplotlib.lines
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pawl import MeasurementError, chop_flicker, flicker  # noqa: E402
from pawl.waveform import read, require_real, require_scale  # noqa: E402

CONFIG = "signoff/pawl_bridge.toml"
RUNS = ROOT / "build/datasheet"
DOC = ROOT / "doc"
PICTURES = DOC
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fs_hot")
DRAWN = ("pawl_bridge_core", "pawl_ota_pair")
# benches that run blocks without the core
DRAWN_IN = {"chop_flicker": ("pawl_ota_pair",)}
LIMIT = 150_000
SIZE = (6.4, 4.2)  # inches at 100 dpi: 640 x 420 px

MODEL_COLUMNS = ("temp_c", "vref_extracted_v", "vref_model_v", "vref_extracted_other_vdd_v", "vref_model_other_vdd_v")
# the power_down bench's EN falls at 80 us
WAKE_FROM = 70e-6
MISMATCH_COLUMNS = ("seed", "vref_code8_v", "code", "vref_trimmed_v", "status")
SEARCH_COLUMNS = ("sample", "vref_code8_v", "code", "vref_trimmed_v")
# trim_codes runs at 27 C at every corner, as the trim bench's row says with at = {temp = 27}
AT = {"trim_codes": ["--at", "temp=27"]}


class DatasheetError(Exception):
    """A run failed, or a file it should have written is missing or garbled."""


# reading

def configured_benches(config):
    """Names of the [[bench]] entries of a configuration and of the files it includes."""
    path = ROOT / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config}: {error}") from None
    names = {bench["name"] for bench in data.get("bench", [])}
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        names |= configured_benches(other)
    return names


def wave(path, scale, *names):
    """Scale and the named real vectors of a wrdata file."""
    try:
        waveform = read(path)
        require_scale(waveform, scale, path)
        return [waveform.scale] + [require_real(waveform.vector(name), name, path) for name in names]
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


def psrr_curve(path):
    """Frequency and PSRR in dB, -20 log10 |v(vref)|, of the psrr bench's 1 V ac on the supply."""
    try:
        waveform = read(path)
        require_scale(waveform, "frequency", path)
        magnitude = np.abs(waveform.vector("v(vref)"))
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    if np.any(magnitude == 0):
        raise DatasheetError(f"{path}: v(vref) is zero at some frequency, so it has no level in dB")
    return waveform.scale, -20 * np.log10(magnitude)


def trim_codes(path):
    """Codes 0 to 15 and VREF at each, from the trim_codes bench's file."""
    codes, vref = wave(path, "code", "vref_v")
    if list(codes) != list(range(16)):
        raise DatasheetError(f"{path}: the codes are not 0 to 15")
    return codes.astype(int), vref


def table(path, columns):
    """Columns of a CSV file whose header is exactly the one given, '#' lines left out.

    Every field must be a finite number, except a status column, which must read ok.
    """
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(line for line in stream if not line.startswith("#")))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    if not rows or tuple(rows[0]) != tuple(columns):
        raise DatasheetError(f"{path}: the header is not {','.join(columns)}")
    if len(rows) < 3:
        raise DatasheetError(f"{path}: fewer than two rows of data")
    values = {name: [] for name in columns if name != "status"}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise DatasheetError(f"{path}: row {number} has {len(row)} fields, not {len(columns)}")
        status = dict(zip(columns, row)).get("status", "ok")
        if status != "ok":
            raise DatasheetError(f"{path}: row {number} is {status!r}, not ok")
        for name, text in zip(columns, row):
            if name == "status":
                continue
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: row {number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: row {number}: {text!r} is not finite")
            values[name].append(value)
    return {name: np.array(column) for name, column in values.items()}


# running

def simulate(config, bench, corner):
    """Run one bench at one corner into build/datasheet/CORNER/BENCH; the run's folder."""
    out = RUNS / corner / bench
    command = ["signoff", "sim", config, bench, "--corner", corner, *AT.get(bench, []), "-j", "1", "--out", str(out)]
    done = subprocess.run(command,
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines() or ["no output"]
        raise DatasheetError(f"{' '.join(command[:6])} failed (exit {done.returncode}): "
                             + " | ".join(last[-3:]))
    used = {path.name for path in (out / "netlists").glob("*.spice")}
    schematic = [cell for cell in DRAWN_IN.get(bench, DRAWN) if f"{cell}.spice" not in used]
    if schematic:
        raise DatasheetError(f"signoff sim {bench} --corner {corner} did not use the extracted {', '.join(schematic)}")
    return out


def written(out, bench, name):
    """The one file NAME that a run of BENCH wrote in its $SIGNOFF_DIR."""
    found = sorted((out / "spec" / bench).glob(f"*/{name}"))
    if len(found) != 1:
        raise DatasheetError(f"{out}: {len(found)} files {name} from the {bench} bench, one expected")
    return found[0]


# drawing

def caption(axes, text):
    axes.figure.text(0.01, 0.01, textwrap.fill(text, 120), fontsize=7, color="0.3")


def save(figure, name):
    path = PICTURES / name
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over {LIMIT}")
    print(f"wrote {path}: {size} bytes")


def figure(title):
    fig, axes = plt.subplots(figsize=SIZE)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def draw_drift(runs):
    fig, axes = figure("VREF against temperature, code 8, five corners")
    for index, corner in enumerate(CORNERS):
        temp, vref = wave(written(runs["drift", corner], "drift", "drift.data"), "temp-sweep", "v(vref)")
        axes.plot(temp, vref, color=f"C{index}", label=corner)
    for index, corner in enumerate(CORNERS):
        columns = table(written(runs["model", corner], "model", "model_sweep.csv"), MODEL_COLUMNS)
        axes.plot(columns["temp_c"], columns["vref_extracted_v"], ":", color=f"C{index}")
        axes.plot(columns["temp_c"], columns["vref_model_v"], "--", color=f"C{index}")
    text = "signoff sim drift --corner C, extracted core and pair; slow_cold and slow_hot differ only in the " \
           "temperature, which the sweep sets, so their curves coincide; dotted and dashed: signoff sim model, " \
           "extracted core and pair and model, code chosen at 27 C"
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V)")
    handles, labels = axes.get_legend_handles_labels()
    for style, label in ((":", "transistors, model bench"), ("--", "model")):
        handles.append(matplotlib.lines.Line2D([], [], linestyle=style, color="0.3"))
        labels.append(label)
    axes.legend(handles, labels, fontsize=8, loc="lower left")
    caption(axes, text)
    save(fig, "datasheet_drift.png")


def draw_noise(runs):
    fig, axes = figure("Output noise spectrum, code 8")
    for index, corner in enumerate(("tt", "fast_hot")):
        frequency, noise = wave(written(runs["noise_spectrum", corner], "noise_spectrum", "noise_spectrum.data"),
                                "frequency", "onoise_spectrum")
        axes.loglog(frequency, noise * 1e9, color=f"C{index}", label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise (nV/rtHz)")
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axes.legend(fontsize=8)
    caption(axes, "signoff sim noise_spectrum --corner tt and fast_hot, extracted core and pair")
    save(fig, "datasheet_noise.png")


def draw_psrr(runs):
    fig, axes = figure("PSRR against frequency, 10 pF load, code 8")
    for index, corner in enumerate(CORNERS):
        frequency, rejection = psrr_curve(written(runs["psrr", corner], "psrr", "psrr.data"))
        axes.semilogx(frequency, rejection, color=f"C{index}", label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=8)
    caption(axes, "signoff sim psrr --corner C, extracted core and pair")
    save(fig, "datasheet_psrr.png")


def draw_startup(runs):
    fig, axes = figure("Power-up, dropout at 100 us and second ramp, code chosen at 27 C")
    for index, corner in enumerate(("tt", "slow_cold")):
        time, vref, vdd = wave(written(runs["startup", corner], "startup", "startup.data"),
                               "time", "v(vref)", "v(vdd)")
        axes.plot(time * 1e6, vdd, color=f"C{index}", alpha=0.4, linewidth=1, label=f"VDD {corner}")
        axes.plot(time * 1e6, vref, color=f"C{index}", label=f"VREF {corner}")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=8)
    caption(axes, "signoff sim startup --corner tt and slow_cold, extracted core and pair")
    save(fig, "datasheet_startup.png")


def draw_wake(runs, source="signoff sim power_down --corner tt and slow_cold"):
    fig, axes = figure("Wake-up: EN low for 100 us, then a 200 ns low pulse, code 8")
    for index, corner in enumerate(("tt", "slow_cold")):
        time, vref, enable = wave(written(runs["power_down", corner], "power_down", "power_down_steady.data"),
                                  "time", "v(vref)", "v(en)")
        shown = time >= WAKE_FROM
        axes.plot(time[shown] * 1e6, enable[shown], color=f"C{index}", alpha=0.4, linewidth=1, label=f"EN {corner}")
        axes.plot(time[shown] * 1e6, vref[shown], color=f"C{index}", label=f"VREF {corner}")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=8)
    caption(axes, f"{source}, extracted core and pair, clock logic as routed")
    save(fig, "datasheet_wake.png")


def draw_chop_noise(runs, source="signoff sim chop_flicker --corner tt"):
    fig, axes = figure("Balancing OTA's input-referred flicker noise, chopping off and on, tt")
    for index, (name, label) in enumerate((("chop_low", "CHOP low"), ("chop_high", "CHOP high, 1 MHz"))):
        time, out = wave(written(runs["chop_flicker", "tt"], "chop_flicker", f"{name}.data"), "time", "v(out)")
        try:
            samples = flicker.resample(time, out, chop_flicker.BIN, chop_flicker.SETTLE, chop_flicker.RECORD)
            frequency, density = flicker.spectrum(samples, chop_flicker.BIN)
        except MeasurementError as error:
            raise DatasheetError(f"{name}: {error}") from None
        shown = (frequency >= 1e3) & (frequency <= 2e5)
        axes.loglog(frequency[shown], np.sqrt(density[shown]) * 1e9, color=f"C{index}", label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise (nV/rtHz)")
    axes.legend(fontsize=8)
    caption(axes, f"{source}: the chopped OTA alone as a follower, the pair's and the load "
            "mirror's flicker injected as seeded records, 2 ms of output; schematic OTA stages and choppers, "
            "extracted pair")
    save(fig, "datasheet_chop_noise.png")


RAMPS = (("ramp_1us", "1 us"), ("ramp_100us", "100 us"), ("ramp_1ms", "1 ms"), ("ramp_10ms", "10 ms"))


def draw_ramps(runs):
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for index, corner in enumerate(("tt", "fast_hot")):
        for number, (case, label) in enumerate(RAMPS):
            _, vref, vdd = wave(written(runs["ramps", corner], "ramps", f"ramps_{case}.data"),
                                "time", "v(vref)", "v(vdd)")
            axes[index].plot(vdd, vref, color=f"C{number}", label=f"{label} ramp")
        axes[index].set_title(f"VREF against VDD, ramps from 0 V, {corner}", fontsize=9)
        axes[index].set_xlabel("VDD (V)")
        axes[index].grid(True, alpha=0.3)
    axes[0].set_ylabel("VREF (V)")
    axes[0].legend(fontsize=8, loc="upper left")
    caption(axes[0], "signoff sim ramps --corner tt and fast_hot, 10 pF on VREF, code 8, extracted core and pair")
    save(fig, "datasheet_ramps.png")


def draw_trim(runs):
    fig, axes = figure("VREF against trim code at 27 C")
    for index, corner in enumerate(CORNERS):
        codes, vref = trim_codes(written(runs["trim_codes", corner], "trim_codes", "trim_codes.data"))
        axes.plot(codes, vref, "o-", markersize=3, color=f"C{index}", label=corner)
    axes.set_xlabel("code (TRIM3 to TRIM0)")
    axes.set_ylabel("VREF (V)")
    axes.legend(fontsize=8)
    caption(axes, "signoff sim trim_codes --corner C --at temp=27, extracted core and pair")
    save(fig, "datasheet_trim.png")


def draw_mismatch(runs):
    transistors = table(DOC / "mismatch.csv", MISMATCH_COLUMNS)
    samples = table(written(runs["trim_search", "tt"], "trim_search", "trim_search.csv"), SEARCH_COLUMNS)
    fig, (before, after) = plt.subplots(1, 2, figsize=SIZE)
    text = f"doc/mismatch.csv (make mismatch: signoff sim trim --corner tt, {len(transistors['seed'])} seeds), " \
           f"extracted core and pair; signoff sim trim_search --corner tt, {len(samples['sample'])} samples, model"
    for axes, column, title in ((before, "vref_code8_v", "before trim, code 8"),
                                (after, "vref_trimmed_v", "after trim, code chosen at 27 C")):
        bins = np.histogram_bin_edges(np.concatenate([transistors[column], samples[column]]), bins=20)
        axes.hist(transistors[column], bins=bins, color="C0", alpha=0.7, label="transistors")
        axes.hist(samples[column], bins=bins, histtype="step", color="C3", label="model")
        axes.set_title(f"VREF {title}", fontsize=10)
        axes.set_xlabel("VREF (V)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    before.set_ylabel("samples")
    caption(before, text)
    save(fig, "datasheet_mismatch.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="runs at once, one ngspice thread each")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pictures", default=str(DOC), help="folder for the PNGs (default doc/)")
    args = parser.parse_args()
    global PICTURES
    PICTURES = Path(args.pictures)
    PICTURES.mkdir(parents=True, exist_ok=True)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    jobs = [(bench, corner) for corner in CORNERS for bench in ("drift", "psrr", "trim_codes", "model")]
    jobs += [("startup", corner) for corner in ("tt", "slow_cold")]
    jobs += [("ramps", corner) for corner in ("tt", "fast_hot")]
    jobs += [("power_down", corner) for corner in ("tt", "slow_cold")]
    jobs += [("chop_flicker", "tt")]
    jobs += [("noise_spectrum", corner) for corner in ("tt", "fast_hot")]
    jobs += [("trim_search", "tt")]
    try:
        missing = {bench for bench, _ in jobs} - configured_benches(args.config)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    if missing:
        sys.exit(f"datasheet: {args.config} has no bench {', '.join(sorted(missing))}")

    def one(job):
        bench, corner = job
        try:
            out = simulate(args.config, bench, corner)
        except DatasheetError as error:
            return job, error
        print(f"ran {bench} at {corner}", flush=True)
        return job, out

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(one, jobs))
    runs = {job: out for job, out in done if isinstance(out, Path)}
    failed = [str(out) for _, out in done if not isinstance(out, Path)]
    if failed:
        sys.exit("datasheet: failed:\n  " + "\n  ".join(failed))

    try:
        draw_drift(runs)
        draw_noise(runs)
        draw_psrr(runs)
        draw_startup(runs)
        draw_ramps(runs)
        draw_wake(runs)
        draw_chop_noise(runs)
        draw_trim(runs)
        draw_mismatch(runs)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
