#!/usr/bin/env python3
"""Types out the stress-mode and field-connection benches of the whole macro."""

import pathlib
import random
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from make_benches import BITS, EDGE_NS, Waves, core_instance, slow_clocks  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
ROWS = 16
COLUMNS = 16

# tester clock and the lowest legal counts at 100 kHz
TESTER_PERIOD_NS = 10000.0
INTERVAL_LOG2 = 2
DISCHARGE_LOG2 = 1
REPOWERS = 1
RESET_CYCLES = 2
MARGIN_CYCLES = 2

# normal operation at 20 MHz
PERIOD_NS = 50.0

# power sequence, vstress before vdd
VSTRESS_RISE_NS = (0.0, 5000.0)
VDD_RISE_NS = (10000.0, 15000.0)
CLOCK_START_NS = 20000.0

# pFET threshold sigma of the pull-up size, from the kit's mismatch expression
PULLUP_SIGMA_V = 0.023
SEED = 1

WRITES = [(0, 0xA5), (5, 0x3C), (22, 0x96), (31, 0x0F)]
CHECK_WORD = (9, 0x5A)

PINS = ["clk", "rst_n", "we", "stress_en"] + [f"addr{bit}" for bit in range(5)] + [f"din{bit}" for bit in range(BITS)]


class Schedule:
    """Clock and pin waveforms built cycle by cycle."""

    def __init__(self, start_ns):
        self.waves = Waves(PINS)
        self.time = start_ns

    def slow(self, cycles, release_reset_at=None):
        self.time = slow_clocks(self.waves, self.time, TESTER_PERIOD_NS, cycles, release_reset_at)

    def fast(self, write=None, address=0, data=0, stress_en=None):
        """One 20 MHz cycle; returns its rising edge."""
        setup = self.time + PERIOD_NS / 2
        self.waves.set("we", setup, int(write is True))
        for bit in range(5):
            self.waves.set(f"addr{bit}", setup, (address >> bit) & 1)
        for bit in range(BITS):
            self.waves.set(f"din{bit}", setup, (data >> bit) & 1 if write else 0)
        if stress_en is not None:
            self.waves.set("stress_en", setup, stress_en)
        edge = self.time + PERIOD_NS
        self.waves.set("clk", edge, 1)
        self.waves.set("clk", edge + PERIOD_NS / 2, 0)
        self.time = edge + PERIOD_NS / 2
        return edge

    def settle(self):
        """Ends a fast stretch on a full low phase before slow cycles start."""
        self.time += PERIOD_NS / 2


def restore_cycles():
    return 2 ** INTERVAL_LOG2 + MARGIN_CYCLES


def run_cycles():
    # BREAK, DISCHARGE and GAP before each of the repowers + 1 intervals and before RESTORE
    lead = 2 + 2 ** DISCHARGE_LOG2 + 2
    return (REPOWERS + 2) * lead + (REPOWERS + 2) * 2 ** INTERVAL_LOG2 + MARGIN_CYCLES


def count_pins():
    """Pin nodes of repowers, interval_log2 and discharge_log2."""
    def field(value, width):
        return ["count_high" if (value >> bit) & 1 else "0" for bit in range(width)]
    return field(REPOWERS, 4) + field(INTERVAL_LOG2, 5) + field(DISCHARGE_LOG2, 5)


def instance(stress_node):
    counts = count_pins()
    return [
        "xdut clk addr0 addr1 addr2 addr3 addr4 " + " ".join(f"din{bit}" for bit in range(BITS)) + " we",
        "+ " + " ".join(f"dout{bit}" for bit in range(BITS)) + " rst_n stress_en " + " ".join(counts[:4]),
        "+ " + " ".join(counts[4:]),
        f"+ stress_busy stress_done vdda vdd {stress_node} 0 halbit",
        "",
        "* each output loaded by an hd input",
        *[f"xload{bit} dout{bit} 0 0 vdd vdd load{bit} sky130_fd_sc_hd__inv_1" for bit in range(BITS)],
    ]


