import math

import pytest

from measure.loop import phase_margin, tian_loop_gain, worse


def log_points(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (i / per_decade) for i in range(count + 1)]


def two_pole(gain, pole1, pole2, freq):
    values = [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in freq]
    return [v.real for v in values], [v.imag for v in values]


def two_pole_margin(gain, pole1, pole2):
    # |T| = 1 solves (1 + u / p1^2)(1 + u / p2^2) = gain^2 for u = f^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2)), crossover


@pytest.mark.parametrize("pole2", [1e6, 3e5, 3e6])
def test_two_pole_known_answer(pole2):
    freq = log_points(1, 1e9, 100)
    real, imag = two_pole(1e4, 100, pole2, freq)
    margin, crossover = phase_margin(freq, real, imag)
    expected, expected_crossover = two_pole_margin(1e4, 100, pole2)
    assert margin == pytest.approx(expected, abs=0.1)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)


def test_third_pole_unwraps_past_minus_180():
    freq = log_points(1, 1e10, 100)
    values = [1e4 / ((1 + 1j * f / 100) * (1 + 1j * f / 3e5) * (1 + 1j * f / 3e5)) for f in freq]
    margin, _ = phase_margin(freq, [v.real for v in values], [v.imag for v in values])
    assert margin < 0


def test_swapped_sign_fails():
    freq = log_points(1, 1e9, 50)
    real, imag = two_pole(1e4, 100, 1e6, freq)
    with pytest.raises(ValueError):
        phase_margin(freq, [-v for v in real], [-v for v in imag])


def test_no_crossover_fails():
    freq = log_points(1, 1e4, 50)
    real, imag = two_pole(1e4, 100, 1e6, freq)
    with pytest.raises(ValueError):
        phase_margin(freq, real, imag)


def test_gain_below_one_fails():
    freq = log_points(1, 1e9, 50)
    real, imag = two_pole(0.5, 100, 1e6, freq)
    with pytest.raises(ValueError):
        phase_margin(freq, real, imag)


@pytest.mark.parametrize("freq, real, imag", [
    ([], [], []),
    ([1.0, 2.0], [10.0], [0.0, 0.0]),
    ([2.0, 1.0], [10.0, 0.1], [0.0, 0.0]),
    ([1.0, 2.0], [10.0, float("nan")], [0.0, 0.0]),
])
def test_garbled_input_fails(freq, real, imag):
    with pytest.raises(ValueError):
        phase_margin(freq, real, imag)


def test_worse_in_both_orders():
    assert worse(62.0, 71.0) == 62.0
    assert worse(71.0, 62.0) == 62.0
    with pytest.raises(ValueError):
        worse()


@pytest.mark.parametrize("gain, output_impedance, load_impedance", [
    (1000, 1e4, 1 / (2j * math.pi * 1e6 * 1e-12)),
    (50 - 20j, 3e3 + 1e3j, 2e5 - 1e5j),
    (2.0, 1e6, 1e3),
])
def test_tian_known_answer(gain, output_impedance, load_impedance):
    # an amplifier -gain * v(load) behind output_impedance, broken from its load_impedance
    load_v = -load_impedance / (output_impedance + (gain + 1) * load_impedance)
    node_v, current_v = load_v + 1, load_v / load_impedance
    node_i = 1 / (1 / load_impedance + (1 + gain) / output_impedance)
    current_i = node_i / load_impedance
    expected = gain * load_impedance / (load_impedance + output_impedance)
    assert tian_loop_gain(current_v, node_v, current_i, node_i) == pytest.approx(expected, rel=1e-9)


def test_tian_swapped_injections_differ():
    gain, output_impedance, load_impedance = 1000, 1e4, 1e6
    load_v = -load_impedance / (output_impedance + (gain + 1) * load_impedance)
    node_v, current_v = load_v + 1, load_v / load_impedance
    node_i = 1 / (1 / load_impedance + (1 + gain) / output_impedance)
    current_i = node_i / load_impedance
    right = tian_loop_gain(current_v, node_v, current_i, node_i)
    assert tian_loop_gain(current_i, node_i, current_v, node_v) != pytest.approx(right, rel=1e-2)
