"""Waveform files written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


def check_trace(t, v, t_name="time", v_name="values"):
    """Return t and v as float arrays after checking that they form a usable trace."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)

    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"{t_name} and {v_name} must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"{t_name} has {t.size} samples but {v_name} has {v.size}")
    if t.size < 2:
        raise ValueError(f"a trace needs at least 2 samples, got {t.size}")
    if not np.all(np.isfinite(t)):
        raise ValueError(f"{t_name} contains NaN or infinite samples")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"{v_name} contains NaN or infinite samples")

    steps = np.diff(t)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{t_name} does not increase at sample {first} ({t[first]!r})")

    return t, v


def read_wrdata(path, names=None, repeated_times=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with the key 'time' and one array a column.  Without
    names, every column is returned under its header name.  With names,
    exactly those keys come back, matched to the header without regard
    to case.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file at {path}")

    with path.open() as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    header = lines[0]
    rows = lines[1:]
    folded = [name.lower() for name in header]

    # header checks
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path} has no header line; write it with wr_vecnames set")
    if folded[0] != "time":
        raise ValueError(f"{path} begins with column {header[0]!r}, not time")
    if folded.count("time") > 1:
        raise ValueError(f"{path} has several time columns; write it with wr_singlescale set")

    # numeric body
    if len(rows) < 2:
        raise ValueError(f"{path} has too few data rows ({len(rows)}), at least 2 are needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(
                f"{path} line {number} has {len(row)} fields, the header has {len(header)}"
            )
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a field that is not a number ({error})") from None

    # column choice
    if names is None:
        if len(set(folded)) != len(folded):
            raise ValueError(f"{path} repeats a column name in its header")
        wanted = list(zip(header, range(len(header))))
    else:
        if isinstance(names, str):
            names = [names]
        wanted = [("time", 0)]
        for name in names:
            matches = [i for i, column in enumerate(folded) if column == name.lower()]
            if not matches:
                raise ValueError(f"{path} has no column {name!r}; it has {', '.join(header[1:])}")
            if len(matches) > 1:
                raise ValueError(f"{path} has more than one column named {name!r}")
            wanted.append((name, matches[0]))

    # ngspice can write a breakpoint twice; with repeated_times the later row of a pair stands
    if repeated_times:
        keep = np.append(table[1:, 0] != table[:-1, 0], True)
        table = table[keep]

    # trace checks
    time = table[:, 0]
    check_trace(time, time, t_name=f"{path} time")
    result = {"time": time}
    for name, index in wanted[1:]:
        check_trace(time, table[:, index], v_name=f"{path} column {name!r}")
        result[name] = table[:, index]

    return result


def resample(t, v, t_new):
    """Linear interpolation of v(t) at t_new, which must lie inside t's span."""
    t, v = check_trace(t, v)
    t_new = np.asarray(t_new, dtype=float)

    if not np.all(np.isfinite(t_new)):
        raise ValueError("resample times contain NaN or infinite values")
    if t_new.size and (t_new.min() < t[0] or t_new.max() > t[-1]):
        raise ValueError(
            f"resample times {t_new.min():.6g} to {t_new.max():.6g} fall outside "
            f"the data's span {t[0]:.6g} to {t[-1]:.6g}"
        )

    return np.interp(t_new, t, v)
