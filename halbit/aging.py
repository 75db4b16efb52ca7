from dataclasses import dataclass

STEP = 0.020
RETEMPER_MODEL = "halbit_retemper"


def delvto_path(instance, model):
    """ngspice name of the delvto of a kit device, e.g. @m.xcell17.xpullup_q.msky130_fd_pr__pfet_01v8[delvto].

    instance is the dotted path of the kit subcircuit's own instance. The kit names the
    MOSFET inside each of its device subcircuits M plus the subcircuit's name.
    """
    return f"@m.{instance.lower()}.m{model.lower()}[delvto]"


def delvto_change(model, vth_shift):
    """Change of delvto that raises |VTH| by vth_shift.

    A positive delvto raises an nFET's threshold and lowers a pFET's |VTH|.
    """
    lowered = model.lower()
    if "pfet" in lowered:
        return -vth_shift
    if "nfet" in lowered:
        return vth_shift
    raise ValueError(f"{model} is neither an nFET nor a pFET")


def retemper_netlist():
    """A dummy resistor whose model an altermod can touch, see step_commands."""
    return (f".model {RETEMPER_MODEL} r(rsh=1)\n"
            f"r{RETEMPER_MODEL} {RETEMPER_MODEL}_node 0 {RETEMPER_MODEL} l=10 w=1\n")


def readback_commands(paths, filename, tag):
    """Control lines that append 'tag key value' for each delvto path to filename."""
    lines = []
    for key, path in paths.items():
        lines.append(f"let halbit_value = {path}")
        lines.append(f'echo "{tag} {key} $&halbit_value" >> {filename}')
    return lines


@dataclass
class AgingCell:
    q: str
    qb: str
    pullup_q: str
    pullup_qb: str
    model: str


def step_commands(cells, step=STEP, at=None):
    """Control lines for one aging step in a paused transient.

    Each cell's state is read from its storage nodes at the last time point at or before
    at, or at the last time point of the run if at is None. The pull-up that holds the
    high node is on, so its |VTH| rises by step, and the other pull-up's falls by step.
    Every delvto is read back and written with the step added, because an alter replaces
    the kit's value, which holds the corner shift and the mismatch draw.
    """
    if at is None:
        lines = ["let halbit_index = length(time) - 1"]
    else:
        # time rises monotonically, so the count of points up to at gives the index
        lines = [f"let halbit_index = floor(mean(time le {at:.12g}) * length(time) + 0.5) - 1"]
    for cell in cells:
        lines.append(f"let halbit_state = 2*(({cell.q}[halbit_index] - {cell.qb}[halbit_index]) gt 0) - 1")
        for path, on_in_state in ((cell.pullup_q, 1), (cell.pullup_qb, -1)):
            coefficient = delvto_change(cell.model, step * on_in_state)
            lines.append(f"let halbit_value = {path}")
            lines.append(f"alter {path} = halbit_value + ({coefficient:.6g})*halbit_state")
    # a resumed transient keeps each device's temperature-processed parameters, so the
    # instance alters take effect only after an altermod, which reruns that processing
    lines.append(f"altermod {RETEMPER_MODEL} rsh = 1")
    return lines
