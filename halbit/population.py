import os
import sys
from dataclasses import dataclass, field

import numpy as np

from halbit import aging, kit, netlist, powerup, ramp, spice, stress
from halbit.butterfly import Condition, Job, butterflies
from halbit.statistics import lower_bound, mean_minus_sigma
from halbit.waveform import WaveformError, read_values, read_wrdata

CELLS = 200
ARRAY = 256
HEADER_PORTS = ["vdd", "vstress", "vdda", "op_on", "stress_on", "discharge_on", "vss"]
HOLD_SUPPLY = stress.HOLD_SUPPLY
SHIFT = 2 * aging.STEP

# stress sequence at the 100 kHz tester clock
CYCLE = 10e-6
NORMAL = 1e-6
BREAK = 2 * CYCLE
GAP = 2 * CYCLE
INTERVAL = 8 * CYCLE
DISCHARGE = 2e-3
POWER_UPS = 3
# control edges outlast the breakpoint merge distance of a resumed transient (0.5 ns at a
# 10 us step limit), so that ngspice cuts its step at each edge to a tenth of the edge
EDGE = 1e-9
DRIVE = "1k"

# the last ramp starts from the largest node difference that the legal discharge leaves
RESIDUE = 0.005
RESIDUE_DISCHARGE = 100e-6
RESIDUE_WRITE = 2e-6

# cells counted for the power-up state, selected from the kit's distribution
CANDIDATES = 100_000
PRESELECT_GAP = 0.030
CONFIRM_BATCH = 200
CONFIRM_POINTS = 201
PLACED_MINIMUM = 50

NOISE_STEP = 50e-9
NOISE_WINDOW = 6e-6
NOISE_BAND = (50e3, 10e6)
NOISE_SUPPLY = 0.45
# noise corners this close to a decision window move onto its grid
NOISE_SNAP = 5e-9
LOBE_MARGINS = (0.005, 0.010, 0.020)

# decision windows
WINDOW_LOW = 0.2
WINDOW_HIGH = 0.8
UNRESOLVED_RAIL = 0.8
GROWTH_EXPONENT = 25
FALL_STEP = 10e-9
FALL_WINDOW = 0.3e-6
ARRAY_LOAD = "1.4p"
MAXIMUM_STEP = 10e-6
# a resumed transient drops breakpoints closer than this share of its step limit
MERGE_SHARE = 5e-5
RESUME_STEP = 10e-9
RESUME_WINDOW = 1e-6
# the rail is held at ground where the run resumes
RESUME_RISE_LIMIT = 0.1
GROWTH_SUPPLIES = (0.4, 0.5, 0.6, 0.7, 0.8)
STEP_FRACTION = 0.1
# the array's rail can run a little ahead of the header's alone
GRID_SHARE = 0.9


class BenchError(RuntimeError):
    pass


@dataclass
class Schedule:
    op_on: list = field(default_factory=list)
    stress_on: list = field(default_factory=list)
    discharge_on: list = field(default_factory=list)
    bitline_hold: list = field(default_factory=list)
    residue_write: list = field(default_factory=list)
    discharge_starts: list = field(default_factory=list)
    ramp_starts: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    stops: list = field(default_factory=list)
    phases: list = field(default_factory=list)

    @property
    def end(self):
        return self.reads[-1]


def schedule(discharge=DISCHARGE):
    """Header controls from normal mode through a power-up, two re-power-ups and a residue ramp.

    Each stress interval ends with a read of every cell, and the first two reads are
    followed by an aging step. The bitlines are held at 0 through every discharge and
    gap, as in the macro's stress mode. Before the last ramp every cell is set to a
    node difference of RESIDUE at the end of its gap. The run stops halfway through
    each of the first POWER_UPS discharges, where the aging steps are applied.
    """
    plan = Schedule(op_on=[(0.0, 1)], stress_on=[(0.0, 0)], discharge_on=[(0.0, 0)],
                    bitline_hold=[(0.0, 0)], residue_write=[(0.0, 0)], phases=[(0.0, "normal", 0)])
    time = NORMAL
    _edge(plan.op_on, time, 1, 0)
    plan.phases.append((time, "break", 0))
    time += BREAK
    for number in range(1, POWER_UPS + 2):
        residue = number > POWER_UPS
        _edge(plan.discharge_on, time, 0, 1)
        _edge(plan.bitline_hold, time, 0, 1)
        plan.discharge_starts.append(time)
        plan.phases.append((time, "discharge", number))
        if not residue:
            plan.stops.append(time + discharge / 2)
        time += RESIDUE_DISCHARGE if residue else discharge
        _edge(plan.discharge_on, time, 1, 0)
        plan.phases.append((time, "gap", number))
        time += GAP
        if residue:
            _edge(plan.residue_write, time - RESIDUE_WRITE, 0, 1)
            _edge(plan.residue_write, time - EDGE, 1, 0)
        _edge(plan.bitline_hold, time, 1, 0)
        _edge(plan.stress_on, time, 0, 1)
        plan.ramp_starts.append(time)
        plan.phases.append((time, "ramp", number))
        time += INTERVAL
        plan.reads.append(time)
        _edge(plan.stress_on, time, 1, 0)
        plan.phases.append((time, "break", number))
        time += BREAK
    return plan


def phase_at(plan, instant):
    """Part of the schedule and power-up number that hold an instant, e.g. ("ramp", 2)."""
    found = plan.phases[0]
    for phase in plan.phases:
        if phase[0] > instant:
            break
        found = phase
    return found[1], found[2]


def _edge(points, time, before, after):
    points.append((time, before))
    points.append((time + EDGE, after))