def pin_sources(waves, pins):
    lines = ["* pins, driven through 1 kohm"]
    for name in pins:
        lines.append(waves.source(name))
        lines.append(f"r{name} {name}_drive {name} 1k")
    return lines


def read_check(counter, edge, data):
    lines = []
    for bit in range(BITS):
        good = "(level gt half)" if (data >> bit) & 1 else "(level lt half)"
        lines.append(f"meas tran level find v(dout{bit}) at={edge + PERIOD_NS - 1:.3f}n")
        lines.append(f"let {counter} = {counter} + 1 - {good}")
    return lines


def cells():
    return [f"xdut.xcore.xarray.xcell_r{row}_c{column}" for row in range(ROWS) for column in range(COLUMNS)]


def nested(function, terms):
    text = terms[0]
    for term in terms[1:]:
        text = f"{function}({text}, {term})"
    return text


def observers():
    """Highest storage node and largest node difference, row by row.

    Saving all 512 storage nodes over the whole run costs more memory than a run may
    take, so behavioural sources reduce them to two waveforms. They drive only their
    own nodes and load nothing.
    """
    lines = ["* storage-node observers"]
    for row in range(ROWS):
        row_cells = [f"xdut.xcore.xarray.xcell_r{row}_c{column}" for column in range(COLUMNS)]
        levels = [f"v({cell}.{node})" for cell in row_cells for node in ("q", "qb")]
        differences = [f"abs(v({cell}.q) - v({cell}.qb))" for cell in row_cells]
        lines.append(f"bstorage_row{row} storage_row{row} 0 v={nested('max', levels)}")
        lines.append(f"bdifference_row{row} difference_row{row} 0 v={nested('max', differences)}")
    rows = [f"v(storage_row{row})" for row in range(ROWS)]
    lines.append(f"bstorage_top storage_top 0 v={nested('max', rows + ['v(vdda)'])}")
    rows = [f"v(difference_row{row})" for row in range(ROWS)]
    lines.append(f"bdifference_top difference_top 0 v={nested('max', rows)}")
    return lines


def pullup_draws():
    """Control lines that add a fixed threshold draw to every pull-up.

    The corners carry no mismatch, so identical cells would ramp up metastable and draw
    crowbar current until numerical noise decides them. The draw is added to the value
    read back, because an alter replaces the kit's delvto.
    """
    draw = random.Random(SEED)
    lines = []
    for cell in cells():
        for device in ("xpullup_q", "xpullup_qb"):
            path = f"@m.{cell}.{device}.msky130_fd_pr__pfet_01v8[delvto]"
            lines.append(f"let kit_delvto = {path}")
            lines.append(f"alter {path} = kit_delvto + ({draw.gauss(0.0, PULLUP_SIGMA_V):.5f})")
    return lines


