import math


def _check(freq, real, imag):
    if not len(freq) == len(real) == len(imag):
        raise ValueError("frequency, real and imaginary parts differ in length")
    if len(freq) < 2:
        raise ValueError("a loop gain needs at least two points")
    for value in list(freq) + list(real) + list(imag):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"'{value}' is not a finite number")
    if freq[0] <= 0 or any(later <= earlier for earlier, later in zip(freq, freq[1:])):
        raise ValueError("frequencies must be positive and rising")


def unwrapped_phase(real, imag):
    """Phase in degrees, unwrapped from the first point."""
    phases = [math.degrees(math.atan2(imag[0], real[0]))]
    for re, im in zip(real[1:], imag[1:]):
        step = math.degrees(math.atan2(im, re)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)
    return phases


def phase_margin(freq, real, imag):
    """Phase margin (deg) and crossover (Hz) of a loop gain that is positive real at low frequency.

    Where |T| crosses 1 more than once, the smallest margin of all crossings is returned.
    """
    _check(freq, real, imag)
    magnitude = [math.hypot(re, im) for re, im in zip(real, imag)]
    if magnitude[0] <= 1:
        raise ValueError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    phase = unwrapped_phase(real, imag)
    if abs(phase[0]) >= 90:
        raise ValueError(f"the loop gain's phase at the lowest frequency is {phase[0]:.1f} deg: positive feedback or a swapped sign")
    crossings = []
    for i in range(len(freq) - 1):
        m0, m1 = magnitude[i], magnitude[i + 1]
        if (m0 - 1) * (m1 - 1) > 0 or m0 == m1:
            continue
        share = math.log(m0) / (math.log(m0) - math.log(m1)) if m0 > 0 and m1 > 0 else 0.5
        crossover = math.exp(math.log(freq[i]) + share * (math.log(freq[i + 1]) - math.log(freq[i])))
        crossings.append((180 + phase[i] + share * (phase[i + 1] - phase[i]), crossover))
    if not crossings:
        raise ValueError("|T| never falls to 1 over the given frequencies")
    return min(crossings)


def worse(*margins):
    if not margins:
        raise ValueError("no margin given")
    return min(margins)


def tian_loop_gain(current_v, node_v, current_i, node_i):
    """Loop gain at a break from Tian's two injections.

    current_v and node_v are the probe current (amplifier side to load side) and the amplifier-side node
    voltage with a unit series voltage (amplifier side minus load side); current_i and node_i are the same
    with a unit current injected into the amplifier-side node.
    """
    return -1 / (1 - 1 / (2 * (current_v * node_i - node_v * current_i) + node_v + current_i))
