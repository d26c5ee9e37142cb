import json
import math

import numpy as np
import pytest

from scipy.integrate import solve_ivp

from zinda import measure
from zinda.measure import tone
from zinda.model import (
    Buffer,
    Curve,
    Noise,
    Paths,
    Surface,
    Transfer,
    branch_mean,
    fit_noise,
    fit_static,
    fit_surface,
    fit_transfer,
    fit_transfer_order,
    harmonics,
    steady_state,
    thd_pct,
)

FREQUENCIES = np.logspace(-2, 9, 111)
DOMINANT = 2e3
NATURAL = 5e6
QUALITY = 0.8


# HELPERS

def complex_pair(natural, quality):
    upper = natural * complex(-1.0 / (2.0 * quality), math.sqrt(1.0 - 1.0 / (4.0 * quality**2)))
    return [upper, upper.conjugate()]


def three_poles(zeros=()):
    poles = np.array([-DOMINANT, *complex_pair(NATURAL, QUALITY)])
    return Transfer(1000.0, np.array(zeros, dtype=complex), poles)


def arranged(values, order):
    if order == "rising":
        return values
    if order == "falling":
        return values[::-1]
    return values[np.random.default_rng(2).permutation(values.size)]


def one_pole():
    return Transfer(1e5, np.array([]), np.array([-10.0]))


def assert_three_poles(fit, tolerance):
    real = fit.poles[fit.poles.imag == 0]
    assert real.size == 1
    assert real[0].real == pytest.approx(-DOMINANT, rel=tolerance)
    pairs = fit.complex_pairs()
    assert len(pairs) == 1
    assert pairs[0][0] == pytest.approx(NATURAL, rel=tolerance)
    assert pairs[0][1] == pytest.approx(QUALITY, rel=tolerance)
    assert fit.gain == pytest.approx(1000.0, rel=tolerance)


# TRANSFER FIT

@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_fit_recovers_dominant_pole_and_pair(order):
    response = three_poles().response(FREQUENCIES)
    fit = fit_transfer(arranged(FREQUENCIES, order), arranged(response, order), poles=3, zeros=0)
    assert_three_poles(fit, 0.01)


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_fit_recovers_nulling_zeros(order):
    response = three_poles([-8e6, 50e6]).response(FREQUENCIES)
    fit = fit_transfer(arranged(FREQUENCIES, order), arranged(response, order))
    assert_three_poles(fit, 0.01)
    assert np.sort(fit.zeros.real) == pytest.approx([-8e6, 50e6], rel=0.01)
    assert np.all(fit.zeros.imag == 0)


def test_fit_does_not_depend_on_point_order():
    response = three_poles([-8e6, 50e6]).response(FREQUENCIES)
    rising = fit_transfer(FREQUENCIES, response)
    shuffled = fit_transfer(arranged(FREQUENCIES, "shuffled"), arranged(response, "shuffled"))
    assert rising.gain == shuffled.gain
    assert np.array_equal(rising.poles, shuffled.poles)
    assert np.array_equal(rising.zeros, shuffled.zeros)


def test_fit_with_spare_zeros_keeps_poles():
    response = three_poles().response(FREQUENCIES)
    fit = fit_transfer(FREQUENCIES, response)
    assert_three_poles(fit, 0.01)
    assert np.max(np.abs(np.log(fit.response(FREQUENCIES) / response))) < 1e-6


@pytest.mark.parametrize("refine", [False, True])
def test_fit_through_ripple(refine):
    rng = np.random.default_rng(3)
    magnitude, phase = 0.003 * rng.standard_normal((2, FREQUENCIES.size))
    ripple = (1 + magnitude) * np.exp(1j * phase)
    fit = fit_transfer(FREQUENCIES, three_poles([-8e6, 50e6]).response(FREQUENCIES) * ripple, refine=refine)
    assert_three_poles(fit, 0.03)
    assert fit.rms_error == pytest.approx(0.003, rel=0.3)


