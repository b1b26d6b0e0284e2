"""Model bench: block runs at the corner, the fit of model/pawl_bridge.va, and its agreement with the transistors.

signoff runs this once a corner as the command of the bench "model". Every run is made here, in
$SIGNOFF_DIR, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; nothing is read from an earlier run. Each
parameter comes from a run of one block (pnp units and resistor segments, the mirror, the OTA, the
buffer, the trim string); only the comparison runs hold the whole reference.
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
from . import chopping, cosim, model_fit, schematic
from .waveform import read

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/osdi/pawl_bridge.osdi"
SWEEP = "dc temp -40 85 5"
SAVE = "set wr_singlescale\nset wr_vecnames\n"
CELSIUS = np.arange(-40.0, 86.0, 5.0)
SUPPLY_RANGE = (1.62, 1.98)
NGATE_SWEEP = "dc vngate 0.4 1.6 0.002"
OTA_COARSE = "dc vdiff -0.01 0.01 0.0001"
OTA_FINE_SPAN = 150e-6
OTA_FINE_STEP = 5e-6
LOOP_SWEEP = "ac dec 20 10 10meg"
# chopped OTA block: CLK 40 MHz divided by 16, the fastest chopping allowed, three temperatures
CHOP_CLOCK = 40e6
CHOP_CDIV = (1, 0)
CHOP_CELSIUS = np.array([-40.0, 27.0, 85.0])
CHOP_RUN = 8e-6
CHOP_WINDOW = (1e-6, 8e-6)
CHOP_STEP = 0.5e-3
# pushed into VREF with EN low to read the hold device's resistance
OFF_PUSH = 1e-6
# OUT parked at the swept offset against NGATE: the swept crossing's step times the OTA's gain
PARKED_AGREEMENT = 0.05
# each held drain of the mirror, its holding source and its own device
MIRROR_ARMS = (("x", "vhx", "xmpx"), ("y", "vhy", "xmpy"), ("a", "vha", "xmpa"), ("b", "vhb", "xmpb"))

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


def other_vdd(vdd):
    """The other end of the supply range from the corner's supply."""
    low, high = SUPPLY_RANGE
    if abs(vdd - low) < 1e-6:
        return high
    if abs(vdd - high) < 1e-6:
        return low
    return low if vdd >= 0.5 * (low + high) - 1e-6 else high


def trim_sources(code):
    bits = " ".join(f"bit{bit}='floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})'" for bit in range(4))
    lines = [f".param code={code}", f".param {bits}", "vsupply supply 0 {vdd}", "rsupply supply vdd 2"]
    for bit in range(4):
        lines.append(f"vtrim{bit} drive{bit} 0 {{bit{bit}*vdd}}")
        lines.append(f"rtrim{bit} drive{bit} trim{bit} 1k")
    lines += ["* on, not chopped, no clock", "ven drive_en 0 {vdd}", "ren drive_en en 1k"]
    lines += [f"v{pin} drive_{pin} 0 0\nr{pin} drive_{pin} {pin} 1k" for pin in ("chop", "clk", "cdiv0", "cdiv1")]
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

.control
{SWEEP}
{SAVE}wrdata devices.data v(q1) v(q2) i(vq1) i(vq2) i(vcore) i(vstep) i(vtop) i(vbottom) v(vdd)
.endc"""
    bench.run("devices", "pawl-bridge model block: pnp units and res_high_po segments", body)
    return bench.data("devices.data")


def reference(bench, other):
    body = f"""{trim_sources(8)}
.include {ROOT / 'spice/pawl_bridge.spice'}
.include {ROOT / 'build/flow/pawl_chop_clock.spice'}
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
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

