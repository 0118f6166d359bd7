import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.lag import lag_residual
from measure.spicedata import read_values, read_wrdata, require


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (start,) = require(read_values(folder / "run.log"), "span_start_V")
    columns = read_wrdata(folder / "lag.txt")
    if len(columns) != 2:
        raise ValueError(f"lag.txt holds {len(columns) - 1} vectors, the lag alone expected")
    levels, lags = columns
    residual, deviations, low, high = lag_residual(start, levels, lags)
    for move, signal, deviation in deviations:
        print(f"column {1e3 * move:.0f} mV above dark: deviation {deviation:+.6f} %, {deviation / 100 * signal * 1e6:+.4f} uV")
    print(f"residual_uV = {residual:.4g}")
    print(f"lag_low_uV = {low:.5g}")
    print(f"lag_high_uV = {high:.5g}")


if __name__ == "__main__":
    main()