def test_least_order_is_taken():
    response = three_poles([-8e6]).response(FREQUENCIES)
    fit = fit_transfer_order(FREQUENCIES, response)
    assert fit.poles.size == 3
    assert_three_poles(fit, 0.01)


def test_fit_refuses_right_half_plane_pole():
    response = Transfer(100.0, np.array([]), np.array([1e3, -1e6])).response(FREQUENCIES)
    with pytest.raises(ValueError, match="right half-plane"):
        fit_transfer(FREQUENCIES, response, poles=2, zeros=0)
    fit = fit_transfer(FREQUENCIES, response, poles=2, zeros=0, allow_unstable=True)
    assert np.sort(fit.poles.real) == pytest.approx([-1e6, 1e3], rel=0.01)


# OPEN-LOOP FIGURES

def test_figures_of_one_pole():
    transfer = one_pole()
    assert transfer.dc_gain_db() == pytest.approx(100.0, abs=1e-9)
    assert transfer.unity_gain_hz() == pytest.approx(10.0 * math.sqrt(1e10 - 1), rel=1e-9)
    assert transfer.phase_margin_deg() == pytest.approx(180.0 - math.degrees(math.atan(1e5)), abs=1e-6)


def test_figures_against_dense_grid():
    transfer = three_poles([-8e6, 50e6])
    grid = np.logspace(0, 9, 900001)
    response = transfer.response(grid)
    first = np.flatnonzero(np.abs(response) < 1)[0]
    phase = np.degrees(np.unwrap(np.angle(response)))
    assert transfer.dc_gain_db() == pytest.approx(60.0, abs=1e-9)
    assert transfer.unity_gain_hz() == pytest.approx(grid[first], rel=1e-4)
    assert transfer.phase_margin_deg() == pytest.approx(180.0 + phase[first], abs=0.01)
    assert 20 < transfer.phase_margin_deg() < 90


def test_figures_need_gain_above_one():
    with pytest.raises(ValueError, match="never crosses"):
        Transfer(0.5, np.array([]), np.array([-10.0])).unity_gain_hz()


# STATIC CURVES

def tanh_sweep(scale=0.1, gain=5e-5):
    x = np.linspace(-0.3, 0.3, 1201)
    return x, 1e-5 + gain * scale * np.tanh(x / scale), 0.6 * gain * scale


def test_static_tanh_third_harmonic():
    x, y, span = tanh_sweep()
    curve = fit_static(x, y, 0.0, span=span)
    amplitude = 0.05
    time = np.linspace(0.0, 1.0, 2001)
    drive = amplitude * np.sin(2 * np.pi * time)
    reference = tone(time, 0.1 * np.tanh(drive / 0.1), 1.0, 1)
    fitted = tone(time, curve(drive), 1.0, 1)
    assert abs(fitted[3]) / abs(fitted[1]) == pytest.approx(abs(reference[3]) / abs(reference[1]), rel=0.02)
    assert abs(reference[3]) / abs(reference[1]) > 0.01
    for power in (2, 4, 6):
        assert abs(curve.coefficients[power]) * amplitude**power < 1e-6 * amplitude


def test_static_keeps_gain_apart():
    x, y, span = tanh_sweep(gain=5e-5)
    curve = fit_static(x, y, 0.0, span=span)
    assert curve.gain == pytest.approx(5e-5, rel=1e-3)
    assert curve.y0 == pytest.approx(1e-5, rel=1e-6)
    assert curve.coefficients[:2] == (0.0, 1.0)
    assert curve(0.0) == 0.0
    assert (curve(1e-6) - curve(-1e-6)) / 2e-6 == pytest.approx(1.0, rel=1e-6)


