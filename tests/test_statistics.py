import math

import pytest

from halbit.statistics import StatisticsError, mean_minus_sigma


def test_mean_minus_three_sample_sigmas():
    # sample standard deviation of 1..5 is sqrt(2.5)
    assert mean_minus_sigma([1, 2, 3, 4, 5]) == pytest.approx(3 - 3 * math.sqrt(2.5))
    assert mean_minus_sigma([5, 4, 3, 2, 1], k=6) == pytest.approx(3 - 6 * math.sqrt(2.5))
    assert mean_minus_sigma([0.2, 0.2]) == pytest.approx(0.2)


@pytest.mark.parametrize("values, message", [
    ([], "at least 2"),
    ([0.1], "at least 2"),
    ([0.1, float("nan"), 0.2], "non-finite"),
    ([0.1, float("inf")], "non-finite"),
])
def test_bad_populations_fail(values, message):
    with pytest.raises(StatisticsError, match=message):
        mean_minus_sigma(values)


def test_lower_bound_of_a_fraction():
    from halbit.statistics import lower_bound
    # every trial a success: the bound solves p**n = 0.05
    assert lower_bound(56, 56) == pytest.approx(0.05 ** (1 / 56))
    # 9 of 10: the binomial upper tail at the bound is 5%
    bound = lower_bound(9, 10)
    tail = sum(math.comb(10, k) * bound ** k * (1 - bound) ** (10 - k) for k in (9, 10))
    assert tail == pytest.approx(0.05, abs=1e-9)
    assert lower_bound(0, 10) == 0.0
    with pytest.raises(StatisticsError):
        lower_bound(11, 10)
