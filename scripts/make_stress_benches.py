#!/usr/bin/env python3
"""Types out the stress-mode and field-connection benches of the whole macro."""

import pathlib
import random
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from halbit.sequence import BENCH_COUNTS, BENCH_SCHEDULE, LEGAL_DISCHARGE_LOG2  # noqa: E402
from make_benches import BITS, READ_OPTIONS, SEQUENCER_OUTPUTS, Waves, core_instance, replay_lines, replay_outputs, slow_clocks  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
ROWS = 16
COLUMNS = 16

# tester clock and the counts of the run
TESTER_PERIOD_NS = 10000.0
INTERVAL_LOG2 = BENCH_COUNTS.interval_log2
DISCHARGE_LOG2 = BENCH_COUNTS.discharge_log2
REPOWERS = BENCH_COUNTS.repowers
RESET_CYCLES = 2
MARGIN_CYCLES = 2

# The run keeps DISCHARGE_LOG2 and stretches each discharge cycle so that a discharge lasts
# the legal 10 us x 2^n of its temperature, and so adds no clock edges.
SCHEDULES = ["room", "hot", "cold"]

# normal operation at 20 MHz
PERIOD_NS = 50.0

# power sequence, vstress before vdd
VSTRESS_RISE_NS = (0.0, 5000.0)
VDD_RISE_NS = (10000.0, 15000.0)
CLOCK_START_NS = 20000.0

# ngspice merges breakpoints closer than 5e-5 of the step limit, so the 10 us limit needs
# edges of 1 ns or more
STEP_LIMIT_NS = 10000.0
STRESS_EDGE_NS = 1.0

POWERUP_STEP_LIMIT_NS = 10.0

# At -40 C a second run takes the legal discharge under a 10 ms step limit. ngspice merges
# breakpoints closer than 5e-5 of the limit, so every edge of that schedule lasts four times
# that, and its grid starts where the grid's spacing reaches one edge. Its normal cycles run on
# the tester clock, which the self-timed macro allows.
DISCHARGE_STEP_LIMIT_NS = 1e7
DISCHARGE_EDGE_NS = 4 * 5e-5 * DISCHARGE_STEP_LIMIT_NS

# Step pacing over each ramp of the run, a breakpoint every PACE_NS until the rail has settled
# at the slowest corner of each temperature. ngspice cuts the step after a breakpoint to a tenth
# of the gap to the next, so the longest step is about half of PACE_NS. A sine on a small
# capacitor, paced by its own truncation error, cost about three times as much, with a third of
# its steps rejected. Against a breakpoint every 40 ns, one every 80 ns moved the steepest rise by
# at most 1.6% over the five corners and took a fifth off the run's time points (README, Benches).
PACE_NS = 80.0
PACE_WINDOW_NS = {"cold": 15000.0, "room": 9000.0, "hot": 7000.0}
GRID_PER_DECADE = 20
GRID_START_NS = 1000.0
DISCHARGE_GRID_START_NS = DISCHARGE_EDGE_NS / (10 ** (1 / GRID_PER_DECADE) - 1)

# ngspice drops an alter vector of 1000 numbers or more without a word
ALTER_POINTS = 400

# pFET threshold sigma of the pull-up size, from the kit's mismatch expression
PULLUP_SIGMA_V = 0.023
SEED = 1

WRITES = [(0, 0xA5), (5, 0x3C), (22, 0x96), (31, 0x0F)]
CHECK_WORD = (9, 0x5A)

PINS = ["clk", "rst_n", "we", "stress_en"] + [f"addr{bit}" for bit in range(5)] + [f"din{bit}" for bit in range(BITS)]
SEQUENCER_PORTS = ["clk", "rst_n", "stress_en"]


