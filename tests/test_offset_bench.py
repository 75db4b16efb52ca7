"""The offset bench's staircase: the split each read sees and the split recorded for it."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import make_offset_bench  # noqa: E402

VDD = 1.62


def source(deck, name):
    """Times in ns and levels in V of a pwl source of the deck, at VDD."""
    line = next(line for line in deck.split("\n") if line.startswith(f"{name} "))
    points = re.findall(r"([-0-9.]+)n \{([^}]*)\}", line)
    times = np.array([float(time) for time, _ in points])
    levels = np.array([eval(level, {"vdd": VDD}) for _, level in points])
    return times, levels


def at(wave, time):
    times, levels = wave
    return np.interp(time, times, levels)


@pytest.fixture(scope="module")
def deck():
    return make_offset_bench.deck()


def read_times():
    count = len(make_offset_bench.splits_mv())
    return [index * make_offset_bench.PERIOD_NS + make_offset_bench.SAE_RISE_NS for index in range(count)]


def test_staircase_runs_up_through_zero_in_equal_steps():
    splits = make_offset_bench.splits_mv()
    assert splits[0] == -make_offset_bench.RANGE_MV
    assert splits[-1] == make_offset_bench.RANGE_MV
    assert 0 in splits
    assert np.allclose(np.diff(splits), make_offset_bench.STEP_MV)


def test_each_read_sees_its_own_split(deck):
    bitline, bitline_b = source(deck, "vbl"), source(deck, "vblb")
    for split, time in zip(make_offset_bench.splits_mv(), read_times()):
        assert 1000 * (at(bitline, time) - at(bitline_b, time)) == pytest.approx(split, abs=1e-9)
        assert max(at(bitline, time), at(bitline_b, time)) == pytest.approx(VDD)


def test_recorded_split_lies_half_a_step_below_the_read(deck):
    trip = source(deck, "vtrip")
    step = make_offset_bench.STEP_MV
    for split, time in zip(make_offset_bench.splits_mv(), read_times()):
        # a decision may finish up to a nanosecond after sae
        for late in (0.0, 1.0):
            assert 1000 * at(trip, time + late) == pytest.approx(split - step / 2, abs=1e-9)


def test_bitlines_hold_from_before_each_read_until_sae_has_cut_them_off(deck):
    bitline = source(deck, "vbl")
    for time in read_times()[1:]:
        before = at(bitline, time - make_offset_bench.PERIOD_NS + make_offset_bench.CHANGE_NS + 2 * make_offset_bench.EDGE_NS)
        assert at(bitline, time) == pytest.approx(before)
        assert at(bitline, time + 0.5) == pytest.approx(before)
