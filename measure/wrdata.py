"""ngspice wrdata reader"""

import math
from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Read an ASCII file written by ngspice ``wrdata``.

    The deck must set both ``wr_vecnames`` and ``wr_singlescale`` before it
    writes. The file then starts with a header line that names the scale
    (``time`` or ``frequency``) and every vector, followed by one row per
    point. The scale is written once, a real vector takes one column and a
    complex vector takes two (real, imaginary) under its name repeated.

    Returns a dict that maps names to numpy arrays, with the scale first.
    Complex vectors are returned as complex arrays. Two neighbouring columns
    with the same name are read as one complex vector, so a deck must never
    write the same real vector twice in a row. Names must not contain
    spaces (use ``let`` to name an expression).

    Raises ValueError on a missing or empty file, a file without the header,
    a file written without ``wr_singlescale``, a row that does not parse and
    any value that is not finite.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # parse the header
    names = lines[0].split()
    if not names:
        raise ValueError(f"{path}: first line is blank")
    if _is_number(names[0]):
        raise ValueError(f"{path}: no header line; write it with 'set wr_vecnames'")
    scale = names[0]
    if len(names) < 2:
        raise ValueError(f"{path}: header names no vector")
    if scale in names[1:]:
        raise ValueError(f"{path}: scale '{scale}' repeated; write it with 'set wr_singlescale'")

    # read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} columns where the header has {len(names)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: value not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: header but no data")
    data = np.array(rows)

    # pair up complex columns
    table = {scale: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if name in table:
            raise ValueError(f"{path}: vector '{name}' written twice")
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def vector(table, name, path="", complex_data=False):
    """Return a vector by its name, accepting ``name`` or ``v(name)``."""
    for key in (name, f"v({name})"):
        if key in table:
            values = table[key]
            break
    else:
        raise ValueError(f"{path}: no vector '{name}' (found {', '.join(table)})")
    if complex_data != np.iscomplexobj(values):
        kind = "complex" if complex_data else "real"
        raise ValueError(f"{path}: vector '{name}' is not {kind}")
    return values


def only_vector(table, path="", complex_data=False):
    """Return the one vector beside the scale."""
    names = list(table)[1:]
    if len(names) != 1:
        raise ValueError(f"{path}: expected one vector beside the scale, found {len(names)}")
    return vector(table, names[0], path, complex_data)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
