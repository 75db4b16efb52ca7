import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class Waveforms:
    """Columns of one wrdata file, keyed by vector name, with the scale first."""

    def __init__(self, names, table, source="waveforms"):
        self.names = list(names)
        self.table = table
        self.source = source
        self.scale_name = self.names[0]

    @property
    def scale(self):
        return self.table[:, 0]

    def __contains__(self, name):
        return name.lower() in (n.lower() for n in self.names)

    def __getitem__(self, name):
        for index, known in enumerate(self.names):
            if known.lower() == name.lower():
                return self.table[:, index]
        raise WaveformError(f"{self.source}: no vector {name!r} (has {', '.join(self.names[:6])}...)")

    def __len__(self):
        return self.table.shape[0]


def read_wrdata(path, increasing=True):
    """Read a file that wrdata wrote with wr_singlescale and wr_vecnames set.

    The first line names the columns and every later line holds one number a column.
    The scale must not fall (a DC sweep or a transient), unless increasing is False.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(names) < 2:
        raise WaveformError(f"{path}: needs a scale and at least one vector, found {names}")
    if len(set(n.lower() for n in names)) != len(names):
        raise WaveformError(f"{path}: repeated vector names (set wr_singlescale)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")

    table = np.array(rows)
    if increasing and np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: scale {names[0]} falls, so the rows are out of order")
    return Waveforms(names, table, source=str(path))


def read_values(path, fields=2):
    """Read lines of whitespace-separated words whose last word is a number.

    Returns a list of (words, value). Used for the values that a deck echoes.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such values file")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != fields:
            raise WaveformError(f"{path}:{number}: {len(words)} words, expected {fields}: {line.strip()!r}")
        try:
            value = float(words[-1])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {words[-1]!r}") from None
        if not math.isfinite(value):
            raise WaveformError(f"{path}:{number}: non-finite value {words[-1]!r}")
        entries.append((tuple(words[:-1]), value))
    if not entries:
        raise WaveformError(f"{path}: no values")
    return entries


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
