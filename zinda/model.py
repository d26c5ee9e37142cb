import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, least_squares

from zinda import measure

CONNECTIONS = ("inverting", "follower")
BALANCE_POINTS = 64  # per period, so harmonics up to the 32nd are kept
BALANCE_ITERATIONS = 200
BALANCE_TOLERANCE = 1e-9  # of the drive amplitude
RATIONAL_ITERATIONS = 40
REFINE_EVALUATIONS = 400
GRID_PER_DECADE = 100
BRANCH_POINTS = 201
NOISE_MINIMUM_POINTS = 4


# INPUT CHECKS

def _finite_pair(x, y, names, complex_values=False):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=complex if complex_values else float)
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError(f"{names[0]} and {names[1]} must be 1-D arrays")
    if x.size != y.size:
        raise ValueError(f"{names[0]} has {x.size} points and {names[1]} {y.size}")
    if x.size == 0:
        raise ValueError(f"{names[0]} is empty")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{names[0]} or {names[1]} holds non-finite values")
    return x, y


def _spectrum(frequency, values, name, complex_values=False):
    frequency, values = _finite_pair(frequency, values, ("frequency", name), complex_values)
    if np.any(frequency <= 0):
        raise ValueError("frequency must be positive everywhere")

    # Sort by value as well as frequency, so repeated points give the same
    # order whatever order they came in.
    order = np.lexsort((values.imag, values.real, frequency))
    return frequency[order], values[order]


# TRANSFER FUNCTION

def _factors(frequency, roots):
    jf = 1j * np.asarray(frequency, dtype=float)[..., None]
    return np.prod(1.0 - jf / roots, axis=-1)


@dataclass
class Transfer:
    """H = gain * prod(1 - s/z) / prod(1 - s/p), with s = jf, z and p all in Hz."""

    gain: float
    zeros: np.ndarray
    poles: np.ndarray
    rms_error: float | None = None  # of the fit, in log magnitude (Np) and phase (rad)

    def response(self, frequency):
        return self.gain * _factors(frequency, self.zeros) / _factors(frequency, self.poles)

    def phase_deg(self, frequency):
        """Phase in degrees, continuous from DC."""
        # Each factor 1 - jf/r runs along a straight line from 1 that never
        # meets the negative real axis, so the sum of principal angles needs
        # no unwrapping.
        jf = 1j * np.asarray(frequency, dtype=float)[..., None]
        zeros = np.angle(1.0 - jf / self.zeros).sum(axis=-1)
        poles = np.angle(1.0 - jf / self.poles).sum(axis=-1)
        return np.degrees(np.angle(self.gain) + zeros - poles)

    def dc_gain_db(self):
        return 20.0 * math.log10(abs(self.gain))

    def unity_gain_hz(self):
        if abs(self.gain) <= 1:
            raise ValueError(f"DC gain of {abs(self.gain):.3g} never crosses 1")

        # SCAN FROM BELOW THE LOWEST ROOT
        roots = np.abs(np.concatenate((self.zeros, self.poles)))
        low = roots.min() / 100.0
        high = roots.max() * abs(self.gain) * 100.0
        decades = math.log10(high / low)
        grid = np.logspace(math.log10(low), math.log10(high), int(decades * GRID_PER_DECADE) + 2)
        magnitude = np.abs(self.response(grid))
        below = np.flatnonzero(magnitude < 1.0)
        if below.size == 0:
            raise ValueError("|H| stays above 1 at every frequency")

        # FIRST CROSSING
        first = below[0]
        return brentq(
            lambda f: np.log(abs(self.response(f))), grid[first - 1], grid[first], xtol=1e-12 * grid[first]
        )

    def phase_margin_deg(self):
        return 180.0 + float(self.phase_deg(self.unity_gain_hz()))

    def complex_pairs(self):
        """Natural frequency (Hz) and Q of each complex pole pair, lowest first."""
        upper = self.poles[self.poles.imag > 0]
        natural = np.abs(upper)
        quality = natural / (2.0 * np.abs(upper.real))
        order = np.argsort(natural)
        return [(float(natural[k]), float(quality[k])) for k in order]


