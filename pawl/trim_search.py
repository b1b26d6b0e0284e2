"""Trim search on the model: fixed-seed mismatch samples of its parameters, each trimmed at 27 C.

signoff runs this once a corner as the command of the bench "trim_search". The nominal card is fitted
here as the model bench fits it, and the spread of each parameter comes from mismatch runs of the same
blocks at the corner; nothing is read from another bench's run.
"""

import csv
import math
import os
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, run
from . import model_bench as blocks
from . import model_fit

BLOCK_SEEDS = range(1, 17)
MODEL_SAMPLES = 200
MODEL_SEED = 1
UNIT_COPIES = 8
PNP_COPIES = 4
TRIM_TEMP = 27
CODES = range(16)


def mismatch_header(header, seed):
    text = Path(header).read_text()
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if not (switched and seeded):
        raise MeasurementError("the corner's header sets no mismatch switch or seed to change")
    return text


def printed_values(log, prefix):
    found = {name: float(value) for name, value in re.findall(rf"(?m)^({prefix}\w*) = (\S+)", log)}
    if not found:
        raise MeasurementError(f"no {prefix} value was printed")
    return found


def device_copies(values):
    pnp = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    res = "sky130_fd_pr__res_high_po"
    lines = ["vsupply vdd 0 {vdd}"]
    for copy in range(PNP_COPIES):
        lines += [f"xbias{copy} vdd s{copy} 0 {res} W=1.41 L={blocks.PNP_BIAS_L} mult=1 m=1",
                  f"vq{copy} s{copy} q{copy} 0",
                  f"xq{copy} 0 0 q{copy} {pnp} m=1 mult=1"]
    for copy in range(UNIT_COPIES):
        lines += [f"vcore{copy} vdd core{copy} 0",
                  f"xcore{copy} core{copy} 0 0 {res} W={values['core_w']} L={values['core_l']} mult=1 m=1"]
    printed = " ".join([f"v(q{copy}) i(vq{copy})" for copy in range(PNP_COPIES)]
                       + [f"i(vcore{copy})" for copy in range(UNIT_COPIES)])
    return "\n".join(lines) + f"\n\n.control\noption temp={TRIM_TEMP}\nop\nprint {printed}\n.endc"


def sample_blocks(bench_folder, header, netlist, values, vdd, seed):
    """One mismatch draw of the blocks at 27 C: pnp Vbe and Is, core units, the loop and the buffer."""
    folder = Path(bench_folder) / f"seed_{seed}"
    folder.mkdir(exist_ok=True)
    header_file = folder / "header.spice"
    header_file.write_text(mismatch_header(header, seed))
    bench = blocks.Bench(folder, header_file, netlist)

    log = bench.run("devices", "pawl-bridge trim search block: pnp and res_high_po copies, one mismatch draw",
                    device_copies(values))
    vt = float(model_fit.thermal_voltage(TRIM_TEMP))
    draw = {"log_is": [], "unit": []}
    for copy in range(PNP_COPIES):
        vbe = blocks.printed(log, f"v(q{copy})")
        current = blocks.printed(log, f"i(vq{copy})")
        draw["log_is"].append(math.log(current) - vbe / vt)
    for copy in range(UNIT_COPIES):
        draw["unit"].append(blocks.printed(log, f"i(vcore{copy})"))

    loop_log = bench.run("loop", "pawl-bridge trim search block: the balancing loop, one mismatch draw",
                         blocks.loop_body(8) + f"\n\n.control\noption temp={TRIM_TEMP}\nop\n"
                         "print v(xc) v(yc) i(vix) i(viy) i(via) i(vib)\n.endc")
    current_x = blocks.printed(loop_log, "i(vix)")
    draw["vos"] = blocks.printed(loop_log, "v(xc)") - blocks.printed(loop_log, "v(yc)")
    draw["y_ratio"] = blocks.printed(loop_log, "i(viy)") / current_x
    draw["a_ratio"] = blocks.printed(loop_log, "i(via)") / current_x
    draw["b_ratio"] = blocks.printed(loop_log, "i(vib)") / current_x

    buffer_log = bench.run("buffer", "pawl-bridge trim search block: the buffer, one mismatch draw",
                           blocks.buffer_body(vdd) + f"\n\n.control\noption temp={TRIM_TEMP}\nop\n"
                           "print v(out) v(in)\n.endc")
    draw["buffer_vos"] = blocks.printed(buffer_log, "v(out)") - blocks.printed(buffer_log, "v(in)")
    return draw


def spreads(draws, counts):
    """Standard deviations of the model's parameters over the block draws."""
    log_is = np.array([value for draw in draws for value in draw["log_is"]])
    units = np.array([draw["unit"] for draw in draws])
    unit_sigma = float(np.std(units / units.mean(axis=1, keepdims=True), ddof=1))
    pnp_sigma = float(np.std(log_is - np.repeat([np.mean(d["log_is"]) for d in draws], PNP_COPIES), ddof=1))
    vt = float(model_fit.thermal_voltage(TRIM_TEMP))
    sigma = {name: statistics.stdev(draw[name] for draw in draws)
             for name in ("vos", "y_ratio", "a_ratio", "b_ratio", "buffer_vos")}
    # q1 against the 24 units of q2 adds to the loop's offset
    sigma["pair_vos"] = vt * pnp_sigma * math.sqrt(1 + 1 / counts["q2_units"])
    sigma["log_is0"] = pnp_sigma
    for name in ("r1", "rd", "rb", "rma", "rmb"):
        sigma[f"{name}_scale"] = unit_sigma / math.sqrt(counts[f"{name}_units"])
    return sigma


