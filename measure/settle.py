import math


def settling_error_pct(time, value, t_sample, t_final_from, span=0.8):
    """|v(t_sample) - final| as a percentage of span; final is the mean of v from t_final_from to the end."""
    if len(time) != len(value):
        raise ValueError("time and value differ in length")
    if len(time) < 2:
        raise ValueError("a waveform needs at least two points")
    for number in list(time) + list(value) + [t_sample, t_final_from, span]:
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ValueError(f"'{number}' is not a finite number")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ValueError("time must not fall")
    if not time[0] <= t_sample < t_final_from < time[-1]:
        raise ValueError(f"need start <= sample ({t_sample:g}) < tail start ({t_final_from:g}) < end ({time[-1]:g})")
    if not span > 0:
        raise ValueError("span must be positive")
    tail = [(t, v) for t, v in zip(time, value) if t >= t_final_from]
    if len(tail) < 2:
        raise ValueError("the tail holds fewer than two points")
    # time-weighted mean, because the simulator's steps are uneven
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(tail, tail[1:]))
    final = area / (tail[-1][0] - tail[0][0])
    for i in range(len(time) - 1):
        if time[i] <= t_sample <= time[i + 1]:
            if time[i + 1] == time[i]:
                sampled = value[i + 1]
            else:
                sampled = value[i] + (value[i + 1] - value[i]) * (t_sample - time[i]) / (time[i + 1] - time[i])
            break
    return 100 * abs(sampled - final) / span


def worst(*errors):
    if not errors:
        raise ValueError("no error given")
    return max(errors)
