"""Model bench: block runs at the corner, the fit of model/pawl_bridge.va, and its agreement with the transistors.

signoff runs this once a corner as the command of the bench "model". Every run is made here, in
$SIGNOFF_DIR, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; nothing is read from an earlier run.
"""

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, run
from . import model_fit, schematic
from .waveform import read

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/osdi/pawl_bridge.osdi"
SWEEP = "dc temp -40 85 5"
SAVE = "set wr_singlescale\nset wr_vecnames\n"

# pnp bias resistor of the block run, res_high_po W 1.41: about 4 uA at 1.8 V
PNP_BIAS_L = 1230
# buffer block: input near 1.00 V through about the tap's source resistance
BUFFER_SOURCE_OHMS = 2.2e6
STRING_OHMS_PER_UM = 981.0
JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")


def design():
    core = schematic.instances("pawl_bridge_core")
    trim = schematic.instances("pawl_trim")
    unit = schematic.device(core, "RMA", "pawl_bridge_core")
    step = schematic.device(trim, "RU", "pawl_trim")
    top = schematic.device(trim, "RTOP", "pawl_trim")
    bottom = schematic.device(trim, "RBOTTOM", "pawl_trim")
    tap = schematic.device(trim, "CF", "pawl_trim")
    for name in ("R1", "RD", "RB", "RMB"):
        other = schematic.device(core, name, "pawl_bridge_core")
        if (other.number("W"), other.number("L")) != (unit.number("W"), unit.number("L")):
            raise MeasurementError(f"{name} is not drawn from the core's unit")
    for other in (top, bottom):
        if other.number("W") != step.number("W"):
            raise MeasurementError(f"{other.name} is not as wide as the string's steps")
    counts = {f"{name.lower()}_units": schematic.device(core, name, "pawl_bridge_core").count
              for name in ("R1", "RD", "RB", "RMA", "RMB")}
    counts["q2_units"] = schematic.device(core, "Q2", "pawl_bridge_core").count
    counts.update({"steps": step.count, "bottom_segments": bottom.count})
    return {
        "core_w": unit.number("W"), "core_l": unit.number("L"),
        "string_w": step.number("W"), "step_l": step.number("L"), "top_l": top.number("L"),
        "bottom_l": bottom.number("L"),
        "mim_w": tap.number("W"), "mim_l": tap.number("L"), "mim_units": tap.count,
        "counts": counts,
    }


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()

    def run(self, name, title, body, cells=True, ota=True):
        includes = f".include {self.header}\n"
        if cells:
            includes += f".include {self.netlist}\n"
        if cells and ota:
            includes += f".include {ROOT / 'spice/pawl_ota.spice'}\n"
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n{includes}\n{body}\n.end\n")
        environment = {**os.environ, "OMP_NUM_THREADS": "1"}
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                              env=environment)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
        if done.returncode != 0 or errors:
            raise MeasurementError(f"{name}: ngspice exited with {done.returncode}: "
                                   f"{errors[0] if errors else log.strip().splitlines()[-1:]}")
        return log

    def data(self, name):
        return read(self.folder / name)


def printed(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)", log)
    if len(found) != 1:
        raise MeasurementError(f"{name} is printed {len(found)} times")
    return float(found[0])


def spot_noise(name):
    """Control lines for VREF's noise at 100 kHz, at the corner temperature kept in corner_temp."""
    return (f"option temp=$corner_temp\nalter vsupply acmag = 1\nnoise v(vref) vsupply lin 1 1e5 1e5\n"
            f"let {name} = onoise_spectrum * 1e9\nprint {name}")


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD must be set to the corner's supply") from None


def trim_sources(code):
    bits = " ".join(f"bit{bit}='floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})'" for bit in range(4))
    lines = [f".param code={code}", f".param {bits}", "vsupply supply 0 {vdd}", "rsupply supply vdd 2"]
    for bit in range(4):
        lines.append(f"vtrim{bit} drive{bit} 0 {{bit{bit}*vdd}}")
        lines.append(f"rtrim{bit} drive{bit} trim{bit} 1k")
    return "\n".join(lines)