def test_static_about_shifted_operating_point():
    x, y, span = tanh_sweep()
    curve = fit_static(x, y, 0.03, span=span)
    assert curve.gain == pytest.approx(5e-5 / math.cosh(0.3) ** 2, rel=1e-3)
    expected = 0.1 * (math.tanh(0.5) - math.tanh(0.3)) * math.cosh(0.3) ** 2
    assert curve(0.02) == pytest.approx(expected, rel=1e-3)


def test_static_span_in_output_units():
    x, y, span = tanh_sweep()
    curve = fit_static(x, y, 0.0, span=span)
    assert curve.high == pytest.approx(0.1 * math.atanh(0.6), abs=1e-3)
    assert curve.low == pytest.approx(-0.1 * math.atanh(0.6), abs=1e-3)
    wide = fit_static(x, y, 0.0, span=2 * span, order=15)
    assert wide.high > 2 * curve.high


def test_static_continues_linearly_outside_span():
    x, y, span = tanh_sweep()
    curve = fit_static(x, y, 0.0, span=span)
    slope = 1.0 / math.cosh(curve.high / 0.1) ** 2
    assert curve.high_slope == pytest.approx(slope, rel=0.01)
    beyond = curve.high + np.array([0.0, 0.1, 1.0])
    line = curve(curve.high) + curve.high_slope * (beyond - curve.high)
    assert curve(beyond) == pytest.approx(line, rel=1e-12)
    assert curve(-beyond) == pytest.approx(-curve(beyond), rel=1e-6)


def test_static_curve_for_floats_and_arrays():
    x, y, span = tanh_sweep()
    curve = fit_static(x, y, 0.0, span=span)
    points = np.linspace(-0.2, 0.2, 41)
    assert curve(points) == pytest.approx([curve(float(point)) for point in points], rel=1e-12, abs=1e-15)


def test_static_does_not_depend_on_point_order():
    x, y, span = tanh_sweep()
    assert fit_static(x, y, 0.0, span=span) == fit_static(x[::-1], y[::-1], 0.0, span=span)


def test_static_holds_falling_end_slope_at_zero():
    x = np.linspace(-0.5, 0.5, 501)
    curve = fit_static(x, np.clip(x, -0.15, 0.15), 0.0)
    assert curve.low_slope >= 0
    assert curve.high_slope >= 0
    assert curve(5.0) < 0.5


# BRANCH MEAN

def swing(kind):
    """Two periods of a 10 mV sine or triangle and its slope, in V and V/period."""
    time = np.linspace(0.0, 2.0, 2001)
    if kind == "sine":
        x = 0.01 * np.sin(2 * np.pi * time)
    else:
        x = 0.01 * (2 / np.pi) * np.arcsin(np.sin(2 * np.pi * time))
    return x, np.gradient(x, time)


def bent(x):
    return 3e-6 * np.tanh(x / 0.02) + 2e-4 * x**2


@pytest.mark.parametrize("kind", ["sine", "triangle"])
def test_branch_mean_takes_out_a_capacitive_current(kind):
    x, slope = swing(kind)
    grid, mean = branch_mean(x, bent(x) + 2e-5 * slope)
    assert grid[0] == pytest.approx(-0.01, rel=1e-3)
    assert grid[-1] == pytest.approx(0.01, rel=1e-3)
    assert np.max(np.abs(2e-5 * slope)) > 5e-7
    assert mean == pytest.approx(bent(grid), abs=2e-9)


def test_branch_mean_leaves_out_the_record_at_rest():
    x, slope = swing("sine")
    rest = np.zeros(300)
    grid, mean = branch_mean(np.concatenate((rest, x)), np.concatenate((rest + 5e-7, bent(x) + 2e-5 * slope)))
    assert mean == pytest.approx(bent(grid), abs=2e-9)


def test_branch_mean_keeps_the_second_harmonic_of_the_curve():
    x, slope = swing("sine")
    grid, mean = branch_mean(x, bent(x) + 2e-5 * slope)
    curve = fit_static(grid, mean, 0.0, order=7)
    assert curve.gain == pytest.approx(3e-6 / 0.02, rel=1e-3)
    assert curve.coefficients[2] == pytest.approx(2e-4 / (3e-6 / 0.02), rel=0.01)


