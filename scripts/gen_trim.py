#!/usr/bin/env python3
"""Write xschem/pawl_trim.sch and xschem/pawl_trim.sym.

The string and the tree are regular, so the schematic is generated.
Edit this script and run it again rather than editing the schematic.
"""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "pawl_trim"
PORTS = [
    ("VDD", "iopin"),
    ("VSS", "iopin"),
    ("P", "ipin"),
    ("TRIM0", "ipin"),
    ("TRIM1", "ipin"),
    ("TRIM2", "ipin"),
    ("TRIM3", "ipin"),
    ("TAP", "opin"),
]
BITS = 4
TAPS = 2**BITS

# string segments, W and L in um
UNIT_W = 0.35
UNIT_L = 89
TOP_L = 482
BOTTOM_L = 3652
BOTTOM_SEGMENTS = 4

# tree and inverters
GATE_PMOS_W = 0.42
GATE_PMOS_L = 0.35
GATE_NMOS_W = 0.42
GATE_NMOS_L = 0.15
INV_NMOS_W = 0.42
INV_PMOS_W = 0.84
INV_L = 0.15

# tap filter, cap_mim_m3_1 in um
MIM_W = 31.5
MIM_L = 31.5
MIM_MF = 1

PIN_OFFSETS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"P": (0, -30), "M": (0, 30)},
}

JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0"
)


class Schematic:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def text(self, text, x, y, size=0.2):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def labels(self, kind, x, y, nets):
        for pin, net in nets.items():
            dx, dy = PIN_OFFSETS[kind][pin]
            self.label_count += 1
            self.lines.append(
                f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 0 "
                f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}"
            )

    def mos(self, name, model, x, y, w, l, drain, gate, source, bulk):
        kind = "pfet" if model.startswith("pfet") else "nfet"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"L={l}\nW={w}\nnf=1\nmult=1\n{JUNCTIONS}\n"
            f"model={model}\nspiceprefix=X\n}}"
        )
        self.labels(kind, x, y, {"D": drain, "G": gate, "S": source, "B": bulk})

    def resistor(self, name, x, y, w, l, top, bottom):
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\n"
            f"W={w}\nL={l}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}"
        )
        self.labels("res", x, y, {"P": top, "M": bottom, "B": "VSS"})

    def mim(self, name, x, y, top, bottom):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} "
            f"model=cap_mim_m3_1 W={MIM_W} L={MIM_L} MF={MIM_MF} spiceprefix=X}}"
        )
        self.labels("cap", x, y, {"P": top, "M": bottom})

    def pin(self, kind, name, x, y):
        self.lines.append(
            f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p_{name.lower()} lab={name}}}"
        )


def string(sch):
    # taps t0 (lowest) to t15, P above t15
    x = 0
    y = -200
    sch.text("string: unit 0.35 x 89 um (89.5 kohm) a step, W 0.35 being characterised,", x + 60, y - 130)
    sch.text("bottom 4 x 3652 um and top 482 um of the same width", x + 60, y - 105)
    sch.text("16.4 Mohm in all, about 65 nA from P, so the middle arm carries under 0.1 uA", x + 60, y - 80)
    sch.resistor("RTOP", x, y, UNIT_W, TOP_L, "P", f"t{TAPS - 1}")
    for tap in range(TAPS - 1, 0, -1):
        y += 100
        sch.resistor(f"RU{tap}", x, y, UNIT_W, UNIT_L, f"t{tap}", f"t{tap - 1}")
    nodes = ["t0"] + [f"s{index}" for index in range(BOTTOM_SEGMENTS - 1, 0, -1)] + ["VSS"]
    for index in range(BOTTOM_SEGMENTS):
        y += 100
        sch.resistor(f"RB{BOTTOM_SEGMENTS - index}", x, y, UNIT_W, BOTTOM_L, nodes[index], nodes[index + 1])
    sch.text("few heads in the bottom, so their drift moves", x + 60, y + 60)
    sch.text("the ratio by about 0.5 ppm/C", x + 60, y + 85)


