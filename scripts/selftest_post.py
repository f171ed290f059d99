#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# selftest_post.py  self-test decisions, margins and comparator timing
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from command_line import Parser, environment, positive
from wrdata import DataError, read_wrdata

COLUMNS = ["time", "inp", "inn", "comp", "sel0", "sel1", "sel2", "sel3", "sel4",
           "test_en", "test_done", "pass0", "pass1", "pass2", "pass3"]
MARGIN_LEAD_S = 100e-12
PASS_READ_S   = 250e-12

# sel4 and test_done switch on the same tclk edge through different buffers,
# so the last slot may close just after the run's done edge
FALL_AFTER_DONE_S = 1e-9


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(table, name, when):
    return float(np.interp(when, table["time"], table[name]))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parse_expect(text):
    patterns = [part.strip() for part in text.split(",")]
    for pattern in patterns:
        if len(pattern) != 4 or set(pattern) - {"0", "1"}:
            raise argparse.ArgumentTypeError(
                f"pattern '{pattern}' is not four characters of 0 and 1")
    return patterns


def lane_slot(table, lane, begin, end, half):
    """Rise and fall of sel<lane> inside one run, with test_en high."""
    time = table["time"]
    rises = [t for t in crossings(time, table[f"sel{lane}"], half, True) if begin < t < end]
    if len(rises) != 1:
        raise DataError(f"{len(rises)} lane {lane} slots between {begin:.4g} and {end:.4g} s")
    rise = rises[0]
    falls = [t for t in crossings(time, table[f"sel{lane}"], half, False) if t > rise]
    if not falls or falls[0] > end + FALL_AFTER_DONE_S:
        raise DataError(f"lane {lane} slot opened at {rise:.4g} s does not close in its run")
    fall = falls[0]
    if at(table, "test_en", (rise + fall) / 2) <= half:
        raise DataError(f"lane {lane} slot at {rise:.4g} s has test_en low")
    return rise, fall


def analyse(table, expect, vdd):
    half = vdd / 2.0
    time = table["time"]
    ends = crossings(time, table["test_done"], half, True)
    if len(ends) < len(expect):
        raise DataError(f"{len(ends)} runs found, {len(expect)} expected")
    if len(ends) > len(expect):
        raise DataError(f"{len(ends)} runs found, only {len(expect)} expected")

    correct = True
    pass_margins, fail_margins, dummy_margins, reversals = [], [], [], []
    begin = time[0]

    for end, pattern in zip(ends, expect):
        bits = "".join("1" if at(table, f"pass{k}", end + PASS_READ_S) > half else "0"
                       for k in range(4))
        correct &= bits == pattern

        slots = [lane_slot(table, lane, begin, end, half) for lane in range(1, 5)]

        dummy_at = slots[0][0] - MARGIN_LEAD_S
        dummy = at(table, "inn", dummy_at) - at(table, "inp", dummy_at)
        dummy_margins.append(dummy)
        correct &= dummy > 0

        for lane, (rise, fall) in enumerate(slots, start=1):
            expect_pass = pattern[lane - 1] == "1"
            sample = fall - MARGIN_LEAD_S
            margin = at(table, "inp", sample) - at(table, "inn", sample)
            (pass_margins if expect_pass else fail_margins).append(
                margin if expect_pass else -margin)

            comp_open = at(table, "comp", rise) > half
            if comp_open != expect_pass:
                inside = [t for direction in (True, False)
                          for t in crossings(time, table["comp"], half, direction)
                          if rise < t <= fall]
                reversals.append((max(inside) if inside else fall) - rise)

        begin = end

    return {
        "correct": int(correct),
        "pass_margin_mv": min(pass_margins) * 1e3 if pass_margins else None,
        "fail_margin_mv": min(fail_margins) * 1e3 if fail_margins else None,
        "dummy_margin_mv": min(dummy_margins) * 1e3,
        "crossing_ns": max(reversals) * 1e9 if reversals else 0.0,
        "runs": len(ends),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(description="Self-test decisions and margins.")
    parser.add_argument("--dat", help="wrdata file (default $SIGNOFF_DIR/selftest.dat)")
    parser.add_argument("--expect", type=parse_expect, default=parse_expect("1010,0101"),
                        help="expected test_pass per run, lane 1 first")
    parser.add_argument("--vdd", type=positive, help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if args.vdd is None:
        args.vdd = environment(parser, "SIGNOFF_VDD", positive)

    path = args.dat
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("no --dat and no SIGNOFF_DIR")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "selftest.dat")
    if args.vdd is None:
        parser.error("no --vdd and no SIGNOFF_VDD")

    try:
        table = read_wrdata(path, COLUMNS)
        result = analyse(table, args.expect, args.vdd)
    except DataError as error:
        sys.exit(f"selftest_post.py: {path}: {error}")

    print(f"correct = {result['correct']}")
    for name in ("pass_margin_mv", "fail_margin_mv"):
        if result[name] is None:
            print(f"selftest_post.py: no lane expected to {name[:4]}, "
                  f"{name} not measured", file=sys.stderr)
        else:
            print(f"{name} = {result[name]:.3f}")
    print(f"dummy_margin_mv = {result['dummy_margin_mv']:.3f}")
    print(f"crossing_ns = {result['crossing_ns']:.4f}")
    print(f"runs = {result['runs']}")


if __name__ == "__main__":
    main()
