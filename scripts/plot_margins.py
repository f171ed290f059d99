#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_margins.py  self-test decision margins against corner plot
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from command_line import Parser
from wrdata import DataError, read_text

CORNERS = ["ss_hot", "ss_cold", "ff_cold"]
SAMPLES = 40
NEEDED  = ["correct", "pass_margin_mv", "fail_margin_mv", "dummy_margin_mv"]
LINE    = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")

# jitter of the strip points only, so the plot is the same on every run
JITTER_SEED = 1


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# samples
# ----------------------------------------------------------------------------

def read_post_log(path):
    """Figures of one sample's post.log, each needed name exactly once."""
    try:
        text = read_text(path)
    except DataError as error:
        raise RunError(f"{path}: {error}")

    values = {}
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise RunError(f"{path}: line {number} is garbled")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise RunError(f"{path}: line {number}: {name} is not a number")
        if not math.isfinite(value):
            raise RunError(f"{path}: line {number}: {name} is not finite")
        if name in values:
            raise RunError(f"{path}: line {number}: {name} is repeated")
        values[name] = value

    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise RunError(f"{path}: no {missing[0]} line")
    if values["correct"] not in (0, 1):
        raise RunError(f"{path}: correct is {values['correct']:g}, not 0 or 1")
    return values


def sample_folders(selftest, corner):
    """Sample folders of one corner, all at one set of conditions."""
    pattern = re.compile(rf"{re.escape(corner)}(_.+)?_sample_(\d+)")
    folders, conditions = [], set()
    for name in sorted(os.listdir(selftest)):
        match = pattern.fullmatch(name)
        if match and os.path.isdir(os.path.join(selftest, name)):
            folders.append(name)
            conditions.add(match.group(1))
    if len(conditions) > 1:
        raise RunError(f"{selftest}: {corner} holds samples at {len(conditions)} sets of conditions")
    return folders


def read_run(run, corners=CORNERS, samples=SAMPLES):
    """Pass and fail margins in mV and decisions of every sample, per corner."""
    selftest = os.path.join(run, "spec", "selftest")
    if not os.path.isdir(selftest):
        raise RunError(f"{run}: no self-test runs (spec/selftest missing)")

    margins = {}
    for corner in corners:
        folders = sample_folders(selftest, corner)
        if len(folders) < samples:
            raise RunError(f"{selftest}: {corner} has {len(folders)} samples, {samples} needed")
        logs = []
        for name in folders:
            path = os.path.join(selftest, name, "post.log")
            if not os.path.isfile(path):
                raise RunError(f"{path}: file not found")
            logs.append(read_post_log(path))
        margins[corner] = {
            "pass":    np.array([log["pass_margin_mv"] for log in logs]),
            "fail":    np.array([log["fail_margin_mv"] for log in logs]),
            "correct": np.array([log["correct"] == 1 for log in logs]),
        }
    return margins


def summary(margins):
    """Median and worst (lowest) margin of each kind, and the count of wrong decisions."""
    figures = {}
    for corner, data in margins.items():
        figures[f"{corner}_samples"] = len(data["correct"])
        figures[f"{corner}_wrong"] = int(np.sum(~data["correct"]))
        for kind in ("pass", "fail"):
            figures[f"{corner}_{kind}_margin_median_mv"] = float(np.median(data[kind]))
            figures[f"{corner}_{kind}_margin_worst_mv"] = float(np.min(data[kind]))
    return figures


# ----------------------------------------------------------------------------
# plot
# ----------------------------------------------------------------------------

def plot(margins, output):
    rng = np.random.default_rng(JITTER_SEED)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.axhline(0, color="black", linewidth=0.8)

    styles = (("pass", -0.2, "C0", "pass margin"), ("fail", 0.2, "C1", "fail margin"))
    legend = {}
    for index, (corner, data) in enumerate(margins.items()):
        for kind, offset, colour, label in styles:
            position = index + offset
            values = data[kind]
            boxes = axis.boxplot(values, positions=[position], widths=0.3, whis=(0, 100),
                                 showfliers=False, patch_artist=True)
            for box in boxes["boxes"]:
                box.set(facecolor=colour, alpha=0.25)
            for median in boxes["medians"]:
                median.set(color=colour)

            spread = position + rng.uniform(-0.09, 0.09, len(values))
            right = data["correct"]
            points, = axis.plot(spread[right], values[right], "o", color=colour, markersize=3)
            legend.setdefault(label, points)
            if np.any(~right):
                crosses, = axis.plot(spread[~right], values[~right], "x", color="black",
                                     markersize=4)
                legend.setdefault("wrong decision", crosses)

    axis.set_xticks(range(len(margins)), list(margins))
    axis.set_xlim(-0.6, len(margins) - 0.4)
    axis.set_ylabel("margin (mV)")
    axis.grid(True, axis="y", linewidth=0.3)
    order = [label for label in ("pass margin", "fail margin", "wrong decision") if label in legend]
    axis.legend([legend[label] for label in order], order, fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=100)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main():
    parser = Parser(description="Plot self-test pass and fail margins of a sign-off run.")
    parser.add_argument("run", help="sign-off run folder, e.g. build/signoff/quadsplit")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help=f"fewest samples each corner must have (default {SAMPLES})")
    args = parser.parse_args()
    if args.samples < 1:
        parser.error(f"--samples {args.samples} is below 1")

    try:
        margins = read_run(args.run, samples=args.samples)
    except RunError as error:
        print(f"plot_margins.py: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"plot_margins.py: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        plot(margins, args.output)
    except OSError as error:
        print(f"plot_margins.py: {args.output}: {error.strerror or error}", file=sys.stderr)
        return 1

    for name, value in summary(margins).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
