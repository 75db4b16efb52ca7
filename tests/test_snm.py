import numpy as np
import pytest

from halbit.snm import Butterfly, ButterflyError, butterfly_snm

SUPPLY = 1.0
SWEEP = np.linspace(0.0, SUPPLY, 2001)


def step_inverter(threshold, width=1e-3):
    """An inverter that switches from the supply to zero within width volts of threshold."""
    return SWEEP, SUPPLY * np.clip((threshold + width / 2 - SWEEP) / width, 0.0, 1.0)


def smooth_inverter(threshold, gain=12.0):
    return SWEEP, SUPPLY * 0.5 * (1 - np.tanh(gain * (SWEEP - threshold)))


def brute_force_lobe(drives_q, drives_qb, state):
    """Largest axis-parallel square in one lobe, by search along curve corners."""
    in_q, out_q = drives_q
    in_qb, out_qb = drives_qb
    best = 0.0
    for x0 in np.linspace(0, SUPPLY, 801):
        if state == 1:
            # lower-left corner on the qb half-cell's curve, upper-right left of the q half-cell's curve
            y0 = np.interp(x0, in_qb, out_qb)
            inside = lambda s: x0 + s <= np.interp(y0 + s, in_q, out_q)
        else:
            # upper-left lobe: lower-left corner on the q half-cell's curve
            y0 = x0
            x_start = np.interp(y0, in_q, out_q)
            inside = lambda s: y0 + s <= np.interp(x_start + s, in_qb, out_qb)
        low, high = 0.0, SUPPLY
        for _ in range(40):
            middle = (low + high) / 2
            low, high = (middle, high) if inside(middle) else (low, middle)
        best = max(best, low)
    return best


def test_step_inverters_give_rectangle_sides():
    # q half switches at 0.5 and qb half at 0.4: q-high lobe is 0.6 x 0.5, q-low lobe 0.4 x 0.5
    result = butterfly_snm(step_inverter(0.5), step_inverter(0.4))
    assert result.q_high == pytest.approx(0.5, abs=2e-3)
    assert result.q_low == pytest.approx(0.4, abs=2e-3)
    assert result.snm == pytest.approx(0.4, abs=2e-3)


def test_unequal_lobes_in_both_orders():
    first = butterfly_snm(step_inverter(0.5), step_inverter(0.6))
    assert first.q_high == pytest.approx(0.4, abs=2e-3)
    assert first.q_low == pytest.approx(0.5, abs=2e-3)
    swapped = butterfly_snm(step_inverter(0.6), step_inverter(0.5))
    assert swapped.q_high == pytest.approx(first.q_low, abs=1e-6)
    assert swapped.q_low == pytest.approx(first.q_high, abs=1e-6)
    assert first.snm == pytest.approx(swapped.snm)


def test_smooth_curves_match_a_brute_force_search():
    drives_q, drives_qb = smooth_inverter(0.47), smooth_inverter(0.55)
    result = butterfly_snm(drives_q, drives_qb)
    assert result.q_high == pytest.approx(brute_force_lobe(drives_q, drives_qb, 1), abs=2e-3)
    assert result.q_low == pytest.approx(brute_force_lobe(drives_q, drives_qb, -1), abs=2e-3)
    assert result.q_high < result.q_low


def test_symmetric_cell_has_equal_lobes():
    curve = smooth_inverter(0.5)
    result = butterfly_snm(curve, curve)
    assert result.q_high == pytest.approx(result.q_low, abs=1e-6)
    assert 0.2 < result.snm < 0.5


def test_a_closed_lobe_reads_zero():
    # a q half-cell that never drives q above 0.3 V leaves only the q-low state, whose
    # square has side min(1 - y, 0.2 + 0.3 y), largest at y = 0.8/1.3
    weak = (SWEEP, 0.3 * (SUPPLY - SWEEP))
    result = butterfly_snm(weak, step_inverter(0.5))
    assert result.q_high == 0.0
    assert result.q_low == pytest.approx(0.5 / 1.3, abs=3e-3)


def test_lobe_by_state():
    lobes = Butterfly(q_low=0.1, q_high=0.2)
    assert lobes.lobe(1) == 0.2 and lobes.lobe(-1) == 0.1
    with pytest.raises(ValueError):
        lobes.lobe(0)


@pytest.mark.parametrize("drives_q, message", [
    ((SWEEP, SWEEP[:-1]), "one length"),
    ((SWEEP[:2], SWEEP[:2]), "at least 3"),
    ((SWEEP, np.where(SWEEP > 0.5, np.nan, 1.0)), "non-finite"),
    ((SWEEP[::-1], SUPPLY - SWEEP[::-1]), "must rise"),
    ((SWEEP, SWEEP), "not an inverter"),
    ((SWEEP,), "pair"),
])
def test_garbled_curves_fail(drives_q, message):
    with pytest.raises(ButterflyError, match=message):
        butterfly_snm(drives_q, step_inverter(0.5))


def test_curves_that_do_not_overlap_fail():
    far = (SWEEP + 5.0, SUPPLY * np.clip(5.5 - (SWEEP + 5.0), 0, 1))
    with pytest.raises(ButterflyError):
        butterfly_snm(far, step_inverter(0.5))


def test_a_third_stable_point_fails():
    # each half-cell has a plateau at half the supply, so the middle point is stable too
    _, upper = step_inverter(0.2)
    _, lower = step_inverter(0.8)
    stepped = (SWEEP, 0.5 * (upper + lower))
    with pytest.raises(ButterflyError, match="more than two stable points"):
        butterfly_snm(stepped, stepped)


def test_a_small_wiggle_about_the_metastable_point_is_left_alone():
    # a flat stretch in the middle of each curve makes a tiny third state there
    centred = SWEEP - 0.5
    warped = np.where(np.abs(centred) < 0.03, 0.03 * centred,
                      np.sign(centred) * (0.03 * 0.03 + np.abs(centred) - 0.03))
    flat = (SWEEP, SUPPLY * 0.5 * (1 - np.tanh(12 * warped)))
    result = butterfly_snm(flat, flat)
    assert result.q_high == pytest.approx(brute_force_lobe(flat, flat, 1), abs=2e-3)
    assert result.q_low == pytest.approx(result.q_high, abs=1e-6)
