import math
import re
from pathlib import Path

# what ngspice's rusage prints, under the names used here
ACCOUNTING = {
    "Transient timepoints": "timepoints",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Transient load time": "load_s",
    "Transient analysis time": "analysis_s",
}
MARKER = re.compile(r"^profile analysis (\d+) (tran|resume|repeat)\s*$")

PHASES = ("reset", "integration", "held")
LIMITS = ("edge", "step cap", "truncation")


def read_accounting(text):
    """The transient accounting of a profiled log, summed over its analyses.

    Each analysis is a marker line 'profile analysis N tran', '... resume' or '... repeat'
    followed by what rusage prints. A resumed analysis counts from the start of the one it
    resumes, and a repeated one, a transient on the circuit of the one before, counts from that
    circuit's loading, so the figures of either replace those of the analysis before it.
    """
    blocks = []
    for line in text.splitlines():
        marker = MARKER.match(line)
        if marker:
            if int(marker[1]) != len(blocks) + 1:
                raise ValueError(f"analysis {marker[1]} follows analysis {len(blocks)}")
            if marker[2] in ("resume", "repeat") and not blocks:
                raise ValueError(f"analysis 1 is a {marker[2]}, with no analysis before it")
            blocks.append((marker[2], {}))
            continue
        match = re.match(r"^\s*([A-Za-z][A-Za-z ]*?)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in ACCOUNTING and blocks:
            try:
                value = float(match[2])
            except ValueError:
                raise ValueError(f"'{line.strip()}' holds no number") from None
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"'{line.strip()}' is not a count or a time")
            blocks[-1][1][ACCOUNTING[match[1]]] = value
    if not blocks:
        raise ValueError("the log holds no profiled analysis")
    totals = []
    for number, (kind, found) in enumerate(blocks, 1):
        missing = [name for name in ACCOUNTING.values() if name not in found]
        if missing:
            raise ValueError(f"analysis {number} has no accounting for {', '.join(missing)}")
        if kind in ("resume", "repeat"):
            totals[-1] = found
        else:
            totals.append(found)
    return {name: sum(found[name] for found in totals) for name in ACCOUNTING.values()}


def crossings(time, wave, level):
    """Times at which a waveform crosses a level in either direction, interpolated."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(time, wave), zip(time[1:], wave[1:])):
        if (v0 - level) * (v1 - level) < 0 or (v0 != level and v1 == level):
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def phase(reset, signal_gate, high):
    """The frame's phase from the RST and SHS levels: reset, integration with SHS closed, or held after SHS opens."""
    if reset > high / 2:
        return "reset"
    return "integration" if signal_gate > high / 2 else "held"


def classify(time, reset, signal_gate, edges, cap, window, high):
    """Accepted steps counted by phase and by what limits them.

    A step that starts within window after a control edge, or less than a nanosecond before
    one, is an edge's. Of the rest, one of at least 98 % of the step cap is the cap's, and any
    shorter one is the truncation error's.
    """
    if len(time) < 2 or not len(time) == len(reset) == len(signal_gate):
        raise ValueError("the timepoints and control lines differ in length or hold fewer than two points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ValueError("the timepoints do not rise")
    if not cap > 0 or not window > 0:
        raise ValueError("the step cap and the edge window must be positive")
    edges = sorted(edges)
    counts = {(name, limit): 0 for name in PHASES for limit in LIMITS}
    next_edge = 0
    for index in range(len(time) - 1):
        moment = time[index]
        while next_edge < len(edges) and edges[next_edge] + window <= moment:
            next_edge += 1
        step = time[index + 1] - moment
        if next_edge < len(edges) and edges[next_edge] - 1e-9 <= moment:
            limit = "edge"
        elif step >= 0.98 * cap:
            limit = "step cap"
        else:
            limit = "truncation"
        counts[(phase(reset[index], signal_gate[index], high), limit)] += 1
    return counts


def read_steps(path):
    """Time and the RST, SEL, SHR and SHS lines from the profile's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    columns = [[] for _ in range(5)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 8:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, 8 expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: '{line}' is not numbers") from None
        if any(values[position] != values[0] for position in (2, 4, 6)):
            raise ValueError(f"{path}:{number}: the scales differ")
        columns[0].append(values[0])
        for index in range(4):
            columns[index + 1].append(values[2 * index + 1])
    if len(columns[0]) < 2:
        raise ValueError(f"{path}: fewer than two timepoints")
    return columns
