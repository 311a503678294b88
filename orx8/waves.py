from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name, plus 'time'."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: needs a header and at least two rows, has {len(lines)} lines")

    # header
    header = [name.lower() for name in lines[0].split()]
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time")
    if header.count("time") > 1:
        raise ValueError(f"{path}: several time columns (wr_singlescale not set)")
    if isinstance(names, str):
        raise ValueError("names must be a list of vector names, not one string")
    wanted = [str(name) for name in names]
    if not wanted:
        raise ValueError("no vector names asked for")
    columns = {}
    for name in wanted:
        count = header.count(name.lower())
        if count != 1:
            raise ValueError(f"{path}: vector {name!r} appears {count} times in the header")
        columns[name] = header.index(name.lower())

    # rows
    data = np.empty((len(lines) - 1, len(header)))
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            data[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        raise ValueError(f"{path}: time does not increase at every row")

    waves = {name: data[:, index].copy() for name, index in columns.items()}
    waves["time"] = time.copy()
    return waves