def model_samples(nominal, sigma, samples=MODEL_SAMPLES, seed=MODEL_SEED):
    rng = np.random.default_rng(seed)
    cards = []
    for _ in range(samples):
        card = dict(nominal)
        card["vos0"] = nominal["vos0"] + sigma["vos"] * rng.standard_normal() + sigma["pair_vos"] * rng.standard_normal()
        for name in ("y_ratio", "a_ratio", "b_ratio", "buffer_vos"):
            card[f"{name}0"] = nominal[f"{name}0"] + sigma[name] * rng.standard_normal()
        card["is0"] = nominal["is0"] * math.exp(sigma["log_is0"] * rng.standard_normal())
        for name in ("r1", "rd", "rb", "rma", "rmb"):
            card[f"{name}_scale"] = 1 + sigma[f"{name}_scale"] * rng.standard_normal()
        cards.append(card)
    return cards


# groups of spreads whose share of VREF's spread before trim is printed
GROUPS = {"loop_offset": ("vos", "pair_vos"), "mirror_ratios": ("y_ratio", "a_ratio", "b_ratio"),
          "buffer": ("buffer_vos",),
          "pnp_resistors": ("log_is0", "r1_scale", "rd_scale", "rb_scale", "rma_scale", "rmb_scale")}


def only(sigma, group):
    """The spreads with every one outside GROUP set to zero."""
    return {name: (value if name in GROUPS[group] else 0.0) for name, value in sigma.items()}


def evaluate(bench, cards):
    """VREF of every sample at every code, at 27 C, as a (samples, codes) array."""
    lines = [blocks.trim_sources(8)]
    for index, card in enumerate(cards):
        text = " ".join(f"{name}={value:.10g}" for name, value in card.items())
        lines.append(f".model sample{index} pawl_bridge {text}")
        lines.append(f"n{index} vdd 0 trim0 trim1 trim2 trim3 vref{index} sample{index}")
    outputs = " ".join(f"v(vref{index})" for index in range(len(cards)))
    control = [".control", f"pre_osdi {blocks.OSDI}", "let index = 0", f"while index < {len(CODES)}",
               "  alterparam code = $&index", "  reset", f"  option temp={TRIM_TEMP}", "  op",
               "  echo code_start", f"  print {outputs}", "  let index = index + 1", "end", ".endc"]
    log = bench.run("samples", "pawl-bridge trim search: model samples at every code, 27 C",
                    "\n".join(lines) + "\n\n" + "\n".join(control), cells=False)
    blocks_of_codes = log.split("code_start")[1:]
    if len(blocks_of_codes) != len(CODES):
        raise MeasurementError(f"{len(blocks_of_codes)} code runs found for {len(CODES)}")
    table = np.zeros((len(cards), len(CODES)))
    for code, text in enumerate(blocks_of_codes):
        found = dict(re.findall(r"(?m)^v\(vref(\d+)\) = (\S+)", text))
        if len(found) != len(cards):
            raise MeasurementError(f"code {code}: {len(found)} of {len(cards)} samples printed")
        for index, value in found.items():
            table[int(index), code] = float(value)
    if not np.all(np.isfinite(table)):
        raise MeasurementError("a sample gives no finite VREF")
    return table


def trim(table, target=1.0):
    """Code nearest the target for each sample, VREF at code 8 and VREF after trim."""
    codes = np.argmin(np.abs(table - target), axis=1)
    return codes, table[:, 8], table[np.arange(len(table)), codes]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not blocks.OSDI.is_file():
        raise MeasurementError(f"{blocks.OSDI} is not built; run make first")
    vdd = blocks.corner_vdd()
    bench = blocks.Bench(folder, header, netlist)
    values = blocks.design()

    device_runs, tap_c = blocks.devices(bench, values)
    loop_run = blocks.loop(bench, 8)
    buffer_run = blocks.buffer(bench, vdd)
    nominal = blocks.fit(values, device_runs, tap_c, loop_run, buffer_run)

    draws = [sample_blocks(folder, header, netlist, values, vdd, seed) for seed in BLOCK_SEEDS]
    sigma = spreads(draws, values["counts"])
    table = evaluate(bench, model_samples(nominal, sigma))
    codes, before, after = trim(table)

    with open(Path(folder) / "trim_search.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["sample", "vref_code8_v", "code", "vref_trimmed_v"])
        writer.writerows((index + 1, before[index], int(codes[index]), after[index]) for index in range(len(codes)))

    shares = []
    for group in GROUPS:
        alone = evaluate(bench, model_samples(nominal, only(sigma, group)))[:, 8]
        shares.append((f"{group}_sigma_mv", float(np.std(alone, ddof=1)) * 1e3))

    worst = float(np.max(np.abs(after - 1.0))) * 100
    figures = [("worst_after_trim_pct", worst),
               ("sigma_before_pct", float(np.std(before, ddof=1) / np.mean(before)) * 100),
               ("sigma_after_pct", float(np.std(after, ddof=1) / np.mean(after)) * 100),
               ("mean_before_v", float(np.mean(before))),
               ("lowest_code", int(codes.min())), ("highest_code", int(codes.max())),
               ("vos_sigma_mv", sigma["vos"] * 1e3), ("buffer_vos_sigma_mv", sigma["buffer_vos"] * 1e3)] + shares
    return figures


if __name__ == "__main__":
    sys.exit(run(main, "pawl.trim_search"))
