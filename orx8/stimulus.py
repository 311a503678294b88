import math
import numbers
from pathlib import Path

EDGE_20_80 = 0.6  # fraction of a linear edge between its 20 % and 80 % points


def _positive(name, value):
    if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def photocurrent_pwl(bits, unit_interval, t_start, i_mean, i_pp, t_20_80, path, t_stop=None):
    """Write an NRZ photocurrent as an ngspice PWL file and return the bit-centre times."""
    bits = list(bits)
    if not bits:
        raise ValueError("no bits to send")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    _positive("unit_interval", unit_interval)
    _positive("t_20_80", t_20_80)
    _positive("i_pp", i_pp)
    if not isinstance(i_mean, numbers.Real) or not math.isfinite(i_mean):
        raise ValueError(f"i_mean must be finite, got {i_mean!r}")
    if not isinstance(t_start, numbers.Real) or not math.isfinite(t_start) or t_start < 0:
        raise ValueError(f"t_start must be a non-negative finite time, got {t_start!r}")

    edge = t_20_80 / EDGE_20_80
    if edge >= unit_interval:
        raise ValueError(f"a 0-100 % edge of {edge:.3e} s does not fit in the unit interval")
    t_end = t_start + len(bits) * unit_interval
    if t_stop is None:
        t_stop = t_end
    if not isinstance(t_stop, numbers.Real) or not math.isfinite(t_stop) or t_stop < t_end:
        raise ValueError(f"t_stop {t_stop!r} ends before the last bit at {t_end:.6e} s")

    levels = [i_mean - i_pp / 2, i_mean + i_pp / 2]
    half = edge / 2

    # mean, then half a swing into bit 0
    points = [(0.0, i_mean)]
    if t_start > 0:
        points.append((t_start, i_mean))
    points.append((t_start + half, levels[bits[0]]))

    # one linear edge centred on each bit boundary that changes level
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = t_start + index * unit_interval
            points.append((boundary - half, levels[bits[index - 1]]))
            points.append((boundary + half, levels[bits[index]]))
    if t_stop > points[-1][0]:
        points.append((t_stop, levels[bits[-1]]))

    Path(path).write_text("".join(f"{time:.15e} {current:.9e}\n" for time, current in points))
    return [t_start + (index + 0.5) * unit_interval for index in range(len(bits))]


def pwl_instance(name, plus, minus, table_path):
    """A current-source instance that plays a two-column table, because ngspice's PWL reads no file."""
    if not name.upper().startswith("I"):
        raise ValueError(f"current source name must start with I, got {name!r}")
    lines = Path(table_path).read_text().split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise ValueError(f"{table_path}: empty table")
    previous = -math.inf
    for number, row in enumerate(rows, start=1):
        if len(row) != 2:
            raise ValueError(f"{table_path}: line {number} has {len(row)} columns, expected 2")
        try:
            time, current = float(row[0]), float(row[1])
        except ValueError:
            raise ValueError(f"{table_path}: line {number} is not numeric") from None
        if not (math.isfinite(time) and math.isfinite(current)) or time <= previous:
            raise ValueError(f"{table_path}: line {number} is not finite or not after the one before")
        previous = time
    body = "".join(f"+ {row[0]} {row[1]}\n" for row in rows)
    return f"{name} {plus} {minus} pwl(\n{body}+ )\n"
