"""Kit devices in the leaf schematics and the benches at the sizes that the kit characterises."""

import re
from pathlib import Path

import pytest

from pawl import schematic

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
DECKS = sorted(str(path.relative_to(ROOT)) for pattern in ("*.sp", "*.spice")
               for path in (ROOT / "benches").rglob(pattern))
RESISTOR_WIDTHS = {0.35, 0.69, 1.41, 2.85, 5.73}
MIM_SIDE = 30
CONNECTORS = {"devices/ipin.sym", "devices/opin.sym", "devices/iopin.sym", "devices/lab_pin.sym",
              "devices/lab_wire.sym", "devices/noconn.sym", "devices/title.sym"}
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


def deck_devices(path):
    """Kit resistors and MIM capacitors of a deck as (line, model, parameters), control blocks left out."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, control = [], False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and word.startswith("x"):
            model = next((token for token in line.split() if token.startswith("sky130_fd_pr__")), "")
            if "res_high_po" in model or "cap_mim" in model:
                found.append((line, model, {key.upper(): value for key, value in PARAMETER.findall(line)}))
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_resistors_are_at_characterised_widths(cell):
    for device in schematic.instances(cell).values():
        if device.symbol.endswith("res_high_po.sym"):
            assert device.number("W") in RESISTOR_WIDTHS, f"{device.name} W {device.attributes['W']}"


@pytest.mark.parametrize("cell", CELLS)
def test_mim_units_are_at_most_30_um_a_side(cell):
    for device in schematic.instances(cell).values():
        if "cap_mim" in device.symbol:
            assert device.number("W") <= MIM_SIDE and device.number("L") <= MIM_SIDE, device.name
            assert device.number("MF") == 1, device.name


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_holds_only_kit_devices(cell):
    for symbol, attributes in schematic.symbols(cell):
        assert symbol.startswith("sky130_fd_pr/") or symbol in CONNECTORS, f"{attributes.get('name')} is {symbol}"


@pytest.mark.parametrize("deck", DECKS)
def test_bench_resistors_and_mim_units(deck):
    for line, model, parameters in deck_devices(deck):
        if "res_high_po" in model:
            assert float(parameters["W"]) in RESISTOR_WIDTHS, line
        else:
            assert float(parameters["W"]) <= MIM_SIDE and float(parameters["L"]) <= MIM_SIDE, line


def test_decks_are_found():
    assert "benches/middle_arm.sp" in DECKS and "benches/pair_bias.sp" in DECKS


# long resistors as strings of the unit that the layout repeats

def test_startup_reference_is_a_string_of_units():
    reference = schematic.instances("pawl_startup")["RREF"]
    assert (reference.count, reference.number("W"), reference.number("L")) == (61, 0.69, 44.75)


def test_trim_bottom_is_a_string_of_steps():
    devices = schematic.instances("pawl_trim")
    bottom, step = devices["RBOTTOM"], devices["RU"]
    assert bottom.count == 164
    assert (bottom.number("W"), bottom.number("L")) == (step.number("W"), step.number("L"))