def gate(sch, name, x, y, source, drain, on_high, on_low):
    # on_high drives the nmos gate, on_low the pmos gate, so both are on together
    sch.mos(f"MN{name}", "nfet_01v8", x, y, GATE_NMOS_W, GATE_NMOS_L, drain, on_high, source, "VSS")
    # the pmos well sits on the gate's output, shared by the two gates of a pair, so no supply ripple
    # reaches the string through well junctions; the two inputs differ by under one step (6 mV)
    sch.mos(f"MP{name}", "pfet_01v8_lvt", x + 150, y, GATE_PMOS_W, GATE_PMOS_L, drain, on_low, source, drain)


def tree(sch):
    x0 = 500
    sch.text("tree: pmos lvt 0.42 / 0.35 carries the signal, its well on the gate output,", x0, -420)
    sch.text("so no supply ripple reaches the taps; 45 to 114 kohm a path, small against the string", x0, -395)
    sch.text("nmos 0.42 / 0.15 is nearly off near 1 V, so it is kept small", x0, -370)
    inputs = [f"t{tap}" for tap in range(TAPS)]
    for level in range(BITS):
        bit = f"TRIM{level}"
        inverted = f"trim{level}_n"
        outputs = []
        count = len(inputs) // 2
        for index in range(count):
            out = "TAP" if count == 1 else f"n{level + 1}_{index}"
            outputs.append(out)
            x = x0 + 450 * level
            y = -200 + (200 * 2**level) * index
            gate(sch, f"{level + 1}_{2 * index}", x, y, inputs[2 * index], out, inverted, bit)
            gate(sch, f"{level + 1}_{2 * index + 1}", x, y + 100 * 2**level, inputs[2 * index + 1], out, bit, inverted)
        inputs = outputs


def inverters(sch):
    x0 = 500
    y0 = -800
    sch.text("code inverters, 0.42 / 0.15 and 0.84 / 0.15", x0, y0 - 130)
    for level in range(BITS):
        bit = f"TRIM{level}"
        inverted = f"trim{level}_n"
        x = x0 + 450 * level
        sch.mos(f"MPI{level}", "pfet_01v8", x, y0 - 40, INV_PMOS_W, INV_L, inverted, bit, "VDD", "VDD")
        sch.mos(f"MNI{level}", "nfet_01v8", x, y0 + 40, INV_NMOS_W, INV_L, inverted, bit, "VSS", "VSS")


def output(sch):
    x = 2400
    y = -200
    sch.mim("CF", x, y, "TAP", "VSS")
    sch.text("tap filter: 31.5 um square, 2.0 pF, behind 1.1 Mohm of string and path", x + 60, y - 80)
    sch.text("at code 8; with the string's own 1.1 pF it settles with about 4.5 us", x + 60, y - 55)
    sch.text("and cuts the core's noise at 100 kHz about threefold", x + 60, y - 30)


def write_schematic():
    sch = Schematic()
    sch.text("generated by scripts/gen_trim.py, do not edit", -300, -1100, 0.4)
    for index, (name, kind) in enumerate(PORTS):
        sch.pin(kind, name, -300, -1000 + 30 * index)
    string(sch)
    tree(sch)
    inverters(sch)
    output(sch)
    head = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    (ROOT / "xschem" / f"{CELL}.sch").write_text("\n".join(head + sch.lines) + "\n")


def write_symbol():
    height = 20 * len(PORTS) + 20
    lines = [
        "v {xschem version=3.4.5 file_version=1.2",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        "template=\"name=x1\"",
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -60 -10 60 -10 {{}}",
        f"L 4 60 -10 60 {height - 10} {{}}",
        f"L 4 60 {height - 10} -60 {height - 10} {{}}",
        f"L 4 -60 {height - 10} -60 -10 {{}}",
    ]
    for index, (name, kind) in enumerate(PORTS):
        y = 20 * index
        direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
        if kind == "opin":
            lines.append(f"L 7 60 {y} 80 {y} {{}}")
            lines.append(f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={name} dir={direction}}}")
            lines.append(f"T {{{name}}} 55 {y - 6} 0 1 0.2 0.2 {{}}")
        else:
            lines.append(f"L 7 -80 {y} -60 {y} {{}}")
            lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={name} dir={direction}}}")
            lines.append(f"T {{{name}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -30 {height - 5} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} -60 -30 0 0 0.2 0.2 {{}}")
    (ROOT / "xschem" / f"{CELL}.sym").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write_schematic()
    write_symbol()
