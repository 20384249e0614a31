from pathlib import Path

import numpy as np


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0].split()
    if len(header) < 2 or len(set(header)) != len(header):
        raise ValueError(f"{path}: header {lines[0]!r} is not a list of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: the scale column {header[0]} is not monotonic")
    table = {"scale": scale}
    for index, name in enumerate(header):
        table[name.lower()] = data[:, index]
    if names:
        missing = [n for n in names if n.lower() not in table]
        if missing:
            raise ValueError(f"{path} lacks {', '.join(missing)}")
    return table


def crossings(t, v, level, direction=0):
    """Interpolated times where v crosses level; direction +1 rising, -1 falling, 0 both."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and value need the same length, two points at least")
    above = v > 0
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        edges = edges[above[edges + 1]]
    elif direction < 0:
        edges = edges[~above[edges + 1]]
    v0, v1 = v[edges], v[edges + 1]
    return t[edges] + (t[edges + 1] - t[edges]) * (-v0) / (v1 - v0)


def sample(t, v, at):
    """Linear interpolation of v at the times at, all inside the record."""
    t = np.asarray(t, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise ValueError(f"sample time outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(at, t, v)

