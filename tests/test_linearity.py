import math

import pytest

from measure.linearity import emva_nonlinearity

SLOPE = 0.15  # V/us
DARK = 0.012


def deviation(g):
    # inverse of g = e / (1 + e)^2, the small root
    return ((1 - 2 * g) - math.sqrt(1 - 4 * g)) / (2 * g)


def bent(g1, g4):
    """Four points at 1..4 us whose weighted fit is exactly SLOPE * x, with known relative deviations."""
    # sum(g) = 0 and sum(g / x) = 0 are the fit's normal equations about the line
    total, reciprocal = -(g1 + g4), -(g1 + g4 / 4)
    g2 = 6 * reciprocal - 2 * total
    g3 = total - g2
    errors = [deviation(g) for g in (g1, g2, g3, g4)]
    exposure = [0.0, 1.0, 2.0, 3.0, 4.0]
    signal = [DARK] + [DARK + SLOPE * x * (1 + e) for x, e in zip(exposure[1:], errors)]
    return exposure, signal, errors


def test_normal_equations_of_the_construction():
    _, _, errors = bent(0.002, 0.001)
    g = [e / (1 + e) ** 2 for e in errors]
    assert sum(g) == pytest.approx(0, abs=1e-12)
    assert sum(value / x for value, x in zip(g, (1, 2, 3, 4))) == pytest.approx(0, abs=1e-12)


def test_known_answer():
    exposure, signal, errors = bent(0.002, 0.001)
    nl, deviations = emva_nonlinearity(exposure, signal)
    assert nl == pytest.approx(100 * (max(errors) - min(errors)) / 2, rel=1e-9)
    assert [d for _, _, d in deviations] == pytest.approx([100 * e for e in errors], abs=1e-9)


def test_straight_line_is_zero():
    exposure = [0.0, 1, 2, 3, 4, 5]
    signal = [DARK + SLOPE * x for x in exposure]
    assert emva_nonlinearity(exposure, signal)[0] == pytest.approx(0, abs=1e-12)


def test_offset_line_is_zero():
    exposure = [0.0, 1, 2, 3, 4, 5]
    signal = [DARK] + [DARK + 0.02 + SLOPE * x for x in exposure[1:]]
    assert emva_nonlinearity(exposure, signal)[0] == pytest.approx(0, abs=1e-12)


def test_sign_of_the_bend_and_order_of_points():
    exposure, signal, _ = bent(0.002, 0.001)
    mirrored_exposure, mirrored, _ = bent(-0.002, -0.001)
    forward = emva_nonlinearity(exposure, signal)[0]
    assert emva_nonlinearity(mirrored_exposure, mirrored)[0] == pytest.approx(forward, rel=2e-2)
    reordered = emva_nonlinearity([0.0] + exposure[:0:-1], [signal[0]] + signal[:0:-1])[0]
    assert reordered == pytest.approx(forward, rel=1e-12)
    # the largest deviation at the first point, then at the last
    for g1, g4 in ((0.004, 0.001), (0.001, 0.004)):
        exposure, signal, errors = bent(g1, g4)
        assert emva_nonlinearity(exposure, signal)[0] == pytest.approx(100 * (max(errors) - min(errors)) / 2, rel=1e-9)


def test_dark_frame_is_subtracted_not_added():
    exposure, signal, errors = bent(0.002, 0.001)
    lifted = [value + 0.3 for value in signal]
    assert emva_nonlinearity(exposure, lifted)[0] == pytest.approx(emva_nonlinearity(exposure, signal)[0], rel=1e-9)


def test_points_outside_five_to_ninety_five_percent_are_not_fitted():
    exposure, signal, errors = bent(0.002, 0.001)
    wild_low = [0.0, 0.1] + exposure[1:]
    wild_signal = [signal[0], DARK + 0.03] + signal[1:]
    nl, deviations = emva_nonlinearity(wild_low, wild_signal)
    assert len(deviations) == 4
    assert nl == pytest.approx(100 * (max(errors) - min(errors)) / 2, rel=1e-9)
    wild_high = exposure + [5.5]
    nl_high, _ = emva_nonlinearity(wild_high, signal + [DARK + 0.77])
    assert nl_high == pytest.approx(nl, rel=1e-9)


@pytest.mark.parametrize("exposure, signal", [
    ([], []),
    ([0.0, 1, 2, 3], [0.0, 0.1, 0.2]),
    ([0.0, 1, 2, 3], [0.0, 0.1, float("nan"), 0.3]),
    ([0.0, 1, 2, 3], [0.0, 0.1, "0.2", 0.3]),
    ([1.0, 2, 3, 4], [0.0, 0.1, 0.2, 0.3]),
    ([0.0, 1, 2, 3], [0.0, 0.1, 0.9, 0.95]),
    ([0.0, 1, -2, 3], [0.0, 0.1, 0.2, 0.3]),
])
def test_garbled_input_fails(exposure, signal):
    with pytest.raises(ValueError):
        emva_nonlinearity(exposure, signal)