def _rational(q, h, poles, zeros):
    """Sanathanan-Koerner iteration for N(q)/D(q) with D(0) = 1, relative to |h|."""
    numerator_powers = q[:, None] ** np.arange(zeros + 1)
    denominator_powers = -h[:, None] * q[:, None] ** np.arange(1, poles + 1)
    columns = np.hstack((numerator_powers, denominator_powers))
    denominator = np.ones_like(q)

    for _ in range(RATIONAL_ITERATIONS):
        weight = 1.0 / (np.abs(h) * np.abs(denominator))
        complex_rows = weight[:, None] * columns
        rows = np.vstack((complex_rows.real, complex_rows.imag))
        target = np.concatenate(((weight * h).real, (weight * h).imag))

        # Equilibrate the columns, because the powers of q span many decades.
        norms = np.linalg.norm(rows, axis=0)
        solution = np.linalg.lstsq(rows / norms, target, rcond=None)[0] / norms
        numerator = solution[: zeros + 1]
        coefficients = np.concatenate(([1.0], solution[zeros + 1 :]))

        previous = denominator
        denominator = np.polynomial.polynomial.polyval(q, coefficients)
        if np.max(np.abs(denominator / previous - 1.0)) < 1e-12:
            break
    return numerator, coefficients


def _roots(coefficients):
    """Real roots and upper roots of the pairs of an ascending real polynomial, lowest first."""
    roots = np.roots(coefficients[::-1])
    tolerance = 1e-9 * np.abs(roots)
    real = roots[np.abs(roots.imag) <= tolerance].real
    upper = roots[roots.imag > tolerance]
    return real[np.lexsort((real, np.abs(real)))], upper[np.lexsort((upper.real, np.abs(upper)))]


def _pack(gain, zeros, poles):
    real_zeros, upper_zeros = zeros
    real_poles, upper_poles = poles
    return np.concatenate(
        ([gain], real_zeros, upper_zeros.real, upper_zeros.imag, real_poles, upper_poles.real, upper_poles.imag)
    )


def _unpack(parameters, zero_shape, pole_shape):
    gain, rest = parameters[0], parameters[1:]
    roots = []
    for real_count, pair_count in (zero_shape, pole_shape):
        real, rest = rest[:real_count], rest[real_count:]
        upper = rest[:pair_count] + 1j * rest[pair_count : 2 * pair_count]
        roots.append(np.concatenate((real, upper, upper.conj())))
        rest = rest[2 * pair_count :]
    return gain, roots[0], roots[1]


def _log_error(gain, zeros, poles, q, h):
    ratio = gain * np.prod(1.0 - q[:, None] / zeros, axis=1) / np.prod(1.0 - q[:, None] / poles, axis=1) / h
    error = np.log(ratio)
    return np.concatenate((error.real, error.imag))


def fit_transfer(frequency, response, poles=3, zeros=2, refine=True, allow_unstable=False):
    """Rational fit of a sampled open-loop response (Hz, complex V/V)."""
    if poles != int(poles) or zeros != int(zeros) or not 0 <= zeros < poles:
        raise ValueError(f"orders must be whole with 0 <= zeros < poles, got {poles} poles and {zeros} zeros")
    poles, zeros = int(poles), int(zeros)
    frequency, h = _spectrum(frequency, response, "response", complex_values=True)
    if np.any(h == 0):
        raise ValueError("response is zero at some frequency")
    if frequency.size < poles + zeros + 1:
        raise ValueError(f"{frequency.size} points cannot fit {poles} poles and {zeros} zeros")

    # LINEAR FIT ON A NORMALISED AXIS
    scale = math.sqrt(frequency[0] * frequency[-1])
    q = 1j * frequency / scale
    numerator, denominator = _rational(q, h, poles, zeros)
    zero_roots, pole_roots = _roots(numerator), _roots(denominator)
    shapes = [(root[0].size, root[1].size) for root in (zero_roots, pole_roots)]
    parameters = _pack(numerator[0], zero_roots, pole_roots)

    # REFINE ON LOG MAGNITUDE AND PHASE
    def residual(values):
        return _log_error(*_unpack(values, *shapes), q, h)

    if refine:
        start = np.sum(residual(parameters) ** 2)
        refined = least_squares(residual, parameters, x_scale="jac", max_nfev=REFINE_EVALUATIONS)
        if np.all(np.isfinite(refined.x)) and 2.0 * refined.cost <= start:
            parameters = refined.x

    gain, zero_values, pole_values = _unpack(parameters, *shapes)
    rms_error = float(np.sqrt(np.mean(residual(parameters) ** 2)))
    transfer = Transfer(float(gain), zero_values * scale, pole_values * scale, rms_error)

    # STABILITY
    unstable = transfer.poles[transfer.poles.real >= 0]
    if unstable.size and not allow_unstable:
        listed = ", ".join(f"{pole:.4g} Hz" for pole in unstable)
        raise ValueError(f"fit has poles in the right half-plane: {listed}")
    return transfer


