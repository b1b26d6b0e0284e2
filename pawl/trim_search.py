"""Trim search on the model: fixed-seed mismatch samples of its parameters, each trimmed at 27 C.

signoff runs this once a corner as the command of the bench "trim_search". The nominal card is fitted
here as the model bench fits it, and the samples are drawn from the joint spread (means and covariance) of
mismatch runs of the same blocks at the corner; nothing is read from another bench's run.
"""

import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, run
from . import model_bench as blocks
from . import model_fit

# 64 draws put a sigma within 0.85 to 1.21 times its own value (95%)
BLOCK_SEEDS = range(1, 65)
SEED_STRIDE = 1000
MODEL_SAMPLES = 200
MODEL_SEED = 1
UNIT_COPIES = 8
PNP_COPIES = 4
TRIM_TEMP = 27
CODES = range(16)
LEVEL = 0.95

LOOP_TERMS = ("vos", "y_ratio", "a_ratio", "b_ratio")
SCALES = ("r1", "rd", "rb", "rma", "rmb")
TERMS = ("vos", "pair_vos", "y_ratio", "a_ratio", "b_ratio", "buffer_vos", "log_is0") \
    + tuple(f"{name}_scale" for name in SCALES)
DRAW_KEYS = ("log_is", "unit", "buffer_vos") + LOOP_TERMS

# groups of terms whose share of VREF's spread before trim is printed
GROUPS = {"loop_offset": ("vos", "pair_vos"), "mirror_ratios": ("y_ratio", "a_ratio", "b_ratio"),
          "buffer": ("buffer_vos",),
          "pnp_resistors": ("log_is0",) + tuple(f"{name}_scale" for name in SCALES)}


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


def block_headers(folder, header, seed):
    """One header a block run. Each block gets a seed of its own, because the same seed in two decks
    gives their first devices the same draws."""
    headers = {}
    for offset, name in enumerate(("devices", "mirror", "ota", "buffer")):
        path = folder / f"header_{name}.spice"
        path.write_text(mismatch_header(header, seed + SEED_STRIDE * offset) if seed is not None
                        else Path(header).read_text())
        headers[name] = path
    return headers


def sample_blocks(bench_folder, header, netlist, values, vdd, arm, seed=None):
    """One draw of the blocks at 27 C (pnp Vbe and Is, core units, mirror, OTA and buffer), nominal without a seed.

    ARM holds the nominal arms' voltages and current at 27 C, at which the mirror's drains are held.
    """
    folder = Path(bench_folder) / (f"seed_{seed}" if seed is not None else "nominal")
    folder.mkdir(exist_ok=True)
    headers = block_headers(folder, header, seed)

    def bench(name):
        return blocks.Bench(folder, headers[name], netlist)

    log = bench("devices").run("devices", "pawl-bridge trim search block: pnp and res_high_po copies, "
                               "one mismatch draw", device_copies(values))
    vt = float(model_fit.thermal_voltage(TRIM_TEMP))
    draw = {"log_is": [], "unit": []}
    for copy in range(PNP_COPIES):
        vbe = blocks.printed(log, f"v(q{copy})")
        current = blocks.printed(log, f"i(vq{copy})")
        draw["log_is"].append(math.log(current) - vbe / vt)
    for copy in range(UNIT_COPIES):
        draw["unit"].append(blocks.printed(log, f"i(vcore{copy})"))

    temperature = np.array([float(TRIM_TEMP)])
    mirror = blocks.mirror(bench("mirror"), arm, vdd, "mirror", temperature)
    for name in ("y_ratio", "a_ratio", "b_ratio"):
        draw[name] = float(mirror[name][0])
    offsets, _ = blocks.ota(bench("ota"), arm, mirror, vdd, "ota", temperature)
    draw["vos"] = float(offsets[0])

    buffer_log = bench("buffer").run("buffer", "pawl-bridge trim search block: the buffer, one mismatch draw",
                                     blocks.buffer_body(vdd) + f"\n\n.control\noption temp={TRIM_TEMP}\nop\n"
                                     "print v(out) v(in)\n.endc")
    draw["buffer_vos"] = blocks.printed(buffer_log, "v(out)") - blocks.printed(buffer_log, "v(in)")
    return draw


