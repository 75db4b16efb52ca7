import sys
from dataclasses import dataclass, field

import numpy as np

from halbit import aging, kit, netlist, powerup, ramp, spice, stress
from halbit.butterfly import Condition, Job, butterflies
from halbit.statistics import mean_minus_sigma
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
EDGE = 100e-12
DRIVE = "1k"

NOISE_STEP = 50e-9
NOISE_WINDOW = 20e-6
NOISE_SUPPLY = 0.3
PACE_FREQUENCY = 10e6


class BenchError(RuntimeError):
    pass


@dataclass
class Schedule:
    op_on: list = field(default_factory=list)
    stress_on: list = field(default_factory=list)
    discharge_on: list = field(default_factory=list)
    ramp_starts: list = field(default_factory=list)
    reads: list = field(default_factory=list)

    @property
    def end(self):
        return self.reads[-1]


def schedule(discharge=DISCHARGE):
    """Header controls from normal mode through a power-up and two re-power-ups.

    Each stress interval ends with a read of every cell, and the first two reads are
    followed by an aging step.
    """
    plan = Schedule(op_on=[(0.0, 1)], stress_on=[(0.0, 0)], discharge_on=[(0.0, 0)])
    time = NORMAL
    _edge(plan.op_on, time, 1, 0)
    time += BREAK
    for _ in range(POWER_UPS):
        _edge(plan.discharge_on, time, 0, 1)
        time += discharge
        _edge(plan.discharge_on, time, 1, 0)
        time += GAP
        _edge(plan.stress_on, time, 0, 1)
        plan.ramp_starts.append(time)
        time += INTERVAL
        plan.reads.append(time)
        _edge(plan.stress_on, time, 1, 0)
        time += BREAK
    return plan


def _edge(points, time, before, after):
    points.append((time, before))
    points.append((time + EDGE, after))


def _pwl(points, high):
    return "pwl(" + " ".join(f"{time:.12g} {level * high:.6g}" for time, level in points) + ")"


def noise_sigma(cell, header, directory):
    """Standard deviation of the piecewise-linear noise current at a storage node.

    The input-referred current noise at q of the nominal cell, held at its metastable
    point at the supply where power-up decides, is averaged over the band that the
    sources carry.
    """
    probe = netlist.probe_cell(cell, name="bitcell_probe")
    ports = {"bl": "supply", "blb": "supply", "wl": "0", "vdda": "supply", "vss": "0"}
    nodes = " ".join(ports[port] for port in cell.ports)
    low, high = 1 / NOISE_WINDOW, 1 / (2 * NOISE_STEP)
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
    return float(np.sqrt(average / (2 * NOISE_STEP)))


