import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def _check(freq, density):
    if len(freq) != len(density):
        raise ValueError(f"{len(freq)} frequencies against {len(density)} densities")
    if len(freq) < 2:
        raise ValueError("a spectrum needs at least two points")
    for value in list(freq) + list(density):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"'{value}' is not a finite number")
    if freq[0] < 0 or any(later <= earlier for earlier, later in zip(freq, freq[1:])):
        raise ValueError("frequencies must be non-negative and rising")
    if any(value < 0 for value in density):
        raise ValueError("a noise density must not be negative")


def _weighted_interval(f0, f1, p0, p1, omega):
    """Integral of p(f) (2 - 2 cos(omega f)) over [f0, f1], p linear between p0 and p1."""
    width = f1 - f0
    if omega * width < 0.5:
        # the weight is smooth over the interval, so Simpson's rule is exact to far below the simulator's error
        middle = (f0 + f1) / 2
        weight = lambda f: 2 - 2 * math.cos(omega * f)
        return width / 6 * (p0 * weight(f0) + 2 * (p0 + p1) * weight(middle) + p1 * weight(f1))
    slope = (p1 - p0) / width
    start = p0 - slope * f0
    cosine_part = lambda f: (start + slope * f) * math.sin(omega * f) / omega + slope * math.cos(omega * f) / omega ** 2
    return (p0 + p1) * width - 2 * (cosine_part(f1) - cosine_part(f0))


def cds_weighted_rms(freq, density, period):
    """RMS of a noise density (V/rtHz) after correlated double sampling of two samples period apart."""
    _check(freq, density)
    if not period > 0:
        raise ValueError("the sampling period must be positive")
    omega = 2 * math.pi * period
    power = [value ** 2 for value in density]
    variance = sum(_weighted_interval(freq[i], freq[i + 1], power[i], power[i + 1], omega) for i in range(len(freq) - 1))
    return math.sqrt(variance)


def ktc_rms(capacitance, temp_c):
    if not capacitance > 0:
        raise ValueError("capacitance must be positive")
    kelvin = temp_c + 273.15
    if not kelvin > 0:
        raise ValueError("temperature below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def shot_rms(current, period, cf, gain):
    """Output rms of the shot noise of a current integrated for period on cf, through a gain."""
    if current < 0 or not period > 0 or not cf > 0 or not gain > 0:
        raise ValueError("current, period, capacitance and gain must be positive")
    return math.sqrt(CHARGE * current * period) / cf * gain


def root_sum_square(*terms):
    return math.sqrt(sum(term ** 2 for term in terms))
