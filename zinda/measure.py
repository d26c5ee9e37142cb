import numpy as np
from scipy.interpolate import CubicSpline

HARMONICS = 9
RESAMPLE_POINTS = 512  # per period
MINIMUM_POINTS = 20  # record samples per period


def _record(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise ValueError("time and value must be 1-D arrays of the same length")
    if t.size < 2:
        raise ValueError("record has fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("record holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, x


def tone(t, x, frequency, periods):
    """Complex amplitudes of DC and harmonics 1 to 9 over the last `periods` periods.

    Entry k is the peak amplitude of harmonic k with its phase as a cosine
    referred to t = 0, so 0.2*sin(2*pi*f*t) gives -0.2j at k = 1. Entry 0 is
    the mean.
    """
    t, x = _record(t, x)
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    if periods != int(periods) or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods}")
    periods = int(periods)

    # WINDOW
    period = 1.0 / frequency
    begin = t[-1] - periods * period
    if begin < t[0] - 1e-6 * period:
        raise ValueError(
            f"record spans {(t[-1] - t[0]) / period:.3g} periods of {frequency:g} Hz, "
            f"{periods} requested"
        )
    inside = np.count_nonzero(t >= begin)
    if inside < MINIMUM_POINTS * periods:
        raise ValueError(
            f"{inside} samples in the last {periods} periods, at least "
            f"{MINIMUM_POINTS} per period needed"
        )

    # Fit a few samples ahead of the window too, so the spline's end
    # condition does not bend the first resampled points.
    first = max(t.size - inside - 8, 0)
    times, values = t[first:], x[first:]

    # Keep the last sample of a repeated time point, because CubicSpline needs
    # strictly rising time and ngspice can print two points alike.
    keep = np.append(np.diff(times) > 0, True)
    spline = CubicSpline(times[keep], values[keep])

    # RESAMPLE AND TRANSFORM
    count = RESAMPLE_POINTS * periods
    grid = begin + np.arange(count) * (period / RESAMPLE_POINTS)
    spectrum = np.fft.rfft(spline(grid)) / count
    orders = np.arange(HARMONICS + 1)
    amplitudes = spectrum[orders * periods]
    amplitudes[1:] *= 2
    return amplitudes * np.exp(-2j * np.pi * orders * frequency * begin)


def gain_error_pct(t, vin, vout, frequency, periods, nominal=-1.0):
    """Gain error of the fundamental in percent and the phase of Vout1/Vin1 in degrees.

    The error is 100*(|Vout1|/|Vin1| - |nominal|), positive when the gain
    magnitude is above nominal.
    """
    input_tone = tone(t, vin, frequency, periods)[1]
    output_tone = tone(t, vout, frequency, periods)[1]
    if abs(input_tone) <= 1e-9 * np.max(np.abs(vin)):
        raise ValueError("input has no fundamental")

    gain = output_tone / input_tone
    error = 100.0 * (abs(gain) - abs(nominal))
    return error, float(np.degrees(np.angle(gain)))


def thd_pct(t, x, frequency, periods):
    """Total harmonic distortion over harmonics 2 to 9, in percent of the fundamental."""
    amplitudes = tone(t, x, frequency, periods)
    if abs(amplitudes[1]) <= 1e-9 * np.max(np.abs(x)):
        raise ValueError("signal has no fundamental")
    return 100.0 * float(np.sqrt(np.sum(np.abs(amplitudes[2:]) ** 2)) / np.abs(amplitudes[1]))


def settle_time(t, v, final, start, band_fraction=0.01, hold=2e-6, end=None):
    """Time from `start` until `v` enters and stays within band_fraction*|final| of `final`.

    The record is taken as linear between samples and judged up to `end`, or
    to its last sample without one. It must be inside the band there and
    extend at least `hold` seconds past the settle point. A record inside the
    band from `start` on gives 0.
    """
    t, v = _record(t, v)
    band = band_fraction * abs(final)
    if not band > 0:
        raise ValueError(f"band of {band_fraction:g} about {final:g} is empty")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:g} s lies outside the record ({t[0]:g} s to {t[-1]:g} s)")

    # WINDOW
    if end is not None:
        if not start < end <= t[-1]:
            raise ValueError(f"end {end:g} s lies outside the record after start ({start:g} s to {t[-1]:g} s)")
        inside = np.searchsorted(t, end, side="left")
        t, v = np.append(t[:inside], end), np.append(v[:inside], np.interp(end, t, v))
    words = "record ends" if end is None else f"window ending at {end:g} s ends"

    # RECORD FROM START
    later = np.searchsorted(t, start, side="right")
    times = np.concatenate(([start], t[later:]))
    error = np.concatenate(([np.interp(start, t, v)], v[later:])) - final
    outside = np.abs(error) > band
    if outside[-1]:
        raise ValueError(
            f"{words} {error[-1]:+.3g} from final {final:g}, outside the band of {band:.3g}"
        )

    # LAST ENTRY INTO THE BAND
    settled = start
    if outside.any():
        last = np.flatnonzero(outside)[-1]
        edge = band if error[last] > 0 else -band
        fraction = (error[last] - edge) / (error[last] - error[last + 1])
        settled = times[last] + fraction * (times[last + 1] - times[last])

    if t[-1] - settled < hold:
        raise ValueError(
            f"{words} {(t[-1] - settled) * 1e6:.3g} us after settling, "
            f"{hold * 1e6:.3g} us needed"
        )
    return settled - start
