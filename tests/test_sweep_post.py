import pytest

from measure.linearity import emva_nonlinearity
from tb import sweep_post


def sweep(slope, offset=0.002, frames=17, step=0.58e-6):
    exposure = [step * frame for frame in range(frames)]
    return exposure, [offset + slope * t for t in exposure]


def test_conversion_gain_of_a_known_line():
    # 0.1 V/us at 1 nA is 0.1e6 V/s times 1.602e-19 C over 1e-9 A, 16.02 uV per electron
    _, deviations = emva_nonlinearity(*sweep(0.1e6))
    assert sweep_post.conversion_gain(deviations) == pytest.approx(16.0218, rel=1e-4)


def test_conversion_gain_scales_with_the_current():
    _, deviations = emva_nonlinearity(*sweep(0.1e6))
    assert sweep_post.conversion_gain(deviations, current=2e-9) == pytest.approx(8.0109, rel=1e-4)


def test_conversion_gain_needs_points():
    with pytest.raises(ValueError):
        sweep_post.conversion_gain([])


def test_span_ends_of_a_known_sweep():
    # 0.1 V/us from 0.44 us in steps of 0.58 us: fitted from 44 mV, the last inside 760 mV at 7.40 us
    exposure = [0.0] + [0.44e-6 + 0.58e-6 * frame for frame in range(14)]
    _, deviations = emva_nonlinearity(exposure, [0.002] + [0.002 + 0.1e6 * t for t in exposure[1:]])
    lowest, highest = sweep_post.span_ends(deviations)
    assert lowest == pytest.approx(44.0, abs=1e-6)
    assert highest == pytest.approx(740.0, abs=1e-6)


def test_span_ends_in_either_order():
    points = [(1e-6, 0.3, 0.0), (2e-6, 0.05, 0.0), (3e-6, 0.7, 0.0)]
    assert sweep_post.span_ends(points) == pytest.approx((50.0, 700.0))
    assert sweep_post.span_ends(points[::-1]) == pytest.approx((50.0, 700.0))


def test_span_ends_needs_points():
    with pytest.raises(ValueError):
        sweep_post.span_ends([])
