import argparse
import math
from pathlib import Path

import numpy as np
import pytest

from halbit import kit, netlist
from halbit.statistics import mean_minus_sigma
from halbit.stress import ModelError, StressModel, build, voltage

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def model(supplies=(0.6,), nominal=None, slopes=None, sigma=(0.01, 0.01, 0.01)):
    """Three devices: the q pull-up, the qb pull-up and the q pull-down."""
    supplies = np.array(supplies, dtype=float)
    if nominal is None:
        nominal = np.full((len(supplies), 2), 0.2)
    if slopes is None:
        # a stronger q pull-up (delvto up) shrinks the q-low lobe and grows the q-high lobe
        slopes = np.tile([[[-0.3, 0.05, -0.5], [0.05, -0.3, 0.0]]], (len(supplies), 1, 1))
    return StressModel(devices=["xpullup_q", "xpullup_qb", "xpulldown_q"], models=[PFET, PFET, NFET],
                       sigma=np.array(sigma), delvto=np.zeros(3), pullup_q=0, pullup_qb=1,
                       supplies=supplies, nominal=np.array(nominal, dtype=float),
                       slopes=np.array(slopes, dtype=float))


def test_lobes_follow_the_linear_equation():
    lobes = model().lobes([[0.01, -0.02, 0.004]])
    assert lobes[0] == pytest.approx([0.2 - 0.003 - 0.001 - 0.002, 0.2 + 0.0005 + 0.006])


def test_state_is_the_larger_lobe_in_both_orders():
    states = model().states([[0.02, 0.0, 0.0], [-0.02, 0.0, 0.0]])
    assert list(states) == [1, -1]


def test_aging_raises_the_on_pullup_and_lowers_the_off_pullup():
    aged = model().age(np.array([[0.05, 0.0, 0.0], [-0.05, 0.0, 0.0]]), shift=0.04, step=0.02)
    # q high: the q pull-up is on, so its delvto falls (|VTH| up) and the qb pull-up's rises
    assert aged[0] == pytest.approx([0.05 - 0.04, 0.04, 0.0])
    assert aged[1] == pytest.approx([-0.05 + 0.04, -0.04, 0.0])


def test_a_cell_that_flips_after_the_first_step_ends_unshifted():
    draws = np.array([[0.01, 0.0, 0.0]])
    first = model().age(draws, shift=0.02, step=0.02)
    assert model().states(first)[0] == -1
    assert model().age(draws, shift=0.04, step=0.02) == pytest.approx(draws)


def test_shift_must_be_whole_steps():
    with pytest.raises(ModelError, match="whole number"):
        model().age(np.zeros((1, 3)), shift=0.03, step=0.02)


def test_hold_margin_is_mean_minus_three_sigma_of_the_smaller_lobe():
    draws = model().sample(1000, seed=5)
    lobes = model().lobes(draws)
    assert model().hold_margin(draws) == pytest.approx(mean_minus_sigma(lobes.min(axis=1)))


def test_vmin_is_where_mean_minus_six_sigma_crosses_zero():
    supplies = np.round(np.arange(0.1, 0.61, 0.1), 3)
    nominal = np.column_stack([0.5 * supplies, np.ones_like(supplies)])
    slopes = np.zeros((len(supplies), 2, 3))
    slopes[:, 0, 0] = 0.1
    draws = np.array([[-0.1, 0, 0], [0.1, 0, 0]])
    # the q-low lobe is 0.5 V +- 0.01 with a sample sigma of 0.01 sqrt(2)
    expected = 12 * math.sqrt(2) * 0.01
    assert model(supplies, nominal, slopes).vmin(draws) == pytest.approx(expected, rel=1e-9)


