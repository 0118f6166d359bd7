import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.linearity import emva_nonlinearity, weighted_fit

SPAN = 0.8
PHOTOCURRENT = 1e-9
CLOCK = 20e-9
ELECTRON = 1.602176634e-19


def read_sweep(path):
    exposure, signal = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected 't_int cds', found '{line}'")
        exposure.append(float(fields[0]))
        signal.append(float(fields[1]))
    return exposure, signal


def fitted_slope(deviations):
    """Slope of the fit through the fitted points, in V/s."""
    _, slope = weighted_fit([x for x, _, _ in deviations], [y for _, y, _ in deviations])
    return slope


def per_electron(slope, current=PHOTOCURRENT):
    """A slope in V/s at that photocurrent, in uV per electron."""
    return 1e6 * slope * ELECTRON / current


def conversion_gain(deviations, current=PHOTOCURRENT):
    """Slope of the fit through the fitted points, in uV per electron at that photocurrent."""
    return per_electron(fitted_slope(deviations), current)


def span_ends(deviations):
    """Lowest and highest fitted signal, in mV above dark."""
    if not deviations:
        raise ValueError("no fitted points")
    levels = [1e3 * value for _, value, _ in deviations]
    return min(levels), max(levels)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    exposure, signal = read_sweep(folder / "sweep.txt")
    nl, deviations = emva_nonlinearity(exposure, signal, span=SPAN)
    for t_int, value, deviation in deviations:
        print(f"point at {t_int * 1e6:.2f} us: {value * 1e3:.3f} mV above dark, deviation {deviation:+.4f} %, "
              f"{deviation / 100 * value * 1e6:+.1f} uV")
    print(f"fitted {len(deviations)} of {len(exposure) - 1} frames between 5 and 95 % of {SPAN} V")
    lowest, highest = span_ends(deviations)
    print(f"nl_pct = {nl:.5f}")
    print(f"first_fitted_mV = {lowest:.3f}")
    print(f"last_fitted_mV = {highest:.3f}")
    print(f"cg_fit_uV_per_e = {conversion_gain(deviations):.5g}")


if __name__ == "__main__":
    main()
