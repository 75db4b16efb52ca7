import numpy as np
import pytest

from halbit import sequence
from halbit.sequence import Counts, SequenceError

COUNTS = Counts(repowers=1, interval_log2=2, discharge_log2=1)
OUTPUTS = {
    # op_on, stress_on, discharge_on, bl_hold, stress_busy
    "NORMAL": (1, 0, 0, 0, 0),
    "BREAK": (0, 0, 0, 0, 1),
    "DISCHARGE": (0, 0, 1, 1, 1),
    "GAP": (0, 0, 0, 1, 1),
    "STRESS": (0, 1, 0, 0, 1),
    "RESTORE": (1, 0, 0, 0, 1),
}


def sampled(states):
    columns = np.array([OUTPUTS[state] for state in states]).T
    names = ["op_on", "stress_on", "discharge_on", "bl_hold", "stress_busy"]
    return dict(zip(names, columns))


def edges_for(cycles):
    return np.arange(len(cycles) + 1) * sequence.TESTER_PERIOD


def run_of(states_and_lengths, before=2, after=3):
    states = ["NORMAL"] * before
    for state, cycles in states_and_lengths:
        states += [state] * cycles
    return states + ["NORMAL"] * after


def test_expected_states_of_the_bench_counts():
    expected = sequence.expected_states(COUNTS)
    assert [state for state, _ in expected].count("DISCHARGE") == COUNTS.repowers + 2
    assert [state for state, _ in expected].count("STRESS") == COUNTS.repowers + 1
    assert expected[-1] == ("RESTORE", 4)
    assert sum(cycles for _, cycles in expected) == 3 * (2 + 2 + 2) + 3 * 4


def test_decode_every_state():
    states = list(OUTPUTS)
    assert list(sequence.decode(**sampled(states))) == states


def test_a_right_run_has_no_errors():
    states = run_of(sequence.expected_states(COUNTS))
    edges = edges_for(states)
    runs = sequence.state_runs(edges, list(sequence.decode(**sampled(states))))
    assert sequence.compare(runs, sequence.expected_states(COUNTS), 2 * sequence.TESTER_PERIOD) == []


def test_a_short_gap_is_an_error():
    expected = sequence.expected_states(COUNTS)
    wrong = list(expected)
    wrong[2] = ("GAP", 1)
    states = run_of(wrong)
    runs = sequence.state_runs(edges_for(states), list(sequence.decode(**sampled(states))))
    errors = sequence.compare(runs, expected, 2 * sequence.TESTER_PERIOD)
    assert len(errors) == 1 and "GAP for 1 cycles" in errors[0]


def test_a_discharge_short_of_its_legal_time_is_an_error():
    expected = sequence.expected_states(COUNTS)
    states = run_of(expected)
    runs = sequence.state_runs(edges_for(states), list(sequence.decode(**sampled(states))))
    errors = sequence.compare(runs, expected, 4 * sequence.TESTER_PERIOD)
    assert len(errors) == COUNTS.repowers + 2
    assert all("legal time" in error for error in errors)


def test_a_run_that_never_ends_fails():
    states = run_of(sequence.expected_states(COUNTS)[:5], after=0)
    with pytest.raises(SequenceError):
        sequence.state_runs(edges_for(states), list(sequence.decode(**sampled(states))))


def test_no_run_fails():
    states = ["NORMAL"] * 6
    with pytest.raises(SequenceError, match="never leaves NORMAL"):
        sequence.state_runs(edges_for(states), list(sequence.decode(**sampled(states))))


def test_schedule_by_temperature():
    assert [sequence.schedule_for(t) for t in (-40, 27, 100)] == ["cold", "room", "hot"]