def _pwl(points, high):
    return "pwl(" + " ".join(f"{time:.12g} {level * high:.6g}" for time, level in points) + ")"


def noise_sigma(cell, header, directory, step=NOISE_STEP):
    """Standard deviation of white-noise samples every step at a storage node.

    The input-referred current noise at q of the nominal cell, held at its metastable
    point at the supply where power-up decides, is averaged over NOISE_BAND.
    """
    probe = netlist.probe_cell(cell, name="bitcell_probe")
    ports = {"bl": "supply", "blb": "supply", "wl": "0", "vdda": "supply", "vss": "0"}
    nodes = " ".join(ports[port] for port in cell.ports)
    low, high = NOISE_BAND
    deck = "\n".join([
        "halbit storage-node noise", kit.mismatch_off(header).rstrip(), probe.rstrip(),
        f"vsupply supply 0 {NOISE_SUPPLY}",
        f"xcell {nodes} q qb bitcell_probe",
        "iin 0 q dc 0 ac 1",
        f".nodeset v(q)={NOISE_SUPPLY / 2} v(qb)={NOISE_SUPPLY / 2}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"noise v(q) iin dec 20 {low:.6g} {high:.6g}",
        "setplot noise1", "wrdata noise.txt inoise_spectrum", ".endc", ".end"]) + "\n"
    spice.ngspice(deck, directory, "noise")
    table = read_wrdata(directory / "noise.txt")
    frequency, density = table.scale, table["inoise_spectrum"]
    if np.any(density <= 0):
        raise BenchError("the noise run gave a non-positive input noise density")
    band = (frequency >= low) & (frequency <= high)
    average = np.trapezoid(density[band] ** 2, frequency[band]) / (frequency[band][-1] - frequency[band][0])

    # Independent samples of variance sigma^2 every step, joined linearly, have a one-sided
    # density of 2 sigma^2 step well below 1/step, so sigma = sqrt(S / (2 step)) carries the
    # band's average density S. The band stays fixed when the step changes, so a finer grid
    # keeps the density and only adds noise above its upper end.
    return float(np.sqrt(average / (2 * step)))


def white_noise(rng, sigma, start, step=NOISE_STEP, window=NOISE_WINDOW):
    """Corner times and values of seeded white noise over window from start, e.g. ([t0, t0 + step, ...], [0, ...]).

    The source is 0 at both ends of the window and outside it, and the samples between
    have their mean removed, so that it moves no net charge.
    """
    count = int(round(window / step))
    if count < 3 or not sigma > 0:
        raise BenchError(f"no white noise of {sigma!r} A in {count} steps")
    samples = rng.normal(0.0, sigma, count - 1)
    values = np.concatenate(([0.0], samples - samples.mean(), [0.0]))
    return start + step * np.arange(count + 1), values


def snap(times, grid, reach=NOISE_SNAP):
    """times with each one that lies within reach of the span of a grid moved to the grid's nearest point.

    grid holds a list of sorted time arrays, one for each stretch of breakpoints.
    """
    times = np.array(times, dtype=float)
    for points in grid:
        inside = (times >= points[0] - reach) & (times <= points[-1] + reach)
        nearest = np.clip(np.searchsorted(points, times[inside]), 1, len(points) - 1)
        below, above = points[nearest - 1], points[nearest]
        times[inside] = np.where(times[inside] - below <= above - times[inside], below, above)
    if np.any(np.diff(times) <= 0):
        raise BenchError("noise corners collide on the decision grid")
    return times


@dataclass(frozen=True)
class Growth:
    """Growth time constant of a nominal cell at its metastable point against the supply."""

    supplies: tuple
    constants: tuple

    def at(self, rail):
        # below the lowest supply the constant only grows, so the lowest one stands in
        return np.exp(np.interp(rail, self.supplies, np.log(self.constants)))


def growth_time_constants(cell, header, directory, supplies=GROWTH_SUPPLIES):
    """Time constant of the growth of a nominal cell's node split away from its metastable point."""
    probe = netlist.probe_cell(cell, name="bitcell_probe")
    lines = ["halbit metastable growth", kit.mismatch_off(header).rstrip(), probe.rstrip()]
    initial = []
    for index, supply in enumerate(supplies):
        ports = {"bl": f"supply{index}", "blb": f"supply{index}", "wl": "0", "vdda": f"supply{index}", "vss": "0"}
        lines += [f"vsupply{index} supply{index} 0 {supply}",
                  f"xcell{index} {' '.join(ports[port] for port in cell.ports)} q{index} qb{index} bitcell_probe"]
        initial.append(f"v(q{index})={supply / 2 + 1e-5} v(qb{index})={supply / 2 - 1e-5}")
    saved = " ".join(f"v(q{index}) v(qb{index})" for index in range(len(supplies)))
    lines += [".ic " + " ".join(initial), ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "tran 0.1n 2u 0 0.1n uic", f"wrdata growth.txt {saved}", ".endc", ".end"]
    spice.ngspice("\n".join(lines) + "\n", directory, "growth")
    waves = read_wrdata(directory / "growth.txt")
    constants = []
    for index, supply in enumerate(supplies):
        split = waves[f"v(q{index})"] - waves[f"v(qb{index})"]
        early = np.flatnonzero(split >= 1e-3)
        late = np.flatnonzero(split >= 1e-2)
        if early.size == 0 or late.size == 0:
            raise BenchError(f"a nominal cell at {supply} V did not leave its metastable point in 2 us")
        constants.append(float((waves.scale[late[0]] - waves.scale[early[0]]) / np.log(10)))
    return Growth(supplies=tuple(supplies), constants=tuple(constants))