class Schedule:
    """Clock and pin waveforms built cycle by cycle."""

    def __init__(self, start_ns, edge_ns=STRESS_EDGE_NS, period_ns=PERIOD_NS):
        self.waves = Waves(PINS, edge_ns)
        self.time = start_ns
        self.period_ns = period_ns

    def slow(self, cycles, release_reset_at=None):
        self.time = slow_clocks(self.waves, self.time, TESTER_PERIOD_NS, cycles, release_reset_at)

    def run(self, discharge_ns):
        """The stress run's tester cycles after the start edge, each discharge stretched.

        Returns the (entry, exit) clock edges of every discharge."""
        block = 2 + 2 ** DISCHARGE_LOG2 + 2 + 2 ** INTERVAL_LOG2
        extra = discharge_ns / 2 ** DISCHARGE_LOG2 - TESTER_PERIOD_NS
        if extra < 0:
            raise ValueError(f"a {discharge_ns} ns discharge is shorter than {2 ** DISCHARGE_LOG2} tester cycles")
        edges = []
        for cycle in range(1, run_cycles() + 1):
            position = (cycle - 1) % block + 1
            stretched = cycle <= (REPOWERS + 2) * block and 3 <= position <= 2 + 2 ** DISCHARGE_LOG2
            low = TESTER_PERIOD_NS / 2 + (extra if stretched else 0.0)
            self.waves.set("clk", self.time + low, 1)
            self.waves.set("clk", self.time + low + TESTER_PERIOD_NS / 2, 0)
            edges.append(self.time + low)
            self.time += low + TESTER_PERIOD_NS / 2
        return [(edges[j * block + 1], edges[j * block + 1 + 2 ** DISCHARGE_LOG2]) for j in range(REPOWERS + 2)]

    def fast(self, write=None, address=0, data=0, stress_en=None):
        """One normal cycle; returns its rising edge."""
        setup = self.time + self.period_ns / 2
        self.waves.set("we", setup, int(write is True))
        for bit in range(5):
            self.waves.set(f"addr{bit}", setup, (address >> bit) & 1)
        for bit in range(BITS):
            self.waves.set(f"din{bit}", setup, (data >> bit) & 1 if write else 0)
        if stress_en is not None:
            self.waves.set("stress_en", setup, stress_en)
        edge = self.time + self.period_ns
        self.waves.set("clk", edge, 1)
        self.waves.set("clk", edge + self.period_ns / 2, 0)
        self.time = edge + self.period_ns / 2
        return edge

    def settle(self):
        """Ends a normal stretch on a full low phase before tester cycles start."""
        self.time += self.period_ns / 2


def bench_discharge_ns(schedule):
    return TESTER_PERIOD_NS * 2 ** LEGAL_DISCHARGE_LOG2[BENCH_SCHEDULE[schedule]]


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
    ]


def counts_and_supplies():
    """The count pins' high level, then vstress and vdd, vstress first."""
    return [
        "vcounts_high count_high_drive 0 {vdd}",
        "rcounts_high count_high_drive count_high 1k",
        "",
        "* supplies, vstress first",
        f"vvstress vstress 0 pwl({VSTRESS_RISE_NS[0]}n 0 {VSTRESS_RISE_NS[1]}n {{vstress}})",
        f"vvdd vdd 0 pwl({VDD_RISE_NS[0]}n 0 {VDD_RISE_NS[1]}n {{vdd}})",
    ]


def loads():
    return ["* each output loaded by an hd input",
            *[f"xload{bit} dout{bit} 0 0 vdd vdd load{bit} sky130_fd_sc_hd__inv_1" for bit in range(BITS)]]


def read_check(counter, time, data):
    """Counts wrong bits of dout at the control variable time."""
    lines = []
    for bit in range(BITS):
        good = "(level gt half)" if (data >> bit) & 1 else "(level lt half)"
        lines.append(f"meas tran level find v(dout{bit}) at=$&{time}")
        lines.append(f"let {counter} = {counter} + 1 - {good}")
    return lines


def cell_paths(core):
    return [f"{core}xarray.xcell_r{row}_c{column}" for row in range(ROWS) for column in range(COLUMNS)]


def storage_nodes(core):
    return [f"{cell}.{node}" for cell in cell_paths(core) for node in ("q", "qb")]


def bitline_nodes(core):
    return [f"{core}{side}{column}" for column in range(COLUMNS) for side in ("bl", "blb")]


def observer_saves(core):
    """Every storage node and bitline, saved for the observers.

    Behavioural sources that took the maximum of 32 nodes each, nested 31 deep, cost about
    three quarters of a stress run's CPU time in their derivatives (Design failures, Observer
    sources). Saved nodes cost nothing while the transient runs: 544 waveforms of about 10000
    points are some 45 MB.
    """
    nodes = storage_nodes(core) + bitline_nodes(core)
    return ["save " + " ".join(f"v({node})" for node in nodes[start:start + 16]) for start in range(0, len(nodes), 16)]