def test_vmin_outside_the_grid_fails():
    supplies = np.array([0.2, 0.4, 0.6])
    slopes = np.zeros((3, 2, 3))
    slopes[:, 0, 0] = 1.0
    draws = np.array([[-0.1, 0, 0], [0.1, 0, 0]])
    with pytest.raises(ModelError, match="even at"):
        model(supplies, np.full((3, 2), 0.2), slopes).vmin(draws)
    with pytest.raises(ModelError, match="lowest supply of the grid"):
        model(supplies, np.full((3, 2), 5.0), slopes).vmin(draws)


def test_pfet_share_of_variance():
    slopes = np.array([[[3.0, 0.0, 4.0], [0.0, 4.0, 3.0]]])
    # lobe 0 is 9/25 pFET and lobe 1 16/25
    assert model(slopes=slopes).pfet_share() == pytest.approx(0.5)


def test_unknown_supply_or_wrong_draws_fail():
    with pytest.raises(ModelError, match="no coefficients"):
        model().lobes(np.zeros((1, 3)), supply=0.5)
    with pytest.raises(ModelError, match="devices"):
        model().lobes(np.zeros((1, 4)))


def test_draws_are_seeded_and_scaled():
    first = model(sigma=(0.02, 0.02, 0.01)).sample(20000, seed=3)
    again = model(sigma=(0.02, 0.02, 0.01)).sample(20000, seed=3)
    assert np.array_equal(first, again)
    assert first.std(axis=0) == pytest.approx([0.02, 0.02, 0.01], rel=0.03)


@pytest.mark.parametrize("text, volts", [("40mV", 0.04), ("20 mV", 0.02), ("0.02V", 0.02), ("1.5", 1.5)])
def test_voltage_arguments(text, volts):
    assert voltage(text) == pytest.approx(volts)


@pytest.mark.parametrize("text", ["forty", "40 mA", ""])
def test_bad_voltage_arguments_fail(text):
    with pytest.raises(argparse.ArgumentTypeError):
        voltage(text)


def test_coefficients_from_butterflies_of_the_cell(tmp_path):
    cell = netlist.read_subckt(Path(__file__).parent / "cases" / "cell_skewed.spice", "testcell")
    fitted = build(cell, kit.kit_header("tt", temp=27.0, mismatch=True), tmp_path, supplies=[0.5, 0.6])
    assert fitted.devices[fitted.pullup_q] == "xpullup_q"
    assert fitted.devices[fitted.pullup_qb] == "xpullup_qb"
    assert fitted.sigma[fitted.pullup_qb] == pytest.approx(kit.mismatch_sigma(
        kit.kit_header("tt"), PFET, 0.15, 0.84))
    # the wider qb pull-up favours the q-low state, and lobes grow with the supply
    assert np.all(fitted.nominal[:, 0] > fitted.nominal[:, 1])
    assert np.all(fitted.nominal[1] > fitted.nominal[0])
    # a stronger q pull-up grows the q-high lobe and shrinks the q-low lobe
    slopes = fitted.slopes[1]
    assert slopes[1, fitted.pullup_q] > 0 > slopes[0, fitted.pullup_q]
    assert fitted.delvto == pytest.approx(np.zeros(6))


def test_balance_equalises_the_lobes_of_either_state():
    draws = np.array([[0.03, -0.01, 0.004], [-0.02, 0.01, -0.006]])
    lobes = model().lobes(model().balance(draws))
    assert lobes[:, 0] == pytest.approx(lobes[:, 1])
    assert not np.allclose(model().lobes(draws)[:, 0], model().lobes(draws)[:, 1])


def test_balance_moves_the_pullups_no_further_than_the_shift():
    draws = np.array([[0.1, 0.0, 0.0], [-0.1, 0.0, 0.0]])
    moved = model().balance(draws, shift=0.02) - draws
    # a q-high cell raises the |VTH| of its q pull-up (delvto down) and lowers the other's
    assert moved[0] == pytest.approx([-0.02, 0.02, 0.0])
    assert moved[1] == pytest.approx([0.02, -0.02, 0.0])
    lobes = model().lobes(draws + moved)
    assert lobes[0, 1] > lobes[0, 0] and lobes[1, 0] > lobes[1, 1]
