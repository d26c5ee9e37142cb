"""Settle times from a wrdata file in $SIGNOFF_DIR with wr_singlescale and wr_vecnames set, holding time then each --trace in order."""

import argparse
import sys

from zinda.measure import settle_time
from zinda.post import positive, report
from zinda.waveform import WaveformError, read_print_all, read_wrdata, signoff_path


def read_windows(path, names):
    """Start, final value and end of each figure's window from a reference file.

    The file holds final_NAME for every figure, start_NAME or else a common
    start, and may hold end_NAME. Any other name is an error, so that a
    misspelt window is not read as the whole record.
    """
    values = read_print_all(path)
    known = {"start"} | {f"{part}_{name}".lower() for name in names for part in ("start", "final", "end")}
    unknown = sorted(set(values) - known)
    if unknown:
        raise WaveformError(f"{path}: unknown {' '.join(unknown)}")

    windows = []
    for name in names:
        start = values.get(f"start_{name}".lower(), values.get("start"))
        final = values.get(f"final_{name}".lower())
        if start is None or final is None:
            raise WaveformError(f"{path}: missing {'start' if start is None else 'final'} of {name}")
        windows.append((start, final, values.get(f"end_{name}".lower())))
    return windows


def measure(file, traces, names, windows, band, hold):
    time, columns = read_wrdata(signoff_path(file), list(dict.fromkeys(traces)), single_scale=True, header=True)
    figures = {}
    for trace, name, (start, final, end) in zip(traces, names, windows):
        try:
            seconds = settle_time(time, columns[trace], final, start, band_fraction=band, hold=hold, end=end)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        figures[name] = seconds * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zinda.post_settle")
    parser.add_argument("--file", required=True, help="data file in SIGNOFF_DIR")
    parser.add_argument("--trace", action="append", help="column to judge, repeatable (default v(out))")
    parser.add_argument("--name", action="append", help="figure name per trace, in us (default settle_us)")
    parser.add_argument(
        "--ref", help="file in SIGNOFF_DIR from ngspice print, with start or start_<name>, final_<name> and end_<name>"
    )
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
    if len({name.lower() for name in names}) != len(names):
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
            windows = [(args.start, final, None) for final in args.final]
        else:
            windows = read_windows(signoff_path(args.ref), names)
        return measure(args.file, traces, names, windows, args.band, args.hold)

    return report("post_settle", compute)


if __name__ == "__main__":
    sys.exit(main())
