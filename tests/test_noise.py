import math

import pytest

from measure.noise import cds_weighted_rms, ktc_rms, root_sum_square, shot_rms


def log_points(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (i / per_decade) for i in range(count + 1)]


def single_pole(corner, level, period):
    """CDS-weighted rms of level / sqrt(1 + (f / corner)^2), in closed form."""
    return math.sqrt(math.pi * corner * level ** 2 * (1 - math.exp(-2 * math.pi * corner * period)))


@pytest.mark.parametrize("corner, period", [(1e6, 9e-6), (2e4, 9e-6), (2e4, 81.9e-6), (3e3, 9e-6)])
def test_single_pole_known_answer(corner, period):
    level = 50e-9
    freq = [0.0] + log_points(1, 1e3 * corner, 40)
    density = [level / math.sqrt(1 + (f / corner) ** 2) for f in freq]
    assert cds_weighted_rms(freq, density, period) == pytest.approx(single_pole(corner, level, period), rel=5e-3)


def test_band_limited_white_known_answer():
    level, top, period = 20e-9, 1e6, 9e-6
    freq = [top * i / 20000 for i in range(20001)]
    expected = level * math.sqrt(2 * top - 2 * math.sin(2 * math.pi * period * top) / (2 * math.pi * period))
    assert cds_weighted_rms(freq, [level] * len(freq), period) == pytest.approx(expected, rel=1e-6)


def test_sparse_points_at_high_frequency():
    # twenty points a decade leave many periods of the weight inside one interval
    level, corner, period = 50e-9, 1e6, 9e-6
    freq = log_points(1, 1e9, 20)
    density = [level / math.sqrt(1 + (f / corner) ** 2) for f in freq]
    assert cds_weighted_rms(freq, density, period) == pytest.approx(single_pole(corner, level, period), rel=2e-2)


def test_low_frequency_noise_is_cancelled():
    # a 1/f spectrum far below 1/T is almost removed; the longer period keeps more of it
    freq = log_points(1, 1e3, 40)
    density = [1e-6 / math.sqrt(f) for f in freq]
    short = cds_weighted_rms(freq, density, 9e-6)
    long = cds_weighted_rms(freq, density, 81.9e-6)
    assert short < 1e-7
    assert long / short == pytest.approx(81.9 / 9, rel=1e-2)


def test_ktc_and_shot():
    assert ktc_rms(1e-12, 26.85) == pytest.approx(64.36e-6, rel=1e-3)
    assert ktc_rms(0.56e-12, 85) == pytest.approx(math.sqrt(1.380649e-23 * 358.15 / 0.56e-12))
    assert shot_rms(1e-12, 1e-5, 10e-15, 1.0) == pytest.approx(126.6e-6, rel=1e-3)
    assert shot_rms(1e-12, 1e-5, 10e-15, 0.5) == pytest.approx(63.3e-6, rel=1e-3)
    assert root_sum_square(3, 4) == 5


@pytest.mark.parametrize("freq, density, period", [
    ([], [], 9e-6),
    ([1.0], [1e-9], 9e-6),
    ([1.0, 2.0], [1e-9], 9e-6),
    ([2.0, 1.0], [1e-9, 1e-9], 9e-6),
    ([1.0, 2.0], [1e-9, -1e-9], 9e-6),
    ([1.0, 2.0], [1e-9, float("inf")], 9e-6),
    ([1.0, 2.0], [1e-9, 1e-9], 0.0),
])
def test_garbled_spectrum_fails(freq, density, period):
    with pytest.raises(ValueError):
        cds_weighted_rms(freq, density, period)


def test_bad_scalars_fail():
    with pytest.raises(ValueError):
        ktc_rms(0, 27)
    with pytest.raises(ValueError):
        shot_rms(1e-12, 0, 10e-15, 1)
