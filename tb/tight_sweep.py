import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.linearity import emva_nonlinearity
from tb.bench import rerun_copy, signoff_spice_init
from tb.sweep_post import CLOCK, conversion_gain, read_sweep

ROOT = Path(__file__).resolve().parents[1]
TOLERANCES = ("reltol", "abstol", "vntol", "chgtol", "trtol")
# The sweep's settings before its benches were cut, with the trtol of 1 that ngspice takes for
# decks with XSPICE parts, and ten times tighter than the sweep's own. An abstol of 1e-16 or a
# trtol of 1 with reltol 1e-6 stopped the transient at the first frames' edges with the step
# too small at the standard cells' supply, so the tight run keeps abstol and trtol 7. Both cap
# the step at 5 ns in every phase.
SETTINGS = {
    "reference": {"reltol": "1e-5", "abstol": "1e-15", "vntol": "1e-7", "chgtol": "1e-18", "trtol": "1"},
    "tight": {"reltol": "1e-6", "abstol": "1e-15", "vntol": "1e-8", "chgtol": "1e-17", "trtol": "7"},
}
STEP_CAP = "5n"
POINT_LIMIT_UV = 3.0
NONLINEARITY_LIMIT_PCT = 0.002
GAIN_LIMIT_UV_PER_E = 0.01
ANCHOR = re.compile(r"^\s*let complete_frames = frames\s*$")


def retuned(deck, tolerances, cap, clocks, calibration_frames=3):
    """The sweep deck at other tolerances and step cap, with xtrtol at 1 and the given exposures after calibration.

    Each tolerance replaces the one on the .options line or joins it. The exposures take the
    place of those that the calibration computes, so the frames compare one to one.
    """
    lines = deck.splitlines()
    options = [index for index, line in enumerate(lines)
               if line.lower().startswith(".option") and re.search(r"\breltol\s*=", line, re.I)]
    transients = [index for index, line in enumerate(lines) if re.match(r"^\s*tran\s", line)]
    anchors = [index for index, line in enumerate(lines) if ANCHOR.match(line)]
    if len(options) != 1 or len(transients) != 1 or len(anchors) != 1:
        raise ValueError(f"the sweep deck has {len(options)} .options lines with reltol, {len(transients)} transients and "
                         f"{len(anchors)} lines that end its calibration, one of each expected")
    line = lines[options[0]]
    for name, value in tolerances.items():
        line, count = re.subn(rf"\b{name}\s*=\s*\S+", f"{name}={value}", line, flags=re.I)
        if not count:
            line += f" {name}={value}"
    lines[options[0]] = line
    words = lines[transients[0]].split()
    if len(words) != 5:
        raise ValueError(f"'{lines[transients[0]].strip()}' does not give a step cap")
    lines[transients[0]] = " ".join(words[:4] + [cap])
    indent = re.match(r"^\s*", lines[anchors[0]])[0]
    lines[anchors[0]:anchors[0]] = [f"{indent}let t_int_clocks[{frame}] = {value}"
                                    for frame, value in enumerate(clocks) if frame >= calibration_frames]
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise ValueError("the sweep deck has no single control section")
    lines.insert(control[0] + 1, "set xtrtol=1")
    return "\n".join(lines) + "\n"


def compare(exposure, loose, other):
    """Differences of a sweep from the loose one: each fitted point above dark in uV, nonlinearity and conversion gain."""
    if len(exposure) != len(loose) or len(loose) != len(other):
        raise ValueError("the two sweeps differ in length")
    loose_nl, loose_points = emva_nonlinearity(exposure, loose)
    other_nl, other_points = emva_nonlinearity(exposure, other)
    if [x for x, _, _ in loose_points] != [x for x, _, _ in other_points]:
        raise ValueError("the two sweeps fit different frames")
    points = [(x, 1e6 * (a - b)) for (x, a, _), (_, b, _) in zip(loose_points, other_points)]
    return {"points": points, "nl_pct": loose_nl - other_nl,
            "cg_uV_per_e": conversion_gain(loose_points) - conversion_gain(other_points)}


def misses(difference):
    """The bounds that a comparison exceeds, as text."""
    found = [f"point at {x * 1e6:.2f} us differs by {value:+.2f} uV" for x, value in difference["points"]
             if abs(value) > POINT_LIMIT_UV]
    if abs(difference["nl_pct"]) > NONLINEARITY_LIMIT_PCT:
        found.append(f"nonlinearity differs by {difference['nl_pct']:+.5f} %")
    if abs(difference["cg_uV_per_e"]) > GAIN_LIMIT_UV_PER_E:
        found.append(f"conversion gain differs by {difference['cg_uV_per_e']:+.4f} uV/e-")
    return found


def rerun(loose, work, setting, clocks):
    deck = retuned((loose / "run.sp").read_text(), SETTINGS[setting], STEP_CAP, clocks)
    done = rerun_copy(loose, work, "run.sp", deck, "run.log", outputs=["sweep.txt"])
    if done.returncode != 0 or not (work / "sweep.txt").is_file():
        raise SystemExit(f"ngspice failed, see {work / 'run.log'}")
    return read_sweep(work / "sweep.txt")


def main():
    parser = argparse.ArgumentParser(description="rerun a sweep at the reference and at tighter settings")
    parser.add_argument("loose", help="the sweep's run folder as signoff sim leaves it, spec/sweep/CORNER")
    parser.add_argument("setting", choices=sorted(SETTINGS))
    options = parser.parse_args()
    loose = Path(options.loose).resolve()
    if not (loose / "sweep.txt").is_file() or signoff_spice_init(loose) is None:
        raise SystemExit(f"no sweep of a signoff run in {loose}")
    exposure, signal = read_sweep(loose / "sweep.txt")
    clocks = [round(value / CLOCK) for value in exposure]
    if any(abs(value - count * CLOCK) > 1e-15 for value, count in zip(exposure, clocks)):
        raise SystemExit("the loose sweep's exposures are not whole clocks")
    other_exposure, other = rerun(loose, loose.parent / f"{loose.name}-{options.setting}", options.setting, clocks)
    if other_exposure != exposure:
        raise SystemExit("the rerun took other exposures than the loose sweep")
    difference = compare(exposure, signal, other)
    settings = " ".join(f"{name}={value}" for name, value in SETTINGS[options.setting].items())
    print(f"{loose.name}, loose less {options.setting} ({settings}, step cap {STEP_CAP}, xtrtol=1):")
    for x, value in sorted(difference["points"]):
        print(f"  fitted point at {x * 1e6:.2f} us: {value:+.2f} uV")
    print(f"  nonlinearity {emva_nonlinearity(exposure, signal)[0]:.5f} % against {emva_nonlinearity(exposure, other)[0]:.5f} %, "
          f"conversion gain {difference['cg_uV_per_e']:+.4f} uV/e-")
    found = misses(difference)
    for miss in found:
        print(f"  beyond the bound: {miss}")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
