import math
from dataclasses import dataclass

import numpy as np

SQRT2 = math.sqrt(2.0)


class ButterflyError(ValueError):
    pass


@dataclass(frozen=True)
class Butterfly:
    """Side of the largest square in each lobe, in volts.

    The q_low lobe holds the state with q low and qb high, the q_high lobe the other.
    A lobe that has closed reads zero.
    """

    q_low: float
    q_high: float

    @property
    def snm(self):
        return min(self.q_low, self.q_high)

    def lobe(self, state):
        if state == 1:
            return self.q_high
        if state == -1:
            return self.q_low
        raise ValueError(f"state must be 1 (q high) or -1 (q low), not {state!r}")


def butterfly_snm(drives_q, drives_qb, points=4001):
    """Static noise margin of both lobes by Seevinck's rotated axes.

    drives_q is the half-cell whose output is q (its input is qb) and drives_qb
    the half-cell whose output is qb, each as an (input, output) pair of arrays.
    """
    in_q, out_q = _curve("drives_q", drives_q)
    in_qb, out_qb = _curve("drives_qb", drives_qb)

    # in the (q, qb) plane, w runs across the diagonal and t along it
    w_a = (out_q - in_q) / SQRT2
    t_a = (out_q + in_q) / SQRT2
    w_b = (in_qb - out_qb) / SQRT2
    t_b = (in_qb + out_qb) / SQRT2
    w_a, t_a = w_a[::-1], t_a[::-1]
    if np.any(np.diff(w_a) <= 0) or np.any(np.diff(w_b) <= 0):
        raise ButterflyError("a transfer curve rises faster than its input, so it is not an inverter")

    low = max(w_a[0], w_b[0])
    high = min(w_a[-1], w_b[-1])
    if high <= low:
        raise ButterflyError("the two transfer curves do not overlap")
    w = np.linspace(low, high, points)

    # the square's diagonal runs from the qb half-cell's curve to the q half-cell's curve
    gap = np.interp(w, w_a, t_a) - np.interp(w, w_b, t_b)

    span = max(np.ptp(in_q), np.ptp(in_qb))
    q_low, q_high = _lobes(gap, 1e-3 * span)
    return Butterfly(q_low=float(q_low / SQRT2), q_high=float(q_high / SQRT2))


def _curve(name, pair):
    try:
        inputs, outputs = pair
    except (TypeError, ValueError):
        raise ButterflyError(f"{name}: expected an (input, output) pair") from None
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or outputs.ndim != 1 or inputs.shape != outputs.shape:
        raise ButterflyError(f"{name}: input and output must be 1-D arrays of one length")
    if inputs.size < 3:
        raise ButterflyError(f"{name}: needs at least 3 points, has {inputs.size}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ButterflyError(f"{name}: non-finite values")
    if np.any(np.diff(inputs) <= 0):
        raise ButterflyError(f"{name}: input must rise through the sweep")
    if outputs[0] - outputs[-1] < 0.1 * np.ptp(inputs):
        raise ButterflyError(f"{name}: output does not fall across the sweep, so it is not an inverter")
    return inputs, outputs


def _lobes(gap, tolerance):
    """Largest diagonal in the q-low lobe (gap < 0) and in the q-high lobe (gap > 0).

    Across the butterfly the gap runs through a sliver beyond the q-low stable point,
    the q-low lobe, the metastable point, the q-high lobe and a sliver beyond the q-high
    stable point. Small wiggles about the metastable point are left alone. Any other
    pattern means a third stable point, and the cell has no margin to speak of.
    """
    signs = np.where(gap > tolerance, 1, np.where(gap < -tolerance, -1, 0))
    runs = []
    for index in np.flatnonzero(signs):
        if runs and runs[-1][0] == signs[index]:
            runs[-1][1] = max(runs[-1][1], abs(gap[index]))
        else:
            runs.append([int(signs[index]), abs(gap[index])])
    if not runs:
        raise ButterflyError("the two curves lie on each other, so the cell has no lobes")

    low = [k for k, run in enumerate(runs) if run[0] == -1]
    high = [k for k, run in enumerate(runs) if run[0] == 1]
    largest_low = max(low, key=lambda k: runs[k][1]) if low else None
    largest_high = max(high, key=lambda k: runs[k][1]) if high else None
    if largest_low is not None and largest_high is not None and largest_low < largest_high:
        if largest_low > 1 or len(runs) - largest_high > 2:
            raise ButterflyError("a lobe lies beyond a stable point, so the cell has more than two stable points")
        return runs[largest_low][1], runs[largest_high][1]

    # one state only, with at most a sliver of the other sign beyond it
    if len(runs) > 2:
        raise ButterflyError("the lobes lie the wrong way round, so the cell has more than two stable points")
    lobe = max(runs, key=lambda run: run[1])
    return (lobe[1], 0.0) if lobe[0] == -1 else (0.0, lobe[1])
