import numpy as np
import pytest

from halbit.ramp import RampError, highest_at, ramps, split_at, steepest_rise


def ramp_and_discharge():
    """0.4 V/us from 0 to 2 V, a hold, then a fall at 8 V/us."""
    time = np.array([0, 1e-6, 6e-6, 10e-6, 10.25e-6, 12e-6])
    volts = np.array([0, 0, 2.0, 2.0, 0.0, 0.0])
    return time, volts


def test_ramp_slope_in_volts_per_microsecond():
    time, volts = ramp_and_discharge()
    assert steepest_rise(time, volts) == pytest.approx(0.4, rel=1e-6)


def test_a_fall_is_free():
    time, volts = ramp_and_discharge()
    # played backwards, the 8 V/us discharge becomes the steepest rise
    assert steepest_rise(time[-1] - time[::-1], volts[::-1]) == pytest.approx(8.0, rel=1e-6)
    only_fall = steepest_rise(np.array([0, 1e-6, 2e-6]), np.array([2.0, 2.0, 0.0]))
    assert only_fall <= 0.0


def test_a_short_kick_counts():
    # 0.33 V in 50 ns on top of a slow ramp, then back down
    time = np.array([0, 1e-6, 1.05e-6, 1.2e-6, 3e-6])
    volts = np.array([0, 0.1, 0.43, 0.12, 0.3])
    assert steepest_rise(time, volts) == pytest.approx(6.6, rel=1e-3)


def test_ramps_are_found_with_their_starts():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9]) * 1e-6
    rail = np.array([1.8, 0.0, 0.0, 1.2, 2.5, 2.5, 0.02, 0.0, 2.4, 2.5])
    found = ramps(time, rail, low=0.25, high=2.25)
    assert found == [(pytest.approx(2e-6), pytest.approx(4e-6)), (pytest.approx(7e-6), pytest.approx(8e-6))]
    assert ramps(time, rail * 0.5, low=0.25, high=2.25) == []


def test_highest_node_at_each_instant():
    time = np.array([0.0, 1.0, 2.0])
    signals = {"vdda": np.array([0.0, 0.05, 1.0]), "q3": np.array([0.3, 0.02, 0.5])}
    assert highest_at(time, signals, [0.0, 1.0]) == [(pytest.approx(0.3), "q3"), (pytest.approx(0.05), "vdda")]


def test_split_of_a_cell():
    time = np.array([0.0, 1.0])
    assert split_at(time, np.array([0.2, 1.0]), np.array([0.1, 0.0]), [0.0, 0.5, 1.0]) == \
        pytest.approx([0.1, 0.55, 1.0])
    assert split_at(time, np.array([0.1, 0.0]), np.array([0.2, 1.0]), [1.0]) == pytest.approx([-1.0])


@pytest.mark.parametrize("time, volts, message", [
    ([0, 2e-6, 1e-6], [0, 1, 2], "backwards"),
    ([0, 1e-6], [0, 1, 2], "points for"),
    ([0, 1e-6, 2e-6], [0, np.nan, 2], "non-finite"),
    ([0], [0], "at least 2"),
    ([0, 1e-9], [0, 1], "shorter than"),
])
def test_garbled_waveforms_fail(time, volts, message):
    with pytest.raises(RampError, match=message):
        steepest_rise(np.array(time, dtype=float), np.array(volts, dtype=float))


def test_bad_instants_and_thresholds_fail():
    time = np.array([0.0, 1.0])
    with pytest.raises(RampError, match="outside"):
        highest_at(time, {"vdda": np.array([0.0, 1.0])}, [2.0])
    with pytest.raises(RampError, match="no signals"):
        highest_at(time, {}, [0.5])
    with pytest.raises(RampError, match="must lie below"):
        ramps(time, np.array([0.0, 1.0]), low=0.5, high=0.1)
