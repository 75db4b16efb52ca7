import math

import numpy as np


class StatisticsError(ValueError):
    pass


def mean_minus_sigma(values, k=3.0):
    """Mean less k sample standard deviations."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size < 2:
        raise StatisticsError(f"needs at least 2 values, has {values.size}")
    if not np.all(np.isfinite(values)):
        raise StatisticsError(f"{int(np.sum(~np.isfinite(values)))} non-finite values")
    return float(values.mean() - k * values.std(ddof=1))


def lower_bound(successes, trials, confidence=0.95):
    """One-sided exact (Clopper-Pearson) lower confidence bound of a binomial fraction."""
    if trials < 1 or not 0 <= successes <= trials:
        raise StatisticsError(f"{successes} successes in {trials} trials")
    if successes == 0:
        return 0.0
    if successes == trials:
        return float((1 - confidence) ** (1 / trials))

    def upper_tail(p):
        return sum(math.comb(trials, k) * p ** k * (1 - p) ** (trials - k) for k in range(successes, trials + 1))

    low, high = 0.0, successes / trials
    for _ in range(100):
        middle = (low + high) / 2
        if upper_tail(middle) < 1 - confidence:
            low = middle
        else:
            high = middle
    return float((low + high) / 2)
