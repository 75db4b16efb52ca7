import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from halbit import kit

STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
FAILURE = re.compile(r"\berror\b|timestep too small|aborted|singular matrix|no convergence", re.IGNORECASE)
PROJECT = Path(__file__).resolve().parent.parent


class SpiceError(RuntimeError):
    pass


@dataclass
class Run:
    """Where and at which corner a bench runs, from the sign-off command or its defaults."""

    directory: Path
    header: str
    netlist: Path
    corner: str
    vdd: float
    temp: float
    vstress: float
    seed: int
    standalone: bool

    def write(self, name, text):
        path = self.directory / name
        path.write_text(text)
        return path


def run_from_environment(bench, cells, vdd=1.8, temp=27.0, mismatch=False):
    """The run that the sign-off command set up, or one at the typical corner without it."""
    environ = os.environ
    if "SIGNOFF_HEADER" in environ:
        missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                     "SIGNOFF_VSTRESS") if not environ.get(name)]
        if missing:
            raise SpiceError(f"sign-off environment lacks {', '.join(missing)}")
        header = Path(environ["SIGNOFF_HEADER"])
        netlist = Path(environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SpiceError(f"{path} does not exist")
        directory = Path(environ["SIGNOFF_DIR"])
        directory.mkdir(parents=True, exist_ok=True)
        seed = environ.get("SIGNOFF_SEED", "").strip()
        return Run(directory=directory, header=header.read_text(), netlist=netlist,
                   corner=environ.get("SIGNOFF_CORNER", "unnamed"), vdd=float(environ["SIGNOFF_VDD"]),
                   temp=float(environ["SIGNOFF_TEMP"]), vstress=float(environ["SIGNOFF_VSTRESS"]),
                   seed=int(seed) if seed else 1, standalone=False)

    directory = PROJECT / "build" / bench
    directory.mkdir(parents=True, exist_ok=True)
    netlist = directory / "cells.spice"
    netlist.write_text("".join((PROJECT / "cells" / f"{cell}.spice").read_text() for cell in cells))
    header = kit.kit_header("tt", temp=temp, vdd=vdd, vstress=2.5, mismatch=mismatch)
    return Run(directory=directory, header=header, netlist=netlist, corner="tt", vdd=vdd, temp=temp,
               vstress=2.5, seed=1, standalone=True)


def ngspice(deck, directory, name):
    """Run one deck in batch mode and return its log. Any error in the log fails the run."""
    directory = Path(directory)
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)
    # outside the sign-off command, a start-up file in the run's folder sets what the
    # command's own does, above all the kit's HSPICE compatibility mode
    if "SPICE_USERINIT_DIR" not in os.environ:
        (directory / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck_path} (see {log_path})")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SpiceError(f"{deck_path}: {line.strip()} (see {log_path})")
    return text
