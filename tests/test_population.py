from pathlib import Path

import numpy as np
import pytest

from halbit import kit, netlist, population, spice

CASES = Path(__file__).parent / "cases"
AFTER = 2 * population.EDGE


def level_at(points, time):
    times = [t for t, _ in points]
    levels = [level for _, level in points]
    return np.interp(time, times, levels)


def test_schedule_discharges_before_every_ramp():
    plan = population.schedule(discharge=1e-3)
    assert len(plan.ramp_starts) == len(plan.reads) == population.POWER_UPS + 1
    for number, (start, read) in enumerate(zip(plan.ramp_starts, plan.reads)):
        discharge = population.RESIDUE_DISCHARGE if number == population.POWER_UPS else 1e-3
        assert read - start == pytest.approx(population.INTERVAL)
        # the discharge ends one gap before the ramp and lasts the given time
        assert level_at(plan.discharge_on, start - population.GAP - AFTER) == 1
        assert level_at(plan.discharge_on, start - population.GAP - discharge + AFTER) == 1
        assert level_at(plan.discharge_on, start - population.GAP + AFTER) == 0
        assert level_at(plan.stress_on, start + AFTER) == 1
        assert level_at(plan.stress_on, read + AFTER) == 0
    assert level_at(plan.op_on, 0.0) == 1
    assert level_at(plan.op_on, population.NORMAL + AFTER) == 0
    assert plan.end == plan.reads[-1]


def test_bitlines_held_through_every_discharge_and_gap():
    plan = population.schedule()
    for start in plan.ramp_starts:
        assert level_at(plan.bitline_hold, start - AFTER) == 1
        assert level_at(plan.bitline_hold, start - population.GAP + AFTER) == 1
        assert level_at(plan.bitline_hold, start + AFTER) == 0
    grid = np.linspace(0, plan.end, 200001)
    discharging = level_at(plan.discharge_on, grid) > 0
    assert np.all(level_at(plan.bitline_hold, grid)[discharging] > 0)


def test_residue_set_only_before_the_last_ramp():
    plan = population.schedule()
    grid = np.linspace(0, plan.end, 400001)
    writing = level_at(plan.residue_write, grid) > 0.5
    assert writing.any()
    last = plan.ramp_starts[-1]
    assert np.all((grid[writing] > last - population.GAP) & (grid[writing] < last))
    # the bitlines are held and the discharge is off while the residue is set
    assert np.all(level_at(plan.bitline_hold, grid[writing]) == 1)
    assert np.all(level_at(plan.discharge_on, grid[writing]) == 0)


def test_phase_of_an_instant():
    plan = population.schedule()
    assert population.phase_at(plan, 0.0) == ("normal", 0)
    assert population.phase_at(plan, plan.ramp_starts[1] + 1e-6) == ("ramp", 2)
    assert population.phase_at(plan, plan.ramp_starts[1] - 1e-6) == ("gap", 2)
    assert population.phase_at(plan, plan.ramp_starts[2] - population.GAP - 1e-6) == ("discharge", 3)
    assert population.phase_at(plan, plan.reads[0] + 1e-6) == ("break", 1)


def test_decision_grid_follows_the_growth_time_constant():
    plan = population.schedule()
    time = np.linspace(0, 5e-6, 5001)
    timing = (time, 0.4e6 * time)
    growth = population.Growth(supplies=(0.4, 0.6, 0.8), constants=(80e-9, 17e-9, 4e-9))
    grid = population.decision_grid(plan, timing, growth)
    times = np.array([point for point, _ in grid])
    start = plan.ramp_starts[0]
    window = times[(times > start) & (times < start + population.INTERVAL)] - start
    assert window[0] == pytest.approx(population.GRID_SHARE * population.WINDOW_LOW / 0.4e6, abs=2e-9)
    spacing = np.diff(window)
    # the grid ends at WINDOW_HIGH or after GROWTH_EXPONENT e-folds of growth
    exponent = spacing.size * population.GRID_SHARE * population.STEP_FRACTION
    assert (window[-1] == pytest.approx(population.WINDOW_HIGH / 0.4e6, abs=5e-9)
            or exponent == pytest.approx(population.GROWTH_EXPONENT, abs=0.11))
    assert np.allclose(spacing, population.GRID_SHARE * population.STEP_FRACTION * growth.at(0.4e6 * window[:-1]),
                       rtol=1e-6)
    # a finer grid over the fall of the rail at each discharge start
    for discharge in plan.discharge_starts:
        fall = times[(times >= discharge) & (times < discharge + population.FALL_WINDOW)]
        assert np.allclose(np.diff(fall), population.FALL_STEP)
    assert np.all(np.diff(times) > 0)
    # the constant below the lowest supply is held at its value there
    assert growth.at(0.2) == pytest.approx(80e-9)
    halved = population.decision_grid(plan, timing, growth, scale=0.5)
    assert len(halved) == pytest.approx(2 * len(grid), rel=0.01)
    halved_window = [point for point, _ in halved if start < point < start + population.INTERVAL]
    assert halved_window[-1] - start == pytest.approx(window[-1], abs=5e-9)