def fit_transfer_order(frequency, response, largest=8, tolerance=5e-3):
    """The fit of least order, with one zero fewer than poles, whose rms error is within `tolerance`.

    Orders whose fit has a pole in the right half-plane are passed over. When no order meets the
    tolerance, the stable fit with the least error is taken.
    """
    fits = []
    for poles in range(2, largest + 1):
        try:
            transfer = fit_transfer(frequency, response, poles, poles - 1)
        except ValueError as error:
            if "right half-plane" in str(error):
                continue
            raise
        if transfer.rms_error <= tolerance:
            return transfer
        fits.append(transfer)
    if not fits:
        raise ValueError(f"every fit up to {largest} poles has a pole in the right half-plane")
    return min(fits, key=lambda transfer: transfer.rms_error)


# STATIC CURVES

@dataclass
class Curve:
    """Normalised static curve c(d), with c(0) = 0 and c'(0) = 1, linear outside [low, high].

    The stage itself is y = y0 + gain * c(x - x0).
    """

    coefficients: tuple  # ascending powers of the deviation
    low: float
    high: float
    low_slope: float
    high_slope: float
    gain: float = 1.0
    x0: float = 0.0
    y0: float = 0.0

    @classmethod
    def identity(cls):
        return cls((0.0, 1.0), 0.0, 0.0, 1.0, 1.0)

    def _polynomial(self, deviation):
        value = 0.0
        for coefficient in reversed(self.coefficients):
            value = value * deviation + coefficient
        return value

    def __call__(self, deviation):
        # Plain floats take a path of their own, because the loop calls the
        # curve once a step and numpy is slow on scalars.
        if isinstance(deviation, float):
            if deviation < self.low:
                return self._polynomial(self.low) + self.low_slope * (deviation - self.low)
            if deviation > self.high:
                return self._polynomial(self.high) + self.high_slope * (deviation - self.high)
            return self._polynomial(deviation)
        deviation = np.asarray(deviation, dtype=float)
        inside = np.clip(deviation, self.low, self.high)
        slope = np.where(deviation < self.low, self.low_slope, self.high_slope)
        return self._polynomial(inside) + slope * (deviation - inside)

    def to_dict(self):
        return {
            "coefficients": [float(c) for c in self.coefficients],
            "low": self.low,
            "high": self.high,
            "low_slope": self.low_slope,
            "high_slope": self.high_slope,
            "gain": self.gain,
            "x0": self.x0,
            "y0": self.y0,
        }


def branch_mean(x, y, points=BRANCH_POINTS):
    """The mean of the rising and the falling branches of a record whose x swings up and down.

    A current that a capacitance adds to y has opposite signs on the two branches of a sine or a
    triangle, so the mean is the static curve of the stage in the state that the swing holds it in.
    Returns x on an even grid over the span that both branches cover, and the mean y there.
    """
    x, y = _finite_pair(x, y, ("x", "y"))
    if x.size < 3:
        raise ValueError(f"{x.size} points, a swing needs at least 3")
    # Steps far shorter than the longest are the record at rest, which belongs to neither branch.
    step = np.diff(x)
    still = np.abs(step) <= 1e-3 * np.max(np.abs(step))
    branches = []
    for rising in (True, False):
        chosen = ~still & ((step > 0) if rising else (step < 0))
        if not np.any(chosen):
            raise ValueError("the record has no " + ("rising" if rising else "falling") + " branch")
        # Both ends of a step go to its branch.
        ends = np.concatenate((x[:-1][chosen], x[1:][chosen]))
        values = np.concatenate((y[:-1][chosen], y[1:][chosen]))
        order = np.lexsort((values, ends))
        branches.append((ends[order], values[order]))
    low = max(branch[0][0] for branch in branches)
    high = min(branch[0][-1] for branch in branches)
    if not low < high:
        raise ValueError("the rising and falling branches share no span")
    grid = np.linspace(low, high, points)
    mean = 0.5 * sum(np.interp(grid, *branch) for branch in branches)
    return grid, mean


