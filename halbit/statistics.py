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
