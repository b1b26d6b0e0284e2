import numpy as np
import pytest

from pawl import trim_search

SIGMA = {"vos": 1e-3, "pair_vos": 2e-4, "y_ratio": 0.01, "a_ratio": 0.01, "b_ratio": 0.01,
         "buffer_vos": 3e-3, "log_is0": 0.02, "r1_scale": 0.001, "rd_scale": 0.001, "rb_scale": 0.001,
         "rma_scale": 0.001, "rmb_scale": 0.001}
NOMINAL = {"vos0": 0.0, "y_ratio0": 1.0, "a_ratio0": 1.0, "b_ratio0": 1.0, "buffer_vos0": 0.0, "is0": 1e-16}


def test_groups_cover_every_spread_once():
    names = [name for group in trim_search.GROUPS.values() for name in group]
    assert sorted(names) == sorted(SIGMA)


def test_only_keeps_one_group():
    alone = trim_search.only(SIGMA, "buffer")
    assert alone["buffer_vos"] == 3e-3
    assert all(value == 0.0 for name, value in alone.items() if name != "buffer_vos")


def test_samples_of_one_group_move_only_that_group():
    cards = trim_search.model_samples(NOMINAL, trim_search.only(SIGMA, "buffer"), samples=50)
    assert np.std([card["buffer_vos0"] for card in cards]) == pytest.approx(3e-3, rel=0.3)
    assert {card["vos0"] for card in cards} == {0.0}
    assert {card["rd_scale"] for card in cards} == {1.0}


def test_only_refuses_an_unknown_group():
    with pytest.raises(KeyError):
        trim_search.only(SIGMA, "mirror")


def test_trim_picks_the_nearest_code_in_both_directions():
    codes = np.arange(16)
    low = 0.98 + 0.002 * codes
    high = 1.02 - 0.002 * codes
    chosen, before, after = trim_search.trim(np.array([low, high]))
    assert list(chosen) == [10, 10]
    assert list(before) == pytest.approx([0.996, 1.004])
    assert list(after) == pytest.approx([1.0, 1.0])
