from pathlib import Path

import pytest

from pawl import placement

ROOT = Path(__file__).resolve().parent.parent
PITCH = 6.44


def pnp_array(columns=9, rows=7, q1=(3, 3), q3=(7, 3), dummy_columns=(0, 6, 7, 8)):
    units = {}
    for column in range(columns):
        for row in range(rows):
            position = (round(column * PITCH, 3), round(row * PITCH, 3))
            if (column, row) == q1:
                units[position] = "X"
            elif (column, row) == q3:
                units[position] = "AE"
            elif column in dummy_columns or row in (0, rows - 1):
                units[position] = "VSS"
            else:
                units[position] = "YE"
    return units


def test_pnp_array_as_drawn_passes():
    assert placement.check_pnp(pnp_array(), "X", PITCH) == []


def test_q1_one_pitch_off_centre_fails():
    problems = placement.check_pnp(pnp_array(q1=(2, 3)), "X", PITCH)
    assert any("centroid" in p for p in problems)


def test_q3_outside_the_dummies_fails():
    units = pnp_array(columns=8, q3=(-1, 3), dummy_columns=(0, 6, 7))
    units[(round(-PITCH, 3), round(3 * PITCH, 3))] = "AE"
    problems = placement.check_pnp(units, "X", PITCH)
    assert sum("Q3" in p for p in problems) == 5


def test_q3_at_the_ring_edge_fails():
    problems = placement.check_pnp(pnp_array(q3=(8, 3)), "X", PITCH)
    assert sum("Q3" in p for p in problems) == 3


def test_two_units_on_x_are_refused():
    units = pnp_array()
    units[(PITCH, PITCH)] = "X"
    with pytest.raises(placement.PlacementError):
        placement.check_pnp(units, "X", PITCH)


def test_no_units_are_refused():
    with pytest.raises(placement.PlacementError):
        placement.check_pnp({}, "X", PITCH)


def chain(xs, first, last, name):
    nets = [first] + [f"{name}{i}" for i in range(len(xs) - 1)] + [last]
    return [(x, nets[i], nets[i + 1]) for i, x in enumerate(xs)]


def test_mirrored_strings_pass_and_a_shifted_one_fails():
    units = chain([1, 9], "Y", "YE", "r") + chain([3, 5, 7], "A", "P", "m")
    internal = lambda net: net[0] in "rm"
    strings = placement.resistor_strings(units, internal)
    assert sorted(len(s) for s in strings) == [2, 3]
    assert placement.check_strings(strings, 5.0) == []

    shifted = chain([1, 9], "Y", "YE", "r") + chain([3, 5, 9.5], "A", "P", "m")
    problems = placement.check_strings(placement.resistor_strings(shifted, internal), 5.0)
    assert len(problems) == 1 and "3 units" in problems[0]


def test_a_net_joining_three_units_is_refused():
    units = [(1, "A", "n"), (2, "n", "B"), (3, "n", "C")]
    with pytest.raises(placement.PlacementError):
        placement.resistor_strings(units, lambda net: net == "n")


def test_pair_sides_at_one_centroid():
    groups = [(0, 0, "D1"), (1, 0, "D2"), (2, 0, "D2"), (3, 0, "D1"),
              (0, 1, "D2"), (1, 1, "D1"), (2, 1, "D1"), (3, 1, "D2")]
    assert placement.check_pair(groups) == []
    moved = groups[:-1] + [(4, 1, "D2")]
    assert len(placement.check_pair(moved)) == 1
    unequal = groups[:-1] + [(3, 1, "D1")]
    assert any("groups" in p for p in placement.check_pair(unequal))


def test_pair_with_one_drain_is_refused():
    with pytest.raises(placement.PlacementError):
        placement.check_pair([(0, 0, "D1"), (1, 0, "D1")])


# the drawn cells; a missing GDS fails, since make builds it before the tests

def test_drawn_core():
    path = ROOT / "build/gds/pawl_bridge_core.gds"
    assert path.is_file(), f"{path} is missing: run make layout"
    problems, strings = placement.core_problems(str(path))
    assert problems == []
    assert sorted(len(s) for s in strings) == [2, 9, 10, 26]


def test_drawn_pair():
    path = ROOT / "build/gds/pawl_ota_pair.gds"
    assert path.is_file(), f"{path} is missing: run make layout"
    assert placement.pair_problems(str(path)) == []


def test_unreadable_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(Exception):
        placement.core_problems(str(garbled))