def fit_static(x, y, x0, order=7, span=None):
    """Fit a DC sweep y(x) about x0 as a polynomial in x - x0, over |y - y(x0)| <= span."""
    x, y = _finite_pair(x, y, ("x", "y"))
    if order != int(order) or order < 1:
        raise ValueError(f"order must be a whole number of at least 1, got {order}")
    order = int(order)
    sort = np.lexsort((y, x))
    x, y = x[sort], y[sort]
    if not x[0] <= x0 <= x[-1]:
        raise ValueError(f"operating point {x0:g} lies outside the sweep ({x[0]:g} to {x[-1]:g})")

    # POINTS WITHIN THE SPAN
    inside = np.ones(x.size, dtype=bool)
    if span is not None:
        inside = np.abs(y - np.interp(x0, x, y)) <= span
    deviation = x[inside] - x0
    distinct = np.unique(deviation).size
    if distinct <= order:
        raise ValueError(f"{distinct} distinct points within the span, order {order} needs {order + 1}")

    # POLYNOMIAL ON A UNIT AXIS
    reach = np.max(np.abs(deviation))
    unit = np.polynomial.polynomial.polyfit(deviation / reach, y[inside], order)
    coefficients = unit / reach ** np.arange(order + 1)
    y0, gain = coefficients[0], coefficients[1]
    if abs(gain) * reach <= 1e-12 * np.max(np.abs(y[inside])):
        raise ValueError("sweep has no slope at the operating point")
    normalised = np.concatenate(([0.0], coefficients[1:] / gain))

    # END SLOPES
    # A slope that turns negative at an end of the fit is the polynomial's
    # ripple, not the stage, and would turn the loop's feedback positive, so it
    # is held at zero.
    derivative = np.polynomial.polynomial.polyder(normalised)
    low, high = float(deviation.min()), float(deviation.max())
    low_slope = max(float(np.polynomial.polynomial.polyval(low, derivative)), 0.0)
    high_slope = max(float(np.polynomial.polynomial.polyval(high, derivative)), 0.0)
    coefficients = tuple(float(c) for c in normalised)
    return Curve(coefficients, low, high, low_slope, high_slope, float(gain), float(x0), float(y0))


# NOISE