def maximum(target, terms):
    """Control lines that set the vector target to the pointwise maximum of terms."""
    lines = [f"let {target} = {terms[0]}"]
    lines += [f"let {target} = ({target} + {term} + abs({target} - {term})) / 2" for term in terms[1:]]
    return lines


def bitline_observer(core):
    """bitline_top, the highest bitline, in the plot of the last transient."""
    return maximum("bitline_top", [f"v({node})" for node in bitline_nodes(core)])


def storage_observers(core):
    """storage_top, the highest storage node or the rail, and difference_top, the largest
    difference between a cell's two nodes, in the plot of the last transient."""
    return [
        *maximum("storage_top", [f"v({node})" for node in storage_nodes(core)] + ["v(vdda)"]),
        *maximum("difference_top", [f"abs(v({cell}.q) - v({cell}.qb))" for cell in cell_paths(core)]),
    ]


def pullup_draws(core):
    """Control lines that add a fixed threshold draw to every pull-up.

    The corners carry no mismatch, so identical cells would ramp up metastable and draw
    crowbar current until numerical noise decides them. The draw is added to the value
    read back, because an alter replaces the kit's delvto.
    """
    draw = random.Random(SEED)
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            for device in ("xpullup_q", "xpullup_qb"):
                path = f"@m.{core}xarray.xcell_r{row}_c{column}.{device}.msky130_fd_pr__pfet_01v8[delvto]"
                lines.append(f"let kit_delvto = {path}")
                lines.append(f"alter {path} = kit_delvto + ({draw.gauss(0.0, PULLUP_SIGMA_V):.5f})")
    return lines


def grid(entry, exit_, start_ns=GRID_START_NS):
    """Breakpoints about 20 a decade into a discharge, so that the long quiet hold is
    stepped in proportion to its elapsed time without a global step limit."""
    points = []
    offset = start_ns
    level = 0
    while entry + offset < exit_ - start_ns:
        points.append((entry + offset, level))
        level ^= 1
        offset *= 10 ** (1 / GRID_PER_DECADE)
    return points


def rises(points):
    return [time for (time, level), (_, before) in zip(points[1:], points[:-1]) if level and not before]


def vector(points, high="1"):
    """(ns, level) corners as the numbers of a pwl, in seconds, with high for a level of 1."""
    corners = [(0.0, points[0][1] if points else 0)] + points
    return " ".join(f"{time * 1e-9:.9e} {high if level else 0}" for time, level in corners)


def scaled(name):
    """Sources that drive logic swing to vdd, the others between 0 and 1."""
    return name in PINS or name.startswith("seq_")


def source_node(name):
    if name in PINS:
        return f"{name}_drive"
    if name.startswith("seq_"):
        return f"{name[4:]}_replay"
    return f"{name}_level"


