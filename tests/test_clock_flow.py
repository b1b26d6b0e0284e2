import os
import pathlib
import time

import pytest

from pawl import MeasurementError
from pawl.clock_flow import corner_figures, figures, klayout_violations, read, route_violations

CASES = pathlib.Path(__file__).parent / "cases" / "clock_flow"


def reports(tmp_path, edit=None):
    """The known-answer reports copied to tmp_path, each text passed through edit(name, text)."""
    for path in CASES.iterdir():
        text = path.read_text()
        (tmp_path / path.name).write_text(edit(path.name, text) if edit else text)
    return tmp_path


def replace(name, old, new):
    def edit(file, text):
        if file != name:
            return text
        assert old in text
        return text.replace(old, new)
    return edit


def test_known_reports():
    found = dict(figures(CASES))
    assert found["setup_slack_slow_ns"] == 3.512
    assert found["hold_slack_slow_ns"] == 0.611
    assert found["setup_slack_fast_ns"] == 4.716
    assert found["hold_slack_fast_ns"] == -0.042
    # slow is worse in setup, fast in hold
    assert found["setup_slack_ns"] == 3.512
    assert found["hold_slack_ns"] == -0.042
    assert found["registers"] == 9
    assert found["unclocked_registers"] == 2
    assert found["antenna_violations"] == 1
    assert found["drc_violations"] == 1 + 2


def test_worst_corner_the_other_way(tmp_path):
    def edit(name, text):
        if name == "sta_slow.rpt":
            text = text.replace("worst slack max 3.512", "worst slack max 5.250").replace("worst slack min 0.611", "worst slack min -0.300")
            return text.replace("unclocked_registers 0", "unclocked_registers 3").replace("antenna_violations 1", "antenna_violations 0")
        if name == "sta_fast.rpt":
            return text.replace("unclocked_registers 2", "unclocked_registers 0").replace("antenna_violations 0", "antenna_violations 4")
        return text
    found = dict(figures(reports(tmp_path, edit)))
    assert found["setup_slack_ns"] == 4.716
    assert found["hold_slack_ns"] == -0.3
    assert found["unclocked_registers"] == 3
    assert found["antenna_violations"] == 4


def test_clean_reports(tmp_path):
    def edit(name, text):
        if name == "5_route_drc.rpt":
            return ""
        if name == "6_drc.lyrdb":
            start, end = text.index("  <item>"), text.index(" </items>")
            return text[:start] + text[end:]
        return text
    assert dict(figures(reports(tmp_path, edit)))["drc_violations"] == 0


@pytest.mark.parametrize("name", ["sta_slow.rpt", "sta_fast.rpt", "5_route_drc.rpt", "6_drc.lyrdb"])
def test_missing_report(tmp_path, name):
    (reports(tmp_path) / name).unlink()
    with pytest.raises(MeasurementError, match="missing"):
        figures(tmp_path)


def test_report_older_than_the_run(tmp_path):
    reports(tmp_path)
    old = time.time() - 3600
    os.utime(tmp_path / "sta_fast.rpt", (old, old))
    with pytest.raises(MeasurementError, match="older"):
        figures(tmp_path, since=time.time() - 60)


@pytest.mark.parametrize("line", ["worst slack max 3.512", "worst slack min 0.611", "registers 9",
                                  "unclocked_registers 0", "antenna_violations 1"])
def test_missing_line(line):
    text = (CASES / "sta_slow.rpt").read_text().replace(line + "\n", "")
    with pytest.raises(MeasurementError):
        corner_figures(text, "slow", "sta_slow.rpt")


def test_repeated_line():
    text = (CASES / "sta_slow.rpt").read_text()
    with pytest.raises(MeasurementError, match="2 lines"):
        corner_figures(text + "worst slack max 1.000\n", "slow", "sta_slow.rpt")


@pytest.mark.parametrize("value", ["INF", "3.5.1", "", "nan"])
def test_garbled_slack(value):
    text = (CASES / "sta_slow.rpt").read_text().replace("worst slack max 3.512", f"worst slack max {value}")
    with pytest.raises(MeasurementError):
        corner_figures(text, "slow", "sta_slow.rpt")


def test_wrong_corner():
    with pytest.raises(MeasurementError, match="not the fast"):
        corner_figures((CASES / "sta_slow.rpt").read_text(), "fast", "sta_fast.rpt")


def test_registers_differ(tmp_path):
    reports(tmp_path, replace("sta_fast.rpt", "registers 9", "registers 8"))
    with pytest.raises(MeasurementError, match="different registers"):
        figures(tmp_path)


def test_no_registers():
    text = (CASES / "sta_slow.rpt").read_text().replace("registers 9", "registers 0")
    with pytest.raises(MeasurementError, match="no registers"):
        corner_figures(text, "slow", "sta_slow.rpt")


def test_route_report_cut_short():
    lines = (CASES / "5_route_drc.rpt").read_text().splitlines()
    with pytest.raises(MeasurementError, match="whole"):
        route_violations("\n".join(lines[:-1]))


def test_route_report_garbled():
    text = (CASES / "5_route_drc.rpt").read_text().replace("bbox = ( 8.05", "box ( 8.05")
    with pytest.raises(MeasurementError, match="cannot read"):
        route_violations(text)


@pytest.mark.parametrize("text", ["DRC not supported on this platform\n", "<report-database><items>"])
def test_drc_database_garbled(text):
    with pytest.raises(MeasurementError, match="cannot be read"):
        klayout_violations(text)


def test_drc_database_of_another_cell():
    text = (CASES / "6_drc.lyrdb").read_text().replace("<top-cell>pawl_chop_clock", "<top-cell>other")
    with pytest.raises(MeasurementError, match="not pawl_chop_clock"):
        klayout_violations(text)


def test_drc_database_without_items():
    text = (CASES / "6_drc.lyrdb").read_text()
    start, end = text.index(" <items>"), text.index("</report-database>")
    with pytest.raises(MeasurementError, match="no items"):
        klayout_violations(text[:start] + text[end:])


def test_read_missing_folder(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read(tmp_path / "none", "sta_slow.rpt", 0)

