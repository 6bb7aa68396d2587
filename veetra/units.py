"""SPICE-style numbers on the command line."""

import argparse
import math
import re
from decimal import Decimal

SUFFIXES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def parse_value(text):
    """Return the float for a number such as 6n, 2.44G, 1meg or 1e-9.

    Unlike SPICE, trailing letters after the suffix are refused, so a typo
    such as 6nn never passes as 6n.
    """
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    # Scale in decimal so that 6n reads as the float of 6e-9, not 6 * 1e-9
    number = Decimal(match.group(1))
    if match.group(2):
        number = number.scaleb(SUFFIXES[match.group(2).lower()])
    value = float(number)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def argument_value(text):
    try:
        return parse_value(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def format_argument(value):
    """Shortest text that reads back as exactly the same float."""
    text = repr(float(value))
    if text.endswith(".0"):
        text = text[:-2]
    return text


class Parser(argparse.ArgumentParser):
    """Argument parser that reports a usage error on one line."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message} (see --help)\n")
