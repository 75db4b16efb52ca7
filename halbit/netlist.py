import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)
    text: str = ""

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def body(self):
        return self.nodes[3]

    @property
    def is_pfet(self):
        return "pfet" in self.model.lower()

    @property
    def is_nfet(self):
        return "nfet" in self.model.lower()

    def size(self):
        try:
            return float(self.params["l"]), float(self.params["w"])
        except KeyError as missing:
            raise NetlistError(f"device {self.name} has no {missing.args[0]}=") from None
        except ValueError:
            raise NetlistError(f"device {self.name} has a size that is not a plain number: "
                               f"l={self.params.get('l')} w={self.params.get('w')}") from None

    def renamed(self, mapping):
        nodes = [mapping.get(node, node) for node in self.nodes]
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.name} {' '.join(nodes)} {self.model} {params}".rstrip()


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise NetlistError(f"subckt {self.name} has no device {name}")

    def text(self, name=None, ports=None, mapping=None):
        name = name or self.name
        ports = ports if ports is not None else self.ports
        lines = [f".subckt {name} {' '.join(ports)}"]
        lines += [device.renamed(mapping or {}) for device in self.devices]
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subckt(source, name):
    """The subcircuit name from a netlist file or text, with its X devices."""
    text = Path(source).read_text() if isinstance(source, Path) else source
    inside = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [w for w in words[2:] if "=" not in w]
            inside = Subckt(name=words[1], ports=ports, devices=[])
        elif inside is not None and keyword == ".ends":
            if not inside.devices:
                raise NetlistError(f"subckt {name} has no devices")
            return inside
        elif inside is not None:
            if keyword.startswith("."):
                raise NetlistError(f"subckt {name}: unexpected {words[0]} inside")
            inside.devices.append(_device(line))
    if inside is None:
        raise NetlistError(f"no subckt {name} in the netlist")
    raise NetlistError(f"subckt {name} has no .ends")


def subckt_ports(source, name):
    """Ports of a subcircuit, whatever its devices."""
    text = Path(source).read_text() if isinstance(source, Path) else source
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            return [w for w in words[2:] if "=" not in w]
    raise NetlistError(f"no subckt {name} in the netlist")


def _device(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    if not words[0].lower().startswith("x"):
        raise NetlistError(f"only subcircuit devices are expected in a cell: {line!r}")
    positional = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if len(positional) < 2:
        raise NetlistError(f"device line too short: {line!r}")
    return Device(name=words[0], nodes=positional[:-1], model=positional[-1],
                  params={k.lower(): v for k, v in params.items()}, text=line)


def storage_halves(cell, q="q", qb="qb"):
    """Devices of the half-cell that drives q and of the one that drives qb."""
    halves = {q: [], qb: []}
    for device in cell.devices:
        touched = {node for node in (device.drain, device.source) if node in halves}
        if len(touched) != 1:
            raise NetlistError(f"{device.name} must connect exactly one of {q}, {qb} by drain or source")
        halves[touched.pop()].append(device)
    for node, devices in halves.items():
        if not devices:
            raise NetlistError(f"no device drives {node}")
    return halves[q], halves[qb]


def probe_cell(cell, name=None, q="q", qb="qb"):
    """The cell with its storage nodes brought out as two more ports."""
    if q in cell.ports or qb in cell.ports:
        raise NetlistError(f"{q} or {qb} is already a port of {cell.name}")
    return cell.text(name=name or f"{cell.name}_probe", ports=cell.ports + [q, qb])


def open_cell(cell, name=None, q="q", qb="qb"):
    """The cell cut into its two half-cells, both driven from one input port.

    Ports are the cell's own, then input, out_q (the output of the half that drives q)
    and out_qb.
    """
    drives_q, drives_qb = storage_halves(cell, q, qb)
    lines = [f".subckt {name or cell.name + '_open'} {' '.join(cell.ports)} input out_q out_qb"]
    lines += [device.renamed({q: "out_q", qb: "input"}) for device in drives_q]
    lines += [device.renamed({qb: "out_qb", q: "input"}) for device in drives_qb]
    lines.append(f".ends {name or cell.name + '_open'}")
    return "\n".join(lines) + "\n"
