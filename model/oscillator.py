"""The source-coupled oscillator as equations: frequency, counts, noise and resolution."""

import numpy as np

FULL_SCALE = 4095
QUANTIZATION = 1 / np.sqrt(12)


def period(current, capacitance, swing, delay):
    """Two ramps of 2·ΔVeff each on C at the tail current I, and two switching events."""
    current, capacitance, swing, delay = (np.asarray(value, dtype=float)
                                          for value in (current, capacitance, swing, delay))
    if np.any(current <= 0) or np.any(capacitance <= 0) or np.any(swing <= 0) or np.any(delay < 0):
        raise ValueError("current, capacitance and swing must be positive and the delay not negative")
    return 4 * capacitance * swing / current + 2 * delay


def frequency(current, capacitance, swing, delay):
    return 1 / period(current, capacitance, swing, delay)


def count(frequency, window):
    """Whole cycles in the window, held at full scale as the counter does."""
    return np.minimum(np.floor(np.asarray(frequency, dtype=float) * window), FULL_SCALE).astype(int)


def shift_percent(values, reference):
    values = np.asarray(values, dtype=float)
    return float((np.max(values) - np.min(values)) / reference * 100)


def error_percent(model, reference):
    return float(abs(model - reference) / reference * 100)


# noise

def _density(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.size != density.size or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("a noise spectrum needs rising, positive frequencies and one value each")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("a noise spectrum must be finite and not negative")
    floor = np.max(density) * 1e-30 + 1e-300
    log_freq = np.log(freq)
    log_density = np.log(density + floor)

    def at(points):
        points = np.asarray(points, dtype=float)
        if np.any(points < freq[0] * (1 - 1e-9)) or np.any(points > freq[-1] * (1 + 1e-9)):
            raise ValueError(f"noise asked outside {freq[0]:.3g} to {freq[-1]:.3g} Hz")
        return np.exp(np.interp(np.log(points), log_freq, log_density))
    return at


def band_power(freq, density, low, high):
    """Integral of a one-sided power density from low to high, log-log interpolated."""
    if high <= low:
        return 0.0
    at = _density(freq, density)
    points = np.geomspace(low, high, 4001)
    return float(np.trapezoid(at(points), points))


def windowed_power(freq, density, duration, low, high=None):
    """Integral of S(f)·sinc²(f·duration) from low to high.

    The sinc is followed point by point up to 64 lobes, on a linear grid merged with a log one
    so that a 1/f density is followed too. Above that its mean 1/(2·(π·f·duration)²) is used."""
    at = _density(freq, density)
    high = float(freq[-1]) if high is None else high
    if high <= low:
        return 0.0
    edge = min(high, max(low, 64 / duration))
    total = 0.0
    if edge > low:
        points = np.union1d(np.linspace(low, edge, 64 * 64 + 1), np.geomspace(low, edge, 4001))
        total += np.trapezoid(at(points) * np.sinc(points * duration) ** 2, points)
    if high > edge:
        points = np.geomspace(edge, high, 4001)
        total += np.trapezoid(at(points) / (2 * (np.pi * points * duration) ** 2), points)
    return float(total)


def count_noise(oscillation, window, current, capacitance, current_noise, trip_noise, low):
    """rms count error over the window from the tail current and the trip level.

    current_noise and trip_noise are (frequency, one-sided density) pairs in A²/Hz and V²/Hz.
    The tail current is integrated on C over the whole window. Every switching samples the trip
    level, and each sample sets the length of the ramps on both sides of it, so the trip noise
    adds 2·C/I of time per volt each time; above half the oscillation it folds down as white."""
    time_current = window ** 2 / current ** 2 * windowed_power(*current_noise, window, low)

    trips = 2 * oscillation * window
    slow = trips ** 2 * windowed_power(*trip_noise, window, low, oscillation)
    fast = trips * band_power(*trip_noise, oscillation, trip_noise[0][-1])
    time_trip = (2 * capacitance / current) ** 2 * (slow + fast)

    return float(oscillation * np.sqrt(time_current + time_trip))


def period_jitter(oscillation, current, capacitance, current_noise, trip_noise, low):
    """rms length of one period from the same two sources.

    One period takes the trip levels before, inside and after it with weights 1, 2 and 1."""
    length = 1 / oscillation
    time_current = length ** 2 / current ** 2 * windowed_power(*current_noise, length, low)

    freq, density = trip_noise
    at = _density(freq, density)
    points = np.geomspace(low, oscillation, 4001)
    weight = (2 + 2 * np.cos(np.pi * points / oscillation)) ** 2
    slow = np.trapezoid(at(points) * weight, points)
    fast = 6 * band_power(freq, density, oscillation, freq[-1])
    time_trip = (capacitance / current) ** 2 * (slow + fast)

    return float(np.sqrt(time_current + time_trip))


def resolution_bits(span, noise):
    """Span over the rms count noise with quantization, in bits."""
    if span <= 0 or noise < 0:
        raise ValueError("span must be positive and noise not negative")
    return float(np.log2(span / np.sqrt(noise ** 2 + QUANTIZATION ** 2)))