def test_decision_grid_stops_after_the_growth_exponent():
    plan = population.schedule()
    time = np.linspace(0, 5e-6, 5001)
    growth = population.Growth(supplies=(0.4, 0.6), constants=(10e-9, 5e-9))
    grid = population.decision_grid(plan, (time, 0.4e6 * time), growth)
    start = plan.ramp_starts[0]
    window = [point - start for point, _ in grid if start < point < start + population.INTERVAL]
    intervals = population.GROWTH_EXPONENT / (population.GRID_SHARE * population.STEP_FRACTION)
    assert len(window) - 1 == pytest.approx(intervals, abs=1)
    assert 0.4e6 * window[-1] < population.WINDOW_HIGH


def test_noise_starts_from_zero(tmp_path):
    cell = netlist.read_subckt(CASES / "cell_skewed.spice", "testcell")
    header = kit.kit_header("tt", temp=100.0, mismatch=True)
    run = spice.Run(directory=tmp_path, header=header, netlist=CASES / "cell_skewed.spice", corner="tt",
                    vdd=1.62, temp=100.0, vstress=2.5, seed=3, standalone=True)
    plan = population.schedule()
    deck = _deck_lines(run, plan)
    noise = [line for line in deck if line.startswith("inoise_")]
    assert len(noise) == 2 * population.CELLS * len(plan.ramp_starts)
    samples = []
    for line in noise:
        name, plus, minus = line.split()[:3]
        assert plus == "0" and minus.startswith("q")
        corners = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
        start = plan.ramp_starts[int(name.rsplit("_", 1)[1])]
        # 0 at both ends, so 0 before and after the window
        assert corners[0, 0] == pytest.approx(start, abs=1e-15) and corners[0, 1] == 0
        assert corners[-1, 0] == pytest.approx(start + population.NOISE_WINDOW, abs=1e-15) and corners[-1, 1] == 0
        assert np.allclose(np.diff(corners[:, 0]), population.NOISE_STEP)
        assert abs(corners[:, 1].sum()) < 1e-3 * np.abs(corners[:, 1]).sum()
        samples.append(corners[1:-1, 1])
    assert np.std(samples) == pytest.approx(1e-10, rel=0.02)
    # the same seed gives the same noise
    assert _deck_lines(run, plan) == deck


def test_white_noise_carries_the_density_of_its_sigma():
    rng = np.random.default_rng(5)
    sigma, step = 2e-9, 50e-9
    times, values = population.white_noise(rng, sigma, 1e-3, step, 6e-6)
    assert times.size == 121 and times[0] == 1e-3 and np.allclose(np.diff(times), step)
    assert values[0] == values[-1] == 0 and abs(values.mean()) < 1e-22

    # one-sided density of the joined samples well below 1/step, against 2 sigma^2 step
    fine = 5e-9
    densities = []
    for _ in range(400):
        times, values = population.white_noise(rng, sigma, 0.0, step, 6e-6)
        grid = np.arange(0.0, 6e-6, fine)
        wave = np.interp(grid, times, values)
        spectrum = 2 * np.abs(np.fft.rfft(wave)) ** 2 * fine / grid.size
        frequency = np.fft.rfftfreq(grid.size, fine)
        densities.append(spectrum[(frequency >= 0.5e6) & (frequency <= 2e6)])
    assert np.mean(densities) == pytest.approx(2 * sigma ** 2 * step, rel=0.1)

    same = [population.white_noise(np.random.default_rng(1), sigma, 0.0)[1] for _ in range(2)]
    assert np.array_equal(*same)
    with pytest.raises(population.BenchError):
        population.white_noise(rng, float("nan"), 0.0)
    with pytest.raises(population.BenchError):
        population.white_noise(rng, sigma, 0.0, step=1e-6, window=2e-6)


