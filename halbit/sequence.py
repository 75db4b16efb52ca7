import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from halbit import ramp
from halbit.waveform import WaveformError, read_wrdata

TESTER_PERIOD = 10e-6

# Legal discharge count at the 100 kHz tester clock by test temperature, from the decay
# bench with a factor of 2 in hand (datasheet, Legal stress settings)
LEGAL_DISCHARGE_LOG2 = {"cold": 20, "room": 8, "hot": 3}

# the rail's steepest rise is taken over this window
RISE_WINDOW = 50e-9

# The longest step is reported over each ramp of the run, from the switch turn-on until the
# rail is within SETTLED of its level SETTLE_AFTER later.
SETTLED = 1e-3
SETTLE_AFTER = 20e-6

# a discharge may differ from its legal time by this share
DISCHARGE_TOLERANCE = 0.01

STATES = ["NORMAL", "BREAK", "DISCHARGE", "GAP", "STRESS", "RESTORE"]


class SequenceError(ValueError):
    pass


@dataclass(frozen=True)
class Counts:
    repowers: int
    interval_log2: int
    discharge_log2: int


# the counts that the stress bench sets on the macro's pins
BENCH_COUNTS = Counts(repowers=1, interval_log2=2, discharge_log2=1)


def schedule_for(temp):
    if temp < 0:
        return "cold"
    if temp > 60:
        return "hot"
    return "room"


def legal_discharge(temp):
    return TESTER_PERIOD * 2 ** LEGAL_DISCHARGE_LOG2[schedule_for(temp)]


# The stress bench's first run, which writes the waveforms read here, takes the room schedule at
# -40 C, because its 1 ns edges hold the step limit near 10 us and a 10.5 s discharge would take a
# million steps. A second run takes the cold discharge figures (Design failures, Cold stress runs).
BENCH_SCHEDULE = {"cold": "room", "room": "room", "hot": "hot"}


def bench_discharge(temp):
    return TESTER_PERIOD * 2 ** LEGAL_DISCHARGE_LOG2[BENCH_SCHEDULE[schedule_for(temp)]]


def expected_states(counts):
    """(state, tester cycles) of one run, from the start edge to NORMAL."""
    lead = [("BREAK", 2), ("DISCHARGE", 2 ** counts.discharge_log2), ("GAP", 2)]
    states = []
    for _ in range(counts.repowers + 1):
        states += lead + [("STRESS", 2 ** counts.interval_log2)]
    return states + lead + [("RESTORE", 2 ** counts.interval_log2)]


def decode(op_on, stress_on, discharge_on, bl_hold, stress_busy):
    """State from the sequencer's outputs, each as a 0/1 array."""
    state = np.full(op_on.shape, "BREAK", dtype=object)
    state[(stress_busy == 0) & (op_on == 1)] = "NORMAL"
    state[(stress_busy == 1) & (op_on == 1)] = "RESTORE"
    state[stress_on == 1] = "STRESS"
    state[(bl_hold == 1) & (discharge_on == 0)] = "GAP"
    state[discharge_on == 1] = "DISCHARGE"
    return state


def rising_edges(time, clock, threshold):
    above = clock > threshold
    index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    # the crossing, by interpolation within the step
    before, after = index - 1, index
    fraction = (threshold - clock[before]) / (clock[after] - clock[before])
    return time[before] + fraction * (time[after] - time[before])


def state_runs(edges, states):
    """(state, cycles, entry edge, exit edge) of each stretch of equal states after a run starts.

    states[k] is the state sampled between edges[k] and edges[k + 1]. The run starts at the
    first edge after which the state is BREAK, and ends at the next NORMAL.
    """
    starts = [k for k, state in enumerate(states) if state == "BREAK"]
    if not starts:
        raise SequenceError("the sequencer never leaves NORMAL for BREAK")
    runs = []
    k = starts[0]
    while k < len(states) and states[k] != "NORMAL":
        first = k
        while k < len(states) and states[k] == states[first]:
            k += 1
        if k >= len(edges):
            raise SequenceError(f"the run ends in {states[first]} before the waveforms do")
        runs.append((states[first], k - first, float(edges[first]), float(edges[k])))
    if k >= len(states):
        raise SequenceError("the run never returns to NORMAL")
    return runs


