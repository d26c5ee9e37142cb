"""Inverting bench figures from $SIGNOFF_DIR/inverting.txt, written by `wrdata inverting.txt v(in) v(out)` with wr_singlescale and wr_vecnames set."""

import argparse
import sys

from zinda.measure import gain_error_pct, thd_pct
from zinda.post import positive, report
from zinda.waveform import read_wrdata, signoff_path


def whole(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {text}")
    return value


def measure(file, frequency, periods):
    time, traces = read_wrdata(signoff_path(file), ["v(in)", "v(out)"], single_scale=True, header=True)
    error, phase = gain_error_pct(time, traces["v(in)"], traces["v(out)"], frequency, periods)
    return {
        "gain_err_pct": abs(error),
        "gain_phase_deg": phase,
        "thd_pct": thd_pct(time, traces["v(out)"], frequency, periods),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zinda.post_inverting")
    parser.add_argument("--file", default="inverting.txt", help="data file in SIGNOFF_DIR")
    parser.add_argument("--frequency", type=positive, required=True, help="tone frequency in Hz")
    parser.add_argument("--periods", type=whole, required=True, help="whole periods at the end of the record")
    args = parser.parse_args(argv)

    return report("post_inverting", lambda: measure(args.file, args.frequency, args.periods))


if __name__ == "__main__":
    sys.exit(main())
