"""Flicker bench: the chopped OTA alone, as a follower with its real loads, with the flicker noise of its pair
and of its load mirror injected as seeded PWL sources.

signoff runs this at tt as the command of the bench "chop_flicker". A .noise run with the choppers parked
sizes each source from its own device's flicker at 1 kHz; the same records then drive two transients of
about 2 ms, with CHOP low and with CHOP high, each an ngspice process of its own.
"""

import math
import os
import re

import numpy as np

from . import MeasurementError, run
from . import flicker
from .cosim import clock_logic
from .model_bench import JUNCTIONS, PNP_BIAS_L, ROOT, STRING_OHMS_PER_UM, Bench, printed

SEED = 20240
NOISE_STEP = 2e-6
RECORD = 2.1e-3
SETTLE = 0.1e-3
# CLK 4 MHz divided by 4: 1 MHz, the lowest chopping frequency, with the fewest clock edges to follow
CLOCK = 4e6
CLOCK_EDGE = 0.04 / CLOCK
POINTS_A_CLOCK = 20
STEPS_A_CLOCK = 4
BIN = 2e-6
# (source in the bench's copy of pawl_ota, the devices whose flicker it carries, where it sits)
SOURCES = (("vflickerp", "xpair", "gate"), ("vflickerm", "xpair", "gate"),
           ("iflicker1", "xstages.xm3", "drain"), ("iflicker2", "xstages.xm4", "drain"))


def ota_with_sources(records):
    """pawl_ota with a voltage source in series with each pair gate and a current source on each load drain.

    records maps a source's name to its PWL text, or to None for a source at 0 with ac 1.
    """
    text = (ROOT / "spice/pawl_ota.spice").read_text()
    pair = re.search(r"(?im)^xpair\s+GP\s+GM(\s.*)$", text)
    stages = re.search(r"(?im)^xstages\s.*$", text)
    if not (pair and stages):
        raise MeasurementError("pawl_ota no longer joins pawl_chop's GP and GM to the pair and the stages to D1, D2")

    def shape(name):
        return records[name] or "dc 0 ac 1"

    lines = [f"vflickerp GPAIR GP {shape('vflickerp')}", f"vflickerm GMAIR GM {shape('vflickerm')}",
             f"xpair GPAIR GMAIR{pair[1]}",
             f"iflicker1 D1 VSS {shape('iflicker1')}", f"iflicker2 D2 VSS {shape('iflicker2')}"]
    return text.replace(pair[0], "\n".join(lines))


def body(vdd, ota, drive):
    bias_l = (vdd - 0.8) / 2e-6 / STRING_OHMS_PER_UM
    return f"""{ota}
vsupply vdd 0 {{vdd}}

* PBIAS2 as in pawl_mirror, one unit, its current set by res_high_po
xmp pbias2 pbias2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 {JUNCTIONS} mult=1 m=1
xrp pbias2 0 0 sky130_fd_pr__res_high_po W=0.35 L={bias_l:.1f} mult=1 m=1

* input at Vbe of a pnp unit fed from res_high_po, as X
xrq vdd x 0 sky130_fd_pr__res_high_po W=1.41 L={PNP_BIAS_L} mult=1 m=1
xq 0 0 x sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
vin x inp dc 0 ac 1
cwx inp 0 12f

* follower, its output on the mirror's input device and its source resistor as NGATE, KICK low
xota vdd 0 pbias2 inp out out kick ph pawl_ota
rkick kick 0 100k
xload pbias out ns 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 {JUNCTIONS} mult=1 m=1
xrs 0 ns 0 sky130_fd_pr__res_high_po W=1.41 L=435 mult=1 m=1
vpbias pbias 0 {vdd - 0.75:.3f}
cwngate out 0 20f
{drive}"""