def checked(draw, where):
    """The draw's values as arrays, refused when a key is missing, a copy is lost or a value is not finite."""
    missing = [key for key in DRAW_KEYS if key not in draw]
    if missing:
        raise MeasurementError(f"{where} has no {', '.join(missing)}")
    found = {key: np.asarray(draw[key], dtype=float) for key in DRAW_KEYS}
    if found["log_is"].shape != (PNP_COPIES,) or found["unit"].shape != (UNIT_COPIES,):
        raise MeasurementError(f"{where} holds {found['log_is'].size} pnp and {found['unit'].size} unit copies, "
                               f"not {PNP_COPIES} and {UNIT_COPIES}")
    if not all(np.all(np.isfinite(value)) for value in found.values()) or np.any(found["unit"] <= 0):
        raise MeasurementError(f"{where} holds a value that is not finite or a unit current that is not positive")
    return found


def joint_spread(nominal, draws, counts):
    """Mean and covariance of the terms' offsets from the nominal draw, over the mismatch draws.

    The OTA of a draw runs at the PBIAS2 and NGATE of that draw's mirror, so the OTA's offset and the
    mirror's ratios are taken as one covariance. The buffer, the pnp copies and the unit copies are other instances in other runs,
    so they enter as independent terms. Pooled copies are measured from the nominal copy, not from
    each draw's own mean, which would drop the part that the copies of a draw share by chance.
    """
    if len(draws) < len(LOOP_TERMS) + 2:
        raise MeasurementError(f"{len(draws)} draws cannot give the covariance of {len(LOOP_TERMS)} loop terms")
    base = checked(nominal, "the nominal draw")
    found = [checked(draw, f"draw {index + 1}") for index, draw in enumerate(draws)]
    vt = float(model_fit.thermal_voltage(TRIM_TEMP))

    loop = np.array([[draw[name] - base[name] for name in LOOP_TERMS] for draw in found])
    buffer = np.array([draw["buffer_vos"] - base["buffer_vos"] for draw in found])
    log_is = np.concatenate([draw["log_is"] - base["log_is"].mean() for draw in found])
    units = np.concatenate([base["unit"].mean() / draw["unit"] - 1 for draw in found])

    index = {name: position for position, name in enumerate(TERMS)}
    mean = np.zeros(len(TERMS))
    covariance = np.zeros((len(TERMS), len(TERMS)))
    loop_index = [index[name] for name in LOOP_TERMS]
    mean[loop_index] = loop.mean(axis=0)
    covariance[np.ix_(loop_index, loop_index)] = np.cov(loop, rowvar=False, ddof=1)
    mean[index["buffer_vos"]] = buffer.mean()
    covariance[index["buffer_vos"], index["buffer_vos"]] = buffer.var(ddof=1)

    # q1 against the mean of q2's units adds to the loop's offset, and q3 is one unit of its own
    pnp_variance = log_is.var(ddof=1)
    covariance[index["pair_vos"], index["pair_vos"]] = vt ** 2 * pnp_variance * (1 + 1 / counts["q2_units"])
    mean[index["log_is0"]] = log_is.mean()
    covariance[index["log_is0"], index["log_is0"]] = pnp_variance
    for name in SCALES:
        mean[index[f"{name}_scale"]] = units.mean()
        covariance[index[f"{name}_scale"], index[f"{name}_scale"]] = units.var(ddof=1) / counts[f"{name}_units"]

    if np.any(np.diag(covariance) <= 0):
        flat = [name for name, value in zip(TERMS, np.diag(covariance)) if value <= 0]
        raise MeasurementError(f"the mismatch draws do not move {', '.join(flat)}")
    return mean, covariance


def correlations(covariance, names):
    index = [TERMS.index(name) for name in names]
    part = covariance[np.ix_(index, index)]
    scale = np.sqrt(np.diag(part))
    return part / np.outer(scale, scale)


def chi_square_probability(x, degrees):
    """Lower tail of chi-square at X, from the series of the regularized incomplete gamma function."""
    if x <= 0:
        return 0.0
    shape, half = degrees / 2, x / 2
    term = total = 1 / shape
    for count in range(1, 10000):
        term *= half / (shape + count)
        total += term
        if term < total * 1e-15:
            break
    return math.exp(shape * math.log(half) - half - math.lgamma(shape)) * total


def chi_square_quantile(probability, degrees):
    low, high = 0.0, degrees + 40 * math.sqrt(degrees) + 40
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if chi_square_probability(middle, degrees) < probability else (low, middle)
    return (low + high) / 2


def sigma_interval(draws, level=LEVEL):
    """Factors that bound a sigma taken from DRAWS normal draws, two-sided at LEVEL."""
    if draws < 2:
        raise MeasurementError("a sigma needs at least two draws")
    degrees = draws - 1
    tail = (1 - level) / 2
    return (math.sqrt(degrees / chi_square_quantile(1 - tail, degrees)),
            math.sqrt(degrees / chi_square_quantile(tail, degrees)))


