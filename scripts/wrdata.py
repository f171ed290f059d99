#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wrdata.py  ngspice wrdata reader for the post scripts
# ----------------------------------------------------------------------------

import numpy as np


class DataError(Exception):
    pass


# ----------------------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------------------

def bare_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_text(path):
    """Whole text of a data file whose last line ends with its newline."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DataError(f"cannot read: {error.strerror}")
    except UnicodeDecodeError:
        raise DataError("not a text file")

    # A file cut while being written can end inside a number that still
    # parses, so its last line must end with a newline.
    if text and not text.endswith("\n"):
        raise DataError("last line has no newline (file cut short)")
    return text


def read_wrdata(path, columns):
    """Columns by name from an ngspice wrdata file with vector names.

    Lines starting with '#' are skipped, so a generated file can say so.
    """
    text = read_text(path)
    lines = [(number, line) for number, line in enumerate(text.split("\n"), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise DataError("empty file")

    names = [bare_name(name) for name in lines[0][1].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise DataError(f"missing columns {', '.join(missing)}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"line {number} has {len(fields)} fields, "
                            f"header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"line {number} is not numeric")
    if len(rows) < 2:
        raise DataError("fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError("non-finite values")
    table = {name: data[:, names.index(name)] for name in columns}
    if np.any(np.diff(table["time"]) <= 0):
        raise DataError("time is not increasing")
    return table