* the same code at the other end of the supply range
alterparam vdd = {other}
reset
{SWEEP}
wrdata reference_other.data v(vref)
.endc"""
    log = bench.run("reference", "pawl-bridge model bench: the whole reference at the code chosen at 27 C", body,
                    ota=False)
    return (bench.data("reference.data"), bench.data("reference_other.data"), int(printed(log, "code_27c")),
            printed(log, "noise_nv"))


def arms(parameters, celsius):
    """Voltages of X, A and B and the current into X that the core gives with ideal mirror and OTA terms."""
    dt = celsius - model_fit.TNOM
    vt = model_fit.thermal_voltage(celsius)
    nf = model_fit.polynomial(celsius, (parameters["nf"], parameters["nf1"], parameters["nf2"]))
    ratio = (celsius + model_fit.KELVIN) / (model_fit.TNOM + model_fit.KELVIN)
    saturation = (parameters["is0"] * ratio ** (parameters["xti"] / nf)
                  * np.exp(parameters["eg"] / (nf * vt) * (ratio - 1)))

    def ohms(name):
        return parameters[f"{name}_r0"] * (1 + parameters[f"{name}_tc1"] * dt + parameters[f"{name}_tc2"] * dt ** 2)

    unit = ohms("unit")
    r1, rd, rb, rma, rmb = (parameters[f"{name}_units"] * unit for name in ("r1", "rd", "rb", "rma", "rmb"))
    string = (parameters["bottom_segments"] * ohms("bottom") + parameters["steps"] * ohms("step") + ohms("top"))
    current = nf * vt * np.log(parameters["q2_units"]) / r1
    x = nf * vt * np.log(current / saturation)

    def linear(a):
        # P and B from A: the middle arm, the string's load and the resistor arm fed with the current
        g11 = 1 / rma + 1 / rmb + 1 / string
        g22 = 1 / rmb + 1 / rb
        g12 = -1 / rmb
        rhs1, rhs2 = a / rma, current
        det = g11 * g22 - g12 * g12
        return (rhs1 * g22 - g12 * rhs2) / det, (g11 * rhs2 - g12 * rhs1) / det

    def bisect(function, low, high):
        for _ in range(80):
            middle = 0.5 * (low + high)
            positive = function(middle) > 0
            high = np.where(positive, middle, high)
            low = np.where(positive, low, middle)
        return 0.5 * (low + high)

    def emitter(a):
        return bisect(lambda e: saturation * (np.exp(e / (nf * vt)) - 1) - (a - e) / rd, np.zeros_like(a), a)

    def excess(a):
        p, _ = linear(a)
        return (a - emitter(a)) / rd + (a - p) / rma - current

    a = bisect(excess, np.zeros_like(x), np.full_like(x, 1.7))
    _, b = linear(a)
    return {"x": x, "a": a, "b": b, "current": current}


def mirror(bench, arm, vdd, name, celsius=CELSIUS):
    """The mirror alone, its drains held at the arms' voltages, NGATE swept at each temperature."""
    lines = [f"vsupply vdd 0 {vdd}",
             "xmirror vdd 0 ngate pbias x y a b nbias pbias2 vdd pawl_mirror",
             "* NGATE is a gate only, so its source resistance sets no level",
             "vngate drive 0 0.8", "rngate drive ngate 10k",
             "vhx x 0 0", "vhy y 0 0", "vha a 0 0", "vhb b 0 0", "", ".control", SAVE.strip()]
    for index, temperature in enumerate(celsius):
        lines += [f"option temp={temperature:g}",
                  f"alter vhx dc = {arm['x'][index]:.6f}", f"alter vhy dc = {arm['x'][index]:.6f}",
                  f"alter vha dc = {arm['a'][index]:.6f}", f"alter vhb dc = {arm['b'][index]:.6f}",
                  NGATE_SWEEP,
                  f"wrdata {name}_{index}.data i(vhx) i(vhy) i(vha) i(vhb) v(pbias2)"]
    lines.append(".endc")
    bench.run(name, "pawl-bridge model block: the mirror alone with its drains held at the arms' voltages",
              "\n".join(lines))

    found = {key: [] for key in ("ngate", "y_ratio", "a_ratio", "b_ratio", "pbias2")}
    for index in range(len(celsius)):
        run = bench.data(f"{name}_{index}.data")
        vectors = run.vectors
        ngate = model_fit.crossing(run.scale, vectors["i(vhx)"], arm["current"][index])

        def at(vector):
            return float(np.interp(ngate, run.scale, vector))

        current = at(vectors["i(vhx)"])
        found["ngate"].append(ngate)
        found["y_ratio"].append(at(vectors["i(vhy)"]) / current)
        found["a_ratio"].append(at(vectors["i(vha)"]) / current)
        found["b_ratio"].append(at(vectors["i(vhb)"]) / current)
        found["pbias2"].append(at(vectors["v(pbias2)"]))
    return {key: np.array(value) for key, value in found.items()}


