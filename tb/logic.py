import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tb.bench import ROOT, BenchError, run_bench

PARAMETERS = ROOT / "tests" / "cases" / "model_nominal.txt"
TIME_LIMIT_SECONDS = 600
SHOWN_LINES = 20

# name, figures, sources, plusargs
BENCHES = [
    ("logic", ["failures"], ["rtl/sequencer.sv", "model/channel.sv", "tb/logic.sv"], [f"+model_parameters={PARAMETERS}"]),
    ("logic_reset", ["unknown_outputs", "idle_errors"], ["rtl/sequencer.sv", "tb/logic_reset.sv"], []),
]


def read_count(text, name):
    """The count N of the one line 'name = N' in a bench's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise BenchError(f"no line '{name} = N' was printed")
    if len(lines) > 1:
        raise BenchError(f"'{name}' was printed {len(lines)} times")
    found = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not found:
        raise BenchError(f"the line {lines[0]!r} is not '{name} = N'")
    return int(found[1])


def build(out, name, sources, root=ROOT):
    program = out / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), *[str(root / source) for source in sources]],
                            capture_output=True, text=True)
    (out / f"{name}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog could not compile {name}, see {out / (name + '.build.log')}")
    return program


def simulate(out, name, program, plusargs):
    log = out / f"{name}.log"
    try:
        result = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=out, capture_output=True, text=True,
                                timeout=TIME_LIMIT_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran over {TIME_LIMIT_SECONDS} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode}, see {log}")
    return result.stdout


def run(out, benches, root):
    """Every bench built and run, then its figures read; ({figure: count}, the bench's failure lines) in order."""
    out.mkdir(parents=True, exist_ok=True)
    programs = [build(out, name, sources, root) for name, _, sources, _ in benches]
    results = []
    for (name, figures, _, plusargs), program in zip(benches, programs):
        text = simulate(out, name, program, plusargs)
        shown = [line for line in text.splitlines() if line.startswith(("FAIL ", "UNKNOWN "))]
        results.append(({figure: read_count(text, figure) for figure in figures}, shown))
    return results


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    results = run(out, BENCHES, ROOT)
    for _, shown in results:
        for line in shown[:SHOWN_LINES]:
            print(line)
        if len(shown) > SHOWN_LINES:
            print(f"and {len(shown) - SHOWN_LINES} more lines in the log")
    for counts, _ in results:
        for figure, count in counts.items():
            print(f"{figure} = {count}")


if __name__ == "__main__":
    run_bench(main)
