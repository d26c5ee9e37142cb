"""Output swing from a DC sweep in $SIGNOFF_DIR, written by wrdata with wr_singlescale and wr_vecnames set: the input as scale, then each --trace."""

import argparse
import sys

import numpy as np

from zinda.post import positive, report
from zinda.waveform import read_print, read_wrdata, signoff_path

MINIMUM_POINTS = 3  # per slope window


def incremental_gain(vin, vout, window):
    """Slope of a least-squares line through the samples within window/2 of each input point.

    A straight fit over a window keeps the solver's point-to-point noise out of
    the gain, and on a uniform sweep it returns the exact derivative of a
    quadratic.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise ValueError("input and output must be 1-D arrays of the same length")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("sweep input must rise strictly")

    gain = np.empty(vin.size)
    for index, centre in enumerate(vin):
        inside = np.abs(vin - centre) <= window / 2 * (1 + 1e-9)
        if np.count_nonzero(inside) < MINIMUM_POINTS:
            raise ValueError(
                f"{np.count_nonzero(inside)} samples within {window * 1e3:g} mV of {centre:g} V, "
                f"at least {MINIMUM_POINTS} needed"
            )
        x = vin[inside] - centre
        y = vout[inside]
        gain[index] = np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2)
    return gain


def _edge(vin, vout, error, tolerance, steps):
    """Input and output where |error| first leaves the band, walking the indices in `steps`."""
    previous = None
    for index in steps:
        if abs(error[index]) > tolerance:
            if previous is None:
                raise ValueError(f"gain is already outside the band at {vin[index]:g} V, next to the reference")
            fraction = (tolerance - abs(error[previous])) / (abs(error[index]) - abs(error[previous]))
            edge = vin[previous] + fraction * (vin[index] - vin[previous])
            return float(np.interp(edge, vin, vout))
        previous = index
    raise ValueError(
        f"gain stays within {tolerance * 100:g}% of nominal up to the sweep's end at {vin[previous]:g} V"
    )


def swing(vin, vout, reference, tolerance=0.01, window=0.01):
    """Output range about `reference` over which the incremental gain stays within `tolerance` of its value there.

    Returns the top and bottom output voltages of that range and the nominal
    gain, the incremental gain at the reference input. Each edge is taken where
    the gain first leaves the band, walking out from the reference, so the
    range is the one contiguous band that holds the reference.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    gain = incremental_gain(vin, vout, window)
    if not vin[0] < reference < vin[-1]:
        raise ValueError(f"reference {reference:g} V lies outside the sweep ({vin[0]:g} V to {vin[-1]:g} V)")

    nominal = float(np.interp(reference, vin, gain))
    if abs(nominal) < 1e-3:
        raise ValueError(f"no gain at the reference ({nominal:.3g})")
    error = gain / nominal - 1

    above = np.searchsorted(vin, reference, side="left")
    upper = _edge(vin, vout, error, tolerance, range(above, vin.size))
    lower = _edge(vin, vout, error, tolerance, range(above - 1, -1, -1))
    return max(upper, lower), min(upper, lower), nominal


def measure(file, ref, traces, names, tolerance, window):
    reference = read_print(signoff_path(ref), ["reference"])["reference"]
    vin, columns = read_wrdata(signoff_path(file), traces, single_scale=True, header=True)
    figures = {}
    for trace, name in zip(traces, names):
        high, low, nominal = swing(vin, columns[trace], reference, tolerance, window)
        figures[f"swing_high_{name}_v"] = high
        figures[f"swing_low_{name}_v"] = low
        figures[f"gain_{name}"] = nominal
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zinda.post_swing")
    parser.add_argument("--file", default="swing.txt", help="data file in SIGNOFF_DIR")
    parser.add_argument("--ref", default="swing_ref.txt", help="file in SIGNOFF_DIR from ngspice print, with reference")
    parser.add_argument("--trace", action="append", required=True, help="output column, repeatable")
    parser.add_argument("--name", action="append", required=True, help="load name per trace, as in swing_high_NAME_v")
    parser.add_argument("--tolerance", type=positive, default=0.01, help="band as a fraction of the nominal gain")
    parser.add_argument("--window", type=positive, default=0.01, help="input span of each slope fit in V")
    args = parser.parse_args(argv)

    if len(args.name) != len(args.trace):
        parser.error(f"{len(args.trace)} --trace but {len(args.name)} --name")
    if len(set(args.name)) != len(args.name):
        parser.error("--name given twice with the same load")

    return report(
        "post_swing", lambda: measure(args.file, args.ref, args.trace, args.name, args.tolerance, args.window)
    )


if __name__ == "__main__":
    sys.exit(main())