class StressRun:
    """One schedule of the stress bench: pins, replayed sequencer and the times it measures.

    A schedule with no pace window paces none of its ramps."""

    def __init__(self, discharge_ns, pace_window_ns, edge_ns=STRESS_EDGE_NS, period_ns=PERIOD_NS,
                 step_limit_ns=STEP_LIMIT_NS, grid_start_ns=GRID_START_NS):
        schedule = Schedule(CLOCK_START_NS, edge_ns, period_ns)
        self.pace_window_ns = pace_window_ns
        self.period_ns = period_ns
        self.step_limit_ns = step_limit_ns
        self.grid_start_ns = grid_start_ns

        # reset and RESTORE from the tester clock
        schedule.slow(RESET_CYCLES + restore_cycles(), release_reset_at=RESET_CYCLES)

        # data in the array, then the stress_en edge
        schedule.fast()
        for address, data in WRITES:
            schedule.fast(True, address, data)
        self.start_edge = schedule.fast(stress_en=1)
        schedule.settle()

        # the run, then stress_en low, which reopens the array's clock (datasheet, Pins), and
        # one write and its read back
        self.discharges = schedule.run(discharge_ns)
        schedule.fast(stress_en=0)
        schedule.fast(True, *CHECK_WORD)
        self.read_edge = schedule.fast(False, CHECK_WORD[0])
        self.stop = schedule.fast() + period_ns
        self.waves = schedule.waves
        self.outputs = replay_outputs(self.waves, SEQUENCER_PORTS + count_pins(), self.stop)
        turn_ons = rises(self.outputs["op_on"]) + rises(self.outputs["stress_on"])
        self.ramps = sorted(time for time in turn_ons if time > self.start_edge)

    def levels(self, replay):
        """Every 0/1 source of the schedule by name: pins, replayed outputs and time grids."""
        sources = {name: self.waves.points[name][1:] for name in PINS}
        if replay:
            sources.update({f"seq_{name}": self.outputs[name][1:] for name in SEQUENCER_OUTPUTS})
        for number, (entry, exit_) in enumerate(self.discharges):
            sources[f"time_grid{number}"] = grid(entry, exit_, self.grid_start_ns)
        return sources

    def pace(self, number):
        """pulse() values with a corner every PACE_NS over one ramp, or one pulse after the stop."""
        if self.pace_window_ns is None:
            return f"0 1 {2 * self.stop * 1e-9:.9e} 1 1 1 4 1"
        start = self.ramps[number] * 1e-9
        corner = PACE_NS * 1e-9
        return f"0 1 {start:.9e} {corner:.3e} {corner:.3e} {corner:.3e} {4 * corner:.3e} {int(self.pace_window_ns / PACE_NS / 4)}"

    def control(self, replay, default):
        """Control lines that set this schedule over the default one, then its times."""
        lines = []
        if self is not default:
            mine, theirs = self.levels(replay), default.levels(replay)
            for name, points in mine.items():
                if len(points) > ALTER_POINTS:
                    raise ValueError(f"{name}: {len(points)} corners, more than alter takes")
                if points != theirs[name]:
                    lines.append(f"alter @v{name}[pwl] = [ {vector(points, '$&high' if scaled(name) else '1')} ]")
            for number in range(len(self.ramps)):
                lines.append(f"alter @vpace{number}[pulse] = [ {self.pace(number)} ]")
        lines += [
            f"let stop_time = {self.stop * 1e-9:.9e}",
            f"let read_time = {(self.read_edge + self.period_ns - 1) * 1e-9:.9e}",
            f"let step_limit = {self.step_limit_ns * 1e-9:.3e}",
        ]
        return lines


