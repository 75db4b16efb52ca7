"""The macro benches' replay of the sequencer: its gate netlist in Icarus on the bench's pins."""

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import make_benches  # noqa: E402

NETLIST = ROOT / "build" / "sequencer" / "sequencer.v"
PERIOD_NS = 2000.0


def reset_and_clock(cycles_low, cycles_high):
    """rst_n low for cycles_low clocks, released a quarter period into the next, then clocks on."""
    waves = make_benches.Waves(["clk", "rst_n"])
    time = make_benches.slow_clocks(waves, 0.0, PERIOD_NS, cycles_low + cycles_high, release_reset_at=cycles_low)
    return waves, time + PERIOD_NS


def inputs(interval_log2):
    counts = ["count_high" if (interval_log2 >> bit) & 1 else "0" for bit in range(5)]
    return ["clk", "rst_n", "stress_en", "0", "0", "0", "0"] + counts + ["0"] * 5


def rise_ns(lines, name):
    """Start of the first rising edge of an output's source, in ns."""
    line = next(line for line in lines if line.startswith(f"vseq_{name} "))
    points = re.findall(r"([0-9.]+)n \{vdd\*([01])\}", line)
    for (time, before), (_, after) in zip(points, points[1:]):
        if before == "0" and after == "1":
            return float(time)
    return None


@pytest.fixture(scope="module")
def tools():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make build first")
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed")


@pytest.mark.parametrize("interval_log2", [2, 4])
def test_restore_lasts_two_to_the_interval(tools, interval_log2):
    waves, stop = reset_and_clock(3, 30)
    lines = make_benches.sequencer_replay(waves, inputs(interval_log2), stop, held={"stress_en": 0})
    op_on, normal = rise_ns(lines, "op_on"), rise_ns(lines, "ctl_clk_en")
    # SAFE holds the rail discharged from time 0; the operating switch turns on at a clock edge,
    # one unit flop delay after it, and normal mode follows 2^interval_log2 cycles later
    assert op_on is not None and normal is not None
    after_edge = (op_on - make_benches.EDGE_NS / 2 - PERIOD_NS / 2) % PERIOD_NS
    assert 1.0 <= after_edge <= 1.5
    assert op_on > 3 * PERIOD_NS + PERIOD_NS / 4
    assert normal - op_on == pytest.approx(2 ** interval_log2 * PERIOD_NS, abs=1e-6)


def test_stop_before_the_last_edge_fails(tools):
    waves, stop = reset_and_clock(3, 4)
    with pytest.raises(ValueError, match="before the last pin edge"):
        make_benches.sequencer_replay(waves, inputs(2), stop - 2 * PERIOD_NS, held={"stress_en": 0})


def test_unknown_input_node_fails(tools):
    waves, stop = reset_and_clock(3, 4)
    bad = inputs(2)
    bad[1] = "reset_pin"
    with pytest.raises(ValueError, match="reset_pin"):
        make_benches.sequencer_replay(waves, bad, stop, held={"stress_en": 0})
