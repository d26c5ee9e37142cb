"""Draw the model against the transistors from one corner's model bench run into small PNG files."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def load(run):
    try:
        curves = np.load(run / "model_curves.npz")
        summary = json.loads((run / "model.json").read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{run}: {error}") from None
    return curves, summary


def plot_bode(curves, corner, out):
    frequency = curves["open_loop_frequency"]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    for response, label, style in (
        (curves["open_loop"], "transistors", "-"),
        (curves["model_open_loop"], "model", "--"),
    ):
        upper.semilogx(frequency, 20 * np.log10(np.abs(response)), style, label=label)
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))), style, label=label)
    upper.axhline(0, color="grey", linewidth=0.5)
    lower.axhline(-180, color="grey", linewidth=0.5)
    upper.set_ylabel("gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylim(-360, 45)
    upper.legend()
    upper.set_title(f"Open-loop gain in the inverting connection, {corner}, core extracted")
    figure.tight_layout()
    figure.savefig(out / f"model_bode_{corner}.png")
    plt.close(figure)


def plot_noise(curves, corner, out):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.loglog(curves["buffer_noise_frequency"], 1e9 * curves["buffer_noise"], label="buffer, transistors")
    axis.loglog(curves["input_noise_frequency"], 1e9 * curves["input_noise"], ":", label="input stage, transistors")
    axis.loglog(curves["input_noise_frequency"], 1e9 * curves["model_noise"], "--", label="model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend()
    axis.set_title(f"Input-referred noise, follower, {corner}, core extracted")
    figure.tight_layout()
    figure.savefig(out / f"model_noise_{corner}.png")
    plt.close(figure)


def plot_thd(curves, summary, corner, out):
    figures = summary["figures"]
    records = [(f"model, THD {figures['thd_pct']:.3g}%", curves["model_harmonics"])]
    if "transistor_harmonics" in curves:
        records.append((f"transistors, THD {figures['transistor_thd_pct']:.3g}%", curves["transistor_harmonics"]))
    levels = []
    for _, harmonics in records:
        amplitudes = np.abs(harmonics)[1:]
        levels.append(20 * np.log10(np.maximum(amplitudes, 1e-12 * amplitudes[0]) / amplitudes[0]))
    orders = np.arange(1, levels[0].size + 1)
    floor = 20 * np.floor(min(level.min() for level in levels) / 20)
    width = 0.8 / len(records)
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for index, ((label, _), level) in enumerate(zip(records, levels)):
        shift = (index - 0.5 * (len(records) - 1)) * width
        axis.bar(orders + shift, level - floor, width, bottom=floor, label=label)
    axis.set_xticks(orders)
    axis.set_xlabel("harmonic")
    axis.set_ylabel("dBc")
    axis.legend()
    axis.set_title(f"Harmonics at -1, 400 mVpp at 100 kHz, {corner}, core extracted")
    figure.tight_layout()
    figure.savefig(out / f"model_thd_{corner}.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="run folder of the model bench at one corner")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    try:
        curves, summary = load(args.run)
        corner = args.run.name
        plot_bode(curves, corner, args.out)
        plot_noise(curves, corner, args.out)
        plot_thd(curves, summary, corner, args.out)
    except (KeyError, ValueError) as error:
        print(f"model_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
