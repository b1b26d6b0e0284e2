import importlib.util
import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LIMITS = {
    "spec": [
        {"name": "settling", "figure": "startup.settle_us", "max": 30, "unit": "us"},
        {"name": "function_typical", "figure": "startup.vout_end_v", "min": 0.995, "max": 1.005,
         "corners": ["tt"]},
        {"name": "function", "figure": "startup.vout_end_v", "min": 0.99, "max": 1.01, "unit": "V"},
        {"name": "drift", "figure": "drift.box_ppm_per_c", "max": 50},
        {"name": "drift_stretch", "figure": "drift.box_ppm_per_c", "max": 25, "stretch": True},
        {"name": "level", "figure": "trim.vout_v", "min": 0.995, "max": 1.005, "at": {"temp": 27}},
        {"name": "level_tight", "figure": "trim.vout_v", "min": 0.999, "max": 1.001},
    ]
}

STARTUP = """\
startup ss_1v62_m40c_low: code_27c=8, kick_leak_na=5.4807e-12, settle_us=19.484..23.906, vout_end_v=0.99563
row settling, met on the schematic: 23.90593 us (at most 30) at ss_1v62_m40c_low; 2 values from 19.484 to 23.906
row function_typical, met on the schematic: 0.9956291 V (at least 0.995, at most 1.005) at ss_1v62_m40c_low
row function, met on the schematic: 0.9956291 V (at least 0.99, at most 1.01) at ss_1v62_m40c_low
Not a sign-off. Schematic of pawl_bridge_core; runs in build/signoff/pawl_crossings/ss_1v62_m40c_low/startup/spec
"""

CRASHED = """\
drift ff_1v98_85c_high: ngspice: vector nonexistent is not available or has zero length.; see run.log
row drift, not measured: 1 of 1 runs gave no value: at ff_1v98_85c_high, ngspice: vector nonexistent
Not a sign-off. Schematic of pawl_bridge_core; runs in build/signoff/pawl_crossings/ff_1v98_85c_high/drift/spec
"""


def test_crossings_cover_the_ranges_with_passives_against_transistors():
    corners = crossings.crossings()
    assert len(corners) == 24
    assert len({corner["name"] for corner in corners}) == 24
    expected = {"tt": {"high", "low"}, "ff": {"high"}, "fs": {"high"}, "ss": {"low"}, "sf": {"low"}}
    for process, levels in expected.items():
        mine = [corner for corner in corners if corner["process"] == process]
        assert {corner["res"] for corner in mine} == levels
        assert all(corner["res"] == corner["cap"] for corner in mine)
        assert {(corner["vdd"], corner["temp"]) for corner in mine} == {(1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85)}
    assert "ss_1v62_m40c_low" in {corner["name"] for corner in corners}


def test_configuration_includes_the_project_and_adds_every_corner():
    corners = crossings.crossings()
    parsed = tomllib.loads(crossings.configuration(corners))
    assert parsed["include"] == "signoff/pawl_bridge.toml"
    assert [corner["name"] for corner in parsed["corner"]] == [corner["name"] for corner in corners]
    assert parsed["corner"][0]["vdd"] == 1.62


def test_binding_rows_leave_out_stretch_typical_only_and_unbounded_rows():
    rows = crossings.binding_rows(LIMITS)
    assert [name for name, _ in rows["startup.vout_end_v"]] == ["function"]
    assert [name for name, _ in rows["drift.box_ppm_per_c"]] == ["drift"]
    assert rows["startup.settle_us"] == [("settling", "settling: at most 30 us")]
    assert rows["trim.vout_v"][0] == ("level", "level: 0.995 to 1.005 at temp 27")


def test_value_reads_one_number_or_a_range():
    assert crossings.parse_value("0.99563") == [0.99563]
    assert crossings.parse_value("19.484..23.906") == [19.484, 23.906]
    assert crossings.parse_value("1.0e+05") == [1.0e5]


