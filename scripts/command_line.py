#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# command_line.py  one-line errors and numbers for the scripts
# ----------------------------------------------------------------------------

import argparse
import math
import os


class Parser(argparse.ArgumentParser):
    """Argument parser that reports an error on one line of stderr."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


# ----------------------------------------------------------------------------
# Number types
# ----------------------------------------------------------------------------

def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def positive(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not above zero")
    return value


def not_negative(text):
    value = number(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is below zero")
    return value


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

def environment(parser, name, kind):
    """Variable name read through kind, or None where it is unset or empty."""
    text = os.environ.get(name, "").strip()
    if not text:
        return None
    try:
        return kind(text)
    except argparse.ArgumentTypeError as error:
        parser.exit(2, f"{parser.prog}: {name}: {error}\n")
