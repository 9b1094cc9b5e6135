"""Reader of the column files that ngspice's wrdata writes (wr_singlescale, wr_vecnames)."""

import numpy as np


def read_wrdata(path, names):
    """Return {name: array} for each wanted column, with 'time' first.

    Every wanted name must be in the header, every row must be complete and
    numeric, and time must increase.
    """
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no wrdata header with time first")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} columns where the header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: holds a value that is not a finite number")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise ValueError(f"{path}: time does not increase")
    # wrdata prints time to nine digits, so points closer than that share a time stamp. We
    # keep the last point of each such run.
    table = table[np.append(steps > 0, True)]
    if len(table) < 2:
        raise ValueError(f"{path}: fewer than two distinct time points")
    columns = {"time": table[:, 0]}
    lowered = [name.lower() for name in header]
    for name in names:
        if name.lower() not in lowered:
            raise ValueError(f"{path}: no column {name}")
        columns[name] = table[:, lowered.index(name.lower())]
    return columns


def value_at(wave, name, time):
    """Linear interpolation of one column at a time inside the record."""
    times = wave["time"]
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{name} at {time:g} s lies outside the record")
    return float(np.interp(time, times, wave[name]))
