import tomllib
from pathlib import Path

import pytest

from halbit import kit, spice
from halbit.waveform import read_values

PROJECT = Path(__file__).resolve().parent.parent
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
DEVICES = f"""vdd vdd 0 1.8
vgn gn 0 0.9
vgp gp 0 0.9
vdn dn 0 1.8
vdp dp 0 0
xn dn gn 0 0 {NFET} l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp dp gp vdd vdd {PFET} l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""

# skew of each locked corner's process against typical, as (nFET, pFET)
SKEW = {"tt": ("typical", "typical"), "ss": ("slow", "slow"), "ff": ("fast", "fast"),
        "write_cold": ("slow", "fast"), "read_hot": ("fast", "slow")}


def drain_currents(process, directory):
    deck = "\n".join([f"one nFET and one pFET at {process}", kit.kit_header(process, temp=27.0).rstrip(),
                      DEVICES, ".control", "set num_threads=1", "op",
                      "let idn = -i(vdn)", "let idp = i(vdp)",
                      'echo "n $&idn" > currents.txt', 'echo "p $&idp" >> currents.txt',
                      ".endc", ".end"]) + "\n"
    spice.ngspice(deck, directory, f"corner_{process}")
    return {words[0]: value for words, value in read_values(directory / "currents.txt", 2)}


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    limits = tomllib.loads((PROJECT / "signoff" / "halbit.limits.toml").read_text())
    corners = {corner["name"]: corner["process"] for corner in limits["corner"]}
    directory = tmp_path_factory.mktemp("corners")
    by_process = {process: drain_currents(process, directory) for process in sorted(set(corners.values()) | {"tt"})}
    return corners, by_process


def test_every_locked_corner_has_an_expected_skew(currents):
    corners, _ = currents
    assert set(corners) == set(SKEW)


@pytest.mark.parametrize("corner", sorted(SKEW))
def test_corner_skew(corner, currents):
    corners, by_process = currents
    typical = by_process["tt"]
    measured = by_process[corners[corner]]
    for device, expected in zip(("n", "p"), SKEW[corner]):
        assert typical[device] > 1e-6
        ratio = measured[device] / typical[device]
        if expected == "slow":
            assert ratio < 0.97, f"{corner} {device}FET should be slow, ratio {ratio:.3f}"
        elif expected == "fast":
            assert ratio > 1.03, f"{corner} {device}FET should be fast, ratio {ratio:.3f}"
        else:
            assert ratio == pytest.approx(1.0, abs=1e-9)
