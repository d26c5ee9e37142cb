"""Draw the loop gain, the wake-up record, the rejection curves and the input noise of a signoff run into small PNG files."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from zinda.waveform import WaveformError, read_print, read_wrdata


def plot_loop(run, out):
    frequency, data = read_wrdata(run / "openloop" / "tt" / "openloop.txt", ["mag", "phase"])
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.semilogx(frequency, data["mag"])
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    lower.semilogx(frequency, data["phase"])
    lower.axhline(-180, color="grey", linewidth=0.5)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_title("Follower loop gain, tt, core extracted")
    figure.tight_layout()
    figure.savefig(out / "openloop_tt.png")
    plt.close(figure)


def plot_wake(run, out):
    folder = run / "wake" / "tt"
    time, data = read_wrdata(folder / "wake.txt", ["v(out)"])
    reference = read_print(folder / "settle_ref.txt", ["start", "final_settle_us"])
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(time * 1e6, data["v(out)"])
    final = reference["final_settle_us"]
    for level in (0.99 * final, 1.01 * final):
        axis.axhline(level, color="grey", linewidth=0.5)
    axis.axvline(reference["start"] * 1e6, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out (V)")
    axis.set_title("Wake-up as a follower at VDD-0.3 V, tt, core extracted")
    figure.tight_layout()
    figure.savefig(out / "wake_tt.png")
    plt.close(figure)


def plot_rejection(run, out):
    cmrr_frequency, cmrr = read_wrdata(run / "cmrr" / "tt" / "cmrr.txt", ["cmrr_db"], single_scale=True, header=True)
    psrr_frequency, psrr = read_wrdata(run / "psrr" / "tt" / "psrr.txt", ["rejection"], single_scale=True, header=True)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogx(cmrr_frequency, cmrr["cmrr_db"], label="CMRR")
    axis.semilogx(psrr_frequency, psrr["rejection"], "--", label="PSRR+")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend()
    axis.set_title("Rejection as a follower at VDD-0.3 V, tt, core extracted")
    figure.tight_layout()
    figure.savefig(out / "cmrr_psrr_tt.png")
    plt.close(figure)


def plot_noise(run, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, style in (("tt", "-"), ("slow_cold", "--"), ("fast_hot", ":")):
        frequency, data = read_wrdata(run / "noise" / corner / "noise.txt", ["vn"], single_scale=True, header=True)
        axis.loglog(frequency, data["vn"], style, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    axis.set_title("Input noise as a follower at VDD-0.3 V, core extracted")
    figure.tight_layout()
    figure.savefig(out / "noise.png")
    plt.close(figure)


FIGURES = {"loop": plot_loop, "wake": plot_wake, "rejection": plot_rejection, "noise": plot_noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/zinda/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--figure", choices=sorted(FIGURES), action="append", help="draw only these (default: all)")
    args = parser.parse_args(argv)

    try:
        for name in args.figure or FIGURES:
            FIGURES[name](args.run, args.out)
    except WaveformError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