def test_branch_mean_needs_both_branches():
    with pytest.raises(ValueError, match="falling"):
        branch_mean(np.linspace(-0.01, 0.01, 101), np.linspace(0.0, 1e-6, 101))
    with pytest.raises(ValueError, match="at least 3"):
        branch_mean(np.array([0.0, 0.01]), np.array([0.0, 1e-6]))


# NOISE

@pytest.mark.parametrize("white, corner", [(20e-9, 30e3), (60e-9, 200.0)])
def test_noise_recovers_white_and_corner(white, corner):
    frequency = np.logspace(0, 8, 81)
    density = white * np.sqrt(1 + corner / frequency)
    noise = fit_noise(frequency[::-1], density[::-1])
    assert noise.white == pytest.approx(white**2, rel=0.02)
    assert noise.corner == pytest.approx(corner, rel=0.02)
    assert noise.density(1e6) == pytest.approx(white * math.sqrt(1 + corner / 1e6), rel=0.01)


def test_noise_fit_on_log_density():
    frequency = np.logspace(1, 7, 61)
    rng = np.random.default_rng(4)
    density = 20e-9 * np.sqrt(1 + 30e3 / frequency) * np.exp(0.02 * rng.standard_normal(frequency.size))
    noise = fit_noise(frequency, density)
    assert noise.white == pytest.approx(400e-18, rel=0.05)
    assert noise.corner == pytest.approx(30e3, rel=0.05)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_noise_recovers_the_gate_resistor_term(order):
    # 18 nV white with a 90 kHz corner under a 5 uV plateau of the gate resistors rolling off at 420 Hz
    frequency = np.logspace(1, 7, 121)
    truth = Noise(18e-9**2, 90e3, 5e-6**2, 420.0)
    noise = fit_noise(arranged(frequency, order), arranged(truth.density(frequency), order), gate=True)
    assert noise.white == pytest.approx(truth.white, rel=0.03)
    assert noise.corner == pytest.approx(truth.corner, rel=0.05)
    assert noise.gate == pytest.approx(truth.gate, rel=0.03)
    assert noise.gate_corner == pytest.approx(truth.gate_corner, rel=0.03)
    assert noise.density(1e6) == pytest.approx(truth.density(1e6), rel=0.01)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_noise_recovers_the_loop_term(order):
    # The same spectrum with a 70 nV plateau of the loop's resistors that rolls off at 600 kHz
    frequency = np.logspace(1, 7, 121)
    truth = Noise(18e-9**2, 90e3, 5e-6**2, 420.0, 70e-9**2, 600e3)
    noise = fit_noise(arranged(frequency, order), arranged(truth.density(frequency), order), gate=True)
    assert noise.loop == pytest.approx(truth.loop, rel=0.05)
    assert noise.loop_corner == pytest.approx(truth.loop_corner, rel=0.05)
    assert noise.density(1e6) == pytest.approx(truth.density(1e6), rel=0.01)
    assert noise.density(1e5) == pytest.approx(truth.density(1e5), rel=0.01)


# CLOSED LOOP

def test_closed_loop_gain_from_transfer():
    buffer = Buffer(one_pole())
    assert abs(buffer.closed_loop_gain(1e3, "inverting") + 1) < 0.01
    assert abs(buffer.closed_loop_gain(1e3, "follower") - 1) < 0.01
    assert abs(buffer.closed_loop_gain(2e6, "follower")) < 0.5


@pytest.mark.parametrize("connection", ["inverting", "follower"])
def test_balance_of_linear_model_matches_transfer(connection):
    frequency = 1e5
    buffer = Buffer(three_poles([-8e6, 50e6]))
    expected = buffer.closed_loop_gain(frequency, connection)
    assert abs(abs(expected.real) - 1) + abs(expected.imag) > 0.05
    amplitudes = harmonics(buffer, 0.01, frequency, connection)
    assert abs(amplitudes[1] / -0.01j - expected) < 1e-9
    assert thd_pct(buffer, 0.01, frequency, connection) < 1e-9


