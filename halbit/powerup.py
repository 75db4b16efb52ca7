from dataclasses import dataclass

import numpy as np

QUALIFYING_GAP = 0.040
RESOLVED_SPLIT = 0.5


class PowerUpError(ValueError):
    pass


@dataclass(frozen=True)
class PowerUp:
    states: np.ndarray
    stronger: np.ndarray
    qualifying: np.ndarray

    @property
    def cells(self):
        return int(self.qualifying.sum())

    @property
    def misses(self):
        return int(np.sum(self.qualifying & (self.states != self.stronger)))

    @property
    def fraction(self):
        return (self.cells - self.misses) / self.cells


def states_of(q, qb, rail):
    """State of each cell from its storage nodes: 1 for q high, -1 for q low, 0 if unresolved.

    A cell counts as resolved once its nodes are more than half the rail apart.
    """
    q, qb = _arrays(q=q, qb=qb)
    if not np.isfinite(rail) or rail <= 0:
        raise PowerUpError(f"rail must be a positive voltage, not {rail!r}")
    split = q - qb
    return np.where(split > RESOLVED_SPLIT * rail, 1, np.where(split < -RESOLVED_SPLIT * rail, -1, 0))


def classify(states, q_low_lobe, q_high_lobe, gap=QUALIFYING_GAP):
    """Compare each cell's power-up state with the state of its larger hold lobe.

    Only cells whose hold lobes differ by more than gap qualify. An unresolved cell
    that qualifies is a miss.
    """
    states = np.asarray(states)
    low, high = _arrays(q_low_lobe=q_low_lobe, q_high_lobe=q_high_lobe)
    if states.shape != low.shape:
        raise PowerUpError(f"{states.size} states for {low.size} cells")
    if not np.all(np.isin(states, (-1, 0, 1))):
        raise PowerUpError("states must be 1, -1 or 0")

    qualifying = np.abs(high - low) > gap
    if not qualifying.any():
        raise PowerUpError(f"no cell has hold lobes more than {gap * 1e3:.0f} mV apart")
    stronger = np.where(high > low, 1, -1)
    return PowerUp(states=states, stronger=stronger, qualifying=qualifying)


def larger_lobe_share(states, gaps, margin):
    """Share of the cells with hold lobes more than margin apart that hold the larger lobe's state, and their count.

    gaps holds each cell's q-high lobe less its q-low lobe, so a positive gap favours
    q high (state 1), e.g. states [1, -1, 1] and gaps [0.02, 0.03, -0.001] give (0.5, 2)
    for a 5 mV margin.
    """
    states = np.asarray(states)
    (gaps,) = _arrays(gaps=gaps)
    if states.shape != gaps.shape:
        raise PowerUpError(f"{states.size} states for {gaps.size} cells")
    if not np.all(np.isin(states, (-1, 1))):
        raise PowerUpError("states must be resolved, 1 or -1")
    if not margin >= 0:
        raise PowerUpError(f"margin must be a voltage of at least 0, not {margin!r}")
    beyond = np.abs(gaps) > margin
    if not beyond.any():
        raise PowerUpError(f"no cell has hold lobes more than {margin * 1e3:.0f} mV apart")
    larger = np.where(gaps > 0, 1, -1)
    return float(np.mean(states[beyond] == larger[beyond])), int(beyond.sum())


def flips(first, second):
    """Number of cells whose state differs between two power-ups."""
    first, second = np.asarray(first), np.asarray(second)
    if first.ndim != 1 or first.size == 0 or first.shape != second.shape:
        raise PowerUpError(f"states of {first.size} and {second.size} cells")
    if not (np.all(np.isin(first, (-1, 1))) and np.all(np.isin(second, (-1, 1)))):
        raise PowerUpError("states must be resolved, 1 or -1")
    return int(np.sum(first != second))


def _arrays(**named):
    arrays = []
    for name, values in named.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0:
            raise PowerUpError(f"{name} must be a non-empty 1-D array")
        if not np.all(np.isfinite(values)):
            raise PowerUpError(f"{name} has non-finite values")
        arrays.append(values)
    if len({a.size for a in arrays}) != 1:
        raise PowerUpError("arrays of different lengths: " + ", ".join(f"{n} {a.size}" for n, a in zip(named, arrays)))
    return arrays
