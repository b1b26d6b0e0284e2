import math

import numpy as np
import pytest

from pawl import MeasurementError, trim_search

COUNTS = {"q2_units": 24, "r1_units": 4, "rd_units": 9, "rb_units": 16, "rma_units": 10, "rmb_units": 1}
NOMINAL_CARD = {"vos0": 0.0, "y_ratio0": 1.0, "a_ratio0": 1.0, "b_ratio0": 1.0, "buffer_vos0": 0.0, "is0": 1e-16}


def synthetic_draws(count, loop_covariance, seed=3, loop_mean=(0.0, 0.0, 0.0, 0.0)):
    """A nominal draw and COUNT mismatch draws whose loop terms follow LOOP_COVARIANCE."""
    rng = np.random.default_rng(seed)
    nominal = {"log_is": [-30.0] * 4, "unit": [1e-5] * 8, "vos": 0.0, "y_ratio": 1.0, "a_ratio": 1.0,
               "b_ratio": 1.0, "buffer_vos": 0.0}
    loop = rng.multivariate_normal(loop_mean, loop_covariance, size=count)
    draws = []
    for row in loop:
        draws.append({"log_is": list(-30.0 + 0.01 * rng.standard_normal(4)),
                      "unit": list(1e-5 * (1 + 0.002 * rng.standard_normal(8))),
                      "vos": nominal["vos"] + row[0], "y_ratio": 1.0 + row[1], "a_ratio": 1.0 + row[2],
                      "b_ratio": 1.0 + row[3], "buffer_vos": 3e-3 * rng.standard_normal()})
    return nominal, draws


def correlated(sigma, correlation):
    """Loop covariance with the three mirror ratios at one correlation."""
    covariance = np.diag([1e-6, sigma ** 2, sigma ** 2, sigma ** 2])
    for row in (1, 2, 3):
        for column in (1, 2, 3):
            if row != column:
                covariance[row, column] = correlation * sigma ** 2
    return covariance


def test_groups_cover_every_term_once():
    names = [name for group in trim_search.GROUPS.values() for name in group]
    assert sorted(names) == sorted(trim_search.TERMS)


def test_joint_draw_keeps_the_correlation_of_the_ratios():
    # the sum of three ratios at correlation 0.6 has sigma sqrt(3 + 6 * 0.6) = 2.57 sigma, 1.73 if lost
    nominal, draws = synthetic_draws(400, correlated(0.01, 0.6))
    mean, covariance = trim_search.joint_spread(nominal, draws, COUNTS)
    offsets = trim_search.joint_offsets(mean, covariance, samples=4000)
    ratios = [trim_search.TERMS.index(name) for name in ("y_ratio", "a_ratio", "b_ratio")]
    total = offsets[:, ratios].sum(axis=1)
    assert np.std(total, ddof=1) == pytest.approx(0.01 * math.sqrt(3 + 6 * 0.6), rel=0.08)
    correlation = trim_search.correlations(covariance, ("y_ratio", "a_ratio", "b_ratio"))
    assert correlation[np.triu_indices(3, 1)] == pytest.approx([0.6] * 3, abs=0.08)


def test_joint_draw_sigma_is_neither_doubled_nor_halved():
    for sigma in (0.005, 0.02):
        nominal, draws = synthetic_draws(400, correlated(sigma, 0.0))
        mean, covariance = trim_search.joint_spread(nominal, draws, COUNTS)
        offsets = trim_search.joint_offsets(mean, covariance, samples=4000)
        drawn = np.std(offsets[:, trim_search.TERMS.index("a_ratio")], ddof=1)
        assert drawn == pytest.approx(sigma, rel=0.1)


def test_means_of_the_draws_are_kept():
    nominal, draws = synthetic_draws(200, correlated(0.01, 0.5), loop_mean=(2e-3, 0.0, 0.03, -0.03))
    mean, covariance = trim_search.joint_spread(nominal, draws, COUNTS)
    offsets = trim_search.joint_offsets(mean, covariance, samples=2000)
    cards = trim_search.model_samples(NOMINAL_CARD, offsets)
    assert np.mean([card["a_ratio0"] for card in cards]) == pytest.approx(1.03, abs=0.003)
    assert np.mean([card["b_ratio0"] for card in cards]) == pytest.approx(0.97, abs=0.003)
    assert np.mean([card["vos0"] for card in cards]) == pytest.approx(2e-3, abs=2e-4)


def test_copies_are_measured_from_the_nominal_copy():
    # every copy of a draw moved together: a draw's own mean would see no spread at all
    nominal, draws = synthetic_draws(50, correlated(0.01, 0.0))
    rng = np.random.default_rng(5)
    for draw in draws:
        shift = 0.01 * rng.standard_normal()
        draw["unit"] = [1e-5 / (1 + shift)] * 8
        draw["log_is"] = [-30.0 + 0.02 * rng.standard_normal()] * 4
    mean, covariance = trim_search.joint_spread(nominal, draws, COUNTS)
    unit_sigma = math.sqrt(covariance[trim_search.TERMS.index("rmb_scale")][trim_search.TERMS.index("rmb_scale")])
    pnp_sigma = math.sqrt(covariance[trim_search.TERMS.index("log_is0")][trim_search.TERMS.index("log_is0")])
    assert unit_sigma == pytest.approx(0.01, rel=0.25)
    assert pnp_sigma == pytest.approx(0.02, rel=0.25)