@pytest.mark.parametrize("text", ["", "nan", "inf", "abc", "1.2.3", "1..2..3", "0.99563V"])
def test_garbled_value_is_refused(text):
    assert crossings.parse_value(text) is None


def test_output_of_a_good_run():
    lines, errors, verdicts = crossings.parse_output(STARTUP, "startup", "ss_1v62_m40c_low")
    assert errors == []
    assert lines == [("ss_1v62_m40c_low", {"code_27c": "8", "kick_leak_na": "5.4807e-12",
                                            "settle_us": "19.484..23.906", "vout_end_v": "0.99563"})]
    assert verdicts == {"settling": "met", "function_typical": "met", "function": "met"}


def test_output_of_another_corner_or_bench_is_not_read():
    assert crossings.parse_output(STARTUP, "startup", "ss_1v62_m40c") == ([], [], {
        "settling": "met", "function_typical": "met", "function": "met"})
    assert crossings.parse_output(STARTUP, "start", "ss_1v62_m40c_low")[0] == []


def test_judge_a_met_and_a_missed_row():
    rows = [("drift", "drift: at most 50")]
    assert crossings.judge("21.5", rows, {"drift": "met"}) == "met"
    assert crossings.judge("90.3", rows, {"drift": "missed"}) == "missed (drift)"
    assert crossings.judge("90.3", [], {}) == "not judged"


def test_judge_takes_the_worst_row_in_either_order():
    met, missed = ("level", ""), ("level_tight", "")
    verdicts = {"level": "met", "level_tight": "missed"}
    assert crossings.judge("0.9971", [met, missed], verdicts) == "missed (level_tight)"
    assert crossings.judge("0.9971", [missed, met], verdicts) == "missed (level_tight)"
    unjudged = {"level": "missed"}
    assert crossings.judge("0.9971", [met, missed], unjudged).startswith("failed")
    assert crossings.judge("0.9971", [missed, met], unjudged).startswith("failed")


def test_judge_fails_a_missing_or_garbled_figure_and_an_unmeasured_row():
    rows = [("drift", "")]
    assert crossings.judge(None, rows, {"drift": "met"}) == "failed: not printed"
    assert crossings.judge("nan", rows, {"drift": "met"}).startswith("failed: garbled")
    assert crossings.judge("nan", [], {}).startswith("failed: garbled")
    assert crossings.judge("21.5", rows, {}) == "failed: no verdict for row drift"
    assert crossings.judge("21.5", rows, {"drift": "not measured"}) == "failed: row drift not measured"


def test_records_of_a_good_run():
    table = crossings.records(STARTUP, "startup", "ss_1v62_m40c_low", LIMITS)
    assert [row[2] for row in table] == ["code_27c", "kick_leak_na", "settle_us", "vout_end_v"]
    assert table[2][4] == "met" and table[3][4] == "met"
    assert table[0][4] == "not judged"
    assert table[3][5] == "function: 0.99 to 1.01 V"


def test_records_of_a_crash_fail_every_expected_figure():
    table = crossings.records(CRASHED, "drift", "ff_1v98_85c_high", LIMITS)
    assert len(table) == 1
    corner, bench, figure, value, met, _ = table[0]
    assert (corner, bench, figure, value) == ("ff_1v98_85c_high", "drift", "box_ppm_per_c", "")
    assert met.startswith("failed: ngspice: vector nonexistent")


def test_records_of_no_output_fail():
    table = crossings.records("", "trim", "tt_1v62_85c_low", LIMITS)
    assert [(row[2], row[4]) for row in table] == [("vout_v", "failed: no output")]


def test_records_of_a_run_missing_one_figure():
    output = STARTUP.replace(", vout_end_v=0.99563", "")
    table = crossings.records(output, "startup", "ss_1v62_m40c_low", LIMITS)
    assert table[-1][2] == "vout_end_v"
    assert table[-1][4] == "failed: not printed"