def devices(bench, values):
    pnp = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    res = "sky130_fd_pr__res_high_po"
    body = f"""vsupply vdd 0 {{vdd}}

* one pnp unit and 24, each fed through res_high_po
xbias1 vdd s1 0 {res} W=1.41 L={PNP_BIAS_L} mult=1 m=1
vq1 s1 q1 0
xq1 0 0 q1 {pnp} m=1 mult=1
xbias2 vdd s2 0 {res} W=1.41 L={PNP_BIAS_L} mult=1 m=1
vq2 s2 q2 0
xq2 0 0 q2 {pnp} m=24 mult=24

* res_high_po segments of the core and the string
vcore vdd core 0
xcore core 0 0 {res} W={values['core_w']} L={values['core_l']} mult=1 m=1
vstep vdd step 0
xstep step 0 0 {res} W={values['string_w']} L={values['step_l']} mult=1 m=1
vtop vdd top 0
xtop top 0 0 {res} W={values['string_w']} L={values['top_l']} mult=1 m=1
vbottom vdd bottom 0
xbottom bottom 0 0 {res} W={values['string_w']} L={values['bottom_l']} mult=1 m=1

* tap capacitor
vcap cap 0 dc 0 ac 1
xcap cap 0 sky130_fd_pr__cap_mim_m3_1 W={values['mim_w']} L={values['mim_l']} MF=1 m={values['mim_units']}

.control
{SWEEP}
{SAVE}wrdata devices.data v(q1) v(q2) i(vq1) i(vq2) i(vcore) i(vstep) i(vtop) i(vbottom) v(vdd)
ac lin 1 100k 100k
let tap_c = abs(imag(i(vcap))) / (2 * pi * 100e3)
print tap_c
.endc"""
    log = bench.run("devices", "pawl-bridge model block: pnp units, res_high_po segments and the tap capacitor", body)
    return bench.data("devices.data"), printed(log, "tap_c")


def reference(bench):
    body = f"""{trim_sources(8)}
.include {ROOT / 'spice/pawl_bridge.spice'}
xdut vdd 0 trim0 trim1 trim2 trim3 vref pawl_bridge
cload vref 0 10p

.control
set corner_temp = $temp
set search_temp = 27
.endc
.include {ROOT / 'benches/code_search.spice'}
.control
let code_27c = best
print code_27c
{SWEEP}
{SAVE}wrdata reference.data v(vref)

{spot_noise("noise_nv")}
.endc"""
    log = bench.run("reference", "pawl-bridge model bench: the whole reference at the code chosen at 27 C", body,
                    ota=False)
    return bench.data("reference.data"), int(printed(log, "code_27c")), printed(log, "noise_nv")


def loop_body(code):
    return f"""{trim_sources(code)}

* the balancing loop and its loads, with 0 V sources between the mirror and the core
xcore xc yc ac bc p 0 pawl_bridge_core
xmirror vdd 0 ngate pbias xm ym am bm nbias pbias2 pawl_mirror
vix xm xc 0
viy ym yc 0
via am ac 0
vib bm bc 0
xota vdd 0 pbias2 xc yc ngate kick pawl_ota
xstartup vdd 0 pbias nbias p ngate ready kick pawl_startup
xtrim vdd 0 p trim0 trim1 trim2 trim3 tap pawl_trim
xbuffer vdd 0 nbias tap vref vref ready pawl_buffer
cload vref 0 10p"""


def loop(bench, code):
    body = loop_body(code) + f"""

.control
{SWEEP}
{SAVE}wrdata loop.data v(xc) v(yc) i(vix) i(viy) i(via) i(vib)
.endc"""
    bench.run("loop", "pawl-bridge model block: the balancing loop, its offset and its mirror ratios", body)
    return bench.data("loop.data")


