import numpy as np
import pytest

from halbit.powerup import PowerUpError, classify, flips, larger_lobe_share, states_of


def test_states_from_storage_nodes():
    states = states_of(q=[1.75, 0.02, 0.95, 0.80], qb=[0.01, 1.70, 0.90, 0.05], rail=1.8)
    assert list(states) == [1, -1, 0, 0]


def test_larger_lobe_in_both_orders():
    # cell 0 favours q high, cell 1 favours q low, both qualify
    result = classify(states=[1, -1], q_low_lobe=[0.10, 0.20], q_high_lobe=[0.20, 0.10])
    assert list(result.stronger) == [1, -1]
    assert (result.cells, result.misses, result.fraction) == (2, 0, 1.0)
    wrong = classify(states=[-1, 1], q_low_lobe=[0.10, 0.20], q_high_lobe=[0.20, 0.10])
    assert (wrong.cells, wrong.misses, wrong.fraction) == (2, 2, 0.0)


def test_only_cells_40_mv_apart_count():
    result = classify(states=[1, -1, -1, 1],
                      q_low_lobe=[0.100, 0.100, 0.150, 0.200],
                      q_high_lobe=[0.139, 0.141, 0.100, 0.150])
    # cell 0 is 39 mV apart and is left out, cells 1 and 3 are misses
    assert list(result.qualifying) == [False, True, True, True]
    assert result.cells == 3
    assert result.misses == 2
    assert result.fraction == pytest.approx(1 / 3)


def test_unresolved_qualifying_cell_is_a_miss():
    result = classify(states=[0, 1], q_low_lobe=[0.1, 0.1], q_high_lobe=[0.2, 0.2])
    assert (result.cells, result.misses) == (2, 1)


def test_no_qualifying_cell_is_an_error():
    with pytest.raises(PowerUpError, match="no cell"):
        classify(states=[1, -1], q_low_lobe=[0.10, 0.12], q_high_lobe=[0.11, 0.10])


@pytest.mark.parametrize("arguments, message", [
    (dict(states=[1], q_low_lobe=[0.1, 0.2], q_high_lobe=[0.2, 0.1]), "states for"),
    (dict(states=[1, 1], q_low_lobe=[0.1], q_high_lobe=[0.2, 0.1]), "different lengths"),
    (dict(states=[1, 2], q_low_lobe=[0.1, 0.2], q_high_lobe=[0.2, 0.1]), "must be 1, -1 or 0"),
    (dict(states=[1, 1], q_low_lobe=[0.1, np.nan], q_high_lobe=[0.2, 0.1]), "non-finite"),
    (dict(states=[], q_low_lobe=[], q_high_lobe=[]), "non-empty"),
])
def test_garbled_inputs_fail(arguments, message):
    with pytest.raises(PowerUpError, match=message):
        classify(**arguments)


def test_bad_storage_nodes_fail():
    with pytest.raises(PowerUpError, match="different lengths"):
        states_of(q=[1.0, 0.0], qb=[0.0], rail=1.8)
    with pytest.raises(PowerUpError, match="positive"):
        states_of(q=[1.0], qb=[0.0], rail=0.0)
    with pytest.raises(PowerUpError, match="non-finite"):
        states_of(q=[np.nan], qb=[0.0], rail=1.8)


def test_larger_lobe_share_known_answer():
    states = [1, -1, 1, -1]
    gaps = [0.02, 0.03, -0.001, -0.012]
    # cells 0, 1 and 3 lie beyond 5 mV, and cell 1 holds the smaller lobe
    assert larger_lobe_share(states, gaps, 0.005) == (pytest.approx(2 / 3), 3)
    assert larger_lobe_share(states, gaps, 0.015) == (pytest.approx(1 / 2), 2)
    assert larger_lobe_share(states, -np.array(gaps), 0.005) == (pytest.approx(1 / 3), 3)
    assert larger_lobe_share([-1, 1], [-0.03, 0.01], 0.005) == (1.0, 2)


@pytest.mark.parametrize("states, gaps, margin, message", [
    ([1, -1], [0.02], 0.005, "states for"),
    ([1, 0], [0.02, 0.03], 0.005, "resolved"),
    ([1, -1], [0.02, np.nan], 0.005, "non-finite"),
    ([1, -1], [0.002, -0.003], 0.005, "no cell"),
    ([1, -1], [0.02, 0.03], -0.005, "margin"),
    ([], [], 0.005, "non-empty"),
])
def test_larger_lobe_share_fails_on_garbled_input(states, gaps, margin, message):
    with pytest.raises(PowerUpError, match=message):
        larger_lobe_share(states, gaps, margin)


def test_flips_between_two_power_ups():
    assert flips([1, -1, 1, 1], [1, 1, -1, 1]) == 2
    assert flips([1, 1, -1, 1], [1, -1, 1, 1]) == 2
    assert flips([-1, -1], [-1, -1]) == 0
    for first, second in (([1, -1], [1]), ([1, 0], [1, 1]), ([], [])):
        with pytest.raises(PowerUpError):
            flips(first, second)