def ota_loads(vdd):
    """KICK and OUT's loads for the OTA alone, as the start-up and the mirror leave them."""
    return ["* KICK low, as the start-up leaves it",
            "rkick kick 0 100k",
            "* the mirror's input device and its source resistor on OUT",
            f"xload pbias out ns 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 {JUNCTIONS} mult=1 m=1",
            "xrs 0 ns 0 sky130_fd_pr__res_high_po W=1.41 L=435 mult=1 m=1",
            f"vpbias pbias 0 {vdd - 0.75:.3f}", "cwngate out 0 20f"]


def ota_sweeps(bench, arm, bias, vdd, name, sweeps, celsius):
    lines = [f"vsupply vdd 0 {vdd}",
             "xota vdd 0 pbias2 inp inm out kick ph pawl_ota", "* choppers parked in phase 0", "rph ph 0 1k",
             "vpbias2 pbias2_held 0 1", "rpbias2 pbias2_held pbias2 10k",
             "vinp inp 0 0.6", "vdiff inp inm 0",
             *ota_loads(vdd), "", ".control", SAVE.strip()]
    for index, temperature in enumerate(celsius):
        lines += [f"option temp={temperature:g}",
                  f"alter vinp dc = {arm['x'][index]:.6f}", f"alter vpbias2 dc = {bias['pbias2'][index]:.6f}",
                  sweeps[index], f"wrdata {name}_{index}.data v(out)"]
    lines.append(".endc")
    bench.run(name, "pawl-bridge model block: the OTA alone with its loads", "\n".join(lines))
    return [bench.data(f"{name}_{index}.data") for index in range(len(celsius))]


def ota(bench, arm, bias, vdd, name, celsius=CELSIUS):
    """The OTA alone: X held, V(X) - V(Y) swept, PBIAS2 from the mirror run, NGATE's own load on OUT.

    A coarse sweep finds where OUT reaches the mirror's NGATE and a fine one around it gives the offset
    and the gain, because one fine sweep over the whole range takes minutes a supply.
    """
    coarse = ota_sweeps(bench, arm, bias, vdd, f"{name}_coarse", [OTA_COARSE] * len(celsius), celsius)
    guesses = [model_fit.crossing(run.scale, run.vector("v(out)"), bias["ngate"][index])
               for index, run in enumerate(coarse)]
    fine = ota_sweeps(bench, arm, bias, vdd, name,
                      [f"dc vdiff {guess - OTA_FINE_SPAN:.7f} {guess + OTA_FINE_SPAN:.7f} {OTA_FINE_STEP:g}"
                       for guess in guesses], celsius)
    offsets, gains = [], []
    for index, run in enumerate(fine):
        out = run.vector("v(out)")
        offset = model_fit.crossing(run.scale, out, bias["ngate"][index])
        offsets.append(offset)
        gains.append(model_fit.slope_at(run.scale, out, offset))
    return np.array(offsets), np.array(gains)


