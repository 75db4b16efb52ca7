from pathlib import Path

import numpy as np
import pytest

from halbit import kit, netlist, population, spice

CASES = Path(__file__).parent / "cases"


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
        assert level_at(plan.discharge_on, start - population.GAP - 1e-9) == 1
        assert level_at(plan.discharge_on, start - population.GAP - discharge + 1e-9) == 1
        assert level_at(plan.discharge_on, start - population.GAP + 1e-9) == 0
        assert level_at(plan.stress_on, start + 1e-9) == 1
        assert level_at(plan.stress_on, read + 1e-9) == 0
    assert level_at(plan.op_on, 0.0) == 1
    assert level_at(plan.op_on, population.NORMAL + 1e-9) == 0
    assert plan.end == plan.reads[-1]


def test_bitlines_held_through_every_discharge_and_gap():
    plan = population.schedule()
    for start in plan.ramp_starts:
        assert level_at(plan.bitline_hold, start - 1e-9) == 1
        assert level_at(plan.bitline_hold, start - population.GAP + 1e-9) == 1
        assert level_at(plan.bitline_hold, start + 1e-9) == 0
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
    assert window[0] == pytest.approx(population.WINDOW_LOW / 0.4e6, abs=2e-9)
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
    for line in noise:
        fields = line.split("sin(")[1].rstrip(")").split()
        # offset and phase 0, so the source carries no current before its start
        assert float(fields[0]) == 0 and float(fields[5]) == 0
        assert np.min(np.abs(np.array(plan.ramp_starts) - float(fields[3]))) < 1e-12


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
