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