def compare(runs, expected, discharge_time):
    """Errors of a run against the expected states, each a line of text."""
    errors = []
    for number in range(max(len(runs), len(expected))):
        if number >= len(runs):
            errors.append(f"state {number}: missing, expected {expected[number][0]} for {expected[number][1]} cycles")
            continue
        state, cycles, entry, exit_ = runs[number]
        if number >= len(expected):
            errors.append(f"state {number}: {state} for {cycles} cycles after the expected run")
            continue
        if (state, cycles) != expected[number]:
            errors.append(f"state {number}: {state} for {cycles} cycles, expected {expected[number][0]} for "
                          f"{expected[number][1]}")
        elif state == "DISCHARGE" and abs(exit_ - entry - discharge_time) > DISCHARGE_TOLERANCE * discharge_time:
            errors.append(f"state {number}: DISCHARGE lasts {exit_ - entry:.6g} s, legal time {discharge_time:.6g} s")
    return errors


def check(path, temp, counts=BENCH_COUNTS, prefix=""):
    """Figures of one stress run from its wrdata file: steepest rise and state errors."""
    waves = read_wrdata(path)
    time = waves.scale
    vdd = float(np.max(waves["v(vdd)"] if "v(vdd)" in waves else waves[f"v({prefix}op_on)"]))
    levels = {name: waves[f"v({prefix}{name})"] for name in ("op_on", "stress_on", "discharge_on", "bl_hold")}
    levels["stress_busy"] = waves["v(stress_busy)"]
    edges = rising_edges(time, waves["v(clk)"], vdd / 2)
    if edges.size < 2:
        raise SequenceError(f"{path}: {edges.size} clock edges")

    # states sampled half way between edges, where every output has settled
    middles = (edges[:-1] + edges[1:]) / 2
    sampled = {name: (np.interp(middles, time, wave) > vdd / 2).astype(int) for name, wave in levels.items()}
    states = decode(**sampled)
    runs = state_runs(edges, states)
    errors = compare(runs, expected_states(counts), bench_discharge(temp))

    # steepest rise from the run's start edge, restore included
    rail = waves["v(vdda)"]
    run_start = runs[0][2]
    inside_run = time >= run_start
    rise = ramp.steepest_rise(time[inside_run], rail[inside_run], window=RISE_WINDOW)

    # longest step over each ramp of the run
    turn_ons = np.concatenate([rising_edges(time, levels[name], vdd / 2) for name in ("op_on", "stress_on")])
    turn_ons = turn_ons[turn_ons > run_start]
    if not turn_ons.size:
        raise SequenceError(f"{path}: no switch turns on in the run")
    steps = np.diff(time)
    longest, settle = 0.0, 0.0
    for start in turn_ons:
        level = np.interp(start + SETTLE_AFTER, time, rail)
        after = np.flatnonzero((time > start) & (np.abs(rail - level) <= SETTLED * abs(level)))
        if not after.size:
            raise SequenceError(f"{path}: the rail does not settle after the turn-on at {start:.6e} s")
        settled = time[after[0]]
        inside = (time[:-1] >= start) & (time[1:] <= settled)
        longest = max(longest, float(steps[inside].max()))
        settle = max(settle, settled - start)
    return runs, errors, rise, longest, settle


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise SequenceError("SIGNOFF_TEMP is not set")
    prefix = sys.argv[1] if len(sys.argv) > 1 else ""
    runs, errors, rise, longest, settle = check(directory / "stress_waves.txt", float(temp), prefix=prefix)
    for state, cycles, entry, exit_ in runs:
        print(f"{state:9s} {cycles:3d} cycles from {entry:.6e} s to {exit_:.6e} s", file=sys.stderr)
    for error in errors:
        print(error, file=sys.stderr)
    print(f"ramp_v_per_us = {rise:.4f}")
    print(f"state_length_errors = {len(errors)}")
    print(f"ramp_step_ns = {longest * 1e9:.3f}")
    print(f"ramp_settle_us = {settle * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SequenceError, WaveformError, ramp.RampError) as error:
        print(f"halbit.sequence: {error}", file=sys.stderr)
        sys.exit(1)
