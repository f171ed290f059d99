#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_iso.py  lane isolation figures of the core bench
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

LANES = 4
BAND_HZ = (22e9, 26e9)


class SweepError(Exception):
    pass


def read_sweep(path):
    """Frequencies and 4 x 4 S matrices from a wrdata file of S_i_j vectors."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle
                     if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise SweepError(f"{path}: fewer than two data rows")

    header = lines[0]
    if header[0] != "frequency":
        raise SweepError(f"{path}: header does not start with 'frequency'")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise SweepError(f"{path}: a data row is not numeric")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SweepError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: non-finite values")

    freq = data[:, 0]
    s = np.zeros((len(freq), LANES, LANES), dtype=complex)
    for i in range(LANES):
        for j in range(LANES):
            name = f"S_{i + 1}_{j + 1}"
            found = [index for index, column in enumerate(header) if column == name]
            if len(found) != 2:
                raise SweepError(f"{path}: vector {name} missing or not complex")
            s[:, i, j] = data[:, found[0]] + 1j * data[:, found[1]]
    return freq, s


def figures(path, freq, s):
    mask = (freq >= BAND_HZ[0] - 1) & (freq <= BAND_HZ[1] + 1)
    if freq[0] > BAND_HZ[0] + 1 or freq[-1] < BAND_HZ[1] - 1 or mask.sum() < 2:
        raise SweepError(f"{path}: sweep does not cover 22 to 26 GHz")
    magnitude = 20 * np.log10(np.abs(s[mask]))
    isolation = min(-magnitude[:, i, j].max()
                    for i in range(LANES) for j in range(LANES) if i != j)
    match = max(magnitude[:, i, i].max() for i in range(LANES))
    return {"isolation_min_db": isolation, "lane_match_max_db": match}


def main():
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "core_iso.dat")
    parser = argparse.ArgumentParser(description="Lane isolation of the core bench.")
    parser.add_argument("file", nargs="?", default=default)
    args = parser.parse_args()
    try:
        freq, s = read_sweep(args.file)
        result = figures(args.file, freq, s)
    except SweepError as error:
        print(f"core_iso.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"core_iso.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
