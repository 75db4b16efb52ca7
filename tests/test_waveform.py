from pathlib import Path

import numpy as np
import pytest

from halbit.waveform import WaveformError, read_values, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_columns_by_name():
    waves = read_wrdata(CASES / "wrdata_ramp.txt")
    assert waves.names == ["time", "vdda", "v(q0)", "v(qb0)"]
    assert len(waves) == 5
    assert waves.scale[2] == pytest.approx(2e-6)
    assert waves["vdda"][2] == pytest.approx(0.8)
    assert waves["V(QB0)"][1] == pytest.approx(0.1)
    assert "v(q0)" in waves and "v(q1)" not in waves


def test_unknown_vector_is_an_error():
    waves = read_wrdata(CASES / "wrdata_ramp.txt")
    with pytest.raises(WaveformError, match="no vector"):
        waves["v(q7)"]


@pytest.mark.parametrize("name, message", [
    ("wrdata_ragged.txt", "fields, expected"),
    ("wrdata_no_names.txt", "not vector names"),
    ("wrdata_text_in_row.txt", "not a number"),
    ("wrdata_backwards.txt", "falls"),
    ("wrdata_two_scales.txt", "repeated vector names"),
    ("no_such_file.txt", "no such waveform file"),
])
def test_garbled_waveforms_fail(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_empty_and_short_files_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(empty)
    short = tmp_path / "short.txt"
    short.write_text("time vdda\n0 0\n")
    with pytest.raises(WaveformError, match="fewer than two"):
        read_wrdata(short)
    infinite = tmp_path / "infinite.txt"
    infinite.write_text("time vdda\n0 0\n1 inf\n")
    with pytest.raises(WaveformError, match="non-finite"):
        read_wrdata(infinite)


def test_a_falling_sweep_may_be_allowed():
    waves = read_wrdata(CASES / "wrdata_backwards.txt", increasing=False)
    assert np.allclose(waves["vdda"], [0.0, 0.4, 0.8])


def test_values():
    entries = read_values(CASES / "values_draws.txt", 3)
    assert entries[0] == (("before", "0.xpullup_q"), pytest.approx(-0.0303151))
    assert entries[3][1] == pytest.approx(0.0391456)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(WaveformError, match="expected 3"):
        read_values(CASES / "values_garbled.txt", 3)
    with pytest.raises(WaveformError, match="no such values file"):
        read_values(CASES / "missing.txt", 3)
    bad = tmp_path / "bad.txt"
    bad.write_text("before 0.xpullup_q -0.03x\n")
    with pytest.raises(WaveformError, match="not a number"):
        read_values(bad, 3)
    blank = tmp_path / "blank.txt"
    blank.write_text("\n\n")
    with pytest.raises(WaveformError, match="no values"):
        read_values(blank, 3)
