# ---------------------------------------------------------------
# test_search.py  tests of the search helpers
# ---------------------------------------------------------------
import pytest

from remxo.search import sar_search

RADIX = 1.77
WEIGHTS = [RADIX ** k for k in range(10)]


def level(code):
    return sum(weight for bit, weight in enumerate(WEIGHTS) if code >> bit & 1)


def best_code(target):
    codes = [code for code in range(1024) if level(code) <= target]
    return max(codes, key=level)


@pytest.mark.parametrize("target", [0.5, 7.3, 40.0, 150.2, 300.0])
def test_sar_ends_within_one_lsb(target):
    code, trials = sar_search(lambda trial: level(trial) > target, 10)
    assert len(trials) == 10
    assert level(code) <= target
    assert target - level(code) <= WEIGHTS[0] + 1e-9
    assert level(code) >= level(best_code(target)) - WEIGHTS[0] - 1e-9


def test_sar_tries_msb_first():
    _, trials = sar_search(lambda trial: False, 4)
    assert [trial for trial, _ in trials] == [8, 12, 14, 15]


def test_sar_all_above_gives_zero():
    code, trials = sar_search(lambda trial: True, 4)
    assert code == 0
    assert [trial for trial, _ in trials] == [8, 4, 2, 1]


def test_sar_rejects_non_decision():
    with pytest.raises(ValueError):
        sar_search(lambda trial: None, 3)

