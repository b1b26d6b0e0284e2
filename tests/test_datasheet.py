import importlib.util
import pathlib

import numpy as np
import pytest

from pawl.waveform import write

ROOT = pathlib.Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


# wrdata files

def test_wave_gives_the_named_vectors(tmp_path):
    path = tmp_path / "startup.data"
    write(path, "time", [0.0, 1e-6, 2e-6], {"v(vref)": [0.0, 0.5, 1.0], "v(vdd)": [0.0, 1.8, 1.8]})
    time, vref, vdd = datasheet.wave(path, "time", "v(vref)", "v(vdd)")
    assert list(time) == [0.0, 1e-6, 2e-6]
    assert list(vref) == [0.0, 0.5, 1.0]
    assert list(vdd) == [0.0, 1.8, 1.8]


@pytest.mark.parametrize("text", [
    "",
    " temp-sweep v(vref)\n",
    " temp-sweep v(vref)\n -40 1.0\n 85 x\n",
    " temp-sweep v(vref)\n -40 1.0\n 85 nan\n",
    " time v(vref)\n -40 1.0\n 85 1.0\n",
    " temp-sweep v(p)\n -40 1.0\n 85 1.0\n",
    " temp-sweep v(vref) v(vref)\n -40 1.0 0\n 85 1.0 0\n",
], ids=["empty", "header_only", "text", "nan", "other_scale", "other_vector", "complex"])
def test_wave_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "drift.data"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.wave(path, "temp-sweep", "v(vref)")


def test_wave_refuses_a_missing_file(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.wave(tmp_path / "drift.data", "temp-sweep", "v(vref)")


def test_psrr_of_a_complex_and_a_magnitude_response(tmp_path):
    path = tmp_path / "psrr.data"
    write(path, "frequency", [1e2, 1e4], {"v(vref)": np.array([0.01 + 0j, 0.06 - 0.08j])})
    frequency, rejection = datasheet.psrr_curve(path)
    assert list(frequency) == [1e2, 1e4]
    assert rejection == pytest.approx([40.0, 20.0])
    write(path, "frequency", [1e2, 1e4], {"v(vref)": [1e-3, 1e-2]})
    assert datasheet.psrr_curve(path)[1] == pytest.approx([60.0, 40.0])


def test_psrr_refuses_a_zero_response_and_another_run(tmp_path):
    path = tmp_path / "psrr.data"
    write(path, "frequency", [1e2, 1e4], {"v(vref)": [1e-3, 0.0]})
    with pytest.raises(DatasheetError, match="zero"):
        datasheet.psrr_curve(path)
    write(path, "time", [0.0, 1.0], {"v(vref)": [1e-3, 1e-3]})
    with pytest.raises(DatasheetError, match="frequency"):
        datasheet.psrr_curve(path)


def test_trim_codes_of_sixteen_codes(tmp_path):
    path = tmp_path / "trim_codes.data"
    write(path, "code", np.arange(16), {"vref_v": 0.95 + 0.006 * np.arange(16)})
    codes, vref = datasheet.trim_codes(path)
    assert list(codes) == list(range(16))
    assert vref[8] == pytest.approx(0.998)


@pytest.mark.parametrize("scale, codes", [("code", np.arange(15)), ("code", np.arange(1, 17)),
                                          ("v-sweep", np.arange(16))])
def test_trim_codes_refuses_other_codes(tmp_path, scale, codes):
    path = tmp_path / "trim_codes.data"
    write(path, scale, codes, {"vref_v": np.ones(len(codes))})
    with pytest.raises(DatasheetError):
        datasheet.trim_codes(path)


# CSV files

HEADER = "temp_c,vref_extracted_v,vref_model_v,vref_extracted_other_vdd_v,vref_model_other_vdd_v"
MODEL = HEADER + "\n-40,0.998,0.9985,0.9981,0.9986\n27,1.0,1.0004,1.0001,1.0005\n85,0.997,0.9968,0.9971,0.9969\n"


def test_table_gives_the_columns(tmp_path):
    path = tmp_path / "model_sweep.csv"
    path.write_text("# a comment\n" + MODEL)
    columns = datasheet.table(path, datasheet.MODEL_COLUMNS)
    assert list(columns["temp_c"]) == [-40.0, 27.0, 85.0]
    assert columns["vref_model_v"][1] == pytest.approx(1.0004)


@pytest.mark.parametrize("text", [
    "",
    "temp_c,vref_extracted_v\n-40,0.998\n85,0.997\n",
    MODEL.replace("vref_extracted_v,vref_model_v", "vref_model_v,vref_extracted_v"),
    HEADER + "\n-40,0.998,0.9985,0.9981,0.9986\n",
    MODEL.replace("0.9985", "x"),
    MODEL.replace("0.9985", "nan"),
    MODEL.replace("0.9985", ""),
    MODEL.replace(",0.9985", ""),
], ids=["empty", "short_header", "other_order", "one_row", "text", "nan", "blank", "ragged"])
def test_table_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "model_sweep.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.table(path, datasheet.MODEL_COLUMNS)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(DatasheetError, match="No such file"):
        datasheet.table(tmp_path / "trim_search.csv", datasheet.SEARCH_COLUMNS)


def test_table_refuses_a_failed_sample(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text("seed,vref_code8_v,code,vref_trimmed_v,status\n1,1.0,8,1.0,ok\n2,,,,failed: no output\n")
    with pytest.raises(DatasheetError, match="not ok"):
        datasheet.table(path, datasheet.MISMATCH_COLUMNS)


def test_committed_mismatch_file_reads():
    columns = datasheet.table(ROOT / "doc/mismatch.csv", datasheet.MISMATCH_COLUMNS)
    assert len(columns["seed"]) == 200
    assert set(columns["code"]) <= set(range(16))


# configuration and runs

def test_benches_of_the_configuration_and_its_includes(tmp_path):
    (tmp_path / "inner.toml").write_text('[[bench]]\nname = "model"\ndeck = "m.sp"\n')
    outer = tmp_path / "outer.toml"
    outer.write_text(f'include = "{tmp_path / "inner.toml"}"\n\n[[bench]]\nname = "drift"\ndeck = "d.sp"\n')
    assert datasheet.configured_benches(outer) == {"drift", "model"}
    (tmp_path / "inner.toml").write_text("[spice]\n")
    assert datasheet.configured_benches(outer) == {"drift"}


def test_project_configures_the_datasheet_benches():
    assert {"drift", "psrr", "startup", "noise_spectrum", "trim_codes"} <= datasheet.configured_benches(
        datasheet.CONFIG)


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[bench]\n")
    with pytest.raises(DatasheetError):
        datasheet.configured_benches(path)
    with pytest.raises(DatasheetError):
        datasheet.configured_benches(tmp_path / "absent.toml")


def test_written_finds_the_one_file_of_a_run(tmp_path):
    (tmp_path / "spec/drift/tt").mkdir(parents=True)
    with pytest.raises(DatasheetError, match="0 files"):
        datasheet.written(tmp_path, "drift", "drift.data")
    (tmp_path / "spec/drift/tt/drift.data").write_text("")
    assert datasheet.written(tmp_path, "drift", "drift.data") == tmp_path / "spec/drift/tt/drift.data"
    (tmp_path / "spec/drift/tt_temp_27").mkdir()
    (tmp_path / "spec/drift/tt_temp_27/drift.data").write_text("")
    with pytest.raises(DatasheetError, match="2 files"):
        datasheet.written(tmp_path, "drift", "drift.data")
