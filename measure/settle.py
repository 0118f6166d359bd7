import math


def settling_error_pct(time, value, t_sample, t_final_from, span=0.8, t_final_to=None):
    """|v(t_sample) - settled(t_sample)| as a percentage of span.

    The settled trajectory is the straight line fitted to v from t_final_from to t_final_to (the end
    where none is given), so that a constant leakage or dark current ramping the node is not read as
    a settling error; for a flat tail it is the tail's mean.
    """
    if len(time) != len(value):
        raise ValueError("time and value differ in length")
    if len(time) < 2:
        raise ValueError("a waveform needs at least two points")
    if t_final_to is None and time:
        t_final_to = time[-1]
    for number in list(time) + list(value) + [t_sample, t_final_from, t_final_to, span]:
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ValueError(f"'{number}' is not a finite number")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ValueError("time must not fall")
    if not time[0] <= t_sample < t_final_from < t_final_to <= time[-1]:
        raise ValueError(f"need start <= sample ({t_sample:g}) < tail start ({t_final_from:g}) "
                         f"< tail end ({t_final_to:g}) <= end ({time[-1]:g})")
    if not span > 0:
        raise ValueError("span must be positive")
    tail = [(t, v) for t, v in zip(time, value) if t_final_from <= t <= t_final_to]
    if len(tail) < 3:
        raise ValueError("the tail holds fewer than three points")
    # least squares over time rather than over points, because the simulator's steps are uneven
    moments = [0.0] * 5
    for (t0, v0), (t1, v1) in zip(tail, tail[1:]):
        width = t1 - t0
        for t, v in ((t0, v0), (t1, v1)):
            weight = width / 2
            centred = t - t_sample
            moments[0] += weight
            moments[1] += weight * centred
            moments[2] += weight * centred * centred
            moments[3] += weight * v
            moments[4] += weight * centred * v
    determinant = moments[0] * moments[2] - moments[1] ** 2
    if determinant <= 0:
        raise ValueError("the tail spans no time")
    settled = (moments[3] * moments[2] - moments[1] * moments[4]) / determinant
    for i in range(len(time) - 1):
        if time[i] <= t_sample <= time[i + 1]:
            if time[i + 1] == time[i]:
                sampled = value[i + 1]
            else:
                sampled = value[i] + (value[i + 1] - value[i]) * (t_sample - time[i]) / (time[i + 1] - time[i])
            break
    return 100 * abs(sampled - settled) / span


def worst(*errors):
    if not errors:
        raise ValueError("no error given")
    return max(errors)
