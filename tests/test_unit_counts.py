"""The core's unit counts agree between its schematic generator, its layout script and the middle-arm bench."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def generator_counts():
    text = (ROOT / "scripts/gen_core.py").read_text()
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+)_UNITS = (\d+)$", text)}


def layout_counts():
    text = (ROOT / "layout/pawl_bridge_core.tcl").read_text()
    return {name: int(value) for name, value in re.findall(r"(?m)^set count\((\w+)\) (\d+)$", text)}


def bench_counts():
    text = (ROOT / "benches/middle_arm.sp").read_text()
    return {name.upper(): int(value) for name, value in re.findall(r"(?m)^let (rm[ab])_units = (\d+)$", text)}


def test_every_string_is_counted():
    assert set(generator_counts()) == {"R1", "RD", "RB", "RMA", "RMB"}


def test_layout_draws_the_schematic_counts():
    assert layout_counts() == generator_counts()


def test_middle_arm_bench_divides_by_the_drawn_counts():
    counts = generator_counts()
    assert bench_counts() == {"RMA": counts["RMA"], "RMB": counts["RMB"]}