def buffer_body(vdd):
    bottom = BUFFER_SOURCE_OHMS * vdd / (vdd - 1.0)
    top = BUFFER_SOURCE_OHMS * vdd
    length = {name: ohms / STRING_OHMS_PER_UM for name, ohms in (("top", top), ("bottom", bottom))}
    body = f"""vsupply vdd 0 {{vdd}}

* NBIAS from one mirror unit into the buffer's bias diode, as in pawl_mirror
xmb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=64 nf=8 {JUNCTIONS} mult=1 m=1
xrb pb 0 0 sky130_fd_pr__res_high_po W=0.35 L=640 mult=1 m=1
xmn nbias pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=64 nf=8 {JUNCTIONS} mult=1 m=1
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 {JUNCTIONS} mult=1 m=1

* input near 1.00 V from a res_high_po divider
xtop vdd in 0 sky130_fd_pr__res_high_po W=0.35 L={length['top']:.1f} mult=1 m=1
xbottom in 0 0 sky130_fd_pr__res_high_po W=0.35 L={length['bottom']:.1f} mult=1 m=1
xbuffer vdd 0 nbias in out out vdd pawl_buffer
cload out 0 10p"""
    return body


def buffer(bench, vdd):
    body = buffer_body(vdd) + f"""

.control
{SWEEP}
{SAVE}wrdata buffer.data v(out) v(in)
.endc"""
    bench.run("buffer", "pawl-bridge model block: the buffer as a follower with 10 pF", body)
    return bench.data("buffer.data")


def noise_at(bench, name, body, instance):
    """Input-referred density of one instance in V^2/Hz at 10 and 100 kHz, from its own generators."""
    densities = []
    for frequency in (1e4, 1e5):
        log = bench.run(f"{name}_{frequency:.0e}", f"pawl-bridge model block: {name} noise as a follower",
                        body + f"""
.control
option temp=$temp
noise v(out) vnoise lin 1 {frequency:g} {frequency:g} 1
setplot noise1
print all
let gain = onoise_spectrum / inoise_spectrum
print gain
.endc""")
        lines = re.findall(r"(?m)^(\S+) = (\S+)$", log)
        gain = printed(log, "gain")
        densities.append(model_fit.device_density(lines, instance) / gain ** 2)
    return model_fit.white_flicker(1e4, densities[0], 1e5, densities[1])


def ota_noise(bench, vdd):
    bias_l = (vdd - 0.8) / 2e-6 / STRING_OHMS_PER_UM
    body = f"""vsupply vdd 0 {{vdd}}

* PBIAS2 as in pawl_mirror, one unit, its current set by res_high_po
xmp pbias2 pbias2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 {JUNCTIONS} mult=1 m=1
xrp pbias2 0 0 sky130_fd_pr__res_high_po W=0.35 L={bias_l:.1f} mult=1 m=1

* input at Vbe of a pnp unit, as X
xrq vdd cm 0 sky130_fd_pr__res_high_po W=1.41 L={PNP_BIAS_L} mult=1 m=1
xq 0 0 cm sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
vnoise cm inp dc 0 ac 1
xota vdd 0 pbias2 inp out out 0 pawl_ota"""
    return noise_at(bench, "ota", body, "xota")


def buffer_noise(bench, vdd):
    body = buffer_body(vdd).replace("xbuffer vdd 0 nbias in out out vdd pawl_buffer",
                                    "vnoise in inb dc 0 ac 1\nxbuffer vdd 0 nbias inb out out vdd pawl_buffer")
    return noise_at(bench, "buffer", body, "xbuffer")


