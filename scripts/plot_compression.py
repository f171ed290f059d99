#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_compression.py  lane 1 gain against input level plot
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from command_line import Parser
from wrdata import DataError, read_text

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LEVELS  = [-15.0, -12.0, -9.0, -6.0]
FIGURE  = "lane1_gain_db"

POINT = re.compile(r"power (\S+) pin_dbm=(\S+): (.*)")


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------

def finite(text, what, number):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"line {number}: {what} '{text}' is not a number")
    if not math.isfinite(value):
        raise RecordError(f"line {number}: {what} is not finite")
    return value


def read_line(line, number):
    """Corner, level and figures of one 'power' line."""
    match = POINT.fullmatch(line)
    if not match:
        raise RecordError(f"line {number} is garbled")
    corner, level, rest = match.groups()
    level = finite(level, "pin_dbm", number)
    values = {}
    for item in rest.split(", "):
        name, sign, value = item.partition("=")
        if not sign or not re.fullmatch(r"[a-z][a-z0-9_]*", name) or name in values:
            raise RecordError(f"line {number} is garbled at '{item}'")
        values[name] = finite(value, name, number)
    if FIGURE not in values:
        raise RecordError(f"line {number} has no {FIGURE}")
    return corner, level, values[FIGURE]


def read_record(path, corners=CORNERS, levels=LEVELS):
    """Lane 1 gain per corner, in level order, from a compression record.

    Every 'power' line must parse and every corner and level must be there
    exactly once. Other lines (the rows' verdicts) are not read.
    """
    try:
        text = read_text(path)
    except DataError as error:
        raise RecordError(str(error))

    gains = {}
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.startswith("power"):
            continue
        corner, level, gain = read_line(line, number)
        if corner not in corners or level not in levels:
            raise RecordError(f"line {number}: {corner} at {level:g} dBm is not in the sweep")
        if (corner, level) in gains:
            raise RecordError(f"line {number}: {corner} at {level:g} dBm is repeated")
        gains[corner, level] = gain

    missing = [f"{corner} at {level:g} dBm" for corner in corners for level in levels
               if (corner, level) not in gains]
    if missing:
        raise RecordError(f"{len(missing)} points missing, first {missing[0]}")
    return {corner: [gains[corner, level] for level in sorted(levels)] for corner in corners}


# ----------------------------------------------------------------------------
# plot
# ----------------------------------------------------------------------------

def plot(curves, levels, output):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, gains in curves.items():
        axis.plot(sorted(levels), gains, marker="o", markersize=4, label=corner)
    axis.set_xlabel("input level (dBm)")
    axis.set_ylabel("lane 1 gain (dB)")
    axis.set_xticks(sorted(levels))
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main():
    parser = Parser(description="Plot lane 1 gain against input level per corner.")
    parser.add_argument("record", help="record of make compression")
    parser.add_argument("output", help="PNG file")
    args = parser.parse_args()

    try:
        curves = read_record(args.record)
    except RecordError as error:
        print(f"plot_compression.py: {args.record}: {error}", file=sys.stderr)
        return 1
    try:
        plot(curves, LEVELS, args.output)
    except OSError as error:
        print(f"plot_compression.py: {args.output}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