def ota_chopped_run(bench, arm, bias, swept, vdd, name, temperature, step):
    """One transient of the OTA alone, open, chopped: the drift of OUT's average over whole periods.

    V(INP) - V(INM) starts at the swept offset, so the operating point puts OUT at the mirror's NGATE
    with the choppers parked, and steps by step as chopping starts. OUT then integrates the difference
    from the chopped offset on the Miller capacitor. Each run is a process of its own, since the clock
    logic's VVP runs once a process.
    """
    x = float(np.interp(temperature, CELSIUS, arm["x"]))
    ngate = float(np.interp(temperature, CELSIUS, bias["ngate"]))
    pbias2 = float(np.interp(temperature, CELSIUS, bias["pbias2"]))
    start = x - float(np.interp(temperature, CELSIUS, swept))
    edge = 0.04 / CHOP_CLOCK
    cdiv1, cdiv0 = CHOP_CDIV
    lines = [cosim.clock_logic(bench.folder),
             f"vsupply vdd 0 {vdd}",
             "xota vdd 0 pbias2 inp inm out kick ph pawl_ota",
             "xclock vdd 0 clk cdiv0 cdiv1 chop en ph pawl_chop_clock",
             f"vclk clk_drive 0 pulse(0 {vdd} {edge:g} {edge:g} {edge:g} {0.5 / CHOP_CLOCK - edge:g} {1 / CHOP_CLOCK:g})",
             "rclk clk_drive clk 50",
             "* CHOP rises after the start, so the logic sees its request rise from low",
             f"vchop chop_drive 0 pwl(0 0 0.1u 0 0.2u {vdd})", "rchop chop_drive chop 1k",
             f"ven en_drive 0 {vdd}", "ren en_drive en 1k",
             f"vcdiv0 cdiv0_drive 0 {vdd * cdiv0}", "rcdiv0 cdiv0_drive cdiv0 1k",
             f"vcdiv1 cdiv1_drive 0 {vdd * cdiv1}", "rcdiv1 cdiv1_drive cdiv1 1k",
             f"vpbias2 pbias2_held 0 {pbias2:.6f}", "rpbias2 pbias2_held pbias2 10k",
             f"vinp inp 0 {x:.6f}", f"vinm inm 0 pwl(0 {start:.7f} 0.2u {start:.7f} 0.25u {start - step:.7f})",
             *ota_loads(vdd), "",
             ".control", f"option temp={temperature:g}", SAVE.strip(), "save v(out) v(ph)",
             f"tran {1 / CHOP_CLOCK / 20:.4g} {CHOP_RUN:g} 0 {1 / CHOP_CLOCK / 4:.4g}",
             f"wrdata {name}.data v(out) v(ph)", ".endc"]
    bench.run(name, "pawl-bridge model block: the OTA alone with its loads, chopped by the clock logic",
              "\n".join(lines))
    waveform = bench.data(f"{name}.data")
    out = waveform.vector("v(out)")
    if abs(out[0] - ngate) > PARKED_AGREEMENT:
        raise MeasurementError(f"{name}: OUT starts at {out[0]:.4f} V, not at NGATE's {ngate:.4f} V, "
                               "so the swept offset does not hold the OTA parked")
    edges = chopping.whole_periods(chopping.rising_edges(waveform.scale, waveform.vector("v(ph)"), vdd / 2),
                                   *CHOP_WINDOW)
    middles = 0.5 * (edges[:-1] + edges[1:])
    averages = [chopping.average(waveform.scale, out, pair) for pair in zip(edges[:-1], edges[1:])]
    return float(np.polyfit(middles, averages, 1)[0])


def ota_chopped(bench, arm, bias, swept, vdd):
    """The chopped OTA's offset at three temperatures: the input step at which OUT's average holds still."""
    offsets = []
    for index, temperature in enumerate(CHOP_CELSIUS):
        still = ota_chopped_run(bench, arm, bias, swept, vdd, f"ota_chopped_{index}", temperature, 0.0)
        stepped = ota_chopped_run(bench, arm, bias, swept, vdd, f"ota_chopped_step_{index}", temperature, CHOP_STEP)
        if stepped <= still:
            raise MeasurementError(f"at {temperature:g} C OUT's drift does not rise with the input step")
        offsets.append(float(np.interp(temperature, CELSIUS, swept)) - still * CHOP_STEP / (stepped - still))
    return np.array(offsets)


def tap_filter(bench, values, parameters, code, p_volts):
    """pawl_trim at the code, P driven and TAP loaded by the buffer's input, TAP's pole; the Thevenin
    resistance from the fitted segments."""
    body = f"""{trim_sources(code)}
vp p 0 dc {p_volts:.4f} ac 1
xtrim vdd 0 p trim0 trim1 trim2 trim3 tap pawl_trim
cwtap tap 0 8f

{buffer_bias()}
xbuffer vdd 0 nbias tap out out vdd vdd pawl_buffer
cload out 0 10p

.control
ac dec 40 1k 10meg
{SAVE}wrdata tap.data vm(tap)
.endc"""
    bench.run("tap", "pawl-bridge model block: the trim string and tree, TAP's filter", body)
    run = bench.data("tap.data")
    magnitude = run.vector("vm(tap)")
    pole = math.exp(model_fit.crossing(np.log(run.scale), -magnitude, -magnitude[0] / math.sqrt(2)))

    temperature = float(os.environ.get("SIGNOFF_TEMP", model_fit.TNOM))
    dt = temperature - model_fit.TNOM

    def ohms(name):
        return parameters[f"{name}_r0"] * (1 + parameters[f"{name}_tc1"] * dt + parameters[f"{name}_tc2"] * dt ** 2)

    below = values["counts"]["bottom_segments"] * ohms("bottom") + code * ohms("step")
    string = below + (values["counts"]["steps"] - code) * ohms("step") + ohms("top")
    thevenin = below * (string - below) / string
    return 1 / (2 * math.pi * pole * thevenin), pole