@dataclass
class Noise:
    """Input-referred S(f) = white * (1 + corner/f) + gate / (1 + (f/gate_corner)^2)
    + loop / (1 + (f/loop_corner)^2), in V^2/Hz.

    The gate term is the thermal noise of the floating gates' resistors, low-passed by the input
    capacitors, which stands above the pair's own noise below some 100 kHz. The loop term is the
    noise that the pair-current loop's resistors Rk put on each gate through Ccm. It is flat from
    the gate resistors' corner up to where Ccm floats with its gate, near 1 MHz.
    """

    white: float
    corner: float
    gate: float = 0.0
    gate_corner: float = 1.0
    loop: float = 0.0
    loop_corner: float = 1.0

    def power(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return (
            self.white * (1.0 + self.corner / frequency)
            + self.gate / (1.0 + (frequency / self.gate_corner) ** 2)
            + self.loop / (1.0 + (frequency / self.loop_corner) ** 2)
        )

    def density(self, frequency):
        return np.sqrt(self.power(frequency))


def _noise_checked(frequency, density):
    frequency, density = _spectrum(frequency, density, "density")
    if frequency.size < NOISE_MINIMUM_POINTS:
        raise ValueError(f"{frequency.size} noise points, at least {NOISE_MINIMUM_POINTS} needed")
    if np.any(density <= 0):
        raise ValueError("noise density must be positive everywhere")
    return frequency, density


def _log_fit(frequency, density, start, model):
    def residual(parameters):
        return 0.5 * np.log(model(np.exp(parameters))) - np.log(density)

    result = least_squares(residual, np.log(start), max_nfev=REFINE_EVALUATIONS)
    return np.exp(result.x)


def fit_noise(frequency, density, gate=False):
    """Fit white and corner, and with `gate` the resistor and loop terms, to a density in V/rtHz by least squares on log density."""
    frequency, density = _noise_checked(frequency, density)
    power = density**2

    # LINEAR START ON S = a + b/f
    rows = np.column_stack((1.0 / power, 1.0 / (frequency * power)))
    white, flicker = np.linalg.lstsq(rows, np.ones(frequency.size), rcond=None)[0]
    white = white if white > 0 else power.min()
    corner = flicker / white if flicker > 0 else frequency[0] / 100.0

    if not gate:
        white, corner = _log_fit(frequency, density, [white, corner], lambda p: p[0] * (1.0 + p[1] / frequency))
        return Noise(float(white), float(corner))

    # RESISTOR AND LOOP TERMS
    # The start takes the floor as white with its corner at the lowest frequency, and the resistor
    # plateau and its corner from where the excess falls to half. The loop's plateau hides under the
    # resistor term, so its start is tried at each decade above that corner, with the excess a
    # decade below as its height, and the fit with the least residual is kept.
    white = power.min()
    excess = np.maximum(power - white, white * 1e-3)
    middle = min(int(np.argmax(excess < 0.5 * excess.max())), frequency.size - 1)

    def model(p):
        return (
            p[0] * (1.0 + p[1] / frequency)
            + p[2] / (1.0 + (frequency / p[3]) ** 2)
            + p[4] / (1.0 + (frequency / p[5]) ** 2)
        )

    best = None
    for decades in range(1, 6):
        loop_corner = frequency[middle] * 10.0**decades
        if loop_corner > frequency[-1]:
            break
        below = int(np.searchsorted(frequency, loop_corner / 10.0))
        start = [white, frequency[0], excess.max(), frequency[middle], excess[below], loop_corner]
        fitted = _log_fit(frequency, density, start, model)
        residual = float(np.sum((0.5 * np.log(model(fitted)) - np.log(density)) ** 2))
        if best is None or residual < best[0]:
            best = (residual, fitted)
    if best is None:
        raise ValueError("the spectrum ends within a decade of the resistor term's corner")
    white, corner, gate, gate_corner, loop, loop_corner = (float(value) for value in best[1])
    if gate_corner > loop_corner:
        gate, gate_corner, loop, loop_corner = loop, loop_corner, gate, gate_corner
    return Noise(white, corner, gate, gate_corner, loop, loop_corner)


# OUTPUT STAGE

@dataclass
class Surface:
    """Output-stage current i(x, y) = sum c[j, k] (x/x_scale)^j (y/y_scale)^k, held inside its box.

    x is the drive's deviation (x2) and y the output's (out), both in V; i flows into out.
    """

    coefficients: np.ndarray  # (order + 1, order + 1), zero above the total order
    x_scale: float
    y_scale: float

    def _inside(self, x, y):
        x = np.clip(np.asarray(x, dtype=float) / self.x_scale, -1.0, 1.0)
        y = np.clip(np.asarray(y, dtype=float) / self.y_scale, -1.0, 1.0)
        return x, y

    def current(self, x, y):
        return np.polynomial.polynomial.polyval2d(*self._inside(x, y), self.coefficients)

    def gains(self):
        """Transconductance and output conductance at the operating point, in A/V."""
        return self.coefficients[1, 0] / self.x_scale, self.coefficients[0, 1] / self.y_scale

    def excess(self, x, y):
        """The current beyond the linear stage that the AC responses already hold.

        Outside the box the excess stays at its value on the edge, so the stage continues linearly.
        """
        x, y = self._inside(x, y)
        c = self.coefficients
        linear = c[0, 0] + c[1, 0] * x + c[0, 1] * y
        return np.polynomial.polynomial.polyval2d(x, y, c) - linear

    def to_dict(self):
        return {
            "coefficients": self.coefficients.tolist(),
            "x_scale": self.x_scale,
            "y_scale": self.y_scale,
        }


def fit_surface(x, y, current, order=5):
    """Fit a DC sweep of the output current over drive x and output y as a polynomial of total order `order`."""
    x, current = _finite_pair(x, current, ("x", "current"))
    y, _ = _finite_pair(y, current, ("y", "current"))
    if order != int(order) or order < 1:
        raise ValueError(f"order must be a whole number of at least 1, got {order}")
    order = int(order)
    x_scale, y_scale = float(np.max(np.abs(x))), float(np.max(np.abs(y)))
    if x_scale == 0 or y_scale == 0:
        raise ValueError("the sweep does not move both the drive and the output")
    terms = [(j, k) for j in range(order + 1) for k in range(order + 1 - j)]
    if np.unique(np.column_stack((x, y)), axis=0).shape[0] < 2 * len(terms):
        raise ValueError(f"too few distinct points for {len(terms)} terms")

    # LEAST SQUARES ON A UNIT BOX
    u, v = x / x_scale, y / y_scale
    rows = np.column_stack([u**j * v**k for j, k in terms])
    values = np.linalg.lstsq(rows, current, rcond=None)[0]
    coefficients = np.zeros((order + 1, order + 1))
    for (j, k), value in zip(terms, values):
        coefficients[j, k] = value
    if coefficients[1, 0] == 0:
        raise ValueError("the sweep has no transconductance at the operating point")
    return Surface(coefficients, x_scale, y_scale)


@dataclass
class Paths:
    """Open-loop responses that carry the stages' excess currents into the loop.

    drive is x2 per input difference (V/V), output and drive_per_current are out and x2 per
    current into out (ohm), each with the input difference held at zero. The second stage's excess
    current into x2 needs o1 per input difference (first) and per current into out, and out, x2 and
    o1 per current into x2.
    """

    drive: Transfer
    output: Transfer
    drive_per_current: Transfer
    first: Transfer | None = None
    first_per_current: Transfer | None = None
    output_per_stage2: Transfer | None = None
    drive_per_stage2: Transfer | None = None
    first_per_stage2: Transfer | None = None

    STAGE2 = ("first", "first_per_current", "output_per_stage2", "drive_per_stage2", "first_per_stage2")

    def names(self):
        return ["drive", "output", "drive_per_current"] + [
            name for name in self.STAGE2 if getattr(self, name) is not None
        ]


# CLOSED LOOP

def _connection(connection):
    if connection not in CONNECTIONS:
        raise ValueError(f"connection must be one of {', '.join(CONNECTIONS)}, got {connection!r}")
    return connection


def steady_state(model, amplitude, frequency, connection="inverting"):
    """One period of the closed loop driven by amplitude*sin(2 pi f t), by harmonic balance.

    The linear loop is solved at each harmonic, and the excess of the pair, the second stage and the
    output stage over their linear parts is fed back until the output stops changing. The pair's
    excess is a voltage added to the input difference, the second stage's a current into x2 and the
    output stage's a current into out. Returns time, the input difference, x2 and out, all as
    deviations.
    """
    _connection(connection)
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    orders = np.arange(BALANCE_POINTS // 2 + 1)
    harmonic = orders * frequency
    time = np.arange(BALANCE_POINTS) / (BALANCE_POINTS * frequency)
    source = np.fft.rfft(amplitude * np.sin(2.0 * np.pi * frequency * time))

    # LINEAR PARTS AT EACH HARMONIC
    zero = np.zeros(harmonic.size, dtype=complex)
    gain = model.transfer.response(harmonic)
    if model.paths is None:
        drive = per_current = drive_per_current = zero
    else:
        drive = model.paths.drive.response(harmonic)
        per_current = model.paths.output.response(harmonic)
        drive_per_current = model.paths.drive_per_current.response(harmonic)
    if model.stage2 is None:
        first = first_per_current = per_stage2 = drive_per_stage2 = first_per_stage2 = zero
    else:
        if model.paths is None or any(getattr(model.paths, name) is None for name in Paths.STAGE2):
            raise ValueError("a second-stage curve needs the paths of o1 and of the current into x2")
        first, first_per_current, per_stage2, drive_per_stage2, first_per_stage2 = (
            getattr(model.paths, name).response(harmonic) for name in Paths.STAGE2
        )

    # BALANCE
    pair_excess = np.zeros(BALANCE_POINTS)
    output_excess = np.zeros(BALANCE_POINTS)
    stage2_excess = np.zeros(BALANCE_POINTS)
    previous = None
    for _ in range(BALANCE_ITERATIONS):
        pair_spectrum = np.fft.rfft(pair_excess)
        output_spectrum = np.fft.rfft(output_excess)
        stage2_spectrum = np.fft.rfft(stage2_excess)
        forced = gain * pair_spectrum + per_current * output_spectrum + per_stage2 * stage2_spectrum
        if connection == "inverting":
            out = (-0.5 * gain * source + forced) / (1.0 + 0.5 * gain)
            difference = -0.5 * (source + out)
        else:
            out = (gain * source + forced) / (1.0 + gain)
            difference = source - out
        driven = difference + pair_spectrum
        x2 = drive * driven + drive_per_current * output_spectrum + drive_per_stage2 * stage2_spectrum
        o1 = first * driven + first_per_current * output_spectrum + first_per_stage2 * stage2_spectrum

        difference_t, x2_t, out_t, o1_t = (
            np.fft.irfft(value, BALANCE_POINTS) for value in (difference, x2, out, o1)
        )
        if previous is not None and np.max(np.abs(out_t - previous)) <= BALANCE_TOLERANCE * amplitude:
            return time, difference_t, x2_t, out_t
        previous = out_t
        pair_excess = model.pair(difference_t) - difference_t
        if model.output is not None:
            output_excess = model.output.excess(x2_t, out_t)
        if model.stage2 is not None:
            stage2_excess = model.stage2.gain * (model.stage2(o1_t) - o1_t)
    raise ValueError(f"harmonic balance did not settle in {BALANCE_ITERATIONS} rounds")


def harmonics(model, amplitude, frequency, connection="inverting"):
    """Complex peak amplitudes of DC and harmonics 1 to 9 of the output, phase as a cosine at t = 0."""
    _, _, _, out = steady_state(model, amplitude, frequency, connection)
    spectrum = np.fft.rfft(out)[: measure.HARMONICS + 1] / BALANCE_POINTS
    spectrum[1:] *= 2
    return spectrum


def thd_pct(model, amplitude, frequency, connection="inverting"):
    """THD over harmonics 2 to 9 of the closed loop's steady state, in percent."""
    amplitudes = np.abs(harmonics(model, amplitude, frequency, connection))
    if amplitudes[1] <= 1e-9 * amplitude:
        raise ValueError("the output has no fundamental")
    return 100.0 * float(np.sqrt(np.sum(amplitudes[2:] ** 2)) / amplitudes[1])


# BUFFER

def _transfer_dict(transfer):
    return {
        "gain": transfer.gain,
        "zeros_hz": [[float(z.real), float(z.imag)] for z in transfer.zeros],
        "poles_hz": [[float(p.real), float(p.imag)] for p in transfer.poles],
        "fit_rms_error": transfer.rms_error,
    }


@dataclass
class Buffer:
    transfer: Transfer
    pair: Curve = field(default_factory=Curve.identity)
    output: Surface | None = None  # linear output stage when absent
    stage2: Curve | None = None  # current into x2 against o1, linear when absent
    paths: Paths | None = None
    noise: Noise | None = None
    offset: float = 0.0  # systematic, V
    offset_sigma: float = 0.0  # mismatch, V

    def dc_gain_db(self):
        return self.transfer.dc_gain_db()

    def unity_gain_hz(self):
        return self.transfer.unity_gain_hz()

    def phase_margin_deg(self):
        return self.transfer.phase_margin_deg()

    def closed_loop_gain(self, frequency, connection="inverting"):
        """Small-signal gain from H alone, -H/(2 + H) inverting and H/(1 + H) as a follower."""
        h = self.transfer.response(frequency)
        if _connection(connection) == "inverting":
            return -h / (2.0 + h)
        return h / (1.0 + h)

    def thd_pct(self, amplitude, frequency, connection="inverting"):
        return thd_pct(self, amplitude, frequency, connection)

    def to_dict(self):
        pairs = self.transfer.complex_pairs()
        return {
            **_transfer_dict(self.transfer),
            "pair_f0_hz": pairs[0][0] if pairs else None,
            "pair_q": pairs[0][1] if pairs else None,
            "dc_gain_db": self.dc_gain_db(),
            "unity_gain_hz": self.unity_gain_hz(),
            "phase_margin_deg": self.phase_margin_deg(),
            "noise_white_v2_hz": None if self.noise is None else self.noise.white,
            "noise_corner_hz": None if self.noise is None else self.noise.corner,
            "noise_gate_v2_hz": None if self.noise is None else self.noise.gate,
            "noise_gate_corner_hz": None if self.noise is None else self.noise.gate_corner,
            "noise_loop_v2_hz": None if self.noise is None else self.noise.loop,
            "noise_loop_corner_hz": None if self.noise is None else self.noise.loop_corner,
            "offset_v": self.offset,
            "offset_sigma_v": self.offset_sigma,
            "pair": self.pair.to_dict(),
            "output": None if self.output is None else self.output.to_dict(),
            "stage2": None if self.stage2 is None else self.stage2.to_dict(),
            "paths": None if self.paths is None else {
                name: _transfer_dict(getattr(self.paths, name)) for name in self.paths.names()
            },
        }
