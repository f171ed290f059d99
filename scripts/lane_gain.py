#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lane_gain.py  lane gain and self-test result, whole circuit
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

from command_line import Parser, environment, number, positive
from wrdata import DataError, read_wrdata

COLUMNS = ["time", "lane1", "lane2", "lane3", "lane4",
           "pass0", "pass1", "pass2", "pass3", "done"]
LOGIC = ["pass0", "pass1", "pass2", "pass3", "done"]
LOAD_OHM = 50.0
POINTS_PER_PERIOD = 64

# logic samples may sit this fraction of vdd below 0 or above vdd
LEVEL_MARGIN = 0.1


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def whole_periods(time, start, stop, freq):
    """Window cut to a whole number of periods, inside the data."""
    if not (time[0] <= start < stop <= time[-1]):
        raise DataError(f"window {start:g}:{stop:g} s is outside the data "
                        f"({time[0]:g} to {time[-1]:g} s)")
    periods = math.floor((stop - start) * freq + 1e-9)
    if periods < 1:
        raise DataError(f"window {start:g}:{stop:g} s is shorter than a period")
    return start, start + periods / freq, periods


def amplitude(time, value, freq, start, stop, periods):
    """Peak amplitude at freq from a single-bin DFT of the resampled wave."""
    count = periods * POINTS_PER_PERIOD
    grid = start + (stop - start) * np.arange(count) / count
    wave = np.interp(grid, time, value)
    phasor = np.sum(wave * np.exp(-2j * np.pi * freq * grid))
    return 2.0 * abs(phasor) / count


def gain_db(peak_volts, pin_dbm):
    power_w = peak_volts ** 2 / (2.0 * LOAD_OHM)
    if power_w <= 0:
        return -math.inf
    return 10.0 * math.log10(power_w / 1e-3) - pin_dbm


def check_levels(table, vdd):
    """Refuse a logic sample outside 0 to vdd, naming the one furthest out."""
    low, high = -LEVEL_MARGIN * vdd, (1 + LEVEL_MARGIN) * vdd
    worst = None
    for name in LOGIC:
        values = table[name]
        for index in (np.argmin(values), np.argmax(values)):
            excess = max(low - values[index], values[index] - high)
            if excess > 0 and (worst is None or excess > worst[0]):
                worst = (excess, name, values[index], table["time"][index])
    if worst:
        _, name, value, when = worst
        raise DataError(f"{name} is {value:.4g} V at {when:.4g} s, outside 0 to {vdd:g} V")


def measure(table, pin_dbm, freq, vdd, start, stop):
    check_levels(table, vdd)
    time = table["time"]
    start, stop, periods = whole_periods(time, start, stop, freq)

    gains = [gain_db(amplitude(time, table[f"lane{k}"], freq, start, stop, periods),
                     pin_dbm) for k in range(1, 5)]

    half = vdd / 2.0
    bits = [int(table[f"pass{k}"][-1] > half) for k in range(4)]
    done = int(table["done"][-1] > half)
    test_pass = sum(bit << k for k, bit in enumerate(bits))
    lanes_ok = sum(1 for gain, bit in zip(gains, bits) if gain >= 0 and bit) if done else 0

    return {
        "gains": gains,
        "gain_min_db": min(gains),
        "test_pass": test_pass,
        "test_done": done,
        "lanes_ok": lanes_ok,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def window(text):
    try:
        start, stop = (number(part) for part in text.split(":"))
    except (ValueError, argparse.ArgumentTypeError):
        raise argparse.ArgumentTypeError(f"window '{text}' is not START:STOP")
    if stop <= start:
        raise argparse.ArgumentTypeError(f"window '{text}' ends before it starts")
    return start, stop


def main(argv=None):
    parser = Parser(description="Lane gain and self-test result.")
    parser.add_argument("--dat", help="wrdata file (default $SIGNOFF_DIR/whole.dat)")
    parser.add_argument("--pin-dbm", type=number,
                        help="available input power in dBm (default $SIGNOFF_PIN_DBM)")
    parser.add_argument("--freq", type=positive, default=24e9, help="clock frequency in Hz")
    parser.add_argument("--vdd", type=positive, help="supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--window", type=window, required=True,
                        help="START:STOP in s over which the lanes are read")
    args = parser.parse_args(argv)
    if args.pin_dbm is None:
        args.pin_dbm = environment(parser, "SIGNOFF_PIN_DBM", number)
    if args.vdd is None:
        args.vdd = environment(parser, "SIGNOFF_VDD", positive)

    path = args.dat
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("no --dat and no SIGNOFF_DIR")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "whole.dat")
    if args.pin_dbm is None:
        parser.error("no --pin-dbm and no SIGNOFF_PIN_DBM")
    if args.vdd is None:
        parser.error("no --vdd and no SIGNOFF_VDD")

    try:
        table = read_wrdata(path, COLUMNS)
        result = measure(table, args.pin_dbm, args.freq, args.vdd, *args.window)
    except DataError as error:
        sys.exit(f"lane_gain.py: {path}: {error}")

    for k, gain in enumerate(result["gains"], start=1):
        print(f"gain_lane{k}_db = {gain:.3f}")
    print(f"gain_min_db = {result['gain_min_db']:.3f}")
    print(f"test_pass = {result['test_pass']}")
    for k in range(1, 5):
        print(f"lane{k}_pass = {(result['test_pass'] >> (k - 1)) & 1}")
    print(f"test_done = {result['test_done']}")
    print(f"lanes_ok = {result['lanes_ok']}")


if __name__ == "__main__":
    main()
