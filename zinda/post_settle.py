"""Settle times from a wrdata file in $SIGNOFF_DIR with wr_singlescale and wr_vecnames set, holding time then each --trace in order."""

import argparse
import sys

from zinda.measure import settle_time
from zinda.post import positive, report
from zinda.waveform import read_print, read_wrdata, signoff_path


def measure(file, traces, names, finals, start, band, hold):
    time, columns = read_wrdata(signoff_path(file), traces, single_scale=True, header=True)
    figures = {}
    for trace, name, final in zip(traces, names, finals):
        seconds = settle_time(time, columns[trace], final, start, band_fraction=band, hold=hold)
        figures[name] = seconds * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zinda.post_settle")
    parser.add_argument("--file", required=True, help="data file in SIGNOFF_DIR")
    parser.add_argument("--trace", action="append", help="column to judge, repeatable (default v(out))")
    parser.add_argument("--name", action="append", help="figure name per trace, in us (default settle_us)")
    parser.add_argument("--ref", help="file in SIGNOFF_DIR from ngspice print, with start and final_<name>")
    parser.add_argument("--start", type=float, help="start of the settle time in s, without --ref")
    parser.add_argument("--final", type=float, action="append", help="final value per trace, without --ref")
    parser.add_argument("--band", type=positive, default=0.01, help="band as a fraction of |final| (default 0.01)")
    parser.add_argument(
        "--hold", type=positive, default=2e-6, help="record needed past the settle point in s (default 2e-6)"
    )
    args = parser.parse_args(argv)

    # ARGUMENT CHECKS
    traces = args.trace or ["v(out)"]
    names = args.name or ["settle_us"]
    if len(names) != len(traces):
        parser.error(f"{len(traces)} --trace but {len(names)} --name")
    if len(set(names)) != len(names):
        parser.error("--name given twice with the same figure")
    if args.ref is not None and (args.start is not None or args.final is not None):
        parser.error("--ref replaces --start and --final")
    if args.ref is None:
        if args.start is None:
            parser.error("--start or --ref is required")
        if args.final is None or len(args.final) != len(traces):
            parser.error(f"one --final per trace is required without --ref ({len(traces)} traces)")

    def compute():
        if args.ref is None:
            start, finals = args.start, args.final
        else:
            keys = ["start"] + [f"final_{name}" for name in names]
            reference = read_print(signoff_path(args.ref), keys)
            start, finals = reference["start"], [reference[key] for key in keys[1:]]
        return measure(args.file, traces, names, finals, start, args.band, args.hold)

    return report("post_settle", compute)


if __name__ == "__main__":
    sys.exit(main())
