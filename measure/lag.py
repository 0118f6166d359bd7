import math

from measure.linearity import emva_nonlinearity

SPAN = 0.8
BUDGET_LEVEL = 0.056
# a level this close to an end of the span stands for that end
END_TOLERANCE = 1e-6


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} '{value}' is not a finite number")
    return float(value)


def lag_residual(dark, levels, lags, span=SPAN, at=BUDGET_LEVEL):
    """The lag's EMVA 1288 residual over the span above dark, in uV at the level 'at', with the lag at each end.

    levels are column levels in V and lags the hold node's lag behind the column at each, in V. The column's
    move above dark is the exposure and the move less the lag the signal, with a dark point at (0, 0), so that
    a constant or linear lag reads zero. Returns (residual_uV, deviations, lag at dark in uV, lag at dark + span
    in uV), with deviations as emva_nonlinearity gives them.
    """
    dark = _finite(dark, "dark level")
    if len(levels) != len(lags):
        raise ValueError(f"{len(levels)} levels against {len(lags)} lags")
    points = sorted((_finite(level, "level") - dark, _finite(lag, "lag")) for level, lag in zip(levels, lags))
    moves = [move for move, _ in points]
    if any(move < -END_TOLERANCE or move > span + END_TOLERANCE for move in moves):
        raise ValueError(f"a level lies outside {dark:.4f} to {dark + span:.4f} V")
    if any(later - earlier <= END_TOLERANCE for earlier, later in zip(moves, moves[1:])):
        raise ValueError("two lags were given at one level")
    if abs(moves[0]) > END_TOLERANCE or abs(moves[-1] - span) > END_TOLERANCE:
        raise ValueError(f"the lags do not reach both ends of the span, {dark:.4f} and {dark + span:.4f} V")
    inner = points[1:]
    exposure = [0.0] + [move for move, _ in inner]
    signal = [0.0] + [move - lag for move, lag in inner]
    nonlinearity_pct, deviations = emva_nonlinearity(exposure, signal, span=span)
    return nonlinearity_pct / 100 * at * 1e6, deviations, 1e6 * points[0][1], 1e6 * points[-1][1]