def buffer_bias():
    return f"""* NBIAS from one mirror unit into the buffer's bias diode, as in pawl_mirror
xmb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=64 nf=8 {JUNCTIONS} mult=1 m=1
xrb pb 0 0 sky130_fd_pr__res_high_po W=0.35 L=640 mult=1 m=1
xmn nbias pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=64 nf=8 {JUNCTIONS} mult=1 m=1
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 {JUNCTIONS} mult=1 m=1"""


def buffer_body(vdd):
    bottom = BUFFER_SOURCE_OHMS * vdd / (vdd - 1.0)
    top = BUFFER_SOURCE_OHMS * vdd
    length = {name: ohms / STRING_OHMS_PER_UM for name, ohms in (("top", top), ("bottom", bottom))}
    body = f"""vsupply vdd 0 {vdd}

{buffer_bias()}

* input near 1.00 V from a res_high_po divider
xtop vdd in 0 sky130_fd_pr__res_high_po W=0.35 L={length['top']:.1f} mult=1 m=1
xbottom in 0 0 sky130_fd_pr__res_high_po W=0.35 L={length['bottom']:.1f} mult=1 m=1
xbuffer vdd 0 nbias in out out vdd vdd pawl_buffer
cload out 0 10p"""
    return body


def buffer(bench, vdd, name="buffer"):
    body = buffer_body(vdd) + f"""

.control
{SWEEP}
{SAVE}wrdata {name}.data v(out) v(in)
.endc"""
    bench.run(name, "pawl-bridge model block: the buffer as a follower with 10 pF", body)
    run = bench.data(f"{name}.data")
    return run.vectors["v(out)"] - run.vectors["v(in)"]