def march(derivative, frequency, periods=12):
    """Output of an ODE loop over its last five periods, integrated tightly from rest."""
    stop = periods / frequency
    time = np.linspace(stop - 5 / frequency, stop, 5 * 512 + 1)
    solution = solve_ivp(derivative, (0.0, stop), [0.0, 0.0], method="Radau", t_eval=time, rtol=1e-9, atol=1e-12)
    assert solution.success
    return solution.t, solution.y[1]


@pytest.mark.parametrize("connection", ["inverting", "follower"])
def test_balance_with_tanh_pair_matches_time_march(connection):
    # H = 1e4/(1 + s/(2 pi 20)) after the fit of a tanh pair of 20 mV, against the same loop integrated in time
    amplitude, frequency, gain, pole = 0.2, 2e4, 1e4, 20.0
    x = np.linspace(-0.06, 0.06, 1201)
    pair = fit_static(x, 0.02 * np.tanh(x / 0.02), 0.0, order=9)
    buffer = Buffer(Transfer(gain, np.array([]), np.array([-pole])), pair=pair)

    def derivative(t, state):
        vin = amplitude * np.sin(2 * np.pi * frequency * t)
        vout = state[1]
        difference = -0.5 * (vin + vout) if connection == "inverting" else vin - vout
        return [0.0, 2 * np.pi * pole * (gain * pair(difference) - vout)]

    time, vout = march(derivative, frequency)
    expected = measure.thd_pct(time, vout, frequency, 5)
    assert expected > 0.05
    assert thd_pct(buffer, amplitude, frequency, connection) == pytest.approx(expected, rel=0.02)


def output_stage_loop():
    """x2 = K vd with K = 100/(1 + s/(2 pi 100)), and i = gx x2 + q x2^2 into 10 kOhm and 33 pF."""
    k0, pole, gx, q, conductance, capacitance = 100.0, 100.0, 1e-3, 2.5e-3, 1e-4, 33e-12
    load_pole = conductance / (2 * np.pi * capacitance)
    drive = Transfer(k0, np.array([]), np.array([-pole]))
    output = Transfer(1 / conductance, np.array([]), np.array([-load_pole]))
    gain = Transfer(k0 * gx / conductance, np.array([]), np.array([-pole, -load_pole]))
    coefficients = np.zeros((3, 3))
    coefficients[1, 0], coefficients[2, 0] = gx * 0.05, q * 0.05**2
    buffer = Buffer(
        gain,
        output=Surface(coefficients, 0.05, 1.0),
        paths=Paths(drive, output, Transfer(0.0, np.array([]), np.array([-1.0]))),
    )
    return buffer, (k0, pole, gx, q, conductance, capacitance)


def test_balance_with_output_excess_matches_time_march():
    buffer, (k0, pole, gx, q, conductance, capacitance) = output_stage_loop()
    amplitude, frequency = 0.2, 1e4

    def derivative(t, state):
        x2, vout = state
        difference = -0.5 * (amplitude * np.sin(2 * np.pi * frequency * t) + vout)
        return [2 * np.pi * pole * (k0 * difference - x2), (gx * x2 + q * x2**2 - conductance * vout) / capacitance]

    time, vout = march(derivative, frequency)
    expected = measure.thd_pct(time, vout, frequency, 5)
    assert expected > 0.1
    assert thd_pct(buffer, amplitude, frequency) == pytest.approx(expected, rel=0.03)


