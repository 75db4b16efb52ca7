import re

import pytest

from halbit import kit, spice


def test_a_deck_that_runs_returns_its_log(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    log = spice.ngspice("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n",
                        tmp_path, "divider")
    value = re.search(r"v\(b\) = (\S+)", log)
    assert value and float(value.group(1)) == pytest.approx(0.5)
    # the kit's models need HSPICE compatibility, as under the sign-off command
    assert "Compatibility modes selected: hs a" in log


def test_an_error_in_the_log_fails_the_run(tmp_path):
    deck = "\n".join(["missing subckt", kit.kit_header("tt").rstrip(), "x1 a 0 nokit_cell", "v1 a 0 1",
                      ".control", "op", ".endc", ".end"]) + "\n"
    with pytest.raises(spice.SpiceError):
        spice.ngspice(deck, tmp_path, "broken")


def test_a_failed_command_in_the_control_section_fails_the_run(tmp_path):
    deck = "bad vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="nowhere"):
        spice.ngspice(deck, tmp_path, "badvector")


def test_incomplete_signoff_environment_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SpiceError, match="SIGNOFF_NETLIST"):
        spice.run_from_environment("model", ["bitcell"])


def test_signoff_environment_is_read(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_DIR": tmp_path / "run",
                        "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "100", "SIGNOFF_VSTRESS": "2.375",
                        "SIGNOFF_CORNER": "read_hot", "SIGNOFF_SEED": "2"}.items():
        monkeypatch.setenv(name, str(value))
    run = spice.run_from_environment("population", ["bitcell", "header"])
    assert (run.corner, run.vdd, run.temp, run.vstress, run.seed) == ("read_hot", 1.62, 100.0, 2.375, 2)
    assert run.directory.is_dir() and not run.standalone
    assert kit.mismatch_on(run.header)
