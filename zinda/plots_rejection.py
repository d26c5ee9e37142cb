"""Draw the common-mode and supply rejection of the tt runs of the cmrr and psrr benches into a small PNG file."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from zinda.waveform import WaveformError, read_wrdata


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
    axis.set_title("Rejection as a follower at VDD-0.3 V into 33 pF, tt")
    figure.tight_layout()
    figure.savefig(out / "cmrr_psrr_tt.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/zinda/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    try:
        plot_rejection(args.run, args.out)
    except WaveformError as error:
        print(f"plots_rejection: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