def two_stage_loop():
    """First stage -gm1 into R1 and C1 at o1, second stage i(o1) = -g2 o1 + q o1^2 into R2 and C2 at x2,
    Cm from o1 to x2, and out = x2. Returns the buffer, i(o1), and the admittance and capacitance matrices."""
    gm1, r1, c1, g2, q, r2, c2, cm = 1e-4, 1e6, 1e-12, 1e-3, 0.05, 1e5, 10e-12, 3e-12
    conductance = np.array([[1 / r1, 0.0], [g2, 1 / r2]])
    capacitance = np.array([[c1 + cm, -cm], [-cm, c2 + cm]])
    frequencies = np.logspace(0, 9, 181)
    admittances = conductance + 2j * np.pi * frequencies[:, None, None] * capacitance
    impedances = np.linalg.inv(admittances)

    def fit(response):
        return fit_transfer(frequencies, response, poles=2, zeros=1)

    gain = fit(-gm1 * impedances[:, 1, 0])
    first = fit(-gm1 * impedances[:, 0, 0])
    zero = Transfer(0.0, np.array([]), np.array([-1.0]))
    paths = Paths(
        gain, zero, zero,
        first=first,
        first_per_current=zero,
        output_per_stage2=fit(impedances[:, 1, 1]),
        drive_per_stage2=fit(impedances[:, 1, 1]),
        first_per_stage2=fit(impedances[:, 0, 1]),
    )
    o1 = np.linspace(-0.01, 0.01, 401)
    stage2 = fit_static(o1, -g2 * o1 + q * o1**2, 0.0, order=3)
    buffer = Buffer(gain, paths=paths, stage2=stage2)

    def derivative(t, state, source):
        o1, x2 = state
        difference = -0.5 * (source(t) + x2)
        currents = np.array([-gm1 * difference - o1 / r1, -g2 * o1 + q * o1**2 - x2 / r2])
        return np.linalg.solve(capacitance, currents)

    return buffer, derivative


def test_balance_with_second_stage_excess_matches_time_march():
    buffer, derivative = two_stage_loop()
    amplitude, frequency = 0.2, 1e5

    def source(t):
        return amplitude * np.sin(2 * np.pi * frequency * t)

    time, vout = march(lambda t, state: derivative(t, state, source), frequency)
    expected = measure.thd_pct(time, vout, frequency, 5)
    assert expected > 0.005
    linear = Buffer(buffer.transfer, paths=buffer.paths)
    assert thd_pct(linear, amplitude, frequency) < 1e-6
    assert thd_pct(buffer, amplitude, frequency) == pytest.approx(expected, rel=0.01)


def test_balance_with_second_stage_needs_its_paths():
    buffer, _ = two_stage_loop()
    buffer.paths = Paths(buffer.paths.drive, buffer.paths.output, buffer.paths.drive_per_current)
    with pytest.raises(ValueError, match="second-stage"):
        thd_pct(buffer, 0.2, 2e4)


def test_balance_returns_the_loop_signals():
    buffer, (k0, *_) = output_stage_loop()
    time, difference, x2, vout = steady_state(buffer, 0.01, 1e4)
    assert time.size == x2.size == vout.size == difference.size
    fundamental = np.fft.rfft(x2)[1] / np.fft.rfft(difference)[1]
    assert fundamental == pytest.approx(buffer.paths.drive.response(1e4), rel=0.02)


def test_balance_that_cannot_settle_fails():
    clip = Curve((0.0, 1.0), -1e-4, 1e-4, 0.0, 0.0)
    with pytest.raises(ValueError, match="did not settle"):
        thd_pct(Buffer(one_pole(), pair=clip), 0.2, 2e4)


def test_balance_rejects_bad_settings():
    with pytest.raises(ValueError, match="connection"):
        thd_pct(Buffer(one_pole()), 0.2, 2e4, "noninverting")
    with pytest.raises(ValueError, match="frequency"):
        thd_pct(Buffer(one_pole()), 0.2, -2e4)


# OUTPUT STAGE SURFACE