def sizing(bench, vdd):
    """Each source's density at 1 kHz, its device's flicker at the output over the source's own gain there,
    and those gains."""
    parked = "* choppers parked in phase 0\nrph ph 0 1k"
    deck = body(vdd, ota_with_sources({name: None for name, _, _ in SOURCES}), parked)
    lines = ["", ".control", "option temp=$temp", "noise v(out) vin lin 1 1k 1k 1", "setplot noise1", "print all"]
    for name, _, _ in SOURCES:
        others = [other for other, _, _ in SOURCES if other != name]
        lines += ["alter @vin[acmag] = 0", *(f"alter @{other[0]}.xota.{other}[acmag] = 0" for other in others),
                  f"alter @{name[0]}.xota.{name}[acmag] = 1", "ac lin 1 1k 1k",
                  f"let gain_{name} = mag(v(out))", f"print gain_{name}"]
    lines.append(".endc")
    log = bench.run("sizing", "pawl-bridge chop_flicker: flicker of the pair and the load at 1 kHz",
                    deck + "\n".join(lines), ota=False)
    found = [(key, float(value)) for key, value in re.findall(r"(?m)^(onoise\.\S+\.1overf) = (\S+)$", log)]

    def flicker_of(device):
        squares = [value ** 2 for key, value in found if key.startswith(f"onoise.m.xota.{device}.")]
        if not squares:
            raise MeasurementError(f"no flicker generator of xota.{device} was printed")
        return sum(squares)

    # an extracted pair is renumbered, so each gate takes half of the pair's flicker
    pair = flicker_of("xpair") / 2
    densities, gains = {}, {}
    for name, device, _ in SOURCES:
        output = pair if device.startswith("xpair") else flicker_of(device)
        gains[name] = printed(log, f"gain_{name}")
        if not gains[name] > 0:
            raise MeasurementError(f"{name} does not reach the output")
        densities[name] = output / gains[name] ** 2
    return densities, gains


def pwl(samples):
    # the record's corners sit on CLK's rising edges, whose breakpoints the chopped run takes anyway;
    # on breakpoints of their own they cost about a sixth of its time
    times = CLOCK_EDGE + NOISE_STEP * np.arange(len(samples))
    return "pwl(" + " ".join(f"{time:.7g} {value:.5g}" for time, value in zip(times, samples)) + ")"


def transient(bench, folder, vdd, name, chop, records):
    rise = CLOCK_EDGE
    # the logic ignores CLK while CHOP is low, so that run goes without its edges
    clock = f"pulse(0 {{vdd}} {rise:g} {rise:g} {rise:g} {0.5 / CLOCK - rise:g} {1 / CLOCK:g})" if chop else "dc 0"
    drive = f"""{clock_logic(folder)}
xclock vdd 0 clk cdiv0 cdiv1 chop en ph pawl_chop_clock
vclk clk_drive 0 {clock}
rclk clk_drive clk 50
ven en 0 {{vdd}}
vchop chop 0 pwl(0 0 0.1u 0 0.2u {chop * vdd:g})
vcdiv0 cdiv0 0 0
vcdiv1 cdiv1 0 0"""
    deck = body(vdd, ota_with_sources(records), drive) + f"""

.control
save v(out)
tran {1 / CLOCK / POINTS_A_CLOCK:.4g} {RECORD:g} 0 {1 / CLOCK / STEPS_A_CLOCK:.4g}
set wr_singlescale
set wr_vecnames
wrdata {name}.data v(out)
.endc"""
    bench.run(name, f"pawl-bridge chop_flicker: {name}", deck, ota=False)
    waveform = bench.data(f"{name}.data")
    samples = flicker.resample(waveform.scale, waveform.vector("v(out)"), BIN, SETTLE, RECORD)
    return flicker.density_at(samples, BIN)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(folder, header, netlist)

    densities, gains = sizing(bench, vdd)
    count = int(round(RECORD / NOISE_STEP)) + 1
    records = {name: pwl(flicker.record(densities[name], NOISE_STEP, count, SEED + index))
               for index, (name, _, _) in enumerate(SOURCES)}
    low = transient(bench, folder, vdd, "chop_low", 0, records)
    high = transient(bench, folder, vdd, "chop_high", 1, records)

    pair = math.sqrt(densities["vflickerp"] + densities["vflickerm"])
    load = math.sqrt(sum(densities[name] * gains[name] ** 2 for name in ("iflicker1", "iflicker2")))
    return [("reduction_db", flicker.reduction_db(low, high)),
            ("noise_low_nv", math.sqrt(low) * 1e9), ("noise_high_nv", math.sqrt(high) * 1e9),
            ("pair_nv", pair * 1e9), ("load_nv", load * 1e9)]


if __name__ == "__main__":
    raise SystemExit(run(main, "pawl.chop_flicker"))