def buffer_off(bench, vdd):
    """The buffer with EN low: VREF's resistance to VSS, from a small current pushed into it."""
    body = buffer_body(vdd).replace("xbuffer vdd 0 nbias in out out vdd vdd pawl_buffer",
                                    "xbuffer vdd 0 nbias in out out vdd 0 pawl_buffer")
    if body == buffer_body(vdd):
        raise MeasurementError("the buffer block no longer holds the instance that EN low is set on")
    body += f"""
ipush 0 out {OFF_PUSH:g}

.control
option temp=$temp
op
print v(out)
.endc"""
    log = bench.run("buffer_off", "pawl-bridge model block: the buffer with EN low, a current pushed into VREF", body)
    volts = printed(log, "v(out)")
    if not 0 < volts < 0.1:
        raise MeasurementError(f"VREF sits at {volts:.4g} V with EN low and {OFF_PUSH:g} A pushed in")
    return volts / OFF_PUSH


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
xota vdd 0 pbias2 inp out out 0 ph pawl_ota
rph ph 0 1k"""
    return noise_at(bench, "ota", body, "xota")


def buffer_noise(bench, vdd):
    body = buffer_body(vdd).replace("xbuffer vdd 0 nbias in out out vdd vdd pawl_buffer",
                                    "vnoise in inb dc 0 ac 1\nxbuffer vdd 0 nbias inb out out vdd vdd pawl_buffer")
    return noise_at(bench, "buffer", body, "xbuffer")


def mirror_noise(bench, parameters, bias, vdd, celsius):
    """Noise of each mirror source on its own and of the PBIAS branch it shares, the mirror alone at celsius.

    The drains are held at the arms' voltages at celsius and NGATE at the mirror run's value there. Each
    arm's current noise is read through a 1 Ohm transresistance on its holding source; its own device gives
    its own part, every other device of the mirror the common part, taken relative to the arm's current.
    """
    held = arms(parameters, np.array([celsius]))
    ngate = float(np.interp(celsius, CELSIUS, bias["ngate"]))
    ratios = {"x": 1.0, **{name: float(np.interp(celsius, CELSIUS, bias[f"{name}_ratio"])) for name in "yab"}}
    drains = {"x": held["x"][0], "y": held["x"][0], "a": held["a"][0], "b": held["b"][0]}
    found = {}
    common = {1e4: [], 1e5: []}
    for name, source, device in MIRROR_ARMS:
        expected = ratios[name] * held["current"][0]
        densities = {}
        for frequency in (1e4, 1e5):
            lines = [f"vsupply vdd 0 {vdd}",
                     "xmirror vdd 0 ngate pbias x y a b nbias pbias2 vdd pawl_mirror",
                     f"vngate drive 0 {ngate:.6f} ac 1", "rngate drive ngate 10k",
                     *(f"vh{arm} {arm} 0 {drains[arm]:.6f}" for arm in "xyab"),
                     f"hsense sense 0 {source} 1", "", ".control", f"option temp={celsius:g}", "op",
                     f"print i({source})",
                     f"noise v(sense) vngate lin 1 {frequency:g} {frequency:g} 1", "setplot noise1", "print all",
                     ".endc"]
            log = bench.run(f"mirror_noise_{name}_{frequency:.0e}",
                            "pawl-bridge model block: noise of the mirror alone with its drains held",
                            "\n".join(lines))
            current = printed(log, f"i({source})")
            if abs(current / expected - 1) > 0.02:
                raise MeasurementError(f"the mirror's {name} arm holds {current:.4g} A, not {expected:.4g} A")
            generators = model_fit.instance_densities(re.findall(r"(?m)^(\S+) = (\S+)$", log), "xmirror")
            densities[frequency] = generators.pop(device)
            common[frequency].append(sum(generators.values()) / current ** 2)
        found[f"mirror_{name}_white"], found[f"mirror_{name}_flicker"] = model_fit.white_flicker(
            1e4, densities[1e4], 1e5, densities[1e5])
    found["mirror_common_white"], found["mirror_common_flicker"] = model_fit.white_flicker(
        1e4, float(np.mean(common[1e4])), 1e5, float(np.mean(common[1e5])))
    return found


def loop_fit(bench, parameters, arm, bias, offsets, vdd, celsius):
    """The balancing loop's gain and two poles at celsius, from the OTA alone and the mirror alone.

    The loop is the OTA's gain to NGATE with NGATE's own load, the mirror's transconductance from NGATE
    to X, and y_ratio R1 from X's current back to V(X) - V(Y). Each block is run at its operating point at
    the sweep's temperatures, and the fit is made at those next to celsius.
    """
    ota_runs = ota_sweeps(bench, arm, bias, vdd, "ota_ac",
                          [f"alter vdiff dc = {offset:.7f}\nalter vdiff acmag = 1\n{LOOP_SWEEP}"
                           for offset in offsets], CELSIUS)
    near = [index for index, temperature in enumerate(CELSIUS) if abs(temperature - celsius) <= 5]
    lines = [f"vsupply vdd 0 {vdd}",
             "xmirror vdd 0 ngate pbias x y a b nbias pbias2 vdd pawl_mirror",
             "vngate drive 0 0.8 ac 1", "rngate drive ngate 10k",
             "vhx x 0 0", "vhy y 0 0", "vha a 0 0", "vhb b 0 0", "", ".control", SAVE.strip()]
    for index in near:
        lines += [f"option temp={CELSIUS[index]:g}", f"alter vngate dc = {bias['ngate'][index]:.6f}",
                  f"alter vhx dc = {arm['x'][index]:.6f}", f"alter vhy dc = {arm['x'][index]:.6f}",
                  f"alter vha dc = {arm['a'][index]:.6f}", f"alter vhb dc = {arm['b'][index]:.6f}",
                  LOOP_SWEEP, f"wrdata mirror_ac_{index}.data i(vhx) v(ngate)"]
    lines.append(".endc")
    bench.run("mirror_ac", "pawl-bridge model block: the mirror's transconductance from NGATE", "\n".join(lines))

    fits = []
    for index in near:
        dt = CELSIUS[index] - model_fit.TNOM
        r1 = (parameters["r1_units"] * parameters["unit_r0"]
              * (1 + parameters["unit_tc1"] * dt + parameters["unit_tc2"] * dt ** 2))
        mirror_run = bench.data(f"mirror_ac_{index}.data")
        if not np.allclose(mirror_run.scale, ota_runs[index].scale):
            raise MeasurementError("the OTA and the mirror were run over different frequencies")
        transconductance = mirror_run.vectors["i(vhx)"] / mirror_run.vectors["v(ngate)"]
        response = ota_runs[index].vector("v(out)") * transconductance * bias["y_ratio"][index] * r1
        fits.append(model_fit.two_poles(mirror_run.scale, response))
    gain, pole1, pole2 = (float(np.interp(celsius, CELSIUS[near], values)) for values in zip(*fits))
    return {"loop_gain": gain, "loop_pole1": pole1, "loop_pole2": pole2}


def device_fit(values, device_runs):
    """pnp and res_high_po parameters from the devices run."""
    celsius = device_runs.scale
    vectors = device_runs.vectors
    vdd = vectors["v(vdd)"]
    i1, i2 = vectors["i(vq1)"], vectors["i(vq2)"]
    units = values["counts"]["q2_units"]
    emission = model_fit.emission_over_temperature(celsius, vectors["v(q1)"] - vectors["v(q2)"], i1 / i2, units)
    nf = model_fit.polynomial(celsius, emission)
    is0, xti, eg = model_fit.saturation(celsius, i1, vectors["v(q1)"], nf)
    parameters = {"is0": is0, "xti": xti, "eg": eg, "nf": emission[0], "nf1": emission[1], "nf2": emission[2]}
    for name, ammeter in (("unit", "i(vcore)"), ("step", "i(vstep)"), ("top", "i(vtop)"), ("bottom", "i(vbottom)")):
        r0, tc1, tc2 = model_fit.resistor(celsius, vdd / vectors[ammeter])
        parameters.update({f"{name}_r0": r0, f"{name}_tc1": tc1, f"{name}_tc2": tc2})
    parameters.update(values["counts"])
    return parameters


def term_fit(parameters, name, corner, other, vdd, other_volts):
    """A term's quadratic in temperature at the corner's supply, and that of its slope per volt."""
    for order, value in enumerate(model_fit.quadratic(CELSIUS, corner)):
        parameters[f"{name}{order}"] = value
    slope = (np.asarray(other) - np.asarray(corner)) / (other_volts - vdd)
    for order, value in enumerate(model_fit.quadratic(CELSIUS, slope)):
        parameters[f"{name}_vdd{order}"] = value


def block_fit(bench, values, vdd):
    """Every parameter but the tap's filter and the OTA's and buffer's noise, from runs of single blocks."""
    device_runs = devices(bench, values)
    if not np.allclose(device_runs.scale, CELSIUS):
        raise MeasurementError("the devices run was swept over other temperatures than the blocks")
    parameters = device_fit(values, device_runs)
    parameters["vdd_fit"] = vdd
    other_volts = other_vdd(vdd)
    arm = arms(parameters, CELSIUS)

    mirror_runs = {volts: mirror(bench, arm, volts, name) for volts, name in ((vdd, "mirror"),
                                                                             (other_volts, "mirror_other"))}
    ota_runs = {volts: ota(bench, arm, mirror_runs[volts], volts, name)
                for volts, name in ((vdd, "ota"), (other_volts, "ota_other"))}
    buffer_runs = {volts: buffer(bench, volts, name) for volts, name in ((vdd, "buffer"),
                                                                         (other_volts, "buffer_other"))}
    for name in ("y_ratio", "a_ratio", "b_ratio"):
        term_fit(parameters, name, mirror_runs[vdd][name], mirror_runs[other_volts][name], vdd, other_volts)
    term_fit(parameters, "vos", ota_runs[vdd][0], ota_runs[other_volts][0], vdd, other_volts)
    term_fit(parameters, "buffer_vos", buffer_runs[vdd], buffer_runs[other_volts], vdd, other_volts)
    celsius = float(os.environ.get("SIGNOFF_TEMP", model_fit.TNOM))
    parameters.update(mirror_noise(bench, parameters, mirror_runs[vdd], vdd, celsius))
    parameters.update(loop_fit(bench, parameters, arm, mirror_runs[vdd], ota_runs[vdd][0], vdd, celsius))
    gain = float(np.interp(model_fit.TNOM, CELSIUS, ota_runs[vdd][1]))
    return parameters, arm, gain, mirror_runs[vdd], ota_runs[vdd][0]