def transient_deck(run, cell, plan, sigma):
    """One continuous transient of the array on the header, with the aging steps between power-ups."""
    ports = {"bl": "bl", "blb": "blb", "wl": "wl", "vdda": "vdda", "vss": "0"}
    unknown = [port for port in cell.ports if port not in ports]
    if unknown:
        raise BenchError(f"bitcell ports the bench cannot connect: {unknown}")
    header_ports = netlist.subckt_ports(run.netlist, "header")
    if header_ports != HEADER_PORTS:
        raise BenchError(f"header ports are {header_ports}, the bench drives {HEADER_PORTS}")
    connect = {"vss": "0"}

    # KLU solves the 1500-device array in about half the CPU time of the default sparse solver
    lines = ["halbit population on the array header", run.header.rstrip(), ".option klu", f".include {run.netlist}",
             netlist.probe_cell(cell, name="bitcell_probe").rstrip(), aging.retemper_netlist().rstrip(),
             "vvdd vdd 0 {vdd}", "vvstress vstress 0 {vstress}",
             "* bit lines held at the precharge level, word lines low",
             f"rbl vdd bl {DRIVE}", f"rblb vdd blb {DRIVE}", f"rwl wl 0 {DRIVE}",
             "xheader " + " ".join(connect.get(port, port) for port in HEADER_PORTS) + " header"]
    for control in ("op_on", "stress_on", "discharge_on"):
        lines.append(f"v{control} {control}_drive 0 {_pwl(getattr(plan, control), run.vdd)}")
        lines.append(f"r{control} {control}_drive {control} {DRIVE}")

    # the whole array loads the rail, the first CELLS cells are measured
    nodes = " ".join(ports[port] for port in cell.ports)
    for index in range(ARRAY):
        lines.append(f"xcell{index} {nodes} q{index} qb{index} bitcell_probe")

    # seeded dither currents while the cells decide. Sources with a breakpoint every noise
    # step (piecewise-linear or trrandom) make ngspice restart each step with backward
    # Euler, which damps the growth away from the metastable point, so a balanced cell
    # stays balanced with its crowbar current on the rail. Damped sines set no breakpoint
    # after their start: each node gets one a ramp, of the noise's rms, at a random
    # frequency in its band and a random phase, decaying over the noise window.
    rng = np.random.default_rng(run.seed)
    low, high = 1 / NOISE_WINDOW, 1 / (2 * NOISE_STEP)
    for index in range(CELLS):
        for node in (f"q{index}", f"qb{index}"):
            for ramp, start in enumerate(plan.ramp_starts):
                frequency = float(np.exp(rng.uniform(np.log(10 * low), np.log(high))))
                phase = float(rng.uniform(0.0, 360.0))
                lines.append(f"inoise_{node}_{ramp} 0 {node} sin(0 {sigma * np.sqrt(2):.4g} {frequency:.6g} "
                             f"{start:.12g} {1 / NOISE_WINDOW:.6g} {phase:.2f})")

    # step pacing: a damped 10 MHz sine across an RC of its own keeps the time step near
    # 5 ns through each window, without breakpoints, so the integration follows the
    # growth away from the metastable point where the cells decide
    for ramp, start in enumerate(plan.ramp_starts):
        lines += [f"vpace{ramp} pace{ramp} 0 sin(0 1 {PACE_FREQUENCY:.6g} {start:.12g} {1 / NOISE_WINDOW:.6g})",
                  f"rpace{ramp} pace{ramp} pace{ramp}_rc 1k", f"cpace{ramp} pace{ramp}_rc 0 1p"]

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

    saved = "vdda " + " ".join(f"v(q{i}) v(qb{i})" for i in range(CELLS))
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
               f"stop when time > {plan.reads[0]:.12g}",
               f"tran 1u {plan.end:.12g} 0 20u"]
    control += aging.readback_commands(paths, "draws.txt", "before")
    for read in plan.reads[1:]:
        control += aging.step_commands(cells)
        control += ["delete all", f"stop when time > {read:.12g}", "resume"]
    control += ["delete all", "resume"]
    control += aging.readback_commands(paths, "draws.txt", "after")
    control.append(f"wrdata population.txt {saved}")
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def read_draws(path, cell):
    values = {}
    for (tag, key), value in read_values(path, 3):
        values[(tag, key)] = value
    names = [device.name for device in cell.devices]
    draws = {}
    for tag in ("before", "after"):
        missing = [f"{i}.{name}" for i in range(CELLS) for name in names if (tag, f"{i}.{name}") not in values]
        if missing:
            raise BenchError(f"{path}: no {tag} delvto for {len(missing)} devices, e.g. {missing[0]}")
        draws[tag] = np.array([[values[(tag, f"{i}.{name}")] for name in names] for i in range(CELLS)])
    return draws["before"], draws["after"]


