import math

import pytest

from tb import settle_post

def trace(steps, stop=28e-6, points=14000):
    """A level that starts at 1.4 V and moves by each (time, size, time constant) step."""
    time = [stop * i / points for i in range(points + 1)]
    value = [1.4 + sum(size * (1 - math.exp(-(t - at) / tau)) for at, size, tau in steps if t >= at) for t in time]
    return time, value


def write_run(folder, reset, signal, values):
    rows = [f"{t:.12e} {r:.12e} {t:.12e} {s:.12e}" for t, r, s in zip(reset[0], reset[1], signal[1])]
    (folder / "settle.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


TIMES = {
    "settle_t_sample_release_s": 2e-6, "settle_t_final_release_s": 5e-6, "settle_t_end_release_s": 8e-6,
    "settle_t_sample_up_s": 10e-6, "settle_t_final_up_s": 14e-6, "settle_t_end_up_s": 18e-6,
    "settle_t_sample_down_s": 20e-6, "settle_t_final_down_s": 24e-6, "settle_t_end_down_s": 28e-6,
}


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_each_case_on_its_own_node_and_window(tmp_path, monkeypatch, capsys):
    # the reset node settles slowly after the release, the signal node steps up fast and down faster
    reset = trace([(1e-6, 0.1, 0.3e-6)])
    signal = trace([(8e-6, 0.8, 0.2e-6), (18e-6, -0.9, 0.15e-6)])
    write_run(tmp_path, reset, signal, TIMES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle_post.main()
    found = figures(capsys.readouterr().out)
    assert found["err_release_pct"] == pytest.approx(100 * 0.1 * math.exp(-1e-6 / 0.3e-6) / 0.8, rel=1e-2)
    assert found["err_up_pct"] == pytest.approx(100 * 0.8 * math.exp(-2e-6 / 0.2e-6) / 0.8, rel=1e-2)
    assert found["err_down_pct"] == pytest.approx(100 * 0.9 * math.exp(-2e-6 / 0.15e-6) / 0.8, rel=1e-2)
    assert found["err_pct"] == max(found["err_release_pct"], found["err_up_pct"], found["err_down_pct"])


def test_a_missing_window_fails(tmp_path, monkeypatch):
    times = dict(TIMES)
    del times["settle_t_end_up_s"]
    write_run(tmp_path, trace([]), trace([]), times)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        settle_post.main()


def test_a_single_waveform_fails(tmp_path, monkeypatch):
    time, value = trace([])
    (tmp_path / "settle.txt").write_text("".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(time, value)))
    (tmp_path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in TIMES.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        settle_post.main()