def surface_sweep():
    x, y = np.meshgrid(np.linspace(-0.01, 0.01, 21), np.linspace(-0.3, 0.3, 21))
    x, y = x.ravel(), y.ravel()
    return x, y, -3e-3 * x + 4e-5 * y + 0.2 * x**2 + 2e-3 * x * y - 1e-5 * y**3


def test_surface_recovers_gains_and_excess():
    x, y, current = surface_sweep()
    surface = fit_surface(x, y, current, order=3)
    transconductance, conductance = surface.gains()
    assert transconductance == pytest.approx(-3e-3, rel=1e-6)
    assert conductance == pytest.approx(4e-5, rel=1e-6)
    assert surface.excess(0.005, 0.1) == pytest.approx(0.2 * 0.005**2 + 2e-3 * 0.0005 - 1e-8, rel=1e-6)


def test_surface_holds_inside_its_box():
    surface = fit_surface(*surface_sweep(), order=3)
    assert surface.current(0.05, 2.0) == pytest.approx(surface.current(0.01, 0.3))
    assert surface.current(-0.05, -2.0) == pytest.approx(surface.current(-0.01, -0.3))


def test_surface_does_not_depend_on_point_order():
    x, y, current = surface_sweep()
    order = np.random.default_rng(4).permutation(x.size)
    first = fit_surface(x, y, current, order=3)
    second = fit_surface(x[order], y[order], current[order], order=3)
    assert np.allclose(first.coefficients, second.coefficients, rtol=1e-9, atol=1e-15)


SURFACE_CASES = {
    "empty": (np.array([]), np.array([]), np.array([]), "empty"),
    "nan": (*surface_sweep()[:2], np.append(np.nan, surface_sweep()[2][1:]), "non-finite"),
    "mismatched": (*surface_sweep()[:2], surface_sweep()[2][1:], "points and"),
    "output_still": (surface_sweep()[0], np.zeros(441), surface_sweep()[2], "does not move"),
    "too_few": (np.array([0.0, 0.01, -0.01]), np.array([0.0, 0.1, -0.1]), np.array([0.0, 1e-5, -1e-5]), "too few"),
}


@pytest.mark.parametrize("case", SURFACE_CASES)
def test_fit_surface_rejects_bad_input(case):
    x, y, current, message = SURFACE_CASES[case]
    with pytest.raises(ValueError, match=message):
        fit_surface(x, y, current, order=3)


def test_summary_is_json_ready():
    x, y, span = tanh_sweep()
    buffer = Buffer(
        three_poles([-8e6, 50e6]), pair=fit_static(x, y, 0.0, span=span), noise=Noise(4e-16, 3e4),
        offset=0.4e-3, offset_sigma=3.0e-3,
    )
    summary = json.loads(json.dumps(buffer.to_dict()))
    assert summary["gain"] == pytest.approx(1000.0)
    assert sorted(pole[0] for pole in summary["poles_hz"]) == pytest.approx(
        [-NATURAL / (2 * QUALITY), -NATURAL / (2 * QUALITY), -DOMINANT]
    )
    assert summary["pair_f0_hz"] == pytest.approx(NATURAL)
    assert summary["pair_q"] == pytest.approx(QUALITY)
    assert summary["noise_white_v2_hz"] == 4e-16
    assert summary["noise_corner_hz"] == 3e4
    assert summary["offset_sigma_v"] == 3.0e-3
    assert summary["pair"]["coefficients"][:2] == [0.0, 1.0]
    assert summary["output"] is None
    assert summary["stage2"] is None


def test_summary_holds_the_second_stage():
    buffer, _ = two_stage_loop()
    summary = json.loads(json.dumps(buffer.to_dict()))
    assert summary["stage2"]["gain"] == pytest.approx(-1e-3, rel=1e-6)
    assert sorted(summary["paths"]) == sorted(["drive", "output", "drive_per_current", *Paths.STAGE2])


# BAD INPUT

GOOD_RESPONSE = three_poles().response(FREQUENCIES)

