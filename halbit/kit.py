import math
import os
import re
from pathlib import Path

from halbit.netlist import logical_lines

ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
SWITCH = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class KitError(ValueError):
    pass


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def kit_header(process="tt", temp=27.0, vdd=1.8, vstress=2.5, res="nom", cap="nom", mismatch=False, seed=1):
    """A model header in the form that the sign-off command writes, for runs outside it."""
    root = kit_root()
    continuous = root / "continuous"
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    lines = [f"* {process}",
             f".param MC_MM_SWITCH={1 if mismatch else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    includes = [continuous / f"parameters_fet_{process}.spice",
                continuous / f"parameters_res_{res}.spice",
                continuous / f"parameters_cap_{cap}.spice"]
    includes += [continuous / f"models_{kind}.spice"
                 for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [root / "corners" / f"{process}.spice",
                 root / "corners" / process / "specialized_cells.spice",
                 root / "rescap" / f"res_{rescap[res]}__cap_{rescap[cap]}.spice",
                 root / "rescap" / f"res_{rescap[res]}__cap_{rescap[cap]}__lin.spice"]
    for path in includes:
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        lines.append(f".include {path}")
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}", f".param vstress={vstress}"]
    return "\n".join(lines) + "\n"


def mismatch_off(header):
    """The header with the kit's mismatch switch turned off."""
    if not SWITCH.search(header):
        raise KitError("header has no '.param MC_MM_SWITCH=' line to turn mismatch off")
    return SWITCH.sub(".param MC_MM_SWITCH=0", header)


def mismatch_on(header):
    found = SWITCH.search(header)
    return found is not None and float(found.group(1)) != 0


def kit_file(header, name):
    """Path of one of the kit's model files that the header includes."""
    for line in header.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).name == name:
            path = Path(words[1])
            if not path.is_file():
                raise KitError(f"header includes {path}, which does not exist")
            return path
    raise KitError(f"header does not include {name}")


def mismatch_sigma(header, model, l, w):
    """Standard deviation of the kit's mismatch term in a device's delvto, in volts.

    The delvto expression of the device's subcircuit is evaluated twice, with the
    mismatch draw at one and at zero, so any size factor around the draw is kept.
    """
    local, delvto = _subckt_expressions(kit_file(header, "models_fet.spice"), model)
    globals_ = _parameters(kit_file(header, "models_global.spice"))
    values = []
    for draw in (1.0, 0.0):
        scope = _Scope(local, globals_, {"l": l, "w": w, "mult": 1.0, "nf": 1.0}, draw)
        values.append(scope.evaluate(delvto))
    return values[0] - values[1]


def _subckt_expressions(path, model):
    lines = logical_lines(path.read_text())
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == model:
            start = index
            break
    if start is None:
        raise KitError(f"{path}: no subckt {model}")
    local = {}
    delvto = None
    for line in lines[start + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            break
        if keyword == ".param":
            local.update(ASSIGNMENT.findall(line[len(".param"):]))
        elif keyword.startswith("m"):
            found = dict(ASSIGNMENT.findall(line))
            delvto = found.get("delvto")
    if delvto is None:
        raise KitError(f"{path}: subckt {model} has no delvto")
    return local, delvto


def _parameters(path):
    values = {}
    for line in logical_lines(path.read_text()):
        if line.split()[0].lower() == ".param":
            values.update(ASSIGNMENT.findall(line[len(".param"):]))
    return values


class _Scope:
    FIXED = {"mismatch_factor": 1.0, "mc_mm_switch": 1.0}

    def __init__(self, local, globals_, given, draw):
        self.local = {k.lower(): v for k, v in local.items()}
        self.globals = {k.lower(): v for k, v in globals_.items()}
        self.given = {k.lower(): v for k, v in given.items()}
        self.draw = draw
        self.cache = {}

    def value(self, name):
        key = name.lower()
        if key in self.given:
            return self.given[key]
        if key in self.FIXED:
            return self.FIXED[key]
        if key in self.cache:
            return self.cache[key]
        if key in self.local:
            result = self.evaluate(self.local[key])
        elif key in self.globals:
            result = self.evaluate(self.globals[key])
        elif key.startswith("sw_vth0_"):
            # corner and process shifts add to the draw and cancel in the difference
            result = 0.0
        else:
            raise KitError(f"kit parameter {name} is not known")
        self.cache[key] = result
        return result

    def evaluate(self, text):
        text = text.strip()
        if text.startswith("{") and text.endswith("}"):
            text = text[1:-1]
        try:
            return float(text)
        except ValueError:
            pass
        python = re.sub(r"(?i)\bagauss\s*\(", "_agauss(", text).replace("^", "**")
        names = {"_agauss": lambda mean, spread, sigmas: mean + spread * self.draw / sigmas,
                 "sqrt": math.sqrt, "exp": math.exp, "abs": abs, "min": min, "max": max}
        for name in set(re.findall(r"[A-Za-z_]\w*", python)):
            if name not in names:
                names[name] = self.value(name)
        try:
            return float(eval(python, {"__builtins__": {}}, names))
        except (SyntaxError, TypeError, ZeroDivisionError, NameError) as error:
            raise KitError(f"cannot evaluate kit expression {text!r}: {error}") from None
