import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "sequencer"
PLATFORM = "ihp-sg13g2"
CORES = 2
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


class FlowError(Exception):
    pass


def worst_slack(report):
    """The least slack among the paths of an OpenSTA report_checks listing, in its time unit."""
    if "No paths found" in report:
        raise FlowError("the timing report has no constrained path")
    found = SLACK.findall(report)
    if not found:
        raise FlowError("the timing report holds no slack")
    if not len(found) == len(re.findall(r"\bslack\b", report)) == report.count("Startpoint:"):
        raise FlowError("the timing report has a path without a readable slack")
    values = []
    for word, verdict in found:
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"unreadable slack {word!r}") from None
        if not math.isfinite(value) or word.startswith("-") != (verdict == "VIOLATED"):
            raise FlowError(f"slack {word} is marked {verdict}")
        if verdict == "VIOLATED" and value == 0:
            raise FlowError("a path fails by less than the report's resolution")
        values.append(value)
    return min(values)


def route_violations(drc_report, route_log):
    """Violations of the routed layout: the detailed router's markers and the nets that fail the antenna check."""
    markers = len(re.findall(r"^violation type:", drc_report, re.M))
    boxes = len(re.findall(r"^\s*bbox = ", drc_report, re.M))
    if markers != boxes or (drc_report.strip() and not markers):
        raise FlowError("the detailed-routing report can't be read")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the detailed-routing log gives no violation count")
    if int(counts[-1]) != markers:
        raise FlowError(f"the detailed-routing log counts {counts[-1]} violations and its report {markers}")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not antenna:
        raise FlowError("the detailed-routing log has no antenna check")
    return markers + int(antenna[-1])


def derate_pct(sdc):
    """The on-chip-variation derate that the SDC sets, in percent, the same early and late on cells and nets."""
    factors = {}
    for line in sdc.splitlines():
        if not line.strip().startswith("set_timing_derate"):
            continue
        found = re.fullmatch(r"\s*set_timing_derate\s+-(early|late)\s+(\d+(?:\.\d*)?)\s*", line)
        if not found or found[1] in factors:
            raise FlowError(f"unexpected derate: {line.strip()}")
        factors[found[1]] = float(found[2])
    if set(factors) != {"early", "late"}:
        raise FlowError("the SDC lacks an early or a late derate")
    early, late = 100 * (1 - factors["early"]), 100 * (factors["late"] - 1)
    if early <= 0 or abs(early - late) > 1e-9:
        raise FlowError(f"early and late derates differ: {early:g} and {late:g} %")
    return round(late, 6)


def annotated(report):
    """Whether report_parasitic_annotation found every driver annotated."""
    whole = re.findall(r"^Found (\d+) unannotated drivers\.", report, re.M)
    partial = re.findall(r"^Found (\d+) partially unannotated drivers\.", report, re.M)
    if len(whole) != 1 or len(partial) != 1:
        raise FlowError("the parasitics annotation report can't be read")
    return whole == partial == ["0"]


def run(command, log, folder, environment=None):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=folder, env=environment, stdout=out, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def make(work, *targets, log):
    command = ["make", "-j1", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]
    run(command, log, work)
    return Path(log).read_text()


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report: {error}") from None


def flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    names = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OPENSTA_EXE", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    printed = make(work, *(f"print-{name}" for name in names), log=work / "variables.log")
    setting = dict(re.findall(r"^(\w+): (.*)$", printed, re.M))
    if set(names) - set(setting):
        raise FlowError(f"the flow does not give {', '.join(sorted(set(names) - set(setting)))}")
    start = time.monotonic()
    make(work, log=work / "flow.log")
    minutes = (time.monotonic() - start) / 60

    results, reports, logs = (Path(setting[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
    figures = {"route_violations": route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))}
    for corner in CORNERS:
        liberty = setting[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"expected one {corner} Liberty file, found {liberty}")
        folder = work / "timing" / corner
        folder.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, TIMING_LIBERTY=liberty[0], TIMING_NETLIST=str(results / "6_final.v"),
                           TIMING_DESIGN=DESIGN, TIMING_SPEF=str(results / "6_final.spef"),
                           TIMING_SDC=setting["SDC_FILE"], TIMING_SETUP=str(folder / "setup.rpt"),
                           TIMING_HOLD=str(folder / "hold.rpt"))
        for name in ("TIMING_NETLIST", "TIMING_SPEF"):
            if not Path(environment[name]).is_file():
                raise FlowError(f"missing result: {environment[name]}")
        run([setting["OPENSTA_EXE"], "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
            folder / "sta.log", work, environment)
        timing_log = read(folder / "sta.log")
        if re.search(r"^(Error|Warning)", timing_log, re.M):
            raise FlowError(f"OpenSTA reported a problem, see {folder / 'sta.log'}")
        if not annotated(timing_log):
            raise FlowError(f"some nets have no parasitics at {corner}, see {folder / 'sta.log'}")
        figures[f"setup_slack_{corner}_ns"] = worst_slack(read(folder / "setup.rpt"))
        figures[f"hold_slack_{corner}_ns"] = worst_slack(read(folder / "hold.rpt"))
    figures["derate_pct"] = derate_pct(read(setting["SDC_FILE"]))
    return figures, minutes


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        if "FLOW_HOME" not in os.environ:
            raise FlowError("FLOW_HOME is not set")
        work.mkdir(parents=True, exist_ok=True)
        figures, minutes = flow(work)
    except (FlowError, OSError) as error:
        print(f"Error: {error}")
        return 1
    print(f"flow took {minutes:.1f} minutes in {work}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
