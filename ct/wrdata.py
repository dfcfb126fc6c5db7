import math
from collections.abc import Mapping
from pathlib import Path

import numpy as np


class WrdataError(Exception):
    pass


class Table(Mapping):
    """Vectors of one wrdata file by name, the scale first. Names match without regard to case."""

    def __init__(self, path, vectors):
        self.path = Path(path)
        self._vectors = vectors
        self._lower = {name.lower(): name for name in vectors}

    @property
    def scale(self):
        return next(iter(self._vectors))

    def __getitem__(self, name):
        key = self._lower.get(str(name).lower())
        if key is None:
            known = ", ".join(self._vectors)
            raise WrdataError(f"{self.path}: no column {name!r} (columns: {known})")
        return self._vectors[key]

    def __iter__(self):
        return iter(self._vectors)

    def __len__(self):
        return len(self._vectors)


def _columns(path, names):
    """Pairs of (name, column count); adjacent equal names are one complex vector."""
    columns = [(names[0], 1)]
    i = 1
    while i < len(names):
        if i + 1 < len(names) and names[i + 1] == names[i]:
            columns.append((names[i], 2))
            i += 2
        else:
            columns.append((names[i], 1))
            i += 1
    seen = set()
    for name, _ in columns:
        if name.lower() in seen:
            raise WrdataError(f"{path}: column {name!r} appears twice (write the file with "
                              "'set wr_singlescale' and each vector once)")
        seen.add(name.lower())
    return columns


def read(path, need=(), repeated_scale=False):
    """Read a wrdata file into a Table; every name in `need` must be present.

    A noise plot written with `wrdata FILE all` holds its scale twice, as the scale and as a vector;
    `repeated_scale` drops that second copy, and fails where the file has none.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WrdataError(f"{path}: empty file")

    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise WrdataError(f"{path}: no header line (write the file with 'set wr_vecnames')")
    if repeated_scale:
        if len(names) < 3 or names[1] != names[0]:
            raise WrdataError(f"{path}: the scale {names[0]!r} is not repeated")
        names = names[:1] + names[2:]
        lines = [lines[0]] + [" ".join(line.split()[:1] + line.split()[2:]) for line in lines[1:]]
    columns = _columns(path, names)
    if len(lines) < 2:
        raise WrdataError(f"{path}: header but no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WrdataError(f"{path}:{number}: {len(fields)} values, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: value that is not finite in {line.strip()!r}")
        rows.append(values)
    data = np.array(rows)

    vectors = {}
    start = 0
    for name, width in columns:
        if width == 2:
            vectors[name] = data[:, start] + 1j * data[:, start + 1]
        else:
            vectors[name] = data[:, start]
        start += width

    table = Table(path, vectors)
    for name in need:
        table[name]
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
