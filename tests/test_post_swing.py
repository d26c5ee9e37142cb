import numpy as np
import pytest

import test_measure
from test_measure import figures
from zinda.post_swing import incremental_gain, swing

REFERENCE = 0.5
TOLERANCE = 0.01


# HELPERS

def knee_curve(vin, gain, knee_low, knee_high, slope_low, slope_high):
    """Output of a stage whose gain falls off linearly beyond two knees about REFERENCE.

    Below REFERENCE - knee_low the gain is gain*(1 - slope_low*depth) and above
    REFERENCE + knee_high it is gain*(1 - slope_high*depth), where depth is the
    distance past the knee. The output is the exact integral, a quadratic in
    each outer part.
    """
    x = np.asarray(vin, dtype=float) - REFERENCE
    out = REFERENCE + gain * x
    high = x > knee_high
    depth = x[high] - knee_high
    out[high] = REFERENCE + gain * (knee_high + depth - slope_high * depth**2 / 2)
    low = x < -knee_low
    depth = -knee_low - x[low]
    out[low] = REFERENCE + gain * (-knee_low - depth + slope_low * depth**2 / 2)
    return out


def knee_edges(gain, knee_low, knee_high, slope_low, slope_high):
    """Outputs where the knee curve's gain is TOLERANCE below nominal, on the low and high input side."""
    depth_low = TOLERANCE / slope_low
    depth_high = TOLERANCE / slope_high
    at_low = REFERENCE + gain * (-knee_low - depth_low + slope_low * depth_low**2 / 2)
    at_high = REFERENCE + gain * (knee_high + depth_high - slope_high * depth_high**2 / 2)
    return at_low, at_high


def sweep():
    return np.round(np.arange(0.0, 1.0 + 0.5e-3, 1e-3), 9)


def write_sweep(folder, columns, reference=REFERENCE, name="swing.txt"):
    vin = sweep()
    lines = [" " + " ".join(f"{label:<19}" for label in ["v-sweep", *columns])]
    for row in np.column_stack([vin, *columns.values()]):
        lines.append(" ".join(f"{value: .12e}" for value in row) + " ")
    (folder / name).write_text("\n".join(lines) + "\n")
    (folder / "swing_ref.txt").write_text(f"reference = {reference:.12e}\n")


def run_post(folder, *arguments):
    return test_measure.run_post("zinda.post_swing", folder, *arguments)


TWO_LOADS = ["--trace", "v(out)", "--name", "33p", "--trace", "v(out_10k)", "--name", "10k"]


# INCREMENTAL GAIN

def test_gain_of_quadratic_is_exact():
    vin = sweep()
    vout = 0.2 + 0.7 * vin - 0.3 * vin**2
    gain = incremental_gain(vin, vout, 0.01)
    inner = slice(10, -10)
    assert np.allclose(gain[inner], 0.7 - 0.6 * vin[inner], atol=1e-9)


def test_gain_rejects_coarse_sweep():
    vin = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="samples within"):
        incremental_gain(vin, -vin, 0.01)


def test_gain_rejects_falling_sweep():
    vin = sweep()[::-1]
    with pytest.raises(ValueError, match="rise"):
        incremental_gain(vin, -vin, 0.01)


# SWING

@pytest.mark.parametrize(
    "knee_low, knee_high, slope_low, slope_high",
    [(0.2, 0.35, 0.25, 1.0), (0.35, 0.2, 1.0, 0.25)],
)
def test_inverting_edges(knee_low, knee_high, slope_low, slope_high):
    vin = sweep()
    gain = -0.98
    vout = knee_curve(vin, gain, knee_low, knee_high, slope_low, slope_high)
    at_low, at_high = knee_edges(gain, knee_low, knee_high, slope_low, slope_high)
    high, low, nominal = swing(vin, vout, REFERENCE)
    assert nominal == pytest.approx(gain, abs=1e-9)
    assert high == pytest.approx(at_low, abs=1e-6)
    assert low == pytest.approx(at_high, abs=1e-6)
    assert high > REFERENCE > low


def test_follower_edges():
    vin = sweep()
    vout = knee_curve(vin, 1.0, 0.3, 0.15, 1.0, 0.25)
    at_low, at_high = knee_edges(1.0, 0.3, 0.15, 1.0, 0.25)
    high, low, nominal = swing(vin, vout, REFERENCE)
    assert nominal == pytest.approx(1.0, abs=1e-9)
    assert high == pytest.approx(at_high, abs=1e-6)
    assert low == pytest.approx(at_low, abs=1e-6)


