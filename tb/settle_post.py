import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.settle import settling_error_pct, worst
from measure.spicedata import read_values, read_wrdata, require

CASES = ("up", "down", "release")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = read_values(folder / "run.log")
    (common_final,) = require(values, "settle_t_final_s")
    errors = []
    for case in CASES:
        (t_sample,) = require(values, f"settle_t_sample_{case}_s")
        t_final = values.get(f"settle_t_final_{case}_s", common_final)
        time, value = read_wrdata(folder / f"settle_{case}.txt")[:2]
        error = settling_error_pct(time, value, t_sample, t_final)
        print(f"err_{case}_pct = {error:.4g}")
        errors.append(error)
    print(f"err_pct = {worst(*errors):.4g}")


if __name__ == "__main__":
    main()
