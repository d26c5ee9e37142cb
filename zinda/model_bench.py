import argparse
import json
import os
import sys

import numpy as np

from zinda import model
from zinda.blocks import TONE, SimulationError, environment, simulate
from zinda.measure import thd_pct, tone
from zinda.waveform import WaveformError

NOISE_FREQUENCY = 1e6  # Hz, where the model's noise is compared
AMPLITUDE = 0.2  # V peak, 400 mVpp
PERIODS = 5
FIT_BAND = (1e-3, 1e7)  # Hz, past twice the unity-gain frequency
NOISE_BAND = (10.0, 1e7)  # Hz
CURVE_ORDER = 7
SURFACE_ORDER = 7


def within(frequency, *arrays, band):
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(keep) < 10:
        raise ValueError(f"fewer than 10 points between {band[0]:g} and {band[1]:g} Hz")
    return (frequency[keep], *(array[keep] for array in arrays))


def loop_figures(frequency, response):
    """DC gain in dB, first unity-gain frequency in Hz and phase margin in degrees of a sampled response."""
    order = np.argsort(frequency)
    frequency, response = frequency[order], response[order]
    magnitude = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the response has no unity-gain crossing inside its range")
    k = below[0]
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    crossing = np.log10(frequency[k - 1]) + share * (np.log10(frequency[k]) - np.log10(frequency[k - 1]))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return magnitude[0], 10**crossing, 180 + phase_at


def responses(data):
    """H, x2 per input difference, and out and x2 per current into out, with the difference held at zero.

    The two AC runs of the inverting connection each move the input difference, so each response
    to the current is taken less the part that its own difference explains.
    """
    frequency, difference, out, x2, *_ = data["input_driven"]
    _, current_difference, current_out, current_x2, *_ = data["current_driven"]
    gain = out / difference
    drive = x2 / difference
    return (
        frequency,
        gain,
        drive,
        current_out - gain * current_difference,
        current_x2 - drive * current_difference,
    )


def stage2_responses(data):
    """o1 per input difference and per current into out, and out, x2 and o1 per current into x2.

    Each is taken with the difference held at zero, as in `responses`.
    """
    frequency, difference, _, _, o1 = data["input_driven"]
    _, current_difference, _, _, current_o1 = data["current_driven"]
    _, stage2_difference, stage2_out, stage2_x2, stage2_o1 = data["stage2_driven"]
    _, gain, drive, *_ = responses(data)
    first = o1 / difference
    return (
        frequency,
        first,
        current_o1 - first * current_difference,
        stage2_out - gain * stage2_difference,
        stage2_x2 - drive * stage2_difference,
        stage2_o1 - first * stage2_difference,
    )


def build(data):
    """The model of one corner, fitted to its block simulations."""
    frequency, gain, drive, per_current, drive_per_current = responses(data)

    def fit(response):
        return model.fit_transfer_order(*within(frequency, response, band=FIT_BAND))

    transfer = fit(gain)
    _, *stage2_paths = stage2_responses(data)
    paths = model.Paths(fit(drive), fit(per_current), fit(drive_per_current), *(fit(path) for path in stage2_paths))

    pair = model.fit_static(*model.branch_mean(*data["pair"]), 0.0, order=CURVE_ORDER)
    stage2 = model.fit_static(*data["stage2"], 0.0, order=CURVE_ORDER)
    output = model.fit_surface(*data["output"], order=SURFACE_ORDER)

    noise = model.fit_noise(*within(*data["input_noise"], band=NOISE_BAND), gate=True)
    point = data["point"]
    return model.Buffer(
        transfer=transfer,
        pair=pair,
        output=output,
        stage2=stage2,
        paths=paths,
        noise=noise,
        offset=point["op_out"] - point["op_inp"],
        offset_sigma=float(np.std(data["offsets"], ddof=1)),
    )


def figures(data, buffer):
    frequency, gain, *_ = responses(data)
    dc_gain, ugbw, phase_margin = loop_figures(*within(frequency, gain, band=FIT_BAND))
    model_dc_gain = buffer.dc_gain_db()
    model_ugbw = buffer.unity_gain_hz()
    model_phase_margin = buffer.phase_margin_deg()

    noise_frequency, buffer_noise = data["buffer_noise"]
    transistors = float(np.interp(np.log10(NOISE_FREQUENCY), np.log10(noise_frequency), buffer_noise))
    predicted = float(buffer.noise.density(NOISE_FREQUENCY))

    time, vin, vout = data["inverting"]
    model_thd = buffer.thd_pct(AMPLITUDE, TONE, "inverting")
    transistor_thd = thd_pct(time, vout, TONE, PERIODS)
    # The non-dominant pair is the first above the unity-gain frequency. A fit that holds the output
    # poles as real ones has none, and then the two figures are not printed.
    pairs = [(natural, quality) for natural, quality in buffer.transfer.complex_pairs() if natural > ugbw]
    pair = {"model_pair_mhz": 1e-6 * pairs[0][0], "model_pair_q": pairs[0][1]} if pairs else {}
    return {
        "noise_err_pct": 100 * abs(predicted - transistors) / transistors,
        "model_vn_1mhz_nv": 1e9 * predicted,
        "vn_1mhz_nv": 1e9 * transistors,
        "model_vn_white_nv": 1e9 * np.sqrt(buffer.noise.white),
        "model_flicker_corner_khz": 1e-3 * buffer.noise.corner,
        "thd_pct": model_thd,
        "transistor_thd_pct": transistor_thd,
        "thd_ratio": model_thd / transistor_thd,
        "model_dc_gain_db": model_dc_gain,
        "dc_gain_db": dc_gain,
        "model_ugbw_mhz": 1e-6 * model_ugbw,
        "ugbw_mhz": 1e-6 * ugbw,
        "model_pm_deg": model_phase_margin,
        "pm_deg": phase_margin,
        **pair,
        "vos_mv": 1e3 * buffer.offset,
        "vos_sigma_mv": 1e3 * buffer.offset_sigma,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zinda.model_bench")
    parser.parse_args(argv)
    try:
        folder, header, netlist = environment()
        data = simulate(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]))
        buffer = build(data)
        results = figures(data, buffer)
        for name, value in results.items():
            if not np.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except (SimulationError, WaveformError, ValueError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # RECORD FOR THE PLOTS
    summary = {"figures": results, "model": buffer.to_dict()}
    (folder / "model.json").write_text(json.dumps(summary, indent=2) + "\n")
    frequency, gain, *_ = responses(data)
    np.savez(
        folder / "model_curves.npz",
        open_loop_frequency=frequency,
        open_loop=gain,
        buffer_noise_frequency=data["buffer_noise"][0],
        buffer_noise=data["buffer_noise"][1],
        input_noise_frequency=data["input_noise"][0],
        input_noise=data["input_noise"][1],
        model_open_loop=buffer.transfer.response(frequency),
        model_noise=buffer.noise.density(data["input_noise"][0]),
        model_harmonics=model.harmonics(buffer, AMPLITUDE, TONE, "inverting"),
        transistor_harmonics=tone(*data["inverting"][0::2], TONE, PERIODS),
    )

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
