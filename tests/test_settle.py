import math

import pytest

from measure.settle import settling_error_pct, worst


def exponential(start, final, tau, t_gate, stop, points=4000):
    time = [stop * i / points for i in range(points + 1)]
    value = [start if t < t_gate else final + (start - final) * math.exp(-(t - t_gate) / tau) for t in time]
    return time, value


@pytest.mark.parametrize("start, final", [(1.0, 1.8), (2.6, 1.8)])
def test_exponential_known_answer(start, final):
    tau, t_gate = 0.25e-6, 0.4e-6
    time, value = exponential(start, final, tau, t_gate, 12e-6)
    t_sample = t_gate + 2e-6
    expected = 100 * abs(start - final) * math.exp(-2e-6 / tau) / 0.8
    assert settling_error_pct(time, value, t_sample, 8e-6) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("slope", [150.0, -150.0])
def test_settling_onto_a_ramp(slope):
    # a leakage current ramps the settled level; only the exponential is a settling error
    tau, t_gate, start = 0.25e-6, 0.4e-6, 1.0
    time = [14e-6 * i / 8000 for i in range(8001)]
    value = [1.8 + slope * t + ((start - 1.8) * math.exp(-(t - t_gate) / tau) if t >= t_gate else start - 1.8)
             for t in time]
    expected = 100 * 0.8 * math.exp(-2e-6 / tau) / 0.8
    assert settling_error_pct(time, value, t_gate + 2e-6, 8e-6) == pytest.approx(expected, rel=1e-3)


def test_a_pure_ramp_has_no_error():
    time = [14e-6 * i / 1000 for i in range(1001)]
    value = [1.7 + 150.0 * t for t in time]
    assert settling_error_pct(time, value, 6.5e-6, 10e-6) == pytest.approx(0, abs=1e-9)


def test_sample_time_matters():
    time, value = exponential(1.0, 1.8, 0.25e-6, 0.4e-6, 12e-6)
    early = settling_error_pct(time, value, 1.4e-6, 8e-6)
    late = settling_error_pct(time, value, 2.4e-6, 8e-6)
    assert early / late == pytest.approx(math.exp(1e-6 / 0.25e-6), rel=1e-2)


def test_span_scales_the_error():
    time, value = exponential(1.0, 1.8, 0.25e-6, 0.4e-6, 12e-6)
    assert settling_error_pct(time, value, 2.4e-6, 8e-6, span=0.4) == pytest.approx(
        2 * settling_error_pct(time, value, 2.4e-6, 8e-6), rel=1e-12)


def test_tail_ends_before_a_later_step():
    # the next case's step after the tail is no part of this one's settled level
    tau, t_gate = 0.25e-6, 0.4e-6
    time, value = exponential(1.0, 1.8, tau, t_gate, 14e-6, points=5600)
    stepped = [v + (0.8 if t >= 10e-6 else 0.0) for t, v in zip(time, value)]
    expected = 100 * 0.8 * math.exp(-2e-6 / tau) / 0.8
    assert settling_error_pct(time, stepped, t_gate + 2e-6, 6e-6, t_final_to=9.5e-6) == pytest.approx(expected, rel=1e-3)
    assert settling_error_pct(time, stepped, t_gate + 2e-6, 6e-6) > 10


def test_worst_in_both_orders():
    assert worst(0.01, 0.04) == 0.04
    assert worst(0.04, 0.01) == 0.04
    with pytest.raises(ValueError):
        worst()


@pytest.mark.parametrize("time, value, t_sample, t_final", [
    ([], [], 1e-6, 2e-6),
    ([0.0, 1e-6, 2e-6], [1.0, 1.0], 0.5e-6, 1e-6),
    ([0.0, 1e-6, 2e-6, 3e-6], [1.0, 1.0, 1.0, 1.0], 2.5e-6, 2e-6),
    ([0.0, 1e-6, 2e-6, 3e-6], [1.0, 1.0, 1.0, 1.0], 1e-6, 4e-6),
    ([0.0, 2e-6, 1e-6, 3e-6], [1.0, 1.0, 1.0, 1.0], 0.5e-6, 1.5e-6),
    ([0.0, 1e-6, 2e-6, 3e-6], [1.0, float("nan"), 1.0, 1.0], 0.5e-6, 1.5e-6),
])
def test_garbled_input_fails(time, value, t_sample, t_final):
    with pytest.raises(ValueError):
        settling_error_pct(time, value, t_sample, t_final)


@pytest.mark.parametrize("t_final_to", [2e-6, 1.5e-6, 3.5e-6, float("nan")])
def test_garbled_tail_end_fails(t_final_to):
    time = [0.0, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6]
    with pytest.raises(ValueError):
        settling_error_pct(time, [1.0] * len(time), 0.5e-6, 2e-6, t_final_to=t_final_to)
