import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zinda.measure import gain_error_pct, settle_time, thd_pct, tone
from zinda.waveform import WaveformError, read_print, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

FREQUENCY = 1e5
PERIOD = 1.0 / FREQUENCY


# HELPERS

def uneven_time(stop, step, start=0.0, seed=1):
    """Time points from start to stop with steps spread between 0.2 and 1.8 times step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.8, size=int(2 * (stop - start) / step) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_wrdata(path, time, columns):
    """Write columns as ngspice does with wr_singlescale, wr_vecnames and numdgt=12."""
    lines = [" " + " ".join(f"{name:<19}" for name in ["time", *columns])]
    for row in np.column_stack([time, *columns.values()]):
        lines.append(" ".join(f"{value: .12e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def run_post(module, folder, *arguments):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", module, *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def sine(time, amplitude, phase_deg=0.0, order=1, delay=0.0):
    return amplitude * np.sin(2 * np.pi * order * FREQUENCY * (time - delay) + np.radians(phase_deg))


# WRDATA READER

@pytest.mark.parametrize("name", ["single.txt", "single_names.txt", "pairs.txt", "pairs_names.txt"])
def test_reader_layouts_agree(name):
    reference_time, reference = read_wrdata(CASES / "single_names.txt", ["v(in)", "v(out)"])
    time, traces = read_wrdata(CASES / name, ["v(in)", "v(out)"])
    assert time.size == 29
    assert np.array_equal(time, reference_time)
    assert np.array_equal(traces["v(in)"], reference["v(in)"])
    assert np.array_equal(traces["v(out)"], reference["v(out)"])
    assert traces["v(out)"][-1] == pytest.approx(2.084196913892e-01, abs=1e-15)


def test_reader_names_ignore_case():
    _, traces = read_wrdata(CASES / "single_names.txt", ["V(IN)", "V(OUT)"], single_scale=True, header=True)
    assert set(traces) == {"V(IN)", "V(OUT)"}


@pytest.mark.parametrize(
    "name, names, options",
    [
        ("single.txt", ["v(in)", "v(out)"], {"header": True}),
        ("single_names.txt", ["v(in)", "v(out)"], {"header": False}),
        ("pairs_names.txt", ["v(in)", "v(out)"], {"single_scale": True}),
        ("single_names.txt", ["v(in)", "v(out)"], {"single_scale": False}),
        ("single_names.txt", ["v(out)"], {}),
        ("single_names.txt", ["v(in)", "v(out)", "i(vref)"], {}),
        ("single_names.txt", ["v(in)", "v(x)"], {}),
        ("single_names.txt", ["v(out)", "v(in)"], {}),
    ],
)
def test_reader_rejects_other_layout(name, names, options):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name, names, **options)


def _replace_token(text, line, column, token):
    lines = text.splitlines()
    tokens = lines[line].split()
    tokens[column] = token
    lines[line] = " ".join(tokens)
    return "\n".join(lines) + "\n"


def _drop_token(text, line):
    lines = text.splitlines()
    lines[line] = " ".join(lines[line].split()[:-1])
    return "\n".join(lines) + "\n"


def _add_token(text, line):
    lines = text.splitlines()
    lines[line] += " 1.0"
    return "\n".join(lines) + "\n"


def _swap_lines(text, first, second):
    lines = text.splitlines()
    lines[first], lines[second] = lines[second], lines[first]
    return "\n".join(lines) + "\n"


SINGLE = (CASES / "single_names.txt").read_text()
PAIRS = (CASES / "pairs_names.txt").read_text()

BROKEN = {
    "non_numeric": (SINGLE, lambda text: _replace_token(text, 5, 2, "abc")),
    "simulator_message": (SINGLE, lambda text: text + "Error: simulation interrupted\n"),
    "ragged": (SINGLE, lambda text: _drop_token(text, 7)),
    "extra_column": (SINGLE, lambda text: _add_token(text, 4)),
    "backwards": (SINGLE, lambda text: _swap_lines(text, 10, 11)),
    "not_a_number": (SINGLE, lambda text: _replace_token(text, 12, 1, "nan")),
    "infinite": (SINGLE, lambda text: _replace_token(text, 12, 2, "-inf")),
    "empty": (SINGLE, lambda text: ""),
    "blank_lines": (SINGLE, lambda text: "\n \n\n"),
    "header_only": (SINGLE, lambda text: text.splitlines()[0] + "\n"),
    "pair_scales_differ": (PAIRS, lambda text: _replace_token(text, 9, 2, "1.0e-08")),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_reader_rejects_broken_file(tmp_path, case):
    original, change = BROKEN[case]
    path = tmp_path / "broken.txt"
    path.write_text(change(original))
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(in)", "v(out)"])


def test_reader_rejects_binary_file(tmp_path):
    path = tmp_path / "broken.txt"
    path.write_bytes(b"\xff\xfe\x00\x81" * 20)
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(in)", "v(out)"])


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


# PRINT READER

def test_print_reader_reads_ngspice_output():
    values = read_print(CASES / "settle_ref.txt", ["start", "final_settle_us"])
    assert values["start"] == 1e-6
    assert values["final_settle_us"] == pytest.approx(2.084196913892e-01, abs=1e-15)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "start = 1e-6\n",
        "start = 1e-6\nfinal_settle_us = abc\n",
        "start = 1e-6\nfinal_settle_us 0.5\n",
        "start = 1e-6\nstart = 2e-6\nfinal_settle_us = 0.5\n",
        "start = 1e-6\nfinal_settle_us = nan\n",
        "Index   time   v(out)\n0   0.0   0.5\n",
    ],
)
def test_print_reader_rejects_broken_file(tmp_path, text):
    path = tmp_path / "settle_ref.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_print(path, ["start", "final_settle_us"])


def test_print_reader_rejects_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_print(tmp_path / "settle_ref.txt", ["start"])


# TONE

def test_tone_fundamental_on_uneven_steps():
    time = uneven_time(3.3e-6 + 7 * PERIOD, PERIOD / 200, start=3.3e-6)
    signal = 0.5 + sine(time, 0.2, phase_deg=40.0)
    amplitudes = tone(time, signal, FREQUENCY, 5)

    assert abs(amplitudes[1]) == pytest.approx(0.2, rel=1e-4)
    assert np.degrees(np.angle(amplitudes[1])) == pytest.approx(40.0 - 90.0, abs=1e-3)
    assert amplitudes[0].real == pytest.approx(0.5, abs=1e-6)
    assert np.max(np.abs(amplitudes[2:])) < 1e-6


def test_tone_harmonics_amplitude_and_phase():
    time = uneven_time(6 * PERIOD, PERIOD / 300, seed=2)
    signal = sine(time, 0.2) + sine(time, 0.004, phase_deg=30.0, order=2) + sine(time, 0.001, order=7)
    amplitudes = tone(time, signal, FREQUENCY, 5)

    assert abs(amplitudes[2]) == pytest.approx(0.004, rel=1e-4)
    assert np.degrees(np.angle(amplitudes[2])) == pytest.approx(30.0 - 90.0, abs=1e-2)
    assert abs(amplitudes[7]) == pytest.approx(0.001, rel=1e-3)
    assert abs(amplitudes[3]) < 1e-7


def test_tone_survives_repeated_time_points():
    time = uneven_time(6 * PERIOD, PERIOD / 200, seed=3)
    time = np.sort(np.concatenate((time, time[100:900:50])))
    amplitudes = tone(time, sine(time, 0.2), FREQUENCY, 5)
    assert abs(amplitudes[1]) == pytest.approx(0.2, rel=1e-4)


def test_tone_rejects_short_record():
    time = uneven_time(4.5 * PERIOD, PERIOD / 200)
    with pytest.raises(ValueError, match="periods"):
        tone(time, sine(time, 0.2), FREQUENCY, 5)


def test_tone_accepts_record_of_exact_length():
    time = np.linspace(0.0, 5 * PERIOD, 2001)
    assert abs(tone(time, sine(time, 0.2), FREQUENCY, 5)[1]) == pytest.approx(0.2, rel=1e-6)


def test_tone_rejects_coarse_record():
    time = np.linspace(0.0, 6 * PERIOD, 61)
    with pytest.raises(ValueError, match="samples"):
        tone(time, sine(time, 0.2), FREQUENCY, 5)


# THD

def test_thd_of_known_harmonics():
    time = uneven_time(6 * PERIOD, PERIOD / 250, seed=4)
    signal = 0.6 + sine(time, 0.2) + sine(time, 0.002, phase_deg=70.0, order=2) + sine(time, 0.001, order=3)
    expected = 100 * math.sqrt(0.002**2 + 0.001**2) / 0.2
    assert thd_pct(time, signal, FREQUENCY, 5) == pytest.approx(expected, rel=1e-4)


def test_thd_of_pure_sine_is_small():
    time = uneven_time(6 * PERIOD, PERIOD / 250, seed=5)
    assert thd_pct(time, sine(time, 0.2), FREQUENCY, 5) < 1e-5


# GAIN ERROR

@pytest.mark.parametrize("gain, expected", [(1.02, 2.0), (0.98, -2.0), (1.0, 0.0)])
def test_gain_error_sign(gain, expected):
    time = uneven_time(6 * PERIOD, PERIOD / 200, seed=6)
    vin = 0.5 + sine(time, 0.2)
    vout = 0.5 - gain * sine(time, 0.2)
    error, phase = gain_error_pct(time, vin, vout, FREQUENCY, 5)
    assert error == pytest.approx(expected, abs=1e-4)
    assert abs(phase) == pytest.approx(180.0, abs=1e-6)


def test_gain_error_against_positive_nominal():
    time = uneven_time(6 * PERIOD, PERIOD / 200, seed=7)
    vin = sine(time, 0.2)
    error, phase = gain_error_pct(time, vin, 0.97 * vin, FREQUENCY, 5, nominal=1.0)
    assert error == pytest.approx(-3.0, abs=1e-4)
    assert phase == pytest.approx(0.0, abs=1e-6)


def test_gain_phase_of_delayed_inverted_output():
    delay = 50e-9
    time = uneven_time(6 * PERIOD, PERIOD / 400, seed=8)
    vin = 0.5 + sine(time, 0.2)
    vout = 0.5 - sine(time, 0.2, delay=delay)
    error, phase = gain_error_pct(time, vin, vout, FREQUENCY, 5)
    assert error == pytest.approx(0.0, abs=1e-4)
    assert phase == pytest.approx(180.0 - 360.0 * FREQUENCY * delay, abs=1e-3)


def test_gain_error_rejects_missing_input():
    time = uneven_time(6 * PERIOD, PERIOD / 200)
    with pytest.raises(ValueError, match="fundamental"):
        gain_error_pct(time, np.full(time.size, 0.5), sine(time, 0.2), FREQUENCY, 5)


def test_thd_rejects_missing_fundamental():
    time = uneven_time(6 * PERIOD, PERIOD / 200)
    with pytest.raises(ValueError, match="fundamental"):
        thd_pct(time, 0.5 + 1e-12 * sine(time, 1.0), FREQUENCY, 5)


# SETTLE TIME

def exponential_step(time, initial, final, start, tau):
    elapsed = np.clip(time - start, 0.0, None)
    return final + (initial - final) * np.exp(-elapsed / tau)


@pytest.mark.parametrize("initial, final", [(0.2, 0.5), (0.5, 0.2), (-0.1, -0.4)])
def test_settle_of_exponential(initial, final):
    tau, start = 1e-6, 5e-6
    time = uneven_time(30e-6, 10e-9, seed=9)
    record = exponential_step(time, initial, final, start, tau)
    expected = tau * math.log(abs(final - initial) / (0.01 * abs(final)))
    assert settle_time(time, record, final, start) == pytest.approx(expected, rel=1e-4)


def test_settle_takes_last_entry_after_overshoot():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 20.0]) * 1e-6
    record = np.array([0.0, 0.0, 1.0, 1.05, 1.0, 1.0, 1.0])
    assert settle_time(time, record, 1.0, 1e-6) == pytest.approx(2.8e-6, rel=1e-9)


def test_settle_takes_last_entry_of_ringing():
    tau, start = 2e-6, 1e-6
    time = uneven_time(40e-6, 5e-9, seed=10)
    elapsed = np.clip(time - start, 0.0, None)
    record = 1.0 - np.exp(-elapsed / tau) * np.cos(2 * np.pi * 1e6 * elapsed)

    # reference from a dense uniform grid
    fine = np.arange(0.0, 40e-6, 0.05e-9)
    ringing = 1.0 - np.exp(-fine / tau) * np.cos(2 * np.pi * 1e6 * fine)
    expected = fine[np.flatnonzero(np.abs(ringing - 1.0) > 0.01)[-1]]

    assert expected > tau * math.log(100) - 0.5e-6
    assert settle_time(time, record, 1.0, start) == pytest.approx(expected, abs=0.5e-9)


def test_settle_inside_band_from_start_is_zero():
    time = uneven_time(10e-6, 10e-9)
    record = 0.5 + 0.001 * np.sin(2 * np.pi * 1e6 * time)
    assert settle_time(time, record, 0.5, 1e-6) == 0.0


def test_settle_ignores_record_before_start():
    time = uneven_time(10e-6, 10e-9)
    record = np.where(time < 2e-6, 0.0, 0.5)
    assert settle_time(time, record, 0.5, 3e-6) == 0.0


def test_settle_rejects_record_that_never_settles():
    tau, start = 20e-6, 1e-6
    time = uneven_time(30e-6, 10e-9)
    with pytest.raises(ValueError, match="outside the band"):
        settle_time(time, exponential_step(time, 0.2, 0.5, start, tau), 0.5, start)


def test_settle_rejects_record_ending_in_ringing():
    time = uneven_time(30e-6, 10e-9)
    record = 0.5 + 0.02 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(ValueError):
        settle_time(time, record, 0.5, 1e-6)


def test_settle_rejects_record_too_short_after_settling():
    tau, start = 1e-6, 1e-6
    settle = tau * math.log(0.3 / (0.01 * 0.5))
    time = uneven_time(start + settle + 1e-6, 10e-9)
    record = exponential_step(time, 0.2, 0.5, start, tau)
    with pytest.raises(ValueError, match="after settling"):
        settle_time(time, record, 0.5, start)
    assert settle_time(time, record, 0.5, start, hold=0.5e-6) == pytest.approx(settle, rel=1e-4)


@pytest.mark.parametrize("start", [-1e-6, 10e-6, 12e-6])
def test_settle_rejects_start_outside_record(start):
    time = uneven_time(10e-6, 10e-9)
    with pytest.raises(ValueError, match="outside the record"):
        settle_time(time, np.full(time.size, 0.5), 0.5, start)


def test_settle_rejects_zero_final():
    time = uneven_time(10e-6, 10e-9)
    with pytest.raises(ValueError, match="empty"):
        settle_time(time, np.zeros(time.size), 0.0, 1e-6)


def test_settle_in_window_ignores_record_after_end():
    tau, start, end = 1e-6, 5e-6, 20e-6
    time = uneven_time(40e-6, 10e-9, seed=15)
    record = np.where(time < end + 1e-6, exponential_step(time, 0.2, 0.5, start, tau), 0.1)
    expected = tau * math.log(0.3 / (0.01 * 0.5))
    assert settle_time(time, record, 0.5, start, end=end) == pytest.approx(expected, rel=1e-4)


def test_settle_rejects_window_that_ends_before_settling():
    tau, start, end = 5e-6, 5e-6, 20e-6
    time = uneven_time(80e-6, 10e-9, seed=16)
    record = exponential_step(time, 0.2, 0.5, start, tau)
    assert settle_time(time, record, 0.5, start) == pytest.approx(tau * math.log(60), rel=1e-4)
    with pytest.raises(ValueError, match="window ending at 2e-05 s ends .* outside the band"):
        settle_time(time, record, 0.5, start, end=end)


def test_settle_rejects_window_too_short_after_settling():
    tau, start = 1e-6, 5e-6
    settle = tau * math.log(0.3 / (0.01 * 0.5))
    time = uneven_time(40e-6, 10e-9, seed=17)
    record = exponential_step(time, 0.2, 0.5, start, tau)
    with pytest.raises(ValueError, match="after settling"):
        settle_time(time, record, 0.5, start, end=start + settle + 1e-6)


@pytest.mark.parametrize("end", [1e-6, 3e-6, 12e-6])
def test_settle_rejects_end_outside_record(end):
    time = uneven_time(10e-6, 10e-9)
    with pytest.raises(ValueError, match="end .* outside the record"):
        settle_time(time, np.full(time.size, 0.5), 0.5, 3e-6, end=end)


# POST_INVERTING

def write_inverting(folder, gain=1.005, delay=20e-9, second=0.001, name="inverting.txt"):
    time = uneven_time(8 * PERIOD, PERIOD / 500, seed=11)
    vin = 0.5 + sine(time, 0.2)
    vout = 0.5 - sine(time, gain * 0.2, delay=delay) + sine(time, second, order=2)
    write_wrdata(folder / name, time, {"v(in)": vin, "v(out)": vout})


def test_post_inverting_prints_figures(tmp_path):
    write_inverting(tmp_path)
    result = run_post("zinda.post_inverting", tmp_path, "--frequency", "1e5", "--periods", "5")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["gain_err_pct", "gain_phase_deg", "thd_pct"]
    assert printed["gain_err_pct"] == pytest.approx(0.5, abs=1e-4)
    assert printed["gain_phase_deg"] == pytest.approx(180.0 - 360.0 * FREQUENCY * 20e-9, abs=1e-3)
    assert printed["thd_pct"] == pytest.approx(100 * 0.001 / (1.005 * 0.2), rel=1e-4)


def test_post_inverting_prints_magnitude_of_low_gain(tmp_path):
    write_inverting(tmp_path, gain=0.99)
    result = run_post("zinda.post_inverting", tmp_path, "--frequency", "1e5", "--periods", "5")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_err_pct"] == pytest.approx(1.0, abs=1e-4)


def test_post_inverting_reads_named_file(tmp_path):
    write_inverting(tmp_path, name="inverting_slow.txt")
    result = run_post(
        "zinda.post_inverting", tmp_path, "--file", "inverting_slow.txt", "--frequency", "1e5", "--periods", "5"
    )
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_err_pct"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("case", ["non_numeric", "ragged", "empty", "backwards", "simulator_message"])
def test_post_inverting_fails_on_broken_file(tmp_path, case):
    write_inverting(tmp_path)
    path = tmp_path / "inverting.txt"
    path.write_text(BROKEN[case][1](path.read_text()))
    result = run_post("zinda.post_inverting", tmp_path, "--frequency", "1e5", "--periods", "5")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "inverting.txt" in result.stderr


def test_post_inverting_fails_on_pair_layout(tmp_path):
    (tmp_path / "inverting.txt").write_text((CASES / "pairs_names.txt").read_text())
    result = run_post("zinda.post_inverting", tmp_path, "--frequency", "1e5", "--periods", "5")
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_inverting_fails_on_short_record(tmp_path):
    write_inverting(tmp_path)
    result = run_post("zinda.post_inverting", tmp_path, "--frequency", "1e5", "--periods", "9")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "periods" in result.stderr


def test_post_inverting_fails_on_missing_file(tmp_path):
    result = run_post("zinda.post_inverting", tmp_path, "--frequency", "1e5", "--periods", "5")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_post_inverting_fails_without_run_folder(tmp_path):
    result = run_post("zinda.post_inverting", None, "--frequency", "1e5", "--periods", "5")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize(
    "arguments",
    [
        [],
        ["--frequency", "1e5"],
        ["--frequency", "0", "--periods", "5"],
        ["--frequency", "1e5", "--periods", "0"],
        ["--frequency", "1e5", "--periods", "2.5"],
    ],
)
def test_post_inverting_fails_on_bad_arguments(tmp_path, arguments):
    write_inverting(tmp_path)
    result = run_post("zinda.post_inverting", tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""


# POST_SETTLE

def write_powerup(folder, tau_out=1e-6, tau_ref=0.5e-6, start=5e-6):
    time = uneven_time(30e-6, 10e-9, seed=12)
    write_wrdata(
        folder / "powerup.txt",
        time,
        {
            "v(out)": exponential_step(time, 0.0, 0.5, start, tau_out),
            "i(vref)": exponential_step(time, 0.0, -2e-6, start, tau_ref),
        },
    )
    (folder / "settle_ref.txt").write_text(
        f"start = {start:.12e}\nfinal_settle_us = {0.5:.12e}\nfinal_ref_settle_us = {-2e-6:.12e}\n"
    )


def test_post_settle_with_reference_file(tmp_path):
    write_powerup(tmp_path)
    result = run_post(
        "zinda.post_settle", tmp_path, "--file", "powerup.txt", "--ref", "settle_ref.txt",
        "--trace", "v(out)", "--name", "settle_us", "--trace", "i(vref)", "--name", "ref_settle_us",
    )
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["settle_us", "ref_settle_us"]
    assert printed["settle_us"] == pytest.approx(math.log(100), rel=1e-4)
    assert printed["ref_settle_us"] == pytest.approx(0.5 * math.log(100), rel=1e-4)


def test_post_settle_with_arguments(tmp_path):
    time = uneven_time(30e-6, 10e-9, seed=13)
    write_wrdata(tmp_path / "wake.txt", time, {"v(out)": exponential_step(time, 0.0, 0.5, 2e-6, 1e-6)})
    result = run_post("zinda.post_settle", tmp_path, "--file", "wake.txt", "--start", "2e-6", "--final", "0.5")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"settle_us": pytest.approx(math.log(100), rel=1e-4)}


def test_post_settle_reads_ngspice_reference(tmp_path):
    time = uneven_time(30e-6, 10e-9, seed=14)
    final = read_print(CASES / "settle_ref.txt", ["final_settle_us"])["final_settle_us"]
    write_wrdata(tmp_path / "wake.txt", time, {"v(out)": exponential_step(time, 0.0, final, 1e-6, 1e-6)})
    (tmp_path / "settle_ref.txt").write_text((CASES / "settle_ref.txt").read_text())
    result = run_post("zinda.post_settle", tmp_path, "--file", "wake.txt", "--ref", "settle_ref.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_us"] == pytest.approx(math.log(100), rel=1e-4)


@pytest.mark.parametrize(
    "reference",
    [
        "start = 5e-6\nfinal_settle_us = 0.5\nfinal_ref_settle_us = oops\n",
        "start = 5e-6\nfinal_settle_us = 0.5\n",
        "",
    ],
)
def test_post_settle_fails_on_broken_reference(tmp_path, reference):
    write_powerup(tmp_path)
    (tmp_path / "settle_ref.txt").write_text(reference)
    result = run_post(
        "zinda.post_settle", tmp_path, "--file", "powerup.txt", "--ref", "settle_ref.txt",
        "--trace", "v(out)", "--name", "settle_us", "--trace", "i(vref)", "--name", "ref_settle_us",
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "settle_ref.txt" in result.stderr


@pytest.mark.parametrize("case", ["non_numeric", "ragged", "empty", "not_a_number"])
def test_post_settle_fails_on_broken_file(tmp_path, case):
    write_powerup(tmp_path)
    path = tmp_path / "powerup.txt"
    path.write_text(BROKEN[case][1](path.read_text()))
    result = run_post(
        "zinda.post_settle", tmp_path, "--file", "powerup.txt", "--ref", "settle_ref.txt",
        "--trace", "v(out)", "--name", "settle_us", "--trace", "i(vref)", "--name", "ref_settle_us",
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "powerup.txt" in result.stderr


def test_post_settle_fails_on_unknown_trace(tmp_path):
    write_powerup(tmp_path)
    result = run_post("zinda.post_settle", tmp_path, "--file", "powerup.txt", "--ref", "settle_ref.txt")
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_settle_fails_when_not_settled(tmp_path):
    write_powerup(tmp_path, tau_ref=20e-6)
    result = run_post(
        "zinda.post_settle", tmp_path, "--file", "powerup.txt", "--ref", "settle_ref.txt",
        "--trace", "v(out)", "--name", "settle_us", "--trace", "i(vref)", "--name", "ref_settle_us",
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "outside the band" in result.stderr


def write_cmstep(folder, tau_up=1e-6, tau_down=2e-6, up=5e-6, down=65e-6):
    """Follower record stepped from the rest level to the top at `up` and back at `down`, like the cmstep bench."""
    reference = read_print(
        CASES / "settle_ref_windows.txt", ["final_settle_us", "final_settle_down_us"]
    )
    top, rest = reference["final_settle_us"], reference["final_settle_down_us"]
    time = uneven_time(125e-6, 10e-9, seed=18)
    rising = exponential_step(time, rest, top, up, tau_up)
    falling = exponential_step(time, np.interp(down, time, rising), rest, down, tau_down)
    write_wrdata(folder / "cmstep.txt", time, {"v(out)": np.where(time < down, rising, falling)})
    (folder / "settle_ref.txt").write_text((CASES / "settle_ref_windows.txt").read_text())
    return top, rest


CMSTEP = [
    "--file", "cmstep.txt", "--ref", "settle_ref.txt",
    "--trace", "v(out)", "--name", "settle_us", "--trace", "v(out)", "--name", "settle_down_us",
]


def test_post_settle_two_windows_on_one_trace(tmp_path):
    top, rest = write_cmstep(tmp_path)
    result = run_post("zinda.post_settle", tmp_path, *CMSTEP)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["settle_us", "settle_down_us"]
    assert printed["settle_us"] == pytest.approx(math.log((top - rest) / (0.01 * top)), rel=1e-3)
    assert printed["settle_down_us"] == pytest.approx(2 * math.log((top - rest) / (0.01 * rest)), rel=1e-3)


@pytest.mark.parametrize("slow, name", [({"tau_down": 20e-6}, "settle_down_us"), ({"tau_up": 20e-6}, "settle_us")])
def test_post_settle_fails_when_a_window_does_not_settle(tmp_path, slow, name):
    write_cmstep(tmp_path, **slow)
    result = run_post("zinda.post_settle", tmp_path, *CMSTEP)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{name}: " in result.stderr


@pytest.mark.parametrize(
    "change",
    [
        lambda text: text.replace("end_settle_us = 6.5", "end_settle_us = x6.5"),
        lambda text: text.replace("start_settle_down_us =", "start_settle_down_us"),
        lambda text: text.replace("end_settle_us", "end_settle_up_us"),
        lambda text: text + "end_settle_us = 7e-05\n",
        lambda text: text.replace("start = 5.000000000000e-06\n", ""),
        lambda text: text.replace("final_settle_down_us", "final_down_us"),
        lambda text: text.replace("end_settle_us = 6.500000000000e-05", "end_settle_us = 4e-06"),
        lambda text: text + "Error: print interrupted\n",
    ],
)
def test_post_settle_fails_on_garbled_windows(tmp_path, change):
    write_cmstep(tmp_path)
    path = tmp_path / "settle_ref.txt"
    path.write_text(change(path.read_text()))
    result = run_post("zinda.post_settle", tmp_path, *CMSTEP)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_settle_fails_on_missing_file(tmp_path):
    result = run_post("zinda.post_settle", tmp_path, "--file", "wake.txt", "--start", "1e-6", "--final", "0.5")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


@pytest.mark.parametrize(
    "arguments",
    [
        ["--file", "powerup.txt"],
        ["--file", "powerup.txt", "--start", "5e-6"],
        ["--file", "powerup.txt", "--ref", "settle_ref.txt", "--start", "5e-6"],
        ["--file", "powerup.txt", "--ref", "settle_ref.txt", "--trace", "v(out)", "--trace", "i(vref)"],
        ["--file", "powerup.txt", "--start", "5e-6", "--final", "0.5", "--band", "0"],
    ],
)
def test_post_settle_fails_on_bad_arguments(tmp_path, arguments):
    write_powerup(tmp_path)
    result = run_post("zinda.post_settle", tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