def test_noise_sigma_keeps_the_density_when_the_step_halves(tmp_path):
    cell = netlist.read_subckt(CASES / "cell_skewed.spice", "testcell")
    header = kit.kit_header("tt", temp=100.0)
    coarse = population.noise_sigma(cell, header, tmp_path, 50e-9)
    fine = population.noise_sigma(cell, header, tmp_path, 25e-9)
    assert fine / coarse == pytest.approx(np.sqrt(2), rel=1e-9)


def test_noise_corners_near_a_decision_window_move_onto_its_grid():
    window = [np.array([1.0e-6, 1.002e-6, 1.005e-6, 1.009e-6])]
    times = np.array([0.90e-6, 0.996e-6, 1.0011e-6, 1.0068e-6, 1.012e-6, 1.05e-6])
    snapped = population.snap(times, window)
    # outside the span and its 5 ns reach the corners stay
    assert np.allclose(snapped, [0.90e-6, 1.0e-6, 1.002e-6, 1.005e-6, 1.009e-6, 1.05e-6], rtol=0, atol=1e-15)
    # two corners on one grid point fail
    with pytest.raises(population.BenchError, match="collide"):
        population.snap([1.0001e-6, 1.0004e-6], window)


def test_stops_sit_halfway_through_the_first_discharges():
    plan = population.schedule()
    assert len(plan.stops) == population.POWER_UPS
    for stop, discharge in zip(plan.stops, plan.discharge_starts):
        assert stop == pytest.approx(discharge + population.DISCHARGE / 2)
        around = np.linspace(stop - 1e-6, stop + population.RESUME_WINDOW + 1e-6, 101)
        assert np.all(level_at(plan.discharge_on, around) == 1)
        assert np.all(level_at(plan.stress_on, around) == 0)
    # every aging stop follows its read
    assert all(read < stop for read, stop in zip(plan.reads, plan.stops[1:]))


def test_decision_grid_lands_the_resume_near_each_stop():
    plan = population.schedule()
    time = np.linspace(0, 5e-6, 5001)
    growth = population.Growth(supplies=(0.4, 0.6), constants=(40e-9, 10e-9))
    times = np.array([point for point, _ in population.decision_grid(plan, (time, 0.4e6 * time), growth)])
    for stop in plan.stops:
        settle = times[(times >= stop) & (times <= stop + population.RESUME_WINDOW + 1e-9)]
        assert settle[0] == stop and settle[-1] >= stop + population.RESUME_WINDOW
        assert np.allclose(np.diff(settle), population.RESUME_STEP)


def test_step_limit_keeps_every_corner_of_a_resumed_run():
    # 1 ns is the closest spacing, twice 5e-5 of the 10 us limit
    assert population.step_limit([0.0, 1e-3, 1e-3 + 1e-9], [0.5e-3]) == pytest.approx(10e-6)
    assert population.step_limit([0.5e-3], [0.0, 1e-3, 1e-3 + 0.4e-9]) == pytest.approx(4e-6)
    assert population.step_limit([0.0, 2e-3], [1e-3, 1e-3]) == population.MAXIMUM_STEP
    assert population.step_limit([0.0, 2e-3], [1e-3], ceiling=5e-6) == 5e-6
    with pytest.raises(population.BenchError):
        population.step_limit([1e-3], [1e-3])


def test_resume_rises_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    rail = np.interp(time, [0, 2.3e-6, 2.8e-6, 5e-6, 6e-6, 10e-6], [0, 0, 0.25, 0.25, 0.05, 0.05])
    # a falling rail reads as a negative rise
    assert population.resume_rises(time, rail, [2e-6, 5e-6]) == pytest.approx([0.5, -0.2], abs=1e-6)
    assert population.resume_rises(time, rail, [5e-6, 2e-6]) == pytest.approx([-0.2, 0.5], abs=1e-6)
    # a window shorter than the ramp's start misses it
    assert population.resume_rises(time, rail, [2e-6], window=0.2e-6) == pytest.approx([0.0], abs=1e-6)
    # a long step across the window is read by its own slope
    sparse = np.array([0.0, 1e-6, 11e-6, 12e-6])
    assert population.resume_rises(sparse, np.array([0.0, 0.0, 1.0, 1.0]), [1e-6]) == pytest.approx([0.1])


