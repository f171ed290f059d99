#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_sparam.py  datasheet S-parameter plot from sparam sweeps
# ----------------------------------------------------------------------------

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, __import__("os").path.dirname(__file__))
from command_line import Parser
from sparam import SweepError, db, read_sweep


def sweep(text):
    corner, _, path = text.partition("=")
    if not corner or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=FILE")
    return corner, path


def main():
    parser = Parser(description="Plot S21, S11, S22 and isolation of sparam sweeps.")
    parser.add_argument("output")
    parser.add_argument("sweeps", nargs="+", type=sweep, help="CORNER=FILE")
    args = parser.parse_args()

    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, path in args.sweeps:
        try:
            freq, s = read_sweep(path)
        except SweepError as error:
            print(f"plot_sparam.py: {error}", file=sys.stderr)
            return 1
        ghz = freq / 1e9
        keep = (ghz >= 10) & (ghz <= 40)
        gain_axis.plot(ghz[keep], db(s[keep, 1, 0]), label=f"S21 {corner}")
        gain_axis.plot(ghz[keep], db(s[keep, 2, 1]), "--", label=f"S32 {corner}")
        match_axis.plot(ghz[keep], db(s[keep, 0, 0]), label=f"S11 {corner}")
        match_axis.plot(ghz[keep], db(s[keep, 1, 1]), "--", label=f"S22 {corner}")

    for axis, title in ((gain_axis, "lane gain and isolation"), (match_axis, "input and lane match")):
        axis.axvspan(22, 26, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("dB")
        axis.set_title(title)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6)
    figure.tight_layout()
    try:
        figure.savefig(args.output, dpi=90)
    except OSError as error:
        print(f"plot_sparam.py: {args.output}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