TRANSFER_CASES = {
    "empty": (np.array([]), np.array([]), "empty"),
    "nan": (FREQUENCIES, np.where(FREQUENCIES == FREQUENCIES[40], np.nan, GOOD_RESPONSE), "non-finite"),
    "mismatched": (FREQUENCIES, GOOD_RESPONSE[:-1], "points and"),
    "zero_frequency": (np.append(0.0, FREQUENCIES[1:]), GOOD_RESPONSE, "positive"),
    "negative_frequency": (-FREQUENCIES, GOOD_RESPONSE, "positive"),
    "too_few": (FREQUENCIES[:5], GOOD_RESPONSE[:5], "cannot fit"),
    "zero_response": (FREQUENCIES, np.append(GOOD_RESPONSE[:-1], 0.0), "zero"),
    "two_dimensional": (FREQUENCIES[None, :], GOOD_RESPONSE[None, :], "1-D"),
}


@pytest.mark.parametrize("case", TRANSFER_CASES)
def test_fit_transfer_rejects_bad_input(case):
    frequency, response, message = TRANSFER_CASES[case]
    with pytest.raises(ValueError, match=message):
        fit_transfer(frequency, response)


@pytest.mark.parametrize("poles, zeros", [(3, 3), (2, 3), (0, 0), (2.5, 1)])
def test_fit_transfer_rejects_bad_orders(poles, zeros):
    with pytest.raises(ValueError, match="orders"):
        fit_transfer(FREQUENCIES, GOOD_RESPONSE, poles, zeros)


SWEEP = np.linspace(-0.3, 0.3, 61)

STATIC_CASES = {
    "empty": (np.array([]), np.array([]), 0.0, None, "empty"),
    "nan": (SWEEP, np.where(SWEEP == SWEEP[10], np.nan, SWEEP), 0.0, None, "non-finite"),
    "mismatched": (SWEEP, SWEEP[:-1], 0.0, None, "points and"),
    "no_point_in_span": (SWEEP, 100 * SWEEP, 0.005, 1e-3, "^0 distinct points within the span"),
    "too_few_in_span": (SWEEP, 100 * SWEEP, 0.0, 2.5, "^5 distinct points within the span"),
    "outside_sweep": (SWEEP, SWEEP, 0.5, None, "outside the sweep"),
    "flat": (SWEEP, np.full(SWEEP.size, 0.2), 0.0, None, "no slope"),
}


@pytest.mark.parametrize("case", STATIC_CASES)
def test_fit_static_rejects_bad_input(case):
    x, y, x0, span, message = STATIC_CASES[case]
    with pytest.raises(ValueError, match=message):
        fit_static(x, y, x0, span=span)


NOISE_FREQUENCIES = np.logspace(1, 7, 31)
NOISE_DENSITY = 20e-9 * np.sqrt(1 + 30e3 / NOISE_FREQUENCIES)

NOISE_CASES = {
    "empty": (np.array([]), np.array([]), "empty"),
    "nan": (NOISE_FREQUENCIES, np.append(np.nan, NOISE_DENSITY[1:]), "non-finite"),
    "mismatched": (NOISE_FREQUENCIES[1:], NOISE_DENSITY, "points and"),
    "zero_frequency": (np.append(0.0, NOISE_FREQUENCIES[1:]), NOISE_DENSITY, "frequency must be positive"),
    "negative_frequency": (-NOISE_FREQUENCIES, NOISE_DENSITY, "frequency must be positive"),
    "too_short": (NOISE_FREQUENCIES[:3], NOISE_DENSITY[:3], "3 noise points"),
    "zero_density": (NOISE_FREQUENCIES, np.append(NOISE_DENSITY[:-1], 0.0), "density must be positive"),
}


@pytest.mark.parametrize("case", NOISE_CASES)
def test_fit_noise_rejects_bad_input(case):
    frequency, density, message = NOISE_CASES[case]
    with pytest.raises(ValueError, match=message):
        fit_noise(frequency, density)