def test_groups_move_only_their_own_terms():
    nominal, draws = synthetic_draws(40, correlated(0.01, 0.5))
    mean, covariance = trim_search.joint_spread(nominal, draws, COUNTS)
    offsets = trim_search.joint_offsets(mean, covariance, samples=50)
    cards = trim_search.model_samples(NOMINAL_CARD, trim_search.only(offsets, "mirror_ratios"))
    assert len({card["a_ratio0"] for card in cards}) == 50
    assert {card["vos0"] for card in cards} == {0.0}
    assert {card["buffer_vos0"] for card in cards} == {0.0}
    assert {card["rd_scale"] for card in cards} == {1.0}
    assert np.all(trim_search.only(offsets, "mirror_ratios") + trim_search.only(offsets, "loop_offset")
                  + trim_search.only(offsets, "buffer") + trim_search.only(offsets, "pnp_resistors") == offsets)


def test_only_refuses_an_unknown_group():
    with pytest.raises(KeyError):
        trim_search.only(np.zeros((1, len(trim_search.TERMS))), "mirror")


@pytest.mark.parametrize("draws, lower, upper", [(2, 0.000982, 5.024), (16, 6.262, 27.488), (101, 74.222, 129.561)])
def test_interval_of_a_sigma_against_the_tables(draws, lower, upper):
    low, high = trim_search.sigma_interval(draws)
    assert low == pytest.approx(math.sqrt((draws - 1) / upper), rel=1e-3)
    assert high == pytest.approx(math.sqrt((draws - 1) / lower), rel=1e-3)


def test_interval_narrows_with_more_draws():
    wide, narrow = trim_search.sigma_interval(8), trim_search.sigma_interval(64)
    assert wide[0] < narrow[0] < 1 < narrow[1] < wide[1]


def test_interval_needs_two_draws():
    with pytest.raises(MeasurementError):
        trim_search.sigma_interval(1)


def test_wider_scale_widens_the_draw_about_its_mean():
    nominal, draws = synthetic_draws(40, correlated(0.01, 0.5), loop_mean=(0.0, 0.02, 0.0, 0.0))
    mean, covariance = trim_search.joint_spread(nominal, draws, COUNTS)
    column = trim_search.TERMS.index("y_ratio")
    narrow = trim_search.joint_offsets(mean, covariance, samples=500, scale=0.5)[:, column]
    wide = trim_search.joint_offsets(mean, covariance, samples=500, scale=2.0)[:, column]
    assert np.std(wide) / np.std(narrow) == pytest.approx(4.0)
    assert np.mean(wide) - mean[column] == pytest.approx(4.0 * (np.mean(narrow) - mean[column]))


@pytest.mark.parametrize("damage", ["missing", "lost_copy", "not_finite", "negative_unit"])
def test_a_garbled_draw_is_refused(damage):
    nominal, draws = synthetic_draws(20, correlated(0.01, 0.5))
    if damage == "missing":
        del draws[3]["b_ratio"]
    elif damage == "lost_copy":
        draws[3]["unit"] = draws[3]["unit"][:7]
    elif damage == "not_finite":
        draws[3]["vos"] = float("nan")
    else:
        draws[3]["unit"][0] = -1e-5
    with pytest.raises(MeasurementError):
        trim_search.joint_spread(nominal, draws, COUNTS)


def test_too_few_draws_are_refused():
    nominal, draws = synthetic_draws(5, correlated(0.01, 0.5))
    with pytest.raises(MeasurementError):
        trim_search.joint_spread(nominal, draws, COUNTS)


def test_draws_without_mismatch_are_refused():
    nominal, draws = synthetic_draws(20, correlated(0.01, 0.5))
    for draw in draws:
        draw["buffer_vos"] = nominal["buffer_vos"]
    with pytest.raises(MeasurementError):
        trim_search.joint_spread(nominal, draws, COUNTS)


def test_trim_picks_the_nearest_code_in_both_directions():
    codes = np.arange(16)
    low = 0.98 + 0.002 * codes
    high = 1.02 - 0.002 * codes
    chosen, before, after = trim_search.trim(np.array([low, high]))
    assert list(chosen) == [10, 10]
    assert list(before) == pytest.approx([0.996, 1.004])
    assert list(after) == pytest.approx([1.0, 1.0])


def test_every_block_run_of_a_draw_has_its_own_seed(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    seeds = []
    for path in trim_search.block_headers(tmp_path, header, 7).values():
        text = path.read_text()
        assert ".param MC_MM_SWITCH=1" in text
        seeds.append(int(text.split("seed=")[1]))
    assert len(set(seeds)) == len(seeds) == 4 and 7 in seeds


def test_nominal_block_headers_keep_the_corner(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    for path in trim_search.block_headers(tmp_path, header, None).values():
        assert path.read_text() == header.read_text()
