import math
from pathlib import Path

import numpy as np


def _columns(names, path):
    columns = []
    seen = set()
    k = 1
    while k < len(names):
        name = names[k]
        if name in seen:
            raise ValueError(f"{path}: vector {name!r} repeated out of a re/im pair")
        seen.add(name)
        if k + 1 < len(names) and names[k + 1] == name:
            columns.append((name, k, k + 1))
            k += 2
        else:
            columns.append((name, k, None))
            k += 1
    return columns


def _number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}:{line_number}: field {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{line_number}: non-finite value {text!r}")
    return value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    with path.open() as handle:
        lines = [(n, line.split()) for n, line in enumerate(handle, start=1)]
    lines = [(n, fields) for n, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    header_line, names = lines[0]
    names = [name.lower() for name in names]
    if all(_is_number(name) for name in names):
        raise ValueError(f"{path}:{header_line}: no header of vector names")
    columns = _columns(names, path)

    # rows
    rows = []
    for n, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{n}: {len(fields)} fields where the header has {len(names)}"
            )
        rows.append([_number(field, path, n) for field in fields])
    if not rows:
        raise ValueError(f"{path}: header but no data rows")
    table = np.array(rows, dtype=float)

    scale = names[0]
    data = {scale: table[:, 0].copy()}
    for name, re_column, im_column in columns:
        if im_column is None:
            values = table[:, re_column].copy()
        else:
            values = table[:, re_column] + 1j * table[:, im_column]
        if name == scale:
            # ngspice repeats the scale when it is also written as a vector (the op
            # plot takes its first vector as scale; ac writes frequency as complex);
            # keep the real scale, but only if the column is an exact copy of it
            if not np.array_equal(values, data[scale]):
                raise ValueError(f"{path}: vector {name!r} differs from the scale of that name")
            continue
        data[name] = values
    return data


def require(data, *names):
    """Return the named vectors in order, raising if any is missing."""
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in data]
    if missing:
        raise ValueError("missing vector(s): " + ", ".join(missing))
    return tuple(data[name] for name in wanted)