def test_band_is_relative_to_nominal_gain():
    # A gain 2% short of unity all the way must not count as outside a 1% band.
    vin = sweep()
    vout = knee_curve(vin, -0.98, 0.3, 0.3, 1.0, 1.0)
    high, low, _ = swing(vin, vout, REFERENCE)
    assert high - low == pytest.approx(0.98 * 2 * (0.3 + 0.01 - 0.01**2 / 2), abs=1e-6)


def test_swing_keeps_the_band_around_the_reference():
    # The gain leaves the band between 0.25 V and 0.3 V input and comes back below; the
    # high output edge stays at the first exit.
    vin = sweep()
    gain = np.where((vin > 0.25) & (vin < 0.3) | (vin > 0.9), -0.9, -1.0)
    vout = 1.0 + np.concatenate(([0.0], np.cumsum(gain[1:] * np.diff(vin))))
    high, _, _ = swing(vin, vout, REFERENCE, window=0.004)
    assert high == pytest.approx(np.interp(0.3, vin, vout), abs=3e-3)


def test_swing_fails_when_band_reaches_sweep_end():
    vin = sweep()
    vout = knee_curve(vin, -1.0, 0.3, 0.6, 1.0, 1.0)
    with pytest.raises(ValueError, match="sweep's end"):
        swing(vin, vout, REFERENCE)


def test_swing_fails_without_gain():
    vin = sweep()
    with pytest.raises(ValueError, match="no gain"):
        swing(vin, np.full(vin.size, 0.4), REFERENCE)


@pytest.mark.parametrize("reference", [-0.1, 1.2])
def test_swing_fails_with_reference_outside_sweep(reference):
    vin = sweep()
    with pytest.raises(ValueError, match="outside the sweep"):
        swing(vin, 1.0 - vin, reference)


# COMMAND LINE

def write_two_loads(folder, reference=REFERENCE):
    vin = sweep()
    write_sweep(
        folder,
        {
            "v(out)": knee_curve(vin, -0.99, 0.2, 0.35, 0.5, 1.0),
            "v(out_10k)": knee_curve(vin, -0.97, 0.15, 0.3, 1.0, 0.5),
        },
        reference,
    )


def test_post_prints_both_loads(tmp_path):
    write_two_loads(tmp_path)
    result = run_post(tmp_path, *TWO_LOADS)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == [
        "swing_high_33p_v", "swing_low_33p_v", "gain_33p",
        "swing_high_10k_v", "swing_low_10k_v", "gain_10k",
    ]
    high_33p, low_33p = knee_edges(-0.99, 0.2, 0.35, 0.5, 1.0)
    high_10k, low_10k = knee_edges(-0.97, 0.15, 0.3, 1.0, 0.5)
    assert printed["swing_high_33p_v"] == pytest.approx(high_33p, abs=1e-5)
    assert printed["swing_low_33p_v"] == pytest.approx(low_33p, abs=1e-5)
    assert printed["swing_high_10k_v"] == pytest.approx(high_10k, abs=1e-5)
    assert printed["swing_low_10k_v"] == pytest.approx(low_10k, abs=1e-5)
    assert printed["gain_10k"] == pytest.approx(-0.97, abs=1e-5)


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text.replace("e-01", "e-O1", 1),
        lambda text: "\n".join(text.splitlines()[:40] + [text.splitlines()[40].rsplit(" ", 2)[0]]),
        lambda text: "",
    ],
    ids=["non_numeric", "ragged", "empty"],
)
def test_post_fails_on_garbled_sweep(tmp_path, damage):
    write_two_loads(tmp_path)
    path = tmp_path / "swing.txt"
    path.write_text(damage(path.read_text()))
    result = run_post(tmp_path, *TWO_LOADS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "swing.txt" in result.stderr


def test_post_fails_on_missing_sweep(tmp_path):
    result = run_post(tmp_path, *TWO_LOADS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_post_fails_on_missing_reference(tmp_path):
    write_two_loads(tmp_path)
    (tmp_path / "swing_ref.txt").write_text("start = 1e-6\n")
    result = run_post(tmp_path, *TWO_LOADS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "reference" in result.stderr


def test_post_fails_on_unknown_trace(tmp_path):
    write_two_loads(tmp_path)
    result = run_post(tmp_path, "--trace", "v(out)", "--name", "33p", "--trace", "v(out_1k)", "--name", "1k")
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_fails_without_run_folder():
    result = run_post(None, *TWO_LOADS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize(
    "arguments",
    [
        ["--trace", "v(out)"],
        ["--trace", "v(out)", "--name", "33p", "--name", "10k"],
        ["--trace", "v(out)", "--name", "33p", "--trace", "v(out_10k)", "--name", "33p"],
        ["--trace", "v(out)", "--name", "33p", "--tolerance", "0"],
    ],
)
def test_post_fails_on_bad_arguments(tmp_path, arguments):
    write_two_loads(tmp_path)
    result = run_post(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
