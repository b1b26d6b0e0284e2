"""Chop bench: the whole reference chopped, with a known offset inside the chopped path.

signoff runs this once a corner as the command of the bench "chop". Each transient is an ngspice
process of its own, since the clock logic's VVP runs once a process. The offset source sits between
pawl_chop's output and the pair's + gate, in a copy of pawl_ota that only this bench uses.
"""

import os
import re
import sys

from . import MeasurementError, run
from . import chopping, cosim, logic_current, settling
from .model_bench import ROOT, Bench

OFFSET = 3e-3
POINTS_A_CLOCK = 20
# longest internal step; the clock's edges and the phases add their own points
STEPS_A_CLOCK = 4
# CLK and CDIV1, CDIV0 of each case: 40 MHz / 16 and 32 MHz / 32
FAST = (40e6, 1, 0)
SLOW = (32e6, 1, 1)
OFFSET_RUN = 36e-6
OFFSET_WINDOW = (24e-6, 36e-6)
RAMP = 10e-6
RAMP_RUN = 60e-6
RIPPLE_WINDOW = (45e-6, 60e-6)
PHASE = "v(xdut.xloops.ph)"


def bridge_text():
    """The top level without its pawl_ota, whose copy with the offset source takes its place."""
    text = (ROOT / "spice/pawl_bridge.spice").read_text()
    kept = re.sub(r"(?im)^\.include\s+pawl_ota\.spice\s*$", "", text)
    if kept == text:
        raise MeasurementError("spice/pawl_bridge.spice no longer includes pawl_ota.spice")
    return kept


def ota_with_offset():
    """pawl_ota with a source of {offset} from pawl_chop's GP to the pair's + gate."""
    text = (ROOT / "spice/pawl_ota.spice").read_text()
    pair = re.search(r"(?im)^(xpair\s+)GP(\s+GM\s.*)$", text)
    if not pair:
        raise MeasurementError("pawl_ota's pair no longer takes GP and GM from pawl_chop")
    return text.replace(pair[0], f"voffset GPAIR GP dc {{offset}}\n{pair[1]}GPAIR{pair[2]}")


def sources(clock, cdiv1, cdiv0, ramp):
    rise = 0.04 / clock
    shape = f"pwl(0 0 {ramp:g} {{vdd}})" if ramp else "dc {vdd}"
    lines = [f".include {ROOT / 'benches/code.spice'}",
             f"vsupply supply 0 {shape}"]
    for bit in range(4):
        level = f"{{bit{bit}*vdd}}"
        lines.append(f"vtrim{bit} drive{bit} 0 " + (f"pwl(0 0 {ramp:g} {level})" if ramp else level))
    # on a ramp CHOP is tied high with EN and the logic starts chopping at low supply; on a steady
    # supply CHOP rises after the operating point, since only CHOP or EN low resets the logic
    if ramp:
        chop = ["* EN and CHOP with the supply", "vchop drive_chop supply 0"]
    else:
        chop = ["* EN with the supply, CHOP high after the operating point",
                "vchop drive_chop 0 pwl(0 0 0.1u 0 0.2u {vdd})"]
    lines += [*chop, "ven drive_en supply 0",
              f"vclk drive_clk 0 pulse(0 {{vdd}} {rise:g} {rise:g} {rise:g} {0.5 / clock - rise:g} {1 / clock:g})",
              f"vcdiv0 drive_cdiv0 0 {{{cdiv0}*vdd}}", f"vcdiv1 drive_cdiv1 0 {{{cdiv1}*vdd}}"]
    return "\n".join(lines)


def transient(bench, folder, name, offset, case, ramp, stop):
    clock, cdiv1, cdiv0 = case
    body = f"""{bridge_text()}
{ota_with_offset()}
{cosim.clock_logic(folder)}
.param offset={offset:g}
{sources(clock, cdiv1, cdiv0, ramp)}
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

.control
save v(vref) {PHASE} i(vsupply)
tran {1 / clock / POINTS_A_CLOCK:.4g} {stop:g} 0 {1 / clock / STEPS_A_CLOCK:.4g}
set wr_singlescale
set wr_vecnames
wrdata {name}.data v(vref) {PHASE} i(vsupply)
.endc"""
    bench.run(name, f"pawl-bridge chop: {name}", body, ota=False)
    return bench.data(f"{name}.data")


def periods(waveform, vdd, window):
    return chopping.whole_periods(chopping.rising_edges(waveform.scale, waveform.vector(PHASE), vdd / 2), *window)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(folder, header, netlist)

    # offset gain and supply current at 2.5 MHz, from a steady supply
    found, parked = {}, {}
    for sign in (1, -1):
        waveform = transient(bench, folder, f"offset_{'plus' if sign > 0 else 'minus'}", sign * OFFSET, FAST, 0,
                             OFFSET_RUN)
        edges = periods(waveform, vdd, OFFSET_WINDOW)
        found[sign] = chopping.average(waveform.scale, waveform.vector("v(vref)"), edges)
        # the run starts from the operating point with CHOP still low
        parked[sign] = float(waveform.vector("v(vref)")[0])
        if sign > 0:
            idd = -chopping.average(waveform.scale, waveform.vector("i(vsupply)"), edges)
    gain = chopping.offset_gain(found[1], found[-1], OFFSET, -OFFSET)
    unchopped = chopping.offset_gain(parked[1], parked[-1], OFFSET, -OFFSET)

    # ripple at 1 MHz and settling, from a 10 us supply ramp
    waveform = transient(bench, folder, "ramp", OFFSET, SLOW, RAMP, RAMP_RUN)
    edges = periods(waveform, vdd, RIPPLE_WINDOW)
    vref = waveform.vector("v(vref)")
    ripple = chopping.ripple(waveform.scale, vref, edges)
    figures = [("offset_gain", abs(gain)), ("offset_gain_unchopped", unchopped), ("vref_plus_v", found[1]),
               ("vref_minus_v", found[-1]), ("ripple_mv_pp", ripple * 1e3), ("idd_analog_ua", idd * 1e6)]

    # an output that never settles prints no settling figure, so that row fails unmeasured while the
    # others keep their figures
    try:
        settle, _ = settling.settle(waveform.scale, vref, 0.0, float(edges[-1]), level=1.0)
        figures.append(("settle_us", settle))
    except MeasurementError as error:
        print(f"pawl.chop_bench: settle_us not printed: {error}", file=sys.stderr)

    # the clock logic's own draw at transistor level, since under d_cosim it takes nothing from VDD; the
    # supply row is the typical corner's alone, so this run of about four minutes is made there only
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        clock, cdiv1, cdiv0 = FAST
        division = next(key for key, bits in logic_current.DIVISIONS.items() if bits == (cdiv0, cdiv1))
        logic = logic_current.supply_current(header, folder, vdd, clock, division, chop=True)
        figures += [("idd_logic_ua", logic * 1e6), ("idd_ua", (idd + logic) * 1e6)]
    return figures


if __name__ == "__main__":
    raise SystemExit(run(main, "pawl.chop_bench"))