def model(bench, parameters, code, other):
    card = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    body = f"""{trim_sources(code)}
.model bridge pawl_bridge {card}
n1 vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref bridge
cload vref 0 10p

.control
pre_osdi {OSDI}
set corner_temp = $temp
{SWEEP}
{SAVE}wrdata model.data v(vref)
{spot_noise("model_noise_nv")}

alterparam vdd = {other}
reset
{SWEEP}
wrdata model_other.data v(vref)
.endc"""
    log = bench.run("model", "pawl-bridge model: model/pawl_bridge.va with the fitted card", body, cells=False)
    return bench.data("model.data"), bench.data("model_other.data"), printed(log, "model_noise_nv")


def difference(reference_run, model_run):
    if not np.array_equal(model_run.scale, reference_run.scale):
        raise MeasurementError("the model and the transistors were swept over different temperatures")
    return model_fit.largest_difference(reference_run.scale, reference_run.vector("v(vref)"),
                                        model_run.vector("v(vref)"))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is not built; run make first")
    vdd = corner_vdd()
    other = other_vdd(vdd)
    bench = Bench(folder, header, netlist)
    values = design()

    parameters, arm, gain, bias, offsets = block_fit(bench, values, vdd)
    chopped = ota_chopped(bench, arm, bias, offsets, vdd)
    for order, value in enumerate(model_fit.quadratic(CHOP_CELSIUS, chopped)):
        parameters[f"vos_chop{order}"] = value
    reference_run, reference_other, code, noise = reference(bench, other)
    corner_index = int(np.argmin(np.abs(CELSIUS - float(os.environ.get("SIGNOFF_TEMP", model_fit.TNOM)))))
    p_volts = float(arm["b"][corner_index] + (arm["a"][corner_index] - arm["b"][corner_index])
                    * values["counts"]["rmb_units"] / (values["counts"]["rma_units"] + values["counts"]["rmb_units"]))
    parameters["tap_c"], pole = tap_filter(bench, values, parameters, code, p_volts)
    parameters["ota_white"], parameters["ota_flicker"] = ota_noise(bench, vdd)
    parameters["buffer_white"], parameters["buffer_flicker"] = buffer_noise(bench, vdd)
    parameters["off_r"] = buffer_off(bench, vdd)
    model_run, model_other, model_noise = model(bench, parameters, code, other)

    error = difference(reference_run, model_run)
    error_other = difference(reference_other, model_other)
    with open(Path(folder) / "model_sweep.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["temp_c", "vref_extracted_v", "vref_model_v", "vref_extracted_other_vdd_v",
                         "vref_model_other_vdd_v"])
        writer.writerows(zip(reference_run.scale, reference_run.vector("v(vref)"), model_run.vector("v(vref)"),
                             reference_other.vector("v(vref)"), model_other.vector("v(vref)")))

    figures = [("error_mv", error * 1e3), ("error_other_vdd_mv", error_other * 1e3), ("other_vdd_v", other),
               ("code_27c", code), ("arm_current_ua", float(np.interp(model_fit.TNOM, CELSIUS, arm["current"])) * 1e6),
               ("noise_nv", noise), ("model_noise_nv", model_noise),
               ("noise_diff_pct", (model_noise - noise) / noise * 100),
               ("eg", parameters["eg"]), ("xti", parameters["xti"]), ("nf", parameters["nf"]),
               ("nf1_ppm", parameters["nf1"] * 1e6), ("vos0_mv", parameters["vos0"] * 1e3),
               ("vos_chop0_uv", parameters["vos_chop0"] * 1e6),
               ("off_kohm", parameters["off_r"] / 1e3),
               ("ota_gain_db", 20 * math.log10(abs(gain))), ("y_ratio0", parameters["y_ratio0"]),
               ("a_ratio0", parameters["a_ratio0"]), ("b_ratio0", parameters["b_ratio0"]),
               ("buffer_vos0_mv", parameters["buffer_vos0"] * 1e3), ("tap_pole_khz", pole / 1e3),
               ("loop_gain_db", 20 * math.log10(parameters["loop_gain"])), ("loop_pole1_hz", parameters["loop_pole1"]),
               ("loop_pole2_khz", parameters["loop_pole2"] / 1e3)]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return figures


if __name__ == "__main__":
    sys.exit(run(main, "pawl.model_bench"))
