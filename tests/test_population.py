from pathlib import Path

import numpy as np
import pytest

from halbit import kit, netlist, population

CASES = Path(__file__).parent / "cases"


def level_at(points, time):
    times = [t for t, _ in points]
    levels = [level for _, level in points]
    return np.interp(time, times, levels)


def test_schedule_discharges_before_every_ramp():
    plan = population.schedule(discharge=1e-3)
    assert len(plan.ramp_starts) == len(plan.reads) == population.POWER_UPS
    for start, read in zip(plan.ramp_starts, plan.reads):
        assert read - start == pytest.approx(population.INTERVAL)
        # the discharge ends one gap before the ramp and lasts the given time
        assert level_at(plan.discharge_on, start - population.GAP - 1e-9) == 1
        assert level_at(plan.discharge_on, start - population.GAP - 1e-3 + 1e-9) == 1
        assert level_at(plan.discharge_on, start - population.GAP + 1e-9) == 0
        assert level_at(plan.stress_on, start + 1e-9) == 1
        assert level_at(plan.stress_on, read + 1e-9) == 0
    assert level_at(plan.op_on, 0.0) == 1
    assert level_at(plan.op_on, population.NORMAL + 1e-9) == 0
    assert plan.end == plan.reads[-1]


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
