import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.linearity import emva_nonlinearity
from tb.sweep_post import read_sweep

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build/signoff/buntia.sim.sweep"
TIGHT = ROOT / "build/tight_sweep"
TOLERANCES = ("reltol", "abstol", "vntol", "chgtol")
LIMIT_UV = 5.0


def tightened(deck):
    """The deck with every simulator tolerance on its .options lines ten times tighter."""
    found = set()

    def tighten(match):
        found.add(match[1].lower())
        return f"{match[1]}={float(match[2]) / 10:g}"

    lines = []
    for line in deck.splitlines():
        if line.lower().startswith(".option"):
            line = re.sub(r"\b(" + "|".join(TOLERANCES) + r")\s*=\s*([0-9.eE+-]+)", tighten, line, flags=re.I)
        lines.append(line)
    missing = set(TOLERANCES) - found
    if missing:
        raise ValueError(f"the sweep deck sets no {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def main():
    reference = SOURCE / "spec/sweep/tt"
    if not (reference / "sweep.txt").is_file():
        raise SystemExit(f"no typical sweep in {reference}; run make main first")
    if TIGHT.exists():
        shutil.rmtree(TIGHT)
    shutil.copytree(reference, TIGHT, symlinks=True)
    (TIGHT / "sweep.txt").unlink()
    (TIGHT / "run.sp").write_text(tightened((reference / "run.sp").read_text()))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(SOURCE / "spice"), PDK="ihp-sg13g2")
    with open(TIGHT / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=TIGHT, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed, see {TIGHT / 'run.log'}")

    exposure, loose = read_sweep(reference / "sweep.txt")
    tight_exposure, tight = read_sweep(TIGHT / "sweep.txt")
    if tight_exposure != exposure:
        raise SystemExit("the two sweeps have different frames")
    differences = [1e6 * ((a - loose[0]) - (b - tight[0])) for a, b in zip(loose[1:], tight[1:])]
    _, fitted = emva_nonlinearity(exposure, loose)
    first = exposure.index(fitted[0][0]) - 1
    for t_int, difference in zip(exposure[1:], differences):
        print(f"frame at {t_int * 1e6:.2f} us: loose minus tight {difference:+.2f} uV")
    print(f"nl at the sweep's tolerances {emva_nonlinearity(exposure, loose)[0]:.5f} %, ten times tighter "
          f"{emva_nonlinearity(exposure, tight)[0]:.5f} %")
    print(f"first fitted point differs by {differences[first]:+.2f} uV (limit {LIMIT_UV} uV)")
    if abs(differences[first]) > LIMIT_UV:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