def stress_deck(replay=True):
    """The stress bench; with replay False the sequencer runs as transistors at room temperature."""
    runs = {name: StressRun(bench_discharge_ns(name), PACE_WINDOW_NS[name]) for name in SCHEDULES}
    room = runs["room"]
    core = "xdut." if replay else "xdut.xcore."
    wordlines = [f"v({core}wl{row})" for row in range(ROWS)]

    # Every schedule source is a pwl of its own, so that the control block can set another
    # schedule with alter. Voltage-controlled sources in their place, scaling 0/1 levels to
    # vdd, made the power-up at gmin 1e-18 S run over twice as long.
    levels = room.levels(replay)
    sources = [f"v{name} {source_node(name)} 0 pwl({vector(points, '{vdd}' if scaled(name) else '1')})"
               for name, points in levels.items()]
    sources += [f"r{name} {name}_drive {name} 1k" for name in PINS]
    sources += [f"rtime_grid{number} time_grid{number}_level 0 1meg" for number in range(len(room.discharges))]
    sources += [f"vpace{number} pace{number} 0 pulse({room.pace(number)})" for number in range(len(room.ramps))]
    sources += [f"rpace{number} pace{number} 0 1meg" for number in range(len(room.ramps))]

    if replay:
        title = "halbit stress mode: power sequence, reset, data, two stress intervals, restore and read back"
        circuit = [
            "* The sequencer's gate netlist runs ahead in Icarus on each schedule's pins, and its",
            "* outputs are replayed through hd buffers on the vdd node, so they stay at 0 while vdd",
            "* is down. The stress_sequencer bench runs its transistors.",
            *core_instance(SEQUENCER_PORTS + count_pins(), sequencer=False),
            *[f"xseq_{name} {name}_replay 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name in SEQUENCER_OUTPUTS],
        ]
    else:
        title = "halbit stress mode with the sequencer as transistors: the stress bench's run at room temperature"
        circuit = instance("vstress")

    lines = [
        title,
        "* generated by scripts/make_stress_benches.py, do not edit",
        ".include ../cells/halbit.spice",
        "* bypass skips devices whose terminals have not moved: a quarter off the run time",
        ".option klu bypass=1",
        "* the discharges are timed by leakage, which the default gmin of 1e-12 S would swamp",
        ".option gmin=1e-18",
        "* gear, because trapezoidal steps ring where a large charge moves in one step",
        ".option method=gear",
        *([] if replay else [
            "* At the default trtol the sequencer's transistors ended the run after its first",
            "* interval. At trtol=3 every state runs right, as at trtol=1, with a third fewer",
            "* time points (Design failures, Transistor sequencer ended the run early).",
            ".option trtol=3",
        ]),
        "",
        "* Schedule at room temperature: pins, replayed sequencer outputs, a breakpoint grid in",
        "* each discharge and the windows of step pacing over each ramp of the run. The tester's",
        "* discharge count and the ramp's length depend on the temperature (datasheet, Legal",
        "* stress settings), so the control block sets the hot and cold schedules with alter.",
        *sources,
        "",
        *counts_and_supplies(),
        "",
        *circuit,
        "",
        *loads(),
        "",
        ".control",
        "let high = @vcounts_high[dc]",
    ]
    if replay:
        lines += [
            "let cold = 0",
            "if $temp gt 60",
            *["  " + line for line in runs["hot"].control(replay, room)],
            "else",
            "  if $temp lt 0",
            *["    " + line for line in runs["cold"].control(replay, room)],
            "    let cold = 1",
            "  else",
            *["    " + line for line in room.control(replay, room)],
            "  end",
            "end",
        ]
    else:
        lines += room.control(replay, room)
    states = ["op_on", "stress_on", "discharge_on", "bl_hold", "stress_busy", "stress_done"]
    state_nodes = " ".join(f"v({name})" if replay or name in ("stress_busy", "stress_done") else f"v(xdut.{name})" for name in states)
    switch = {name: f"v({name})" if replay else f"v(xdut.{name})" for name in ("op_on", "stress_on", "discharge_on")}
    lines += [
        f"save v(vdd) v(vstress) v(vdda) v(clk) i(vvdd) v(stress_en) {state_nodes}",
        "save " + " ".join(wordlines),
        "save " + " ".join(f"v(dout{bit})" for bit in range(BITS)),
        *observer_saves(core),
        *pullup_draws(core),
        "",
        "tran 10n $&stop_time 0 $&step_limit",
        *run_boundaries(room),
        "",
        "* word lines over the run, and while the rail is up",
        "let rail_up = v(vdda) gt 0.1",
        f"let wordline_top = {wordlines[0]}",
        f"let wordline_up_top = {wordlines[0]} * rail_up",
    ]
    for name in wordlines[1:]:
        lines += [
            f"let wordline_top = (wordline_top gt {name}) * wordline_top + (wordline_top le {name}) * {name}",
            f"let wordline_up = {name} * rail_up",
            "let wordline_up_top = (wordline_up_top gt wordline_up) * wordline_up_top + (wordline_up_top le wordline_up) * wordline_up",
        ]
    hold = "v(bl_hold)" if replay else "v(xdut.bl_hold)"
    lines += [
        "meas tran wordline_peak max wordline_top from=$&run_start to=$&run_end",
        "meas tran wordline_up_peak max wordline_up_top from=$&run_start to=$&run_end",
        "let wordline_mv = wordline_peak * 1e3",
        "let wordline_rail_up_mv = wordline_up_peak * 1e3",
        "",
        "* bitlines while held, from 1 us after the hold until 10 ns before its release, because",
        "* meas takes the first point past the window, where precharge is already on",
        "let bitline_hold_mv = -1e6",
        *bitline_observer(core),
    ]
    for number in range(1, REPOWERS + 3):
        lines += [
            f"meas tran hold_start when {hold}=$&half rise={number} td=$&run_start",
            f"meas tran hold_end when {hold}=$&half fall={number} td=$&run_start",
            "let hold_settled = hold_start + 1e-6",
            "let hold_released = hold_end - 10e-9",
            "meas tran level max bitline_top from=$&hold_settled to=$&hold_released",
            "if level * 1e3 gt bitline_hold_mv", "let bitline_hold_mv = level * 1e3", "end",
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
        *read_check("restore_errors", "read_time", CHECK_WORD[1]),
        "",
        "print wordline_mv wordline_rail_up_mv bitline_hold_mv vdda_lowest_mv",
        "print restore_vdda restore_errors",
        "",
        "* the rail's steepest rise and the length of every state come from these waveforms",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata stress_waves.txt v(vdd) v(vdda) v(clk) {state_nodes}",
    ]
    if replay:
        discharge = StressRun(TESTER_PERIOD_NS * 2 ** LEGAL_DISCHARGE_LOG2["cold"], None, DISCHARGE_EDGE_NS, TESTER_PERIOD_NS,
                              DISCHARGE_STEP_LIMIT_NS, DISCHARGE_GRID_START_NS)
        lines += [
            "",
            "* The legal -40 C discharge does not fit the run above, whose edges hold the step limit",
            "* at 10 us. A second run takes the discharge figures on a schedule of 2 us edges and",
            "* tester-clock cycles under a 10 ms limit. Its ramps are not paced, so the ramp, word-line",
            "* and state-length figures are those of the first run.",
            "if cold",
            *["  " + line for line in discharge.control(replay, runs["cold"])],
            "  tran 10n $&stop_time 0 $&step_limit",
            *["  " + line for line in run_boundaries(discharge)],
            "end",
        ]
    lines += [
        "",
        "* Storage nodes at the start of each ramp after a discharge. Each level is found at the",
        "* switch's crossing itself, because a meas result and its $& value keep only six or seven",
        "* digits, which 10 s into the cold run is a point several microseconds into the ramp.",
        f"meas tran discharge_start when {switch['discharge_on']}=$&half rise=1 td=$&run_start",
        f"meas tran discharge_end when {switch['discharge_on']}=$&half fall=1 td=$&run_start",
        "let discharge_ms = (discharge_end - discharge_start) * 1e3",
        "let discharge_mv = -1e6",
        "let node_difference_mv = -1e6",
        *storage_observers(core),
    ]
    for name, crossing in (("stress_on", 1), ("stress_on", 2), ("op_on", 1)):
        for node, figure in (("storage_top", "discharge_mv"), ("difference_top", "node_difference_mv")):
            lines += [
                f"meas tran level find {node} when {switch[name]}=$&half rise={crossing} td=$&run_start",
                f"if level * 1e3 gt {figure}", f"let {figure} = level * 1e3", "end",
            ]
    lines += [
        "print discharge_ms discharge_mv node_difference_mv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_boundaries(run):
    """vdd's level and the run's start and end, in the plot of the last transient."""
    return [
        f"meas tran vdd_level find v(vdd) at={CLOCK_START_NS:.1f}n",
        "let half = vdd_level / 2",
        "",
        "* run boundaries",
        f"let start_edge = {run.start_edge * 1e-9:.9e}",
        "meas tran run_start when v(stress_busy)=$&half rise=1 td=$&start_edge",
        "meas tran run_end when v(stress_done)=$&half rise=1 td=$&start_edge",
    ]


def powerup_deck():
    """vstress up first, then vdd, with the sequencer held in reset."""
    schedule = Schedule(CLOCK_START_NS)
    inputs = SEQUENCER_PORTS + count_pins()
    header = "xdut.xheader."
    lines = [
        "halbit power-up with vstress first: current into the unpowered vdd pin and the vdd-low override",
        "* generated by scripts/make_stress_benches.py, do not edit",
        ".include ../cells/halbit.spice",
        "* No storage node has to decay here, so the default gmin stands. At 1e-18 S the tt run gives",
        "* the same figures to four digits.",
        ".option klu bypass=1",
        "* gear, because trapezoidal steps ring where the precharge charges the bitlines in one step",
        ".option method=gear",
        "",
        "* pins, driven through 1 kohm, with reset held",
        *[line for name in PINS for line in (schedule.waves.source(name), f"r{name} {name}_drive {name} 1k")],
        *counts_and_supplies(),
        "",
        *core_instance(inputs, sequencer=False),
        *replay_lines(replay_outputs(schedule.waves, inputs, CLOCK_START_NS)),
        "",
        *loads(),
        "",
        ".control",
        f"save v(vdd) v(vstress) v(vdda) i(vvdd) v({header}vdd_low) v({header}discharge_en) v({header}op_gate) v({header}stress_gate)",
        f"tran 10n {CLOCK_START_NS:.1f}n 0 {POWERUP_STEP_LIMIT_NS:.1f}n",
        f"meas tran vstress_level find v(vstress) at={CLOCK_START_NS:.1f}n",
        "let stress_up = 0.9 * vstress_level",
        "meas tran vstress_up when v(vstress)=$&stress_up rise=1",
        "",
        "* vdd pin current while vdd is unpowered",
        f"meas tran vdd_pin_outward max i(vvdd) from=$&vstress_up to={VDD_RISE_NS[0]:.1f}n",
        "let backdrive_ua = vdd_pin_outward * 1e6",
        "",
        "* the override holds the discharge and both switches off until vdd is up",
        "let override_half = vstress_level / 2",
        f"meas tran override_end when v({header}vdd_low)=$&override_half fall=1",
        f"let gate_drive = v(vstress) - v({header}op_gate)",
        f"let other_drive = v(vstress) - v({header}stress_gate)",
        "let gate_drive = (gate_drive + other_drive + abs(gate_drive - other_drive)) / 2",
        f"let other_drive = v({header}discharge_en)",
        "let switch_drive = (gate_drive + other_drive + abs(gate_drive - other_drive)) / 2",
        "meas tran override_peak max switch_drive from=$&vstress_up to=$&override_end",
        "let override_mv = override_peak * 1e3",
        "print backdrive_ua override_mv",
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
    inputs = SEQUENCER_PORTS + count_pins()

    lines = [
        "halbit field connection: vstress tied to vdd, reset, restore, two writes and two reads",
        "* generated by scripts/make_stress_benches.py, do not edit",
        ".include ../cells/halbit.spice",
        "* bypass skips devices whose terminals have not moved: a quarter off the run time",
        "* gear, because at ff one trapezoidal step of 0.27 ns across the clock edge switched both",
        "* clock phases of each input flop at once, and the flops kept their old data",
        READ_OPTIONS,
        "",
        "* pins, driven through 1 kohm",
        *[line for name in PINS for line in (schedule.waves.source(name), f"r{name} {name}_drive {name} 1k")],
        "vcounts_high count_high_drive 0 {vdd}",
        "rcounts_high count_high_drive count_high 1k",
        "",
        "* one supply, the stress pin on vdd",
        "vvdd vdd 0 {vdd}",
        "",
        *core_instance(inputs, stress_node="vdd", sequencer=False),
        *replay_lines(replay_outputs(schedule.waves, inputs, stop)),
        "",
        *loads(),
        "",
        ".control",
        "save v(vdd) v(vdda) v(stress_busy) " + " ".join(f"v(dout{bit})" for bit in range(BITS)),
        "* pull-up draws, without which the identical cells power up metastable and hold vdda down",
        *pullup_draws("xdut."),
        f"tran 10n {stop:.1f}n 0 100n",
        f"meas tran vdd_level find v(vdd) at={CLOCK_START_NS:.1f}n",
        "let half = vdd_level / 2",
        "meas tran normal_entry when v(stress_busy)=$&half fall=1",
        "meas tran vdda_normal find v(vdda) at=$&normal_entry",
        "let field_restore_vdda = vdda_normal / vdd_level",
        "let field_errors = 0",
        f"let first_read = {(first + PERIOD_NS - 1) * 1e-9:.9e}",
        f"let second_read = {(second + PERIOD_NS - 1) * 1e-9:.9e}",
        *read_check("field_errors", "first_read", WRITES[0][1]),
        *read_check("field_errors", "second_read", WRITES[1][1]),
        "print field_restore_vdda field_errors",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (ROOT / "benches" / "stress.sp").write_text(stress_deck())
    (ROOT / "benches" / "stress_sequencer.sp").write_text(stress_deck(replay=False))
    (ROOT / "benches" / "powerup.sp").write_text(powerup_deck())
    (ROOT / "benches" / "field.sp").write_text(field_deck())