def check_header(run):
    header_ports = netlist.subckt_ports(run.netlist, "header")
    if header_ports != HEADER_PORTS:
        raise BenchError(f"header ports are {header_ports}, the bench drives {HEADER_PORTS}")


def ramp_timing(run, directory):
    """vdda against the time from a ramp start, with the header alone.

    The array's cells only draw from the rail, so the array's own ramp is no faster
    than this one.
    """
    check_header(run)
    plan = schedule(discharge=GAP)
    start = plan.ramp_starts[0]
    lines = ["halbit ramp timing", run.header.rstrip(), ".option method=gear gmin=1e-18",
             f".include {run.netlist}", "vvdd vdd 0 {vdd}", "vvstress vstress 0 {vstress}",
             "xheader " + " ".join("0" if port == "vss" else port for port in HEADER_PORTS) + " header",
             f"carray vdda 0 {ARRAY_LOAD}"]
    for control in ("op_on", "stress_on", "discharge_on"):
        lines.append(f"v{control} {control}_drive 0 {_pwl(getattr(plan, control), run.vdd)}")
        lines.append(f"r{control} {control}_drive {control} {DRIVE}")
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran 10n {start + INTERVAL / 4:.12g} 0 20n", "wrdata timing.txt v(vdda)"]
    spice.ngspice("\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n", directory, "timing")
    waves = read_wrdata(directory / "timing.txt")
    after = waves.scale >= start
    time, rail = waves.scale[after] - start, waves["v(vdda)"][after]
    for level in (WINDOW_LOW, WINDOW_HIGH):
        if not np.any(rail > level):
            raise BenchError(f"the header alone does not lift vdda past {level} V within {INTERVAL / 4:.3g} s")
    return time, rail


def decision_grid(plan, timing, growth, scale=1.0):
    """Breakpoints that hold each step under a tenth of the growth time constant.

    The grid runs from a rail of GRID_SHARE times WINDOW_LOW of the header alone, spaced
    at GRID_SHARE of the step limit at the rail, until the rail passes WINDOW_HIGH or a
    nominal cell would have grown by GROWTH_EXPONENT e-folds, whichever comes first. A
    balanced cell needs about 12 e-folds from a microvolt split to half of a 0.5 V rail.
    ngspice lands on each breakpoint, so no step is longer than the spacing.
    """
    time, rail = timing
    begin = time[np.flatnonzero(rail > GRID_SHARE * WINDOW_LOW)[0]]
    end = time[np.flatnonzero(rail > WINDOW_HIGH)[0]]
    offsets = [begin]
    exponent = 0.0
    while offsets[-1] < end and exponent < GROWTH_EXPONENT:
        level = np.interp(offsets[-1], time, rail)
        spacing = GRID_SHARE * STEP_FRACTION * scale * float(growth.at(level))
        offsets.append(offsets[-1] + spacing)
        exponent += spacing / float(growth.at(level))
    points = []
    for ramp_start in plan.ramp_starts:
        points += [(ramp_start + offset, index % 2) for index, offset in enumerate(offsets)]

    # the rail falls 2.5 V in about 0.1 us when each discharge starts, and steps of
    # 60 to 200 ns there drive it below ground, so its recovery reads as a steep rise
    fall = np.arange(0.0, FALL_WINDOW, FALL_STEP * scale)
    for discharge_start in plan.discharge_starts:
        points += [(discharge_start + offset, index % 2) for index, offset in enumerate(fall)]

    # from each stop, so that the run resumes within RESUME_STEP of it and the check of
    # the rail after the resume sees every kick
    settle = np.arange(0.0, RESUME_WINDOW + 2 * RESUME_STEP, RESUME_STEP * scale)
    for stop in plan.stops:
        points += [(stop + offset, index % 2) for index, offset in enumerate(settle)]
    return sorted(points)


def step_limit(*corners, ceiling=MAXIMUM_STEP):
    """Largest step limit, at most ceiling, at which a resumed transient keeps every corner.

    Each argument holds the corner times of some sources. A resumed ngspice transient
    drops a breakpoint that lies within MERGE_SHARE of its step limit of the last time
    point, so the limit is held where that distance is half the closest spacing.
    """
    times = np.unique(np.concatenate([np.asarray(group, dtype=float) for group in corners]))
    if times.size < 2:
        raise BenchError("fewer than two breakpoints to space the step limit by")
    return min(ceiling, float(np.diff(times).min()) / (2 * MERGE_SHARE))


def resume_rises(time, rail, resumes, window=RESUME_WINDOW):
    """Steepest rise of the rail in V/us within window of each resume, e.g. [0.0012, 0.0009]."""
    time, rail = np.asarray(time, dtype=float), np.asarray(rail, dtype=float)
    if time.shape != rail.shape or time.ndim != 1 or not np.all(np.isfinite(rail)):
        raise BenchError("the rail waveform is garbled")
    rises = []
    for start in resumes:
        if not time[0] <= start or time[-1] < start + window:
            raise BenchError(f"the run does not cover {window * 1e6:.3g} us from the resume at {start:.6g} s")
        first = int(np.searchsorted(time, start, side="left"))
        last = int(np.searchsorted(time, start + window, side="left"))
        rises.append(ramp.steepest_rise(time[first:last + 1], rail[first:last + 1]))
    return rises


@dataclass
class Selection:
    """Cells drawn with the kit's sigma whose hold lobes are confirmed more than QUALIFYING_GAP apart."""

    seed: int
    draws: int
    preselected: int
    tried: int
    offsets: np.ndarray
    gaps: np.ndarray


