import math


def _check(exposure, signal):
    if len(exposure) != len(signal):
        raise ValueError(f"{len(exposure)} exposures against {len(signal)} signals")
    if len(exposure) < 4:
        raise ValueError(f"{len(exposure)} points, a dark frame and three more are needed")
    for value in list(exposure) + list(signal):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"'{value}' is not a finite number")
    if exposure[0] != 0:
        raise ValueError("the first point must be the zero-exposure (dark) frame")
    if any(value <= 0 for value in exposure[1:]):
        raise ValueError("exposures after the dark frame must be positive")


def weighted_fit(exposure, signal):
    """Offset and slope minimising the sum of squared relative deviations (y - fit) / y."""
    weights = [1 / value ** 2 for value in signal]
    total = sum(weights)
    sum_x = sum(w * x for w, x in zip(weights, exposure))
    sum_y = sum(w * y for w, y in zip(weights, signal))
    sum_xx = sum(w * x * x for w, x in zip(weights, exposure))
    sum_xy = sum(w * x * y for w, x, y in zip(weights, exposure, signal))
    determinant = total * sum_xx - sum_x ** 2
    if determinant <= 0:
        raise ValueError("the fitted exposures do not span a line")
    slope = (total * sum_xy - sum_x * sum_y) / determinant
    offset = (sum_y - slope * sum_x) / total
    return offset, slope


def emva_nonlinearity(exposure, signal, span=0.8, low=0.05, high=0.95):
    """EMVA 1288 (Release 3.1, linearity) error in percent, and (exposure, signal, deviation %) of each fitted point.

    signal[0] is the dark frame and is subtracted from every point. Points whose dark-subtracted signal lies
    between low and high of the span are fitted; the error is half the spread of (y - fit) / fit.
    """
    _check(exposure, signal)
    dark = signal[0]
    points = [(x, y - dark) for x, y in zip(exposure[1:], signal[1:]) if low * span <= y - dark <= high * span]
    if len(points) < 3:
        raise ValueError(f"{len(points)} points lie between {low:.0%} and {high:.0%} of the span, at least 3 are needed")
    offset, slope = weighted_fit([x for x, _ in points], [y for _, y in points])
    deviations = []
    for x, y in points:
        fit = offset + slope * x
        deviations.append((x, y, 100 * (y - fit) / fit))
    spread = [deviation for _, _, deviation in deviations]
    return (max(spread) - min(spread)) / 2, deviations
