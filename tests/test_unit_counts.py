"""The core's unit counts agree between its schematic, its layout script and the middle-arm bench."""

import re
from pathlib import Path

from pawl import schematic

ROOT = Path(__file__).resolve().parent.parent
STRINGS = {"R1", "RD", "RB", "RMA", "RMB"}


def schematic_counts():
    devices = schematic.instances("pawl_bridge_core")
    return {name: devices[name].count for name in STRINGS if name in devices}


def layout_counts():
    text = (ROOT / "layout/pawl_bridge_core.tcl").read_text()
    return {name: int(value) for name, value in re.findall(r"(?m)^set count\((\w+)\) (\d+)$", text)}


def bench_counts():
    text = (ROOT / "benches/middle_arm.sp").read_text()
    return {name.upper(): int(value) for name, value in re.findall(r"(?m)^let (rm[ab])_units = (\d+)$", text)}


def test_every_string_is_counted():
    assert set(schematic_counts()) == STRINGS


def test_every_string_is_drawn_from_one_unit():
    devices = schematic.instances("pawl_bridge_core")
    assert {(devices[name].attributes["W"], devices[name].attributes["L"]) for name in STRINGS} == {("1.41", "44.75")}


def test_ptat_pair_has_24_units():
    devices = schematic.instances("pawl_bridge_core")
    assert (devices["Q1"].count, devices["Q2"].count, devices["Q3"].count) == (1, 24, 1)


def test_layout_draws_the_schematic_counts():
    assert layout_counts() == schematic_counts()


def test_middle_arm_bench_divides_by_the_drawn_counts():
    counts = schematic_counts()
    assert bench_counts() == {"RMA": counts["RMA"], "RMB": counts["RMB"]}
