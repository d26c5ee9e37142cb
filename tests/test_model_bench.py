import numpy as np
import pytest

from zinda.blocks import table
from zinda.model import branch_mean, fit_static
from zinda.model_bench import loop_figures, main, responses, stage2_responses, within

from test_measure import CASES

FREQUENCIES = np.logspace(-3, 9, 241)


def one_pole(frequency, gain=2000.0, pole=2e3):
    return gain / (1 + 1j * frequency / pole)


def two_poles(frequency):
    return one_pole(frequency) / (1 + 1j * frequency / 8e6)


# LOOP FIGURES

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_loop_figures_of_two_poles(order):
    response = two_poles(FREQUENCIES)
    frequency = FREQUENCIES if order == "rising" else FREQUENCIES[::-1]
    response = response if order == "rising" else response[::-1]
    dc_gain, unity, margin = loop_figures(frequency, response)

    # unity gain where 2000 * 2e3 / f * 1/|1 + j f/8 MHz| = 1
    fine = np.logspace(6, 7.5, 20001)
    exact = fine[np.argmin(np.abs(np.abs(two_poles(fine)) - 1))]
    assert dc_gain == pytest.approx(20 * np.log10(2000), abs=1e-6)
    assert unity == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(180 + np.degrees(np.angle(two_poles(exact))), abs=0.5)
    assert 40 < margin < 80


def test_loop_figures_without_a_crossing_fail():
    with pytest.raises(ValueError, match="no unity-gain crossing"):
        loop_figures(FREQUENCIES[:100], one_pole(FREQUENCIES[:100]))


def test_band_with_too_few_points_fails():
    with pytest.raises(ValueError, match="fewer than 10"):
        within(FREQUENCIES, one_pole(FREQUENCIES), band=(1e3, 2e3))


# RESPONSES WITH THE DIFFERENCE HELD

def test_responses_take_out_the_difference_of_each_run():
    gain, drive = one_pole(FREQUENCIES), -one_pole(FREQUENCIES, 100.0, 1e3)
    per_current, drive_per_current = 1e4 / (1 + 1j * FREQUENCIES / 5e4), 300.0 + 0j * FREQUENCIES

    # the current run moves the difference too, as the feedback network does
    current_difference = -0.5 * per_current / (1 + 0.5 * gain)
    data = {
        "input_driven": (FREQUENCIES, np.ones_like(gain), gain, drive),
        "current_driven": (
            FREQUENCIES,
            current_difference,
            gain * current_difference + per_current,
            drive * current_difference + drive_per_current,
        ),
    }
    frequency, *found = responses(data)
    for value, expected in zip(found, [gain, drive, per_current, drive_per_current]):
        assert np.allclose(value, expected, rtol=1e-9)


def test_stage2_responses_take_out_the_difference_of_each_run():
    gain, drive, first = one_pole(FREQUENCIES), -one_pole(FREQUENCIES, 100.0, 1e3), one_pole(FREQUENCIES, -30.0, 5e4)
    per_current, first_per_current = 1e4 / (1 + 1j * FREQUENCIES / 5e4), -20.0 + 0j * FREQUENCIES
    per_stage2 = 3e6 / (1 + 1j * FREQUENCIES / 1e3)
    drive_per_stage2, first_per_stage2 = 0.5 * per_stage2, -2e5 / (1 + 1j * FREQUENCIES / 2e5)

    # each current run moves the difference too, as the feedback network does
    current_difference = -0.5 * per_current / (1 + 0.5 * gain)
    stage2_difference = -0.5 * per_stage2 / (1 + 0.5 * gain)
    data = {
        "input_driven": (FREQUENCIES, np.ones_like(gain), gain, drive, first),
        "current_driven": (
            FREQUENCIES,
            current_difference,
            gain * current_difference + per_current,
            drive * current_difference,
            first * current_difference + first_per_current,
        ),
        "stage2_driven": (
            FREQUENCIES,
            stage2_difference,
            gain * stage2_difference + per_stage2,
            drive * stage2_difference + drive_per_stage2,
            first * stage2_difference + first_per_stage2,
        ),
    }
    frequency, *found = stage2_responses(data)
    expected = [first, first_per_current, per_stage2, drive_per_stage2, first_per_stage2]
    for value, wanted in zip(found, expected):
        assert np.allclose(value, wanted, rtol=1e-9)


# PAIR AT THE TONE

def test_pair_curve_from_its_record_at_the_tone():
    # 10 mV at 100 kHz on a pair of -120 uS with c2 = -7/V and c3 = 20/V^2, and 1 pF into the held o1
    _, deviation, current = table(CASES / "pair_tone.txt", ["deviation", "current"])
    curve = fit_static(*branch_mean(deviation, current), 0.0, order=7)
    assert curve.gain == pytest.approx(-1.2e-4, rel=1e-3)
    assert curve.y0 == pytest.approx(2e-9, abs=1e-11)
    assert curve.coefficients[2] == pytest.approx(-7.0, rel=0.01)
    assert curve.coefficients[3] == pytest.approx(20.0, rel=0.05)


# COMMAND

def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
    assert "not set" in capsys.readouterr().err