def fit(values, device_runs, tap_c, loop_run, buffer_run):
    celsius = device_runs.scale
    vectors = device_runs.vectors
    vdd = vectors["v(vdd)"]
    i1, i2 = vectors["i(vq1)"], vectors["i(vq2)"]
    nf = model_fit.emission(celsius, vectors["v(q1)"] - vectors["v(q2)"], i1 / i2, 24)
    is0, xti, eg = model_fit.saturation(celsius, i1, vectors["v(q1)"], nf)
    parameters = {"is0": is0, "xti": xti, "eg": eg, "nf": nf, "tap_c": tap_c}

    for name, ammeter in (("unit", "i(vcore)"), ("step", "i(vstep)"), ("top", "i(vtop)"), ("bottom", "i(vbottom)")):
        r0, tc1, tc2 = model_fit.resistor(celsius, vdd / vectors[ammeter])
        parameters.update({f"{name}_r0": r0, f"{name}_tc1": tc1, f"{name}_tc2": tc2})

    loop = loop_run.vectors
    terms = {
        "vos": loop["v(xc)"] - loop["v(yc)"],
        "y_ratio": loop["i(viy)"] / loop["i(vix)"],
        "a_ratio": loop["i(via)"] / loop["i(vix)"],
        "b_ratio": loop["i(vib)"] / loop["i(vix)"],
    }
    for name, values_over_t in terms.items():
        for order, value in enumerate(model_fit.quadratic(loop_run.scale, values_over_t)):
            parameters[f"{name}{order}"] = value

    offset = buffer_run.vectors["v(out)"] - buffer_run.vectors["v(in)"]
    for order, value in enumerate(model_fit.quadratic(buffer_run.scale, offset)):
        parameters[f"buffer_vos{order}"] = value

    parameters.update(values["counts"])
    return parameters


def model(bench, parameters, code):
    card = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    body = f"""{trim_sources(code)}
.model bridge pawl_bridge {card}
n1 vdd 0 trim0 trim1 trim2 trim3 vref bridge
cload vref 0 10p

.control
pre_osdi {OSDI}
set corner_temp = $temp
{SWEEP}
{SAVE}wrdata model.data v(vref)
{spot_noise("model_noise_nv")}
.endc"""
    log = bench.run("model", "pawl-bridge model: model/pawl_bridge.va with the fitted card", body, cells=False)
    return bench.data("model.data"), printed(log, "model_noise_nv")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is not built; run make first")
    vdd = corner_vdd()
    bench = Bench(folder, header, netlist)
    values = design()

    device_runs, tap_c = devices(bench, values)
    reference_run, code, noise = reference(bench)
    loop_run = loop(bench, code)
    buffer_run = buffer(bench, vdd)
    parameters = fit(values, device_runs, tap_c, loop_run, buffer_run)
    parameters["ota_white"], parameters["ota_flicker"] = ota_noise(bench, vdd)
    parameters["buffer_white"], parameters["buffer_flicker"] = buffer_noise(bench, vdd)
    model_run, model_noise = model(bench, parameters, code)

    transistors = reference_run.vectors["v(vref)"]
    modelled = model_run.vector("v(vref)")
    if not np.array_equal(model_run.scale, reference_run.scale):
        raise MeasurementError("the model and the transistors were swept over different temperatures")
    error = model_fit.largest_difference(reference_run.scale, transistors, modelled)

    with open(Path(folder) / "model_sweep.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["temp_c", "vref_extracted_v", "vref_model_v"])
        writer.writerows(zip(reference_run.scale, transistors, modelled))

    figures = [("error_mv", error * 1e3), ("code_27c", code), ("noise_nv", noise), ("model_noise_nv", model_noise),
               ("eg", parameters["eg"]), ("xti", parameters["xti"]), ("nf", parameters["nf"]),
               ("vos0_mv", parameters["vos0"] * 1e3), ("buffer_vos0_mv", parameters["buffer_vos0"] * 1e3)]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return figures


if __name__ == "__main__":
    sys.exit(run(main, "pawl.model_bench"))
