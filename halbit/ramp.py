import numpy as np

RISE_WINDOW = 10e-9


class RampError(ValueError):
    pass


def steepest_rise(time, volts, window=RISE_WINDOW):
    """Steepest rise of a waveform in V/us, taken over any stretch of the given window.

    Falls are ignored. The window keeps the step-size noise of the solver out of the
    figure while a kick of tens of nanoseconds still counts.
    """
    return steepest_rise_at(time, volts, window)[0]


def steepest_rise_at(time, volts, window=RISE_WINDOW):
    """Steepest rise in V/us, as in steepest_rise, and the start of its window."""
    time, volts = _waveform(time, volts)
    if not window > 0:
        raise RampError(f"window must be positive, not {window!r}")
    if time[-1] - time[0] < window:
        raise RampError(f"waveform lasts {time[-1] - time[0]:.3g} s, shorter than the {window:.3g} s window")

    starts = time[time <= time[-1] - window]
    rise = np.interp(starts + window, time, volts) - np.interp(starts, time, volts)
    # sample points inside a window also end one, so short kicks are not missed
    ends = time[time >= time[0] + window]
    rise_back = np.interp(ends, time, volts) - np.interp(ends - window, time, volts)
    if rise.max() >= rise_back.max():
        return float(rise.max() / window * 1e-6), float(starts[np.argmax(rise)])
    return float(rise_back.max() / window * 1e-6), float(ends[np.argmax(rise_back)] - window)


def ramps(time, rail, low, high):
    """Start and end of every rise of the rail from below low to above high.

    A ramp starts at the last sample at or below low and ends at the first sample at or
    above high.
    """
    time, rail = _waveform(time, rail)
    if not low < high:
        raise RampError(f"low ({low}) must lie below high ({high})")
    found = []
    index = 0
    count = len(rail)
    while index < count:
        below = np.flatnonzero(rail[index:] <= low)
        if below.size == 0:
            break
        start = index + below[0]
        above = np.flatnonzero(rail[start:] >= high)
        if above.size == 0:
            break
        end = start + above[0]
        last_low = start + np.flatnonzero(rail[start:end] <= low)[-1]
        found.append((float(time[last_low]), float(time[end])))
        index = end
    return found


def highest_at(time, signals, instants):
    """Highest of several signals at each instant, as (volts, name) pairs."""
    time = _time(time)
    if not signals:
        raise RampError("no signals")
    instants = _instants(time, instants)
    levels = {}
    for name, volts in signals.items():
        _, volts = _waveform(time, volts, name)
        levels[name] = np.interp(instants, time, volts)
    result = []
    for position in range(len(instants)):
        name = max(levels, key=lambda key: levels[key][position])
        result.append((float(levels[name][position]), name))
    return result


def split_at(time, q, qb, instants):
    """q - qb of one cell at each instant."""
    time = _time(time)
    _, q = _waveform(time, q, "q")
    _, qb = _waveform(time, qb, "qb")
    instants = _instants(time, instants)
    return np.interp(instants, time, q) - np.interp(instants, time, qb)


def _time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise RampError("time must be a 1-D array of at least 2 points")
    if not np.all(np.isfinite(time)):
        raise RampError("time has non-finite values")
    if np.any(np.diff(time) < 0):
        raise RampError("time runs backwards")
    if time[-1] <= time[0]:
        raise RampError("time does not advance")
    return time


def _waveform(time, volts, name="waveform"):
    time = _time(time)
    volts = np.asarray(volts, dtype=float)
    if volts.shape != time.shape:
        raise RampError(f"{name} has {volts.size} points for {time.size} time points")
    if not np.all(np.isfinite(volts)):
        raise RampError(f"{name} has non-finite values")
    return time, volts


def _instants(time, instants):
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0:
        raise RampError("no instants")
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise RampError(f"instants outside the waveform ({time[0]:.3g} to {time[-1]:.3g} s)")
    return instants
