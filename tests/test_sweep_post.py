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