def select_qualifying(cell, model, header, directory, seed, slots=ARRAY - CELLS):
    """Candidates from the kit's distribution, preselected by the model and confirmed by butterflies.

    Candidates are taken in the order they were drawn, so the confirmed cells are a
    selection and not a reweighting of the kit's distribution.
    """
    names = [device.name for device in cell.devices]
    candidates = model.sample(CANDIDATES, seed=seed)
    lobes = model.lobes(candidates)
    preselected = np.flatnonzero(np.abs(lobes[:, 1] - lobes[:, 0]) > PRESELECT_GAP)
    hold = Condition("hold", HOLD_SUPPLY, read=False)
    confirmed, gaps = [], []
    position = 0
    while len(confirmed) < slots and position < preselected.size:
        batch = preselected[position:position + CONFIRM_BATCH]
        position += batch.size
        jobs = [Job(hold, absolute=dict(zip(names, model.delvto + candidates[index]))) for index in batch]
        results, _ = butterflies(cell, header, directory, jobs, name="confirm", points=CONFIRM_POINTS)
        for index, result in zip(batch, results):
            gap = result.q_high - result.q_low
            if abs(gap) > powerup.QUALIFYING_GAP and len(confirmed) < slots:
                confirmed.append(index)
                gaps.append(gap)
    if len(confirmed) < PLACED_MINIMUM:
        raise BenchError(f"{len(confirmed)} of {preselected.size} preselected candidates qualify, "
                         f"fewer than {PLACED_MINIMUM}")
    return Selection(seed=seed, draws=CANDIDATES, preselected=int(preselected.size), tried=position,
                     offsets=candidates[confirmed], gaps=np.array(gaps))


def transient_deck(run, cell, plan, sigma, grid, solver="klu", placed=None, limit=MAXIMUM_STEP,
                   noise_step=NOISE_STEP):
    """One continuous transient of the array on the header, with the aging steps between power-ups.

    placed holds the absolute delvto of each device of the cells that follow the first
    CELLS in the array, written before the transient in place of their kit draws.
    sigma is the standard deviation of the noise samples every noise_step.
    """
    placed = np.zeros((0, len(cell.devices))) if placed is None else np.asarray(placed)
    if CELLS + len(placed) > ARRAY:
        raise BenchError(f"{len(placed)} placed cells do not fit beside {CELLS} in {ARRAY}")
    measured = CELLS + len(placed)
    ports = {"bl": "bl", "blb": "blb", "wl": "wl", "vdda": "vdda", "vss": "0"}
    unknown = [port for port in cell.ports if port not in ports]
    if unknown:
        raise BenchError(f"bitcell ports the bench cannot connect: {unknown}")
    check_header(run)
    connect = {"vss": "0"}

    # gear, because trapezoidal steps across the discharge ring into the storage nodes;
    # gmin at 1e-18 S, because the default drains the nodes far faster than their leakage
    options = "method=gear gmin=1e-18" + (" klu" if solver == "klu" else "")
    lines = ["halbit population on the array header", run.header.rstrip(), f".option {options}",
             f".include {run.netlist}",
             netlist.probe_cell(cell, name="bitcell_probe").rstrip(), aging.retemper_netlist().rstrip(),
             "vvdd vdd 0 {vdd}", "vvstress vstress 0 {vstress}",
             "xheader " + " ".join(connect.get(port, port) for port in HEADER_PORTS) + " header"]
    for control in ("op_on", "stress_on", "discharge_on"):
        lines.append(f"v{control} {control}_drive 0 {_pwl(getattr(plan, control), run.vdd)}")
        lines.append(f"r{control} {control}_drive {control} {DRIVE}")

    # bitlines at vdd, held at 0 through each discharge and gap, word lines low
    precharge = [(time, 1 - level) for time, level in plan.bitline_hold]
    lines += [f"vbitline bitline_drive 0 {_pwl(precharge, run.vdd)}",
              f"rbl bitline_drive bl {DRIVE}", f"rblb bitline_drive blb {DRIVE}", f"rwl wl 0 {DRIVE}"]

    # the whole array loads the rail, the first CELLS cells are measured
    nodes = " ".join(ports[port] for port in cell.ports)
    for index in range(ARRAY):
        lines.append(f"xcell{index} {nodes} q{index} qb{index} bitcell_probe")

    # residue ahead of the last ramp. Switches set q RESIDUE above qb and open at the
    # ramp start, which a word-line write cannot do: its falling edge kicks both nodes
    # about 200 mV below ground through the access devices.
    lines += [f"vresidue_control residue_control 0 {_pwl(plan.residue_write, 1.0)}",
              f"vresidue residue 0 {RESIDUE}",
              ".model residue_switch sw vt=0.5 vh=0 ron=1k roff=1e18"]
    for index in range(measured):
        lines += [f"sresidue_q{index} q{index} residue residue_control 0 residue_switch",
                  f"sresidue_qb{index} qb{index} 0 residue_control 0 residue_switch"]

    # seeded white noise currents from each ramp start, nothing through the discharges.
    # Every source shares its corners, and those near a decision window sit on its grid,
    # because a resumed transient drops a breakpoint within 0.5 ns of the last time point.
    rng = np.random.default_rng(run.seed)
    windows = []
    for start in plan.ramp_starts:
        inside = [time for time, _ in grid if start < time < start + NOISE_WINDOW]
        if inside:
            windows.append(np.array(inside))
    snapped = {}
    for index in range(measured):
        for node in (f"q{index}", f"qb{index}"):
            for number, start in enumerate(plan.ramp_starts):
                times, values = white_noise(rng, sigma, start, noise_step)
                if number not in snapped:
                    snapped[number] = snap(times, windows)
                corners = " ".join(f"{time:.12g} {value:.4g}" for time, value in zip(snapped[number], values))
                lines.append(f"inoise_{node}_{number} 0 {node} pwl({corners})")

    # decision windows, a breakpoint grid from a 0.2 V rail until every cell has resolved
    lines += [f"vgrid grid 0 {_pwl(grid, 1.0)}", "rgrid grid 0 1k"]

    # checkerboard data from normal mode, which the first discharge must clear
    lines.append(".ic " + " ".join(f"v(q{i})={run.vdd if i % 2 else 0} v(qb{i})={0 if i % 2 else run.vdd}"
                                   for i in range(ARRAY)))

    devices = {device.name: device.model for device in cell.devices}
    paths = {f"{i}.{name}": aging.delvto_path(f"xcell{i}.{name}", model)
             for i in range(CELLS) for name, model in devices.items()}
    drives_q, drives_qb = netlist.storage_halves(cell)
    pullup_q = next(device for device in drives_q if device.is_pfet)
    pullup_qb = next(device for device in drives_qb if device.is_pfet)
    cells = [aging.AgingCell(q=f"v(q{i})", qb=f"v(qb{i})",
                             pullup_q=aging.delvto_path(f"xcell{i}.{pullup_q.name}", pullup_q.model),
                             pullup_qb=aging.delvto_path(f"xcell{i}.{pullup_qb.name}", pullup_qb.model),
                             model=pullup_q.model) for i in range(CELLS)]

    placed_paths = {f"{CELLS + i}.{name}": aging.delvto_path(f"xcell{CELLS + i}.{name}", model)
                    for i in range(len(placed)) for name, model in devices.items()}
    saved = "vdda " + " ".join(f"v(q{i}) v(qb{i})" for i in range(measured))
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {saved}"]
    for i, row in enumerate(placed):
        for name, value in zip(devices, row):
            control.append(f"alter {placed_paths[f'{CELLS + i}.{name}']} = {value:.9g}")
    control += aging.readback_commands(placed_paths, "placed.txt", "written")
    # The run stops only halfway through a discharge, with the rail and every node at
    # ground, and each aging step takes the states at its read from the waveforms. The
    # first stop makes every decision window run in a resumed transient, so that the
    # grid bounds its steps alike.
    control += [f"stop when time > {plan.stops[0]:.12g}", f"tran 1u {plan.end:.12g} 0 {limit:.6g}"]
    for number, stop in enumerate(plan.stops[1:], start=1):
        control += ["delete all", f"stop when time > {stop:.12g}", "resume"]
        if number == 1:
            control += aging.readback_commands(paths, "draws.txt", "before")
        control += aging.step_commands(cells, at=plan.reads[number - 1])
    control += ["delete all", "resume"]
    control += aging.readback_commands(paths, "draws.txt", "after")
    control += aging.readback_commands(placed_paths, "placed.txt", "end")
    control.append(f"wrdata population.txt {saved}")
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def read_tagged(path, cell, tags, cells):
    """delvto read back for each tag, a row a cell in the order of cells and a column a device."""
    values = dict(read_values(path, 3))
    names = [device.name for device in cell.devices]
    tables = []
    for tag in tags:
        missing = [f"{i}.{name}" for i in cells for name in names if (tag, f"{i}.{name}") not in values]
        if missing:
            raise BenchError(f"{path}: no {tag} delvto for {len(missing)} devices, e.g. {missing[0]}")
        tables.append(np.array([[values[(tag, f"{i}.{name}")] for name in names] for i in cells]))
    return tables


