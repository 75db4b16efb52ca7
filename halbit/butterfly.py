from dataclasses import dataclass, field

from halbit import aging, netlist, spice
from halbit.snm import ButterflyError, butterfly_snm
from halbit.waveform import read_values, read_wrdata

POINTS = 401
SLOTS = 25
OPEN_CELL = "bitcell_open"


@dataclass(frozen=True)
class Condition:
    name: str
    supply: float
    read: bool

    @property
    def wordline(self):
        return self.supply if self.read else 0.0


@dataclass
class Job:
    """One butterfly: delvto of each device, either absolute or as an offset from nominal."""

    condition: Condition
    absolute: dict = field(default_factory=dict)
    offset: dict = field(default_factory=dict)


def butterflies(cell, header, directory, jobs, name="butterfly", slots=SLOTS, tolerant=False, points=POINTS):
    """Hold or read butterfly of each job by forced-node DC sweeps of the open cell.

    Returns the butterflies in the order of the jobs and the nominal delvto of each device.
    With tolerant set, a job whose half-cells do not invert gives None instead of an error.

    A few open cells are simulated at a time and their delvto altered between sweeps,
    because ngspice takes time that grows with the square of the number of kit devices
    to expand a deck. The header must have mismatch off.
    """
    if not jobs:
        raise ValueError("no butterfly jobs")
    devices = [device.name for device in cell.devices]
    models = {device.name: device.model for device in cell.devices}
    for job in jobs:
        unknown = (set(job.absolute) | set(job.offset)) - set(devices)
        if unknown:
            raise ValueError(f"unknown devices {sorted(unknown)}")
        both = set(job.absolute) & set(job.offset)
        if both:
            raise ValueError(f"devices {sorted(both)} given both absolute and offset delvto")

    slots = min(slots, len(jobs))
    ports = _port_map(cell)
    lines = [f"halbit butterflies of {cell.name}", header.rstrip(),
             netlist.open_cell(cell, name=OPEN_CELL).rstrip(),
             "vsupply supply 0 0", "vwl wl 0 0", "vinput input 0 0"]
    for slot in range(slots):
        nodes = " ".join(ports[port] for port in cell.ports)
        lines.append(f"xbf{slot} {nodes} input out_q{slot} out_qb{slot} {OPEN_CELL}")

    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for device in devices:
        control.append(f"let halbit_nominal_{device} = {aging.delvto_path('xbf0.' + device, models[device])}")
    nominal_paths = {device: f"halbit_nominal_{device}" for device in devices}
    control += aging.readback_commands(nominal_paths, f"{name}_nominal.txt", "nominal")

    order = sorted(range(len(jobs)), key=lambda index: (jobs[index].condition.supply, jobs[index].condition.read))
    placement = {}
    files = []
    position = 0
    while position < len(order):
        condition = jobs[order[position]].condition
        batch = []
        while position < len(order) and len(batch) < slots and jobs[order[position]].condition == condition:
            batch.append(order[position])
            position += 1
        for slot, index in enumerate(batch):
            job = jobs[index]
            for device in devices:
                path = aging.delvto_path(f"xbf{slot}.{device}", models[device])
                if device in job.absolute:
                    control.append(f"alter {path} = {job.absolute[device]:.9g}")
                else:
                    control.append(f"alter {path} = halbit_nominal_{device} + {job.offset.get(device, 0.0):.9g}")
        step = condition.supply / (points - 1)
        control += [f"alter vsupply dc = {condition.supply:.9g}", f"alter vwl dc = {condition.wordline:.9g}",
                    f"dc vinput 0 {condition.supply:.9g} {step:.9g}"]
        filename = f"{name}_{len(files)}.txt"
        vectors = " ".join(f"v(out_q{slot}) v(out_qb{slot})" for slot in range(len(batch)))
        control.append(f"wrdata {filename} {vectors}")
        control.append("destroy all")
        for slot, index in enumerate(batch):
            placement[index] = (filename, slot)
        files.append(filename)

    deck = "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"
    (directory / f"{name}_nominal.txt").unlink(missing_ok=True)
    spice.ngspice(deck, directory, name)
    nominal = {words[1]: value for words, value in read_values(directory / f"{name}_nominal.txt", 3)}
    if set(nominal) != set(devices):
        raise ValueError(f"nominal delvto read back for {sorted(nominal)}, expected {devices}")

    tables = {filename: read_wrdata(directory / filename) for filename in files}
    results = []
    for index in range(len(jobs)):
        filename, slot = placement[index]
        table = tables[filename]
        try:
            results.append(butterfly_snm((table.scale, table[f"v(out_q{slot})"]),
                                         (table.scale, table[f"v(out_qb{slot})"])))
        except ButterflyError:
            if not tolerant:
                raise
            results.append(None)
    return results, nominal


def _port_map(cell):
    wanted = {"bl": "supply", "blb": "supply", "wl": "wl", "vdda": "supply", "vss": "0"}
    unknown = [port for port in cell.ports if port not in wanted]
    if unknown:
        raise netlist.NetlistError(f"{cell.name} has ports the butterfly bench cannot bias: {unknown}")
    return wanted
