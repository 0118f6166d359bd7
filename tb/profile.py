import argparse
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.timesteps import LIMITS, PHASES, classify, crossings, read_accounting, read_steps
from tb.bench import rerun_copy, signoff_spice_init

ROOT = Path(__file__).resolve().parents[1]
# A control edge sets the steps of the level shifters, dummy drives and gates that it starts,
# which have switched within about 20 ns.
EDGE_WINDOW = 30e-9
LINES = "v(rst) v(sel) v(shr) v(shs)"


def instrumented(deck, lines=True):
    """The deck with the accounting and the time steps written after each transient.

    Each analysis gets a numbered marker and its own file of timepoints, with the control lines
    where the deck has them, and those lines are saved. ngspice counts a circuit's accounting
    from its loading, so a transient that follows another on the same circuit is marked repeat.
    """
    written, analyses = [], 0
    for line in deck.splitlines():
        written.append(line)
        if line.strip().lower() == ".control":
            written += ["set profile_count = 0", "set profile_new = 1"]
        if re.match(r"^\s*(reset|source|mc_source)\b", line, re.I):
            written.append("set profile_new = 1")
        match = re.match(r"^\s*(tran\s|resume\s*$)", line, re.I)
        if match:
            written += ["let profile_number = $profile_count + 1",
                        'set profile_count = "$&profile_number"']
            if match[1].strip().lower() == "resume":
                written.append("echo profile analysis $profile_count resume")
            else:
                written += ["if $profile_new = 1",
                            "echo profile analysis $profile_count tran",
                            "else",
                            "echo profile analysis $profile_count repeat",
                            "end"]
            written += ["set profile_new = 0",
                        "rusage all",
                        f"wrdata profile_steps_$profile_count {LINES if lines else 'time'}"]
            analyses += 1
    if not analyses:
        raise ValueError("the deck runs no transient")
    ends = [index for index, line in enumerate(written) if line.strip().lower() == ".end"]
    if not ends or ".control" not in [line.strip().lower() for line in written]:
        raise ValueError("the deck has no control section or no .end")
    if lines:
        written.insert(ends[-1], f".save {LINES}")
    return "\n".join(written) + "\n"


def has_lines(deck):
    """Whether the deck's netlist has the channel's four control nodes."""
    nodes = {word.lower() for line in deck.splitlines() if line[:1].isalpha() for word in line.split()[1:]}
    return {"rst", "sel", "shr", "shs"} <= nodes


def profile(run, deck, work):
    """Rerun one deck of a signoff run folder with its accounting, and count the last analysis's steps."""
    text = (run / deck).read_text()
    lines = has_lines(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    rerun_copy(run, work, deck, instrumented(text, lines), "profile.log", outputs=["profile_steps_*"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = {"user_s": after.ru_utime - before.ru_utime,
             "accounting": read_accounting((work / "profile.log").read_text(errors="replace")), "counts": None}
    steps = sorted(work.glob("profile_steps_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not steps:
        raise ValueError(f"{work}: the deck wrote no timepoints")
    if lines:
        time, reset, select, reset_gate, signal_gate = read_steps(steps[-1])
        high = max(reset)
        edges = sorted(moment for wave in (reset, select, reset_gate, signal_gate)
                       for moment in crossings(time, wave, high / 2))
        found["edges"] = len(edges)
        found["longest_ns"] = 1e9 * max(later - earlier for earlier, later in zip(time, time[1:]))
        found["circuit_us"] = 1e6 * (time[-1] - time[0])
        found["counts"] = classify(time, reset, signal_gate, edges, found["longest_ns"] * 1e-9, EDGE_WINDOW, high)
    return found


def summary(label, found):
    accounting, counts = found["accounting"], found["counts"]
    lines = [f"{label}: {found['user_s']:.0f} s user, {accounting['accepted']:.0f} accepted and "
             f"{accounting['rejected']:.0f} rejected timepoints, {accounting['iterations']:.0f} iterations, "
             f"load {accounting['load_s']:.0f} of {accounting['analysis_s']:.0f} s of analysis"]
    if counts is None:
        lines.append("  no control lines, steps not classified")
        return "\n".join(lines)
    steps = sum(counts.values())
    lines[0] += (f", last analysis {found['circuit_us']:.1f} us with {found['edges']} control edges and a "
                 f"longest step of {found['longest_ns']:.2f} ns")
    for limit in LIMITS:
        share = sum(counts[(name, limit)] for name in PHASES)
        lines.append(f"  {limit}: {share} steps ({100 * share / steps:.0f} %), "
                     + ", ".join(f"{counts[(name, limit)]} {name}" for name in PHASES))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="rerun decks of signoff runs with ngspice's accounting")
    parser.add_argument("runs", nargs="+", help="LABEL=RUN_FOLDER[:DECK], the folder as signoff leaves it")
    parser.add_argument("--out", default=str(ROOT / "build" / "profile" / "reruns"))
    options = parser.parse_args()
    failed = False
    for entry in options.runs:
        label, _, target = entry.partition("=")
        folder, _, deck = target.partition(":")
        run = Path(folder).resolve()
        if not label or signoff_spice_init(run) is None or not (run / (deck or "run.sp")).is_file():
            print(f"{entry}: no deck or no .spiceinit of a signoff run there")
            failed = True
            continue
        try:
            print(summary(label, profile(run, deck or "run.sp", Path(options.out) / label)), flush=True)
        except ValueError as error:
            print(f"{label}: {error}")
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