def stress_deck():
    schedule = Schedule(CLOCK_START_NS)

    # reset and RESTORE from the tester clock
    schedule.slow(RESET_CYCLES + restore_cycles(), release_reset_at=RESET_CYCLES)

    # data in the array, then the stress_en edge
    schedule.fast()
    for address, data in WRITES:
        schedule.fast(True, address, data)
    start_edge = schedule.fast(stress_en=1)
    schedule.settle()

    # the run from the tester clock
    schedule.slow(run_cycles())

    # one write and its read back
    schedule.fast()
    schedule.fast(True, *CHECK_WORD)
    read_edge = schedule.fast(False, CHECK_WORD[0])
    stop = schedule.fast() + PERIOD_NS

    wordlines = [f"v(xdut.xcore.wl{row})" for row in range(ROWS)]
    lines = [
        "halbit stress mode: power sequence, reset, data, two stress intervals, restore and read back",
        "* generated by scripts/make_stress_benches.py, do not edit",
        ".include ../cells/halbit.spice",
        "* bypass skips devices whose terminals have not moved: a quarter off the run time",
        ".option klu bypass=1",
        "",
        *pin_sources(schedule.waves, PINS),
        "vcounts_high count_high_drive 0 {vdd}",
        "rcounts_high count_high_drive count_high 1k",
        "",
        "* supplies, vstress first",
        f"vvstress vstress 0 pwl({VSTRESS_RISE_NS[0]}n 0 {VSTRESS_RISE_NS[1]}n {{vstress}})",
        f"vvdd vdd 0 pwl({VDD_RISE_NS[0]}n 0 {VDD_RISE_NS[1]}n {{vdd}})",
        "",
        *instance("vstress"),
        "",
        *observers(),
        "",
        ".control",
        "save v(vdd) v(vstress) v(vdda) i(vvdd) v(stress_en) v(stress_busy) v(stress_done) v(xdut.op_on) v(xdut.stress_on) "
        + " ".join(f"v(dout{bit})" for bit in range(BITS)),
        "save " + " ".join(wordlines),
        "save v(storage_top) v(difference_top)",
        *pullup_draws(),
        # 100 ns steps are short against every ramp, and the clock edges set their own breakpoints
        f"tran 10n {stop:.1f}n 0 100n",
        f"meas tran vdd_level find v(vdd) at={CLOCK_START_NS:.1f}n",
        "let half = vdd_level / 2",
        "",
        "* power sequence, while vdd is below its logic threshold with vstress up",
        f"meas tran vstress_level find v(vstress) at={CLOCK_START_NS:.1f}n",
        "let stress_up = 0.9 * vstress_level",
        "meas tran vstress_up when v(vstress)=$&stress_up rise=1",
        "meas tran vdd_logic when v(vdd)=0.81 rise=1",
        "meas tran vdd_pin_outward max i(vvdd) from=$&vstress_up to=$&vdd_logic",
        "let backdrive_ua = vdd_pin_outward * 1e6",
        "",
        "* run boundaries",
        f"meas tran run_start when v(stress_busy)=$&half rise=1 from={start_edge:.3f}n",
        f"meas tran run_end when v(stress_done)=$&half rise=1 from={start_edge:.3f}n",
        "meas tran ramp1 when v(xdut.stress_on)=$&half rise=1 from=$&run_start",
        "meas tran ramp2 when v(xdut.stress_on)=$&half rise=2 from=$&run_start",
        "meas tran ramp3 when v(xdut.op_on)=$&half rise=1 from=$&run_start",
        "",
        "* word lines over the run, and while the rail is up",
        "let rail_up = v(vdda) gt 0.1",
        "let wordline_top = v(xdut.xcore.wl0)",
        "let wordline_up_top = v(xdut.xcore.wl0) * rail_up",
    ]
    for name in wordlines[1:]:
        lines += [
            f"let wordline_top = (wordline_top gt {name}) * wordline_top + (wordline_top le {name}) * {name}",
            f"let wordline_up = {name} * rail_up",
            "let wordline_up_top = (wordline_up_top gt wordline_up) * wordline_up_top + (wordline_up_top le wordline_up) * wordline_up",
        ]
    lines += [
        "meas tran wordline_peak max wordline_top from=$&run_start to=$&run_end",
        "meas tran wordline_up_peak max wordline_up_top from=$&run_start to=$&run_end",
        "let wordline_mv = wordline_peak * 1e3",
        "let wordline_rail_up_mv = wordline_up_peak * 1e3",
        "",
    ]
    lines += [
        "",
        "* storage nodes at the start of each ramp after a discharge",
    ]
    lines += [
        "let discharge_mv = -1e6",
        "let node_difference_mv = -1e6",
    ]
    for ramp in ("ramp1", "ramp2", "ramp3"):
        lines += [
            f"meas tran level find v(storage_top) at=$&{ramp}",
            "if level * 1e3 gt discharge_mv", "let discharge_mv = level * 1e3", "end",
            f"meas tran level find v(difference_top) at=$&{ramp}",
            "if level * 1e3 gt node_difference_mv", "let node_difference_mv = level * 1e3", "end",
        ]
    lines += [
        "",
        "* rail",
        "meas tran vdda_lowest min v(vdda)",
        "meas tran vdda_restore find v(vdda) at=$&run_end",
        "let vdda_lowest_mv = vdda_lowest * 1e3",
        "let restore_vdda = vdda_restore / vdd_level",
        "",
        "* read back after the run",
        "let restore_errors = 0",
        *read_check("restore_errors", read_edge, CHECK_WORD[1]),
        "",
        "print wordline_mv wordline_rail_up_mv discharge_mv node_difference_mv vdda_lowest_mv",
        "print restore_vdda restore_errors backdrive_ua",
        "",
        "* steepest rise over any 50 ns window of a 10 ns resampling, so that neither a single short",
        "* time step nor a kick between output points can set or hide the figure",
        "linearize v(vdda)",
        "let points = length(v(vdda))",
        f"let settled = time[5,points-1] gt {CLOCK_START_NS:.1f}e-9",
        "let rise = (v(vdda)[5,points-1] - v(vdda)[0,points-6]) * settled",
        "let ramp_v_per_us = vecmax(rise) / 50e-9 * 1e-6",
        "",
        "* linearize makes a new current plot, so the figures above are printed before it",
        "print ramp_v_per_us",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def field_deck():
    schedule = Schedule(CLOCK_START_NS)
    schedule.slow(RESET_CYCLES + restore_cycles(), release_reset_at=RESET_CYCLES)
    schedule.fast()
    schedule.fast(True, *WRITES[0])
    schedule.fast(True, *WRITES[1])
    first = schedule.fast(False, WRITES[0][0])
    second = schedule.fast(False, WRITES[1][0])
    stop = schedule.fast() + PERIOD_NS

    lines = [
        "halbit field connection: vstress tied to vdd, reset, restore, two writes and two reads",
        "* generated by scripts/make_stress_benches.py, do not edit",
        ".include ../cells/halbit.spice",
        "* bypass skips devices whose terminals have not moved: a quarter off the run time",
        ".option klu bypass=1",
        "",
        *pin_sources(schedule.waves, PINS),
        "vcounts_high count_high_drive 0 {vdd}",
        "rcounts_high count_high_drive count_high 1k",
        "",
        "* one supply, the stress pin on vdd",
        "vvdd vdd 0 {vdd}",
        "",
        "* The sequencer runs as logic here; the stress bench runs its transistors.",
        *core_instance(["clk", "rst_n", "stress_en"] + count_pins(), stress_node="vdd"),
        "",
        "* each output loaded by an hd input",
        *[f"xload{bit} dout{bit} 0 0 vdd vdd load{bit} sky130_fd_sc_hd__inv_1" for bit in range(BITS)],
        "",
        ".control",
        "save v(vdd) v(vdda) v(stress_busy) " + " ".join(f"v(dout{bit})" for bit in range(BITS)),
        f"tran 10n {stop:.1f}n 0 100n",
        f"meas tran vdd_level find v(vdd) at={CLOCK_START_NS:.1f}n",
        "let half = vdd_level / 2",
        "meas tran normal_entry when v(stress_busy)=$&half fall=1",
        "meas tran vdda_normal find v(vdda) at=$&normal_entry",
        "let field_restore_vdda = vdda_normal / vdd_level",
        "let field_errors = 0",
        *read_check("field_errors", first, WRITES[0][1]),
        *read_check("field_errors", second, WRITES[1][1]),
        "print field_restore_vdda field_errors",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (ROOT / "benches" / "stress.sp").write_text(stress_deck())
    (ROOT / "benches" / "field.sp").write_text(field_deck())