def joint_offsets(mean, covariance, samples=MODEL_SAMPLES, seed=MODEL_SEED, scale=1.0):
    """Offsets of the terms for every sample, drawn from one multivariate normal; SCALE widens it about its mean."""
    try:
        factor = np.linalg.cholesky(covariance)
    except np.linalg.LinAlgError:
        raise MeasurementError("the terms' covariance is not positive definite") from None
    normal = np.random.default_rng(seed).standard_normal((samples, len(mean)))
    return mean + scale * normal @ factor.T


def only(offsets, group):
    """The offsets with every term outside GROUP set to zero."""
    kept = np.array([name in GROUPS[group] for name in TERMS])
    return np.where(kept, offsets, 0.0)


def model_samples(nominal, offsets):
    cards = []
    for row in offsets:
        term = dict(zip(TERMS, row))
        card = dict(nominal)
        card["vos0"] = nominal["vos0"] + term["vos"] + term["pair_vos"]
        for name in ("y_ratio", "a_ratio", "b_ratio", "buffer_vos"):
            card[f"{name}0"] = nominal[f"{name}0"] + term[name]
        card["is0"] = nominal["is0"] * math.exp(term["log_is0"])
        for name in SCALES:
            card[f"{name}_scale"] = 1 + term[f"{name}_scale"]
        cards.append(card)
    return cards


def relative_sigma(values):
    return float(np.std(values, ddof=1) / np.mean(values)) * 100


def evaluate(bench, cards):
    """VREF of every sample at every code, at 27 C, as a (samples, codes) array."""
    lines = [blocks.trim_sources(8)]
    for index, card in enumerate(cards):
        text = " ".join(f"{name}={value:.10g}" for name, value in card.items())
        lines.append(f".model sample{index} pawl_bridge {text}")
        lines.append(f"n{index} vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref{index} sample{index}")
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

    nominal, *_ = blocks.block_fit(bench, values, vdd)
    arm = blocks.arms(nominal, np.array([float(TRIM_TEMP)]))
    base = sample_blocks(folder, header, netlist, values, vdd, arm)
    draws = [sample_blocks(folder, header, netlist, values, vdd, arm, seed) for seed in BLOCK_SEEDS]
    mean, covariance = joint_spread(base, draws, values["counts"])
    offsets = joint_offsets(mean, covariance)
    table = evaluate(bench, model_samples(nominal, offsets))
    codes, before, after = trim(table)

    with open(Path(folder) / "trim_search.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["sample", "vref_code8_v", "code", "vref_trimmed_v"])
        writer.writerows((index + 1, before[index], int(codes[index]), after[index]) for index in range(len(codes)))

    # the spread at both ends of its interval, drawn from the same normals. After trim the step sets
    # the sigma, so its two ends can come in either order.
    bounds = {}
    for end, factor in zip(("low", "high"), sigma_interval(len(draws))):
        _, wide_before, wide_after = trim(evaluate(bench, model_samples(
            nominal, joint_offsets(mean, covariance, scale=factor))))
        bounds[end] = (relative_sigma(wide_before), relative_sigma(wide_after))

    shares = []
    for group in GROUPS:
        alone = evaluate(bench, model_samples(nominal, only(offsets, group)))[:, 8]
        shares.append((f"{group}_sigma_mv", float(np.std(alone, ddof=1)) * 1e3))

    mirror = correlations(covariance, ("y_ratio", "a_ratio", "b_ratio"))[np.triu_indices(3, 1)]
    sigma = np.sqrt(np.diag(covariance))
    figures = [("worst_after_trim_pct", float(np.max(np.abs(after - 1.0))) * 100),
               ("sigma_before_pct", relative_sigma(before)),
               ("sigma_before_low_pct", bounds["low"][0]), ("sigma_before_high_pct", bounds["high"][0]),
               ("sigma_after_pct", relative_sigma(after)),
               ("sigma_after_low_pct", min(bounds["low"][1], bounds["high"][1])),
               ("sigma_after_high_pct", max(bounds["low"][1], bounds["high"][1])),
               ("mean_before_v", float(np.mean(before))),
               ("lowest_code", int(codes.min())), ("highest_code", int(codes.max())),
               ("block_draws", len(draws)),
               ("vos_sigma_mv", sigma[TERMS.index("vos")] * 1e3),
               ("buffer_vos_sigma_mv", sigma[TERMS.index("buffer_vos")] * 1e3),
               ("mirror_correlation_low", float(mirror.min())), ("mirror_correlation_high", float(mirror.max()))]
    return figures + shares


if __name__ == "__main__":
    sys.exit(run(main, "pawl.trim_search"))
