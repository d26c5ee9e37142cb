"""Shared command-line pieces of the post scripts."""

import argparse
import math
import sys


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"must be positive, got {text}")
    return value


def report(prog, compute):
    """Print each figure of `compute()` as `name = value`, or its error on stderr and return 1."""
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except ValueError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
