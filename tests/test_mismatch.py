import importlib.util
import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("mismatch", ROOT / "scripts/mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

DECK = """\
* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=17 
.temp 27
"""

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vout_code8_v = 1.0639645908e+00
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
best = 6.0000000000e+00
vout_v = 1.0012345000e+00
path_kohm = 2.9356000000e+01
"""


def test_sample_figures_of_a_good_run():
    assert mismatch.sample_figures(DECK, LOG) == (17, 1.0639645908, 6, 1.0012345)


def test_a_run_without_mismatch_is_no_sample():
    assert mismatch.sample_figures(DECK.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"), LOG) is None


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("best = 6.0000000000e+00\n", ""),
    LOG.replace("vout_code8_v", "vout_code9_v"),
    LOG.replace("1.0012345000e+00", "garbled"),
    LOG.replace("1.0012345000e+00", "nan"),
    LOG.replace("6.0000000000e+00", "6.5000000000e+00"),
    LOG.replace("6.0000000000e+00", "1.6000000000e+01"),
    LOG.replace("6.0000000000e+00", "-1.0000000000e+00"),
    LOG + "vout_v = 1.0e+00\n",
])
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(ValueError):
        mismatch.sample_figures(DECK, log)


def test_a_deck_without_a_seed_fails():
    with pytest.raises(ValueError):
        mismatch.sample_figures(DECK.replace(".option seed=17 \n", ""), LOG)


def test_missing_figure_names_the_ngspice_error():
    with pytest.raises(ValueError, match="Error: Wrong format"):
        mismatch.sample_figures(DECK, "Error: Wrong format in line 'alterparam code='\n")


def test_relative_sigma_known_answer():
    assert mismatch.relative_sigma([0.99, 1.01]) == pytest.approx(0.02 / 2**0.5, rel=1e-9)
    assert mismatch.relative_sigma([2.0, 2.0, 2.0]) == 0
    assert mismatch.relative_sigma([1.9, 2.1, 2.0]) == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, -1.0]])
def test_relative_sigma_refuses_too_few_or_bad_values(values):
    with pytest.raises(ValueError):
        mismatch.relative_sigma(values)


def test_worst_error_keeps_the_larger_deviation_in_either_order():
    assert mismatch.worst_error([1.002, 0.995]) == pytest.approx(-0.005)
    assert mismatch.worst_error([0.995, 1.002]) == pytest.approx(-0.005)
    assert mismatch.worst_error([0.998, 1.004]) == pytest.approx(0.004)
    assert mismatch.worst_error([1.004, 0.998]) == pytest.approx(0.004)


@pytest.mark.parametrize("values", [[], [1.0, float("inf")]])
def test_worst_error_refuses_no_or_bad_values(values):
    with pytest.raises(ValueError):
        mismatch.worst_error(values)


def test_configuration_adds_one_sampled_row_at_27c():
    parsed = tomllib.loads(mismatch.configuration(200))
    assert parsed["include"] == "signoff/pawl_bridge.toml"
    [row] = parsed["spec"]
    assert (row["figure"], row["samples"], row["at"], row["stretch"]) == ("trim.vout_v", 200, {"temp": 27}, True)