@pytest.mark.parametrize("time, rail, resumes", [
    (np.linspace(0, 1e-5, 11), np.full(11, np.nan), [1e-6]),
    (np.linspace(0, 1e-5, 11), np.zeros(10), [1e-6]),
    (np.linspace(0, 1e-5, 11), np.zeros(11), [9.5e-6]),
])
def test_resume_rises_fail_on_a_garbled_or_short_run(time, rail, resumes):
    with pytest.raises(population.BenchError):
        population.resume_rises(time, rail, resumes)


def _deck_lines(run, plan):
    text = (CASES / "cell_skewed.spice").read_text()
    cell = netlist.read_subckt(CASES / "cell_skewed.spice", "testcell")
    headered = run.directory / "cells.spice"
    headered.write_text(text + HEADER_STUB)
    run = spice.Run(directory=run.directory, header=run.header, netlist=headered, corner="tt", vdd=1.62,
                    temp=100.0, vstress=2.5, seed=3, standalone=True)
    return population.transient_deck(run, cell, plan, 1e-10, [(0.0, 0), (1e-9, 1)]).splitlines()


HEADER_STUB = """
.subckt header vdd vstress vdda op_on stress_on discharge_on vss
r1 vdda vss 1meg
.ends header
"""


def test_switches_never_overlap():
    plan = population.schedule()
    grid = np.linspace(0, plan.end, 200001)
    on = [level_at(getattr(plan, name), grid) > 0 for name in ("op_on", "stress_on", "discharge_on")]
    assert not np.any(np.sum(on, axis=0) > 1)


def test_default_discharge():
    plan = population.schedule()
    assert plan.ramp_starts[1] - plan.reads[0] == pytest.approx(
        population.BREAK + population.DISCHARGE + population.GAP)
    assert population.DISCHARGE == 2e-3


def test_noise_sigma_is_a_fraction_of_a_nanoamp(tmp_path):
    cell = netlist.read_subckt(CASES / "cell_skewed.spice", "testcell")
    sigma = population.noise_sigma(cell, kit.kit_header("tt", temp=100.0), tmp_path)
    assert 1e-12 < sigma < 1e-8


def test_missing_draws_fail(tmp_path):
    cell = netlist.read_subckt(CASES / "cell_skewed.spice", "testcell")
    lines = [f"{tag} {i}.{device.name} 0.001" for tag in ("before", "after")
             for i in range(population.CELLS) for device in cell.devices]
    complete = tmp_path / "draws.txt"
    complete.write_text("\n".join(lines) + "\n")
    before, after = population.read_draws(complete, cell)
    assert before.shape == after.shape == (population.CELLS, 6)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(population.BenchError, match="no after delvto for 1 devices"):
        population.read_draws(short, cell)


@pytest.mark.parametrize("edge, crossed", [(population.EDGE, False), (population.EDGE / 10, True)])
def test_resumed_transient_cuts_the_step_at_an_edge(edge, crossed, tmp_path):
    # stopped and resumed 5 us ahead of the edge, at the bench's step limit
    deck = "\n".join([
        "edge after a resume", ".option method=gear", f"vedge a 0 pwl(0 0 10u 0 {10e-6 + edge:.12g} 1 40u 1)",
        "r1 a b 1k", "c1 b 0 1p", ".control", "set wr_singlescale", "stop when time > 5u",
        f"tran 1n 40u 0 {population.MAXIMUM_STEP:.6g}", "delete all", "resume", "wrdata edge.txt v(b)",
        ".endc", ".end"]) + "\n"
    spice.ngspice(deck, tmp_path, "edge")
    time = np.loadtxt(tmp_path / "edge.txt")[:, 0]
    corner = int(np.argmin(np.abs(time - 10e-6)))
    assert abs(time[corner] - 10e-6) < 1e-13
    # a 1 ns edge keeps its end through the resume, so the step after its start is a tenth of it
    step = time[corner + 1] - time[corner]
    assert (step > 10 * edge) if crossed else (step <= 0.1 * edge * 1.001)
