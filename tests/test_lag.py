import math

import pytest

from measure.lag import lag_residual
from tb import lag_post

DARK = 1.45


def run(lag, moves, dark=DARK):
    return lag_residual(dark, [dark + move for move in moves], [lag(move) for move in moves])


def test_quadratic_lag_reads_its_hand_value():
    # With the fitted points at 0.1, 0.2 and 0.4 V and a lag of a x^2, the relative deviations are
    # those of -a x after the weighted fit removes 1 and 1/x, to first order in a, that is
    # 0.3 a / 14 times (-1, 3, -2). Half their spread is 1.5 a / 28, or 3000 a uV at 56 mV.
    curvature = 1e-3
    residual, deviations, low, high = run(lambda x: 10e-6 + curvature * x * x, [0, 0.1, 0.2, 0.4, 0.8])
    assert residual == pytest.approx(3000 * curvature, rel=1e-3)
    expected = [100 * 0.3 * curvature / 14 * weight for weight in (-1, 3, -2)]
    assert [deviation for _, _, deviation in deviations] == pytest.approx(expected, rel=1e-3)
    assert low == pytest.approx(10)
    assert high == pytest.approx(10 + 1e6 * curvature * 0.64)


@pytest.mark.parametrize("lag", [lambda x: 20e-6, lambda x: 20e-6 + 30e-6 * x, lambda x: 70e-6 - 70e-6 * x])
def test_constant_and_linear_lags_read_zero(lag):
    residual, _, _, _ = run(lag, [0.05 * step for step in range(17)])
    assert residual == pytest.approx(0, abs=1e-6)


def two_bends(low, high, knee=0.4):
    """A lag of curvature low below the knee and high above it, with no step in its slope."""
    def lag(x):
        if x <= knee:
            return low * x * x
        return low * knee * knee + 2 * low * knee * (x - knee) + high * (x - knee) ** 2
    return lag


@pytest.mark.parametrize("low, high", [(1e-4, 4e-4), (4e-4, 1e-4), (-1e-4, -4e-4), (-4e-4, -1e-4)])
def test_unequal_bends_read_half_the_whole_spread(low, high):
    moves = [0.05 * step for step in range(17)]
    residual, deviations, _, _ = run(two_bends(low, high), moves)
    spread = [deviation for _, _, deviation in deviations]
    assert residual == pytest.approx((max(spread) - min(spread)) / 2 / 100 * 0.056e6, rel=1e-9)
    assert residual < max(abs(value) for value in spread) / 100 * 0.056e6
    backwards, _, _, _ = run(two_bends(low, high), moves[::-1])
    assert backwards == pytest.approx(residual, rel=1e-12)


def test_the_stronger_bend_at_the_low_end_reads_larger():
    moves = [0.05 * step for step in range(17)]
    weak_first, _, _, _ = run(two_bends(1e-4, 4e-4), moves)
    strong_first, _, _, _ = run(two_bends(4e-4, 1e-4), moves)
    assert strong_first > weak_first > 0


@pytest.mark.parametrize("moves", [[0.1, 0.2, 0.4, 0.8], [0, 0.1, 0.2, 0.4], [0, 0.1, 0.2, 0.4, 0.9]])
def test_a_span_without_both_ends_fails(moves):
    with pytest.raises(ValueError):
        run(lambda x: 10e-6, moves)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "12e-6", None])
def test_a_garbled_lag_fails(bad):
    moves = [0, 0.1, 0.2, 0.4, 0.8]
    lags = [10e-6] * len(moves)
    lags[2] = bad
    with pytest.raises(ValueError):
        lag_residual(DARK, [DARK + move for move in moves], lags)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        lag_residual(DARK, [DARK, DARK + 0.4, DARK + 0.8], [10e-6, 10e-6])


def write_run(folder, rows, log="span_start_V = 1.45\n"):
    (folder / "lag.txt").write_text("".join(f" {level:.10e}  {lag:.10e} \n" for level, lag in rows))
    (folder / "run.log").write_text(log)


def test_post_reads_the_bench(tmp_path, monkeypatch, capsys):
    moves = [0.05 * step for step in range(17)]
    write_run(tmp_path, [(DARK + move, 10e-6 + 1e-3 * move * move) for move in moves])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lag_post.main()
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected, _, _, _ = run(lambda x: 10e-6 + 1e-3 * x * x, moves)
    assert float(found["residual_uV"]) == pytest.approx(expected, rel=1e-3)
    assert float(found["lag_low_uV"]) == pytest.approx(10)
    assert float(found["lag_high_uV"]) == pytest.approx(650)


def test_post_without_the_span_start_fails(tmp_path, monkeypatch):
    write_run(tmp_path, [(DARK + 0.05 * step, 10e-6) for step in range(17)], log="dark_column_V = 1.45\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        lag_post.main()


def test_post_with_a_garbled_table_fails(tmp_path, monkeypatch):
    write_run(tmp_path, [(DARK + 0.05 * step, 10e-6) for step in range(17)])
    with open(tmp_path / "lag.txt", "a") as table:
        table.write(" 2.3e+00  nan \n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        lag_post.main()


def test_post_without_the_table_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("span_start_V = 1.45\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        lag_post.main()