def main():
    run = spice.run_from_environment("population", ["bitcell", "header"], vdd=1.62, temp=100.0, mismatch=True)
    if not kit.mismatch_on(run.header):
        raise BenchError("the population needs a header with mismatch on (run it with samples)")
    cell = netlist.read_subckt(run.netlist, "bitcell")
    names = [device.name for device in cell.devices]
    models = [device.model for device in cell.devices]
    plan = schedule()

    # model coefficients and noise at this corner, mismatch off
    model = stress.build(cell, run.header, run.directory, supplies=[HOLD_SUPPLY], name="model")
    sigma = noise_sigma(cell, run.header, run.directory)
    print(f"storage-node noise: {sigma * 1e9:.3g} nA rms every {NOISE_STEP * 1e9:.0f} ns", file=sys.stderr)

    # power-ups and aging, one transient
    (run.directory / "draws.txt").unlink(missing_ok=True)
    spice.ngspice(transient_deck(run, cell, plan, sigma), run.directory, "transient")
    waves = read_wrdata(run.directory / "population.txt")
    time, rail = waves.scale, waves["vdda"]
    found = ramp.ramps(time, rail, 0.1 * run.vstress, 0.9 * run.vstress)
    if len(found) != POWER_UPS:
        raise BenchError(f"found {len(found)} ramps of vdda to {0.9 * run.vstress:.2f} V, expected {POWER_UPS}")
    reads = np.array(plan.reads)
    rail_at_reads = np.interp(reads, time, rail)
    if np.any(rail_at_reads < 0.9 * run.vstress):
        raise BenchError(f"vdda is at {np.round(rail_at_reads, 3)} V at the reads, short of the stress supply")
    q = np.array([np.interp(reads, time, waves[f"v(q{i})"]) for i in range(CELLS)])
    qb = np.array([np.interp(reads, time, waves[f"v(qb{i})"]) for i in range(CELLS)])
    states = [powerup.states_of(q[:, k], qb[:, k], rail_at_reads[k]) for k in range(POWER_UPS)]
    for number, state in enumerate(states, start=1):
        print(f"power-up {number}: {int(np.sum(state == 0))} cells unresolved at the read", file=sys.stderr)
    nodes = {"vdda": rail, **{f"q{i}": waves[f"v(q{i})"] for i in range(CELLS)},
             **{f"qb{i}": waves[f"v(qb{i})"] for i in range(CELLS)}}
    for number, (level, node) in enumerate(ramp.highest_at(time, nodes, plan.ramp_starts), start=1):
        print(f"power-up {number} starts with {node} at {level * 1e3:.1f} mV", file=sys.stderr)

    # the aging steps as ngspice applied them, checked against the states it saw
    before, after = read_draws(run.directory / "draws.txt", cell)
    expected = np.zeros_like(before)
    pullup_q, pullup_qb = model.pullup_q, model.pullup_qb
    for k in range(POWER_UPS - 1):
        # ngspice took the state at the first time point past the read, where it stopped
        stop = int(np.searchsorted(time, reads[k], side="right"))
        if stop >= time.size:
            raise BenchError(f"the transient ends before the stop after the read at {reads[k]:.6g} s")
        split = np.array([waves[f"v(q{i})"][stop] - waves[f"v(qb{i})"][stop] for i in range(CELLS)])
        seen = np.where(split > 0, 1, -1)
        expected[:, pullup_q] += aging.delvto_change(models[pullup_q], aging.STEP) * seen
        expected[:, pullup_qb] += aging.delvto_change(models[pullup_qb], -aging.STEP) * seen
    if np.max(np.abs(after - before - expected)) > 2e-6:
        raise BenchError("the delvto read back after the run differs from the aging steps applied")

    # butterflies of every cell on the read-back draws
    read = Condition("read", run.vdd, read=True)
    hold = Condition("hold", HOLD_SUPPLY, read=False)
    jobs = []
    for draws in (before, after):
        for condition in (read, hold):
            jobs += [Job(condition, absolute=dict(zip(names, row))) for row in draws]
    results, _ = butterflies(cell, kit.mismatch_off(run.header), run.directory, jobs, name="butterfly")
    read_before, hold_before, read_after, hold_after = (results[k * CELLS:(k + 1) * CELLS] for k in range(4))

    # with no qualifying cell the power-up figures are left out, so their rows fail as
    # not measured while the other rows of the run are still judged
    try:
        result = powerup.classify(states[0], [b.q_low for b in hold_before], [b.q_high for b in hold_before])
    except powerup.PowerUpError as error:
        result = None
        print(f"powerup_fraction not printed: {error}", file=sys.stderr)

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
    if result is not None:
        print(f"powerup_fraction = {result.fraction:.4f}")
        print(f"powerup_cells = {result.cells}")
        print(f"powerup_misses = {result.misses}")
    print(f"ramp_v_per_us = {ramp.steepest_rise(time, rail):.4f}")
    print(f"hold_model_error_before_mv = {abs(model_before - transistors_before) * 1e3:.2f}")
    print(f"hold_model_error_after_mv = {abs(model_after - transistors_after) * 1e3:.2f}")
    print(f"draw_sigma_error = {max(sigma_errors):.3f}")
    print(f"hold snm mean-3sigma at {HOLD_SUPPLY} V: transistors {transistors_before * 1e3:.2f} mV before, "
          f"{transistors_after * 1e3:.2f} mV after; model {model_before * 1e3:.2f} mV before, "
          f"{model_after * 1e3:.2f} mV after", file=sys.stderr)
    flips = int(np.sum(states[2] != states[0]))
    print(f"cells whose state changed by the last re-power-up: {flips}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, stress.ModelError, spice.SpiceError, netlist.NetlistError, kit.KitError,
            WaveformError, ValueError) as error:
        print(f"halbit.population: {error}", file=sys.stderr)
        sys.exit(1)
