"""Write the clock logic's routed netlist as transistors for ngspice.

OpenROAD writes the final netlist with its supply pins, Yosys writes it as SPICE against the kit's
sky130_fd_sc_hd cells, and the result is wrapped in the subckt that the top level instantiates,
followed by the kit's cells that it uses.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TOP = "pawl_chop_clock"
PORTS = ("VDD", "VSS", "CLK", "CDIV0", "CDIV1", "CHOP", "EN", "PH")
# the top level's pins, by the names that write_spice gives the netlist's ports
NETLIST_PORTS = {"VDD": "VDD", "VSS": "VSS", "CLK": "clk", "CDIV0": "cdiv.0", "CDIV1": "cdiv.1",
                 "CHOP": "chop", "EN": "en", "PH": "ph"}
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# the kit's cells give no junctions; each source and drain is taken as 0.29 um of diffusion beyond
# the gate, as the kit's own device symbols assume, so that the logic's current sees its junctions
DIFFUSION_UM = 0.29


class NetlistError(RuntimeError):
    pass


def kit_cells(path):
    """Return every subckt of the kit's file by name, as its list of lines."""
    cells, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = [line]
        elif current is not None:
            cells[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return cells


def with_junctions(line):
    """Give a kit MOS line its ad, as, pd and ps from its width."""
    words = line.split()
    if not (words and words[0].upper().startswith("X") and "fet" in line and "ad=" not in line):
        return line
    width = next((w for w in words if w.lower().startswith("w=")), None)
    if width is None:
        raise NetlistError(f"a kit device has no width: {line}")
    value = width.split("=", 1)[1]
    microns = float(value[:-1]) * 1e-6 if value.endswith("u") else float(value)
    area = microns * DIFFUSION_UM
    perimeter = 2 * (microns + DIFFUSION_UM)
    return f"{line} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def stubs(cells, names):
    """Verilog blackboxes whose ports follow the kit's subckt order, for Yosys's write_spice."""
    text = []
    for name in sorted(names):
        ports = cells[name][0].split()[2:]
        text.append(f"(* blackbox *)\nmodule {name} ({', '.join(ports)});\n"
                    + "".join(f"    inout {port};\n" for port in ports) + "endmodule\n")
    return "\n".join(text)


def spice_name(net):
    """A net name that ngspice reads as one token."""
    name = net.replace("\\", "")
    return re.sub(r"[^A-Za-z0-9_\[\]]", "_", name)


def wrap(raw, cells, used):
    """The body that write_spice gives the top module, inside the subckt that the top level instantiates."""
    pins = {port: pin for pin, port in NETLIST_PORTS.items()}
    body, seen = [], set()
    for line in raw.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper().startswith("V"):
            raise NetlistError(f"write_spice joined two nets with a source: {line}")
        if not words[0].upper().startswith("X") or words[-1] not in used:
            raise NetlistError(f"unexpected line from write_spice: {line}")
        nets = [pins.get(net, spice_name(net)) for net in words[1:-1]]
        seen.update(nets)
        body.append(" ".join([words[0], *nets, words[-1]]))
    missing = [pin for pin in PORTS if pin not in seen]
    if missing:
        raise NetlistError(f"no cell reaches {', '.join(missing)}")
    lines = [f"* {TOP}: the clock logic as routed by the OpenROAD flow, written by scripts/logic_spice.py",
             f".subckt {TOP} {' '.join(PORTS)}", *body, f".ends {TOP}", "",
             "* the kit's sky130_fd_sc_hd cells that the block uses"]
    for name in sorted(used):
        lines.extend(with_junctions(line) for line in cells[name])
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("odb", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    cells = kit_cells(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS)

    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        powered = scratch / "final_pg.v"
        script = scratch / "write.tcl"
        script.write_text(f"read_db {arguments.odb}\nwrite_verilog -include_pwr_gnd {powered}\n")
        subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], check=True,
                       stdout=subprocess.DEVNULL)
        netlist = powered.read_text()
        used = set(re.findall(r"^\s*(sky130_\w+)\s", netlist, re.MULTILINE))
        missing = used - cells.keys()
        if missing:
            raise NetlistError(f"the kit has no SPICE for {', '.join(sorted(missing))}")
        (scratch / "cells.v").write_text(stubs(cells, used))
        raw = scratch / "raw.spice"
        subprocess.run(["yosys", "-q", "-p",
                        f"read_verilog -lib {scratch / 'cells.v'}; read_verilog {powered}; "
                        f"hierarchy -top {TOP}; write_spice -neg VSS -pos VDD {raw}"], check=True)
        text = wrap(raw.read_text(), cells, used)

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text + "\n")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, subprocess.CalledProcessError, OSError) as error:
        print(f"logic_spice: error: {error}", file=sys.stderr)
        sys.exit(1)