def read_draws(path, cell):
    before, after = read_tagged(path, cell, ("before", "after"), range(CELLS))
    return before, after


def window_steps(time, rail, start, end, limit):
    """Largest step of a decision window, from a WINDOW_LOW rail to end, and its largest share of limit(rail)."""
    above = np.flatnonzero((time >= start) & (rail > WINDOW_LOW))
    if above.size == 0:
        raise BenchError(f"vdda never passes {WINDOW_LOW} V after {start:.6g} s")
    inside = np.flatnonzero((time >= time[above[0]]) & (time <= end))
    if inside.size < 2:
        raise BenchError(f"no time step between a {WINDOW_LOW} V rail and {end:.6g} s")
    steps = np.diff(time[inside])
    return float(steps.max()), float(np.max(steps / limit(rail[inside[:-1]])))


def read_placed(path, cell, count):
    return read_tagged(path, cell, ("written", "end"), range(CELLS, CELLS + count))


def main():
    run = spice.run_from_environment("population", ["bitcell", "header"], vdd=1.62, temp=100.0, mismatch=True)
    if not kit.mismatch_on(run.header):
        raise BenchError("the population needs a header with mismatch on (run it with samples)")
    solver = os.environ.get("HALBIT_SOLVER", "klu")
    if solver not in ("klu", "sparse"):
        raise BenchError(f"HALBIT_SOLVER is {solver!r}, not klu or sparse")
    step_scale = float(os.environ.get("HALBIT_STEP_SCALE", "1"))
    noise_step = NOISE_STEP * float(os.environ.get("HALBIT_NOISE_SCALE", "1"))
    if not 0 < noise_step <= NOISE_STEP:
        raise BenchError(f"HALBIT_NOISE_SCALE gives a noise step of {noise_step:.3g} s")
    cell = netlist.read_subckt(run.netlist, "bitcell")
    names = [device.name for device in cell.devices]
    models = [device.model for device in cell.devices]
    plan = schedule()

    # model coefficients, noise and growth at this corner, mismatch off
    model = stress.build(cell, run.header, run.directory, supplies=[HOLD_SUPPLY], name="model")
    sigma = noise_sigma(cell, run.header, run.directory, noise_step)
    print(f"storage-node noise at {NOISE_SUPPLY} V: white, {sigma * 1e9:.3g} nA rms every {noise_step * 1e9:.0f} ns "
          f"for {NOISE_WINDOW * 1e6:.0f} us from each ramp start, the average density over "
          f"{NOISE_BAND[0] / 1e3:.0f} kHz to {NOISE_BAND[1] / 1e6:.0f} MHz", file=sys.stderr)
    growth = growth_time_constants(cell, run.header, run.directory)
    timing = ramp_timing(run, run.directory)
    grid = decision_grid(plan, timing, growth, step_scale)
    controls = [time for name in ("op_on", "stress_on", "discharge_on", "bitline_hold", "residue_write")
                for time, _ in getattr(plan, name)]
    limit = step_limit(controls, [time for time, _ in grid], ceiling=MAXIMUM_STEP * step_scale)
    print("growth time constant: " + ", ".join(f"{constant * 1e9:.2f} ns at {supply} V" for supply, constant
                                               in zip(growth.supplies, growth.constants)), file=sys.stderr)
    first = plan.ramp_starts[0]
    window = [time - first for time, _ in grid if first < time < first + INTERVAL]
    print(f"decision windows: header alone passes {WINDOW_LOW} V "
          f"{timing[0][np.flatnonzero(timing[1] > WINDOW_LOW)[0]] * 1e6:.3f} us and {WINDOW_HIGH} V "
          f"{timing[0][np.flatnonzero(timing[1] > WINDOW_HIGH)[0]] * 1e6:.3f} us after each ramp start; "
          f"{len(window)} breakpoints a window to {window[-1] * 1e6:.3f} us at {STEP_FRACTION * step_scale:.3g} "
          f"of the growth time constant; solver {solver}; step limit {limit * 1e6:.3g} us", file=sys.stderr)

    # qualifying cells placed in the array beside the kit-drawn ones
    selection = select_qualifying(cell, model, kit.mismatch_off(run.header), run.directory, run.seed)
    placed = model.delvto + selection.offsets
    print(f"qualifying cells: seed {selection.seed}, {selection.draws} draws with the kit's sigma, "
          f"{selection.preselected} with model lobes more than {PRESELECT_GAP * 1e3:.0f} mV apart, "
          f"{selection.tried} of them confirmed by butterflies, {len(placed)} more than "
          f"{powerup.QUALIFYING_GAP * 1e3:.0f} mV apart placed as cells {CELLS} to {CELLS + len(placed) - 1}",
          file=sys.stderr)
    measured = CELLS + len(placed)

    # power-ups, aging and the residue ramp, one transient
    for name in ("draws.txt", "placed.txt"):
        (run.directory / name).unlink(missing_ok=True)
    deck = transient_deck(run, cell, plan, sigma, grid, solver, placed, limit, noise_step)
    spice.ngspice(deck, run.directory, "transient")
    waves = read_wrdata(run.directory / "population.txt")
    time, rail = waves.scale, waves["vdda"]
    q_waves = np.array([waves[f"v(q{i})"] for i in range(measured)])
    qb_waves = np.array([waves[f"v(qb{i})"] for i in range(measured)])
    ramps_count = len(plan.ramp_starts)
    found = ramp.ramps(time, rail, 0.1 * run.vstress, 0.9 * run.vstress)
    if len(found) != ramps_count:
        raise BenchError(f"found {len(found)} ramps of vdda to {0.9 * run.vstress:.2f} V, expected {ramps_count}")
    reads = np.array(plan.reads)
    rail_at_reads = np.interp(reads, time, rail)
    if np.any(rail_at_reads < 0.9 * run.vstress):
        raise BenchError(f"vdda is at {np.round(rail_at_reads, 3)} V at the reads, short of the stress supply")

    # node levels before each ramp
    for number, start in enumerate(plan.ramp_starts, start=1):
        q_start = np.array([np.interp(start, time, wave) for wave in q_waves])
        qb_start = np.array([np.interp(start, time, wave) for wave in qb_waves])
        for index in range(measured):
            print(f"ramp {number} cell {index}: q {q_start[index] * 1e3:.3f} mV, qb {qb_start[index] * 1e3:.3f} mV",
                  file=sys.stderr)
        print(f"ramp {number} starts with vdda at {np.interp(start, time, rail) * 1e3:.3f} mV, nodes "
              f"{min(q_start.min(), qb_start.min()) * 1e3:.3f} to {max(q_start.max(), qb_start.max()) * 1e3:.3f} mV, "
              f"node difference {np.abs(q_start - qb_start).min() * 1e3:.3f} to "
              f"{np.abs(q_start - qb_start).max() * 1e3:.3f} mV", file=sys.stderr)

    # resolution in each decision window: every split past half the rail inside the grid
    grid_end = max(time for time, _ in grid if time < plan.ramp_starts[0] + INTERVAL) - plan.ramp_starts[0]
    shares = []
    for number, (start, read) in enumerate(zip(plan.ramp_starts, reads), start=1):
        inside = np.flatnonzero((time >= start) & (time <= read))
        done = np.abs(q_waves[:, inside] - qb_waves[:, inside]) > powerup.RESOLVED_SPLIT * rail[inside]
        # the first sample after which a cell stays resolved
        last_open = np.where(done.all(axis=1), -1, inside.size - 1 - np.argmax(~done[:, ::-1], axis=1))
        when = time[inside][np.minimum(last_open + 1, inside.size - 1)]
        ceiling = time[inside][np.flatnonzero(rail[inside] > UNRESOLVED_RAIL)[0]]
        late = np.flatnonzero((last_open + 1 >= inside.size) | (when > ceiling))
        if late.size:
            raise BenchError(f"ramp {number}: cells {late.tolist()} are unresolved with vdda at {UNRESOLVED_RAIL} V")
        outside = np.flatnonzero(when > start + grid_end)
        if outside.size:
            raise BenchError(f"ramp {number}: cells {outside.tolist()} resolve after the decision window, "
                             f"{grid_end * 1e6:.3f} us from the ramp start")
        largest, share = window_steps(time, rail, start, when.max(),
                                      lambda level: STEP_FRACTION * step_scale * growth.at(level))
        shares.append(share)
        print(f"ramp {number}: every cell resolved {(when.max() - start) * 1e6:.3f} us after the ramp start, "
              f"vdda {np.interp(when.max(), time, rail):.3f} V; largest step {largest * 1e9:.3f} ns, "
              f"{share:.2f} of the limit", file=sys.stderr)
    if max(shares) > 1.05:
        raise BenchError(f"a decision window took a step {max(shares):.2f} times its limit")

    q = np.array([np.interp(reads, time, wave) for wave in q_waves])
    qb = np.array([np.interp(reads, time, wave) for wave in qb_waves])
    states = [powerup.states_of(q[:, k], qb[:, k], rail_at_reads[k]) for k in range(ramps_count)]
    for number, state in enumerate(states, start=1):
        print(f"power-up {number}: {int(np.sum(state == 0))} cells unresolved at the read", file=sys.stderr)
        if np.any(state == 0):
            raise BenchError(f"power-up {number}: cells {np.flatnonzero(state == 0).tolist()} unresolved at the read")

    # steepest rise of vdda and where in the run it falls
    rate, instant = ramp.steepest_rise_at(time, rail)
    phase, number = phase_at(plan, instant)
    print(f"steepest rise of vdda: {rate:.4f} V/us at {instant * 1e6:.3f} us, {phase} {number}", file=sys.stderr)

    # the rail where the run resumed, ngspice having stopped at the first point past each stop
    resumes = []
    for stop in plan.stops:
        index = int(np.searchsorted(time, stop, side="right"))
        if index >= time.size:
            raise BenchError(f"the transient ends before the stop at {stop:.6g} s")
        resumes.append(float(time[index]))
    for resume, rise in zip(resumes, resume_rises(time, rail, resumes)):
        phase, number = phase_at(plan, resume)
        print(f"resume at {resume * 1e6:.3f} us ({phase} {number}): steepest rise of vdda within "
              f"{RESUME_WINDOW * 1e6:.0f} us {rise:.4f} V/us, vdda {np.interp(resume, time, rail) * 1e3:.3f} mV",
              file=sys.stderr)
        if rise > RESUME_RISE_LIMIT:
            raise BenchError(f"vdda kicks where the run resumed at {resume * 1e6:.3f} us ({phase} {number}): "
                             f"it rises at {rise:.4f} V/us, over {RESUME_RISE_LIMIT} V/us")

    # the aging steps as ngspice applied them, checked against the states it saw
    before, after = read_draws(run.directory / "draws.txt", cell)
    expected = np.zeros_like(before)
    pullup_q, pullup_qb = model.pullup_q, model.pullup_qb
    for k in range(POWER_UPS - 1):
        # ngspice took the state at the last time point at or before the read
        at = int(np.searchsorted(time, reads[k], side="right")) - 1
        split = q_waves[:CELLS, at] - qb_waves[:CELLS, at]
        seen = np.where(split > 0, 1, -1)
        expected[:, pullup_q] += aging.delvto_change(models[pullup_q], aging.STEP) * seen
        expected[:, pullup_qb] += aging.delvto_change(models[pullup_qb], -aging.STEP) * seen
    if np.max(np.abs(after - before - expected)) > 2e-6:
        raise BenchError("the delvto read back after the run differs from the aging steps applied")
    written, end = read_placed(run.directory / "placed.txt", cell, len(placed))
    for tag, values in (("written", written), ("end", end)):
        if np.max(np.abs(values - placed)) > 1e-6:
            raise BenchError(f"the delvto of the placed cells read back ({tag}) differs from the values written")

    # butterflies of every cell on the read-back draws
    read = Condition("read", run.vdd, read=True)
    hold = Condition("hold", HOLD_SUPPLY, read=False)
    jobs = []
    for draws in (before, after):
        for condition in (read, hold):
            jobs += [Job(condition, absolute=dict(zip(names, row))) for row in draws]
    jobs += [Job(hold, absolute=dict(zip(names, row))) for row in end]
    results, _ = butterflies(cell, kit.mismatch_off(run.header), run.directory, jobs, name="butterfly")
    read_before, hold_before, read_after, hold_after = (results[k * CELLS:(k + 1) * CELLS] for k in range(4))
    hold_placed = results[4 * CELLS:]

    # power-ups against the larger hold lobe of the transistors
    for number, (state, holds) in enumerate(((states[0][:CELLS], hold_before), (states[2][:CELLS], hold_after),
                                             (states[3][:CELLS], hold_after)), start=1):
        gap = np.array([b.q_high - b.q_low for b in holds])
        larger = np.where(gap > 0, 1, -1)
        label = ("power-up", "last re-power-up", "residue ramp")[number - 1]
        agree = state == larger
        print(f"{label}: {int(agree.sum())} of {CELLS} cells in the larger-lobe state; outside 5 mV of balance "
              f"{int(np.sum(agree & (np.abs(gap) > 0.005)))} of {int(np.sum(np.abs(gap) > 0.005))}; "
              f"largest lobe difference of a cell in the smaller-lobe state {np.abs(gap[~agree]).max() * 1e3 if (~agree).any() else 0:.2f} mV",
              file=sys.stderr)
    gap_before = np.array([b.q_high - b.q_low for b in hold_before])
    gap_after = np.array([b.q_high - b.q_low for b in hold_after])
    shares = [powerup.larger_lobe_share(states[0][:CELLS], gap_before, margin) for margin in LOBE_MARGINS]
    print("power-up, kit-drawn cells in the larger-lobe state: " + ", ".join(
        f"{round(share * count)} of {count} more than {margin * 1e3:.0f} mV from balance"
        for margin, (share, count) in zip(LOBE_MARGINS, shares)), file=sys.stderr)
    flipped = powerup.flips(states[2][:CELLS], states[3][:CELLS])
    moved = states[3][:CELLS] != states[2][:CELLS]
    against = moved & (states[3][:CELLS] == 1)
    print(f"residue ramp: q written {RESIDUE * 1e3:.0f} mV above qb; {flipped} cells differ from the last "
          f"re-power-up, {int(against.sum())} of them toward the residue, with lobe differences up to "
          f"{np.abs(gap_after[against]).max() * 1e3 if against.any() else 0:.2f} mV", file=sys.stderr)

    # power-up state of the placed cells, classified on butterflies of their read-back delvto
    low = np.array([b.q_low for b in hold_placed])
    high = np.array([b.q_high for b in hold_placed])
    result = powerup.classify(states[0][CELLS:], low, high)
    unresolved = int(np.sum(result.qualifying & (states[0][CELLS:] == 0)))
    wrong = result.misses - unresolved
    gaps = np.abs(high - low)[result.qualifying]
    print(f"power-up of the placed cells: {result.cells} counted, lobe differences {gaps.min() * 1e3:.1f} to "
          f"{gaps.max() * 1e3:.1f} mV (median {np.median(gaps) * 1e3:.1f}); {wrong} in the smaller-lobe state, "
          f"{unresolved} unresolved; one-sided 95% lower bound of the fraction "
          f"{lower_bound(result.cells - result.misses, result.cells):.4f}", file=sys.stderr)
    against = result.qualifying & (result.stronger == -1)
    print(f"residue ramp, placed cells: {int(np.sum(states[3][CELLS:] == result.stronger))} of {len(placed)} in the "
          f"larger-lobe state, {int(np.sum(states[3][CELLS:][against] == -1))} of the {int(against.sum())} "
          f"whose larger lobe the {RESIDUE * 1e3:.0f} mV residue opposes", file=sys.stderr)

    # the model on the same draws
    offsets = before - model.delvto
    model_before = model.hold_margin(offsets)
    model_after = model.hold_margin(model.age(offsets, SHIFT, aging.STEP))
    transistors_before = mean_minus_sigma([b.snm for b in hold_before])
    transistors_after = mean_minus_sigma([b.snm for b in hold_after])

    sigma_errors = []
    sizes = [(device.model, *device.size()) for device in cell.devices]
    for size in sorted(set(sizes)):
        columns = [index for index, other in enumerate(sizes) if other == size]
        values = offsets[:, columns].ravel()
        expected_sigma = model.sigma[columns[0]]
        spread = values.std(ddof=1)
        sigma_errors.append(abs(spread - expected_sigma) / (expected_sigma / np.sqrt(2 * (values.size - 1))))
        print(f"{size[0]} {size[2]}/{size[1]}: draws {spread * 1e3:.2f} mV, model {expected_sigma * 1e3:.2f} mV",
              file=sys.stderr)

    print(f"read_snm_before_mv = {mean_minus_sigma([b.snm for b in read_before]) * 1e3:.2f}")
    print(f"read_snm_after_mv = {mean_minus_sigma([b.snm for b in read_after]) * 1e3:.2f}")
    print(f"powerup_fraction = {result.fraction:.4f}")
    print(f"powerup_cells = {result.cells}")
    print(f"powerup_misses = {wrong}")
    print(f"powerup_unresolved = {unresolved}")
    print(f"ramp_v_per_us = {rate:.4f}")
    print(f"hold_model_error_before_mv = {abs(model_before - transistors_before) * 1e3:.2f}")
    print(f"hold_model_error_after_mv = {abs(model_after - transistors_after) * 1e3:.2f}")
    print(f"draw_sigma_error = {max(sigma_errors):.3f}")
    for margin, (share, _) in zip(LOBE_MARGINS, shares):
        print(f"larger_lobe_{margin * 1e3:.0f}mv_share = {share:.4f}")
    print(f"powerup_flips = {flipped}")
    print(f"hold snm mean-3sigma at {HOLD_SUPPLY} V: transistors {transistors_before * 1e3:.2f} mV before, "
          f"{transistors_after * 1e3:.2f} mV after; model {model_before * 1e3:.2f} mV before, "
          f"{model_after * 1e3:.2f} mV after", file=sys.stderr)
    flips = int(np.sum(states[2][:CELLS] != states[0][:CELLS]))
    model_flips = int(np.sum(model.states(model.age(offsets, SHIFT, aging.STEP)) != model.states(offsets)))
    print(f"cells whose state changed by the last re-power-up: {flips}, model {model_flips}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, stress.ModelError, spice.SpiceError, netlist.NetlistError, kit.KitError,
            WaveformError, ValueError) as error:
        print(f"halbit.population: {error}", file=sys.stderr)
        sys.exit(1)
