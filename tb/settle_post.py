import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.settle import settling_error_pct, worst
from measure.spicedata import read_values, read_wrdata, require

# the hold node that each case samples, as its column in settle.txt
CASES = {"release": 1, "up": 2, "down": 2}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = read_values(folder / "run.log")
    columns = read_wrdata(folder / "settle.txt")
    if len(columns) != 3:
        raise ValueError(f"settle.txt holds {len(columns) - 1} waveforms, the two hold nodes expected")
    errors = []
    for case, column in CASES.items():
        t_sample, t_final, t_end = require(values, *(f"settle_t_{part}_{case}_s" for part in ("sample", "final", "end")))
        error = settling_error_pct(columns[0], columns[column], t_sample, t_final, t_final_to=t_end)
        print(f"err_{case}_pct = {error:.4g}")
        errors.append(error)
    print(f"err_pct = {worst(*errors):.4g}")


if __name__ == "__main__":
    main()
