import os
import re
import resource
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from halbit import kit, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "sequencer"
BUILD = ROOT / "build" / "sequencer"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

PERIOD = 50e-9
FIRST_EDGE = 25e-9
STOP = 1.8e-6

# header codes {op_on, stress_on, discharge_on, wl_off}
NORMAL = (1, 0, 0, 0)
OFF = (0, 0, 0, 1)
DISCHARGE = (0, 0, 1, 1)
SAFE = DISCHARGE
STRESS = (0, 1, 0, 1)
RESTORE = (1, 0, 0, 1)

OUTPUTS = ["op_on", "stress_on", "discharge_on", "wl_off", "stress_busy", "stress_done", "ctl_clk_en", "bl_hold"]


# a missing tool or build product fails the test, so it can never pass as an expected failure
def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not installed")
    return path


def built(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make build first")
    return path


def expected_run(repowers, interval_cycles, discharge_cycles):
    segments = []
    for _ in range(repowers + 1):
        segments += [(OFF, 2), (DISCHARGE, discharge_cycles), (OFF, 2), (STRESS, interval_cycles)]
    segments += [(OFF, 2), (DISCHARGE, discharge_cycles), (OFF, 2), (RESTORE, interval_cycles)]
    return segments


def run_lengths(codes):
    segments = []
    for code in codes:
        if segments and segments[-1][0] == code:
            segments[-1][1] += 1
        else:
            segments.append([code, 1])
    return [tuple(segment) for segment in segments]


# review cases in Icarus

def run_cases(design, tmp_path):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = tmp_path / "tb_cases.vvp"
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", design, BENCH / "tb_cases.sv"]
    for source in sources:
        assert source.is_file(), f"{source} is missing"
    subprocess.run(
        [iverilog, "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "tb_cases", "-o", str(image)]
        + [str(source) for source in sources],
        check=True, capture_output=True, text=True,
    )
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log

    summary = re.search(r"^RESULT mismatches=(\d+) unknown_outputs=(\d+)$", log, re.M)
    assert summary, f"no result line\n{log}"
    cases = dict(re.findall(r"^CASE (\S+) (PASS|FAIL)", log, re.M))
    assert cases == {"counts": "PASS", "re_entry": "PASS", "reset_in_stress": "PASS"}, log
    assert summary.group(1) == "0" and summary.group(2) == "0", log


def test_review_cases_rtl(tmp_path):
    run_cases(ROOT / "rtl" / "sequencer.sv", tmp_path)


def test_review_cases_gates(tmp_path):
    run_cases(built(BUILD / "sequencer.v"), tmp_path)


# netlist

def test_netlist_shape():
    lines = built(BUILD / "sequencer.spice").read_text().splitlines()
    assert "generated" in lines[1] and "scripts/synth_sequencer.tcl" in lines[1]

    subckts = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert len(subckts) == 1
    ports = subckts[0][2:]
    assert subckts[0][1] == "sequencer"
    assert ports == (
        ["clk", "rst_n", "stress_en"]
        + [f"repowers{i}" for i in range(4)]
        + [f"interval_log2{i}" for i in range(5)]
        + [f"discharge_log2{i}" for i in range(5)]
        + OUTPUTS + ["vdd", "vss"]
    )

    instances = [line.split() for line in lines if line[:1].lower() == "x"]
    kinds = {fields[-1] for fields in instances}
    assert all(kind.startswith("sky130_fd_sc_hd__") for kind in kinds)
    assert "sky130_fd_sc_hd__dlclkp_1" in kinds
    assert not any("[" in line or "]" in line for line in lines)
    # every cell carries VGND VNB VPB VPWR as vss vss vdd vdd
    assert all(" vss vss vdd vdd " in " ".join(fields) + " " for fields in instances)


# transistor-level transient

LIMITS = tomllib.loads((ROOT / "signoff" / "halbit.limits.toml").read_text())
CORNERS = {corner["name"]: corner for corner in LIMITS["corner"]}


def corner_header(corner):
    header = kit.kit_header(corner["process"], temp=float(corner["temp"]), vdd=float(corner["vdd"]),
                            vstress=float(corner["params"]["vstress"]), res=corner.get("res", "nom"),
                            cap=corner.get("cap", "nom"))
    return header + f".param supply={corner['vdd']}\n"


def sample(time, wave, at, supply):
    volts = np.interp(at, time, wave)
    levels = np.where(volts > 0.8 * supply, 1, np.where(volts < 0.2 * supply, 0, -1))
    return levels


def run_transient(corner, directory):
    tool("ngspice")
    built(BUILD / "sequencer.spice")

    # the kit comes in through the sign-off header's own includes, which reads
    # faster than its .lib sections
    (directory / "corner.spice").write_text(corner_header(corner))
    kit_path = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = (BENCH / "sequencer_tran.sp").read_text()
    text = text.replace("/opt/pdk/", kit_path.rstrip("/") + "/").replace("../../build/", str(ROOT / "build") + "/")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.ngspice(text, directory, "sequencer_tran")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    data_path = directory / "sequencer_tran.txt"
    if not data_path.is_file():
        pytest.fail("ngspice wrote no waveform")
    with open(data_path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(data_path, skiprows=1)
    columns = {name: data[:, index] for index, name in enumerate(header)}
    return columns, log, cpu


@pytest.mark.parametrize("corner_name", list(CORNERS))
def test_spice_transient(corner_name, tmp_path):
    corner = CORNERS[corner_name]
    supply = float(corner["vdd"])
    columns, text, cpu = run_transient(corner, tmp_path)
    print(f"{corner_name}: ngspice {cpu:.1f} CPU s")
    time = columns["time"]
    assert time[-1] >= STOP - 0.01 * PERIOD, "transient ended early"

    # one sample a cycle, just before each falling edge
    at = FIRST_EDGE + 0.45 * PERIOD + PERIOD * np.arange(int((time[-1] - FIRST_EDGE) / PERIOD))
    levels = {name: sample(time, columns[f"v({name})"], at, supply) for name in OUTPUTS + ["stress_en"]}
    for name, values in levels.items():
        assert (values >= 0).all(), f"{name} between the rails at sample {np.argmin(values)}"

    codes = [tuple(int(levels[name][k]) for name in OUTPUTS[:4]) for k in range(len(at))]
    before = NORMAL
    for k, code in enumerate(codes):
        assert levels["stress_busy"][k] == (code != NORMAL), f"stress_busy at sample {k}"
        assert levels["ctl_clk_en"][k] == (code == NORMAL), f"ctl_clk_en at sample {k}"
        # bitlines held through SAFE, DISCHARGE and the GAP after it, not in BREAK
        held = code == DISCHARGE or (code == OFF and before == DISCHARGE)
        assert levels["bl_hold"][k] == held, f"bl_hold at sample {k}"
        if code != OFF:
            before = code

    # both switches on, at any time point
    both = (columns["v(op_on)"] > supply / 2) & (columns["v(stress_on)"] > supply / 2)
    assert not both.any(), f"op_on and stress_on both high at {time[both][0]:.3e} s"

    # reset recovery, then repowers 0, interval_log2 2, discharge_log2 1
    segments = run_lengths(codes)
    run = expected_run(0, 4, 2)
    assert segments[0][0] == SAFE and 2 <= segments[0][1] <= 6, segments[:2]
    assert segments[1] == (RESTORE, 4), segments[:3]
    assert segments[2][0] == NORMAL
    assert segments[3:3 + len(run)] == run, segments
    assert len(segments) == 4 + len(run) and segments[-1][0] == NORMAL, segments

    # run start and stress_done against stress_en
    enable = levels["stress_en"]
    rise = int(np.argmax(enable == 1))
    fall = rise + int(np.argmax(enable[rise:] == 0))
    run_start = sum(length for _, length in segments[:3])
    run_end = run_start + sum(length for _, length in run)
    assert rise <= run_start <= rise + 2, (rise, run_start)
    done = levels["stress_done"]
    assert not done[:run_end].any(), "stress_done during reset or the run"
    assert done[run_end:fall].all(), "stress_done not held while stress_en stayed high"
    assert fall - run_end >= 3, "stress_en fell before the idle window"
    assert len(done) > fall + 2, "transient ended before stress_done could clear"
    assert not done[fall + 2:].any(), "stress_done not cleared after stress_en fell"

    # the gated clock leaves a small fraction of the running current
    measures = dict(re.findall(r"^(idle_current|run_current)\s*=\s*(\S+)", text, re.M))
    assert set(measures) == {"idle_current", "run_current"}, "a current measure failed"
    idle, running = abs(float(measures["idle_current"])), abs(float(measures["run_current"]))
    print(f"{corner_name}: sequencer supply current at {1e-6 / PERIOD:.0f} MHz, idle {idle * 1e6:.3f} uA, running {running * 1e6:.2f} uA")
    assert running > 1e-6
    assert idle < 0.1 * running
