import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.linearity import emva_nonlinearity
from measure.spicedata import read_wrdata
from tb.bench import ROOT, SPAN, BenchError, environment, run_bench, simulate
from tb.noise import pixel_include
from tb.sweep_post import PHOTOCURRENT, fitted_slope, per_electron, read_sweep

CLOCK = 20e-9
SWEEP_FRAMES = 17
SWEEP_STEP_CLOCKS = 29
FIRST_ACCEPT = 520e-9
FRAME_END_CLOCKS = 145
COSIMULATION_DELAY = 10e-9
MODEL_EXPOSURES = 4096
LONGEST_EXPOSURE = 9.28e-6

# The sweep's 0.4 mV limit is four hundred times the microvolts that its own tolerances
# resolve, so both decks run ten times looser than the sweep bench.
TOLERANCES = "reltol=1e-4 abstol=1e-14 vntol=1e-6 chgtol=1e-17"

# characterisation timing, in seconds from the start of the deck
# The curves come from the second frame. The first frame after the operating point integrates
# 0.35 mV less over the sweep's span than every later one, whatever the exposure before.
FIRST_FRAME = 0.5e-6
FIRST_FRAME_CLOCKS = 146
FRAME_START = FIRST_FRAME + FIRST_FRAME_CLOCKS * CLOCK
GATES_CLOSE = FRAME_START + 0.4e-6
RESET_RELEASE = FRAME_START + 1.4e-6
RESET_SAMPLE = FRAME_START + 2.4e-6
EDGE = 3e-9
DRIVE_RESISTANCE = "1k"
EARLY_RESET_SAMPLE = RESET_RELEASE + 0.5e-6
# Each gate samples at every second level of the sweep, 58 clocks apart, open for 80 ns and
# closed again, so the kick of each reclosing has a microsecond to die before the next sample.
SAMPLE_STEP = 2 * SWEEP_STEP_CLOCKS * CLOCK
SAMPLES = 9
SAMPLE_OPEN = 80e-9
HOLD_READ = 70e-9
STOP = RESET_SAMPLE + (SAMPLES - 1) * SAMPLE_STEP + 0.5e-6
INTEGRATOR_STEP = 20e-9
FOLLOWER_STEP = 40e-9
FOLLOWER_SETTLE = 0.3e-6
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SATURATING_PHOTOCURRENT = 10e-9
SATURATION_STOP = RESET_RELEASE + 4e-6


def pwl(transitions, high):
    """A 0 V start and a 3 ns ramp at each (time, level) transition, level 0 or 1."""
    points, level = ["0 0"], 0
    for moment, new in transitions:
        if new == level:
            raise BenchError(f"a control line moves to the level it holds at {moment:g} s")
        points.append(f"{moment:.12g} {level * high:g}")
        points.append(f"{moment + EDGE:.12g} {new * high:g}")
        level = new
    return "PWL(" + " ".join(points) + ")"


def sample_times():
    return [RESET_SAMPLE + index * SAMPLE_STEP for index in range(SAMPLES)]


def toggled(times, previous):
    """A gate that closes with both gates and opens for SAMPLE_OPEN at each time, closing again after."""
    transitions = previous + [(GATES_CLOSE, 1)]
    for moment in times:
        transitions += [(moment, 0), (moment + SAMPLE_OPEN, 1)]
    return transitions


def standard_cells():
    path = Path(environment("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


# Four channels run apart, so that the edges of one do not set the time steps of another.
# ramp opens its reset gate early and keeps its signal gate closed, so its pixel output and
# column give the integrator's and the follower's curves. reset_gate opens and recloses its
# reset gate along the same ramp with the signal gate closed, and signal_gate its signal gate
# with the reset gate open, each as the sweep has the other gate when it samples. saturation
# integrates 10 nA into the top of the amplifier's range.
def characterisation_schedules():
    # a frame of no exposure first, as the sweep's first frame
    first = FIRST_FRAME - FRAME_START
    release = [(FIRST_FRAME, 1), (RESET_RELEASE + first, 0), (FRAME_START, 1), (RESET_RELEASE, 0)]
    select = [(FIRST_FRAME, 1), (RESET_SAMPLE + first + 0.5e-6, 0), (FRAME_START, 1)]
    previous = [(GATES_CLOSE + first, 1), (RESET_SAMPLE + first, 0)]
    closed = previous + [(GATES_CLOSE, 1)]
    early = previous + [(GATES_CLOSE, 1), (EARLY_RESET_SAMPLE, 0)]
    return {
        "ramp": (PHOTOCURRENT, STOP, {"rst": release, "sel": select, "shr": early, "shs": closed}),
        "reset_gate": (PHOTOCURRENT, STOP, {"rst": release, "sel": select, "shr": toggled(sample_times(), previous), "shs": closed}),
        "signal_gate": (PHOTOCURRENT, STOP, {"rst": release, "sel": select, "shr": early, "shs": toggled(sample_times(), previous)}),
        "saturation": (SATURATING_PHOTOCURRENT, SATURATION_STOP, {"rst": release, "sel": select, "shr": early, "shs": closed}),
    }


def characterisation_deck(name, header, netlist, vddl):
    photocurrent, stop, lines = sweep_schedule() if name == "transistor_sweep" else characterisation_schedules()[name]
    return Template((ROOT / "tb" / "model_characterise.sp").read_text()).substitute(
        header=header, netlist=netlist, pixel_include=pixel_include(Path(netlist).read_text()), root=ROOT,
        stdcells=standard_cells(), tolerances=TOLERANCES, photocurrent=f"{photocurrent:g}", name=name,
        stop=f"{stop:.9g}", **{line: pwl(transitions, vddl) for line, transitions in lines.items()})


def sweep_frames():
    """(accepting edge, exposure, frame end) of the sweep bench's 17 frames, as its sequencer times them."""
    frames, accept = [], FIRST_ACCEPT
    for frame in range(SWEEP_FRAMES):
        clocks = SWEEP_STEP_CLOCKS * frame
        frames.append((accept, clocks * CLOCK, accept + (FRAME_END_CLOCKS + clocks) * CLOCK))
        accept += (FRAME_END_CLOCKS + 1 + clocks) * CLOCK
    return frames


# The transistor sweep takes the sequencer's edge times on bench control lines, 10 ns after
# each clock edge as the sweep bench's cosimulation gives them, without the cosimulation's
# steps at every clock.
def sweep_schedule():
    lines = {"rst": [], "sel": [], "shr": [], "shs": []}
    for accept, exposure, end in sweep_frames():
        edge = accept + COSIMULATION_DELAY
        lines["rst"] += [(edge, 1), (edge + RESET_RELEASE - FRAME_START, 0)]
        lines["sel"] += [(edge, 1), (end + COSIMULATION_DELAY, 0)]
        lines["shr"] += [(edge + GATES_CLOSE - FRAME_START, 1), (edge + RESET_SAMPLE - FRAME_START, 0)]
        lines["shs"] += [(edge + GATES_CLOSE - FRAME_START, 1), (edge + RESET_SAMPLE - FRAME_START + exposure, 0)]
    return PHOTOCURRENT, sweep_frames()[-1][2] + 0.2e-6, lines


def transistor_sweep(work):
    """Exposure and CDS output of each frame of the transistor sweep, read just before SEL falls."""
    (_, _, reset_sample, signal_sample), _ = waveforms(work / "transistor_sweep.txt")
    exposure, cds = [], []
    for _, frame_exposure, end in sweep_frames():
        moment = end + COSIMULATION_DELAY - 5e-9
        exposure.append(frame_exposure)
        cds.append(signal_sample(moment) - reset_sample(moment))
    return exposure, cds


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise BenchError(f"{x:g} lies outside the simulated {xs[0]:g} to {xs[-1]:g}")
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    return ys[low] + (ys[high] - ys[low]) * (x - xs[low]) / (xs[high] - xs[low])


def waveforms(path):
    """Pixel output, column, reset sample and signal sample of a characterisation run, as functions of time."""
    columns = read_wrdata(path)
    if len(columns) != 5:
        raise BenchError(f"{path.name} holds {len(columns) - 1} waveforms, 4 expected")
    return [lambda moment, wave=wave: interpolate(columns[0], wave, moment) for wave in columns[1:]], columns


def block_curves(work, dark_current):
    """Parameters and curves of the model from the characterisation's waveforms."""
    (out, column_c, held_c, _), _ = waveforms(work / "ramp.txt")
    (_, _, held_a, _), _ = waveforms(work / "reset_gate.txt")
    (_, column_b, _, held_b), _ = waveforms(work / "signal_gate.txt")
    _, saturating = waveforms(work / "saturation.txt")
    saturating_out, saturating_column = saturating[1], saturating[2]
    current = PHOTOCURRENT + dark_current

    # short integration, once the early reset sample has taken its gate's load off the column
    early, late = EARLY_RESET_SAMPLE + 0.5e-6, EARLY_RESET_SAMPLE + 2.5e-6
    feedback = current * (late - early) / (out(late) - out(early))
    gain = (column_c(late) - column_c(early)) / (out(late) - out(early))

    # integrator from the release on, continued at its last slope towards saturation
    integrator = []
    moment = RESET_RELEASE
    while moment <= STOP - INTEGRATOR_STEP:
        integrator.append((current * (moment - RESET_RELEASE), out(moment)))
        moment += INTEGRATOR_STEP
    last_slope = (integrator[-1][1] - integrator[-101][1]) / (integrator[-1][0] - integrator[-101][0])
    integrator.append((integrator[-1][0] + 20e-15, integrator[-1][1] + 20e-15 * last_slope))

    # follower along the settled ramp, continued below at its small-signal gain
    follower = []
    moment = EARLY_RESET_SAMPLE + FOLLOWER_SETTLE
    while moment <= STOP - FOLLOWER_STEP:
        point = (out(moment), column_c(moment))
        if not follower or point[0] > follower[-1][0] + 1e-6:
            follower.append(point)
        moment += FOLLOWER_STEP
    follower.insert(0, (follower[0][0] - 0.5, follower[0][1] - 0.5 * gain))

    # gates, against the ramp run's column at the digital edge
    reset_gate, signal_gate, kicks = [], [], []
    for moment in sample_times():
        level = column_c(moment)
        reset_gate.append((level, held_a(moment + HOLD_READ) - level))
        signal_gate.append((level, held_b(moment + HOLD_READ) - level))
        kicks.append(abs(column_b(moment) - level))
    for curve, name in ((reset_gate, "reset gate"), (signal_gate, "signal gate")):
        if any(later[0] <= earlier[0] for earlier, later in zip(curve, curve[1:])):
            raise BenchError(f"the column does not rise through the {name}'s samples")

    # leakage of a hold node, from the reset sample that the ramp run holds after its early opening
    drift = (held_c(EARLY_RESET_SAMPLE + 9e-6) - held_c(EARLY_RESET_SAMPLE + 1e-6)) / 8e-6

    saturation = max(saturating_out)
    if not saturating_out[-1] > saturation - 0.01:
        raise BenchError("the saturating channel does not end at its top")
    if not saturation > integrator[-2][1]:
        raise BenchError(f"the pixel saturates at {saturation:.3f} V inside the integrator's curve")
    return {
        "reset_level": out(RESET_RELEASE),
        "saturation_level": saturation,
        "column_top": max(saturating_column),
        "dark_current": dark_current,
        "hold_drift": drift,
        "deselected_column": column_c(FIRST_FRAME - 10e-9),
        "feedback_capacitance": feedback,
        "follower_gain": gain,
        "curves": {"integrator": integrator, "follower": follower, "reset_gate": reset_gate, "signal_gate": signal_gate},
        "largest_column_difference": max(kicks),
    }


def write_parameters(path, parameters):
    lines = [f"{name} {parameters[name]:.12g}" for name in
             ("reset_level", "saturation_level", "column_top", "dark_current", "hold_drift", "deselected_column",
              "feedback_capacitance", "follower_gain")]
    for name, curve in parameters["curves"].items():
        lines.append(f"curve {name} {len(curve)}")
        lines += [f"{x:.12g} {y:.12g}" for x, y in curve]
    path.write_text("\n".join(lines) + "\n")


def run_model(work, parameters, mode, output):
    result = subprocess.run(["vvp", "-n", "model_sweep.vvp", f"+model_parameters={parameters}", f"+{mode}",
                             f"+output={output}"], cwd=work, capture_output=True, text=True)
    (work / f"model_{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"fatal|error", result.stdout + result.stderr, re.I):
        raise BenchError(f"the model's {mode} run failed, see {work / f'model_{mode}.log'}")
    return read_sweep(work / output)


def agreement(model_exposure, model_cds, transistor_exposure, transistor_cds):
    """The model's error at each point of two sweeps over the same exposures."""
    if not (len(model_exposure) == len(model_cds) == len(transistor_exposure) == len(transistor_cds)) or not model_cds:
        raise BenchError("the model's and the transistors' sweeps differ in length or are empty")
    for frame, (t_model, t_transistor) in enumerate(zip(model_exposure, transistor_exposure)):
        if abs(t_model - t_transistor) > 1e-12:
            raise BenchError(f"frame {frame} is {t_model:g} s long in the model and {t_transistor:g} s on transistors")
    return [model - transistors for model, transistors in zip(model_cds, transistor_cds)]


def fit(exposure, signal):
    """EMVA 1288 nonlinearity in percent and the fitted slope in V/s."""
    nl, deviations = emva_nonlinearity(exposure, signal, span=SPAN)
    return nl, fitted_slope(deviations)


def main():
    work = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vddl = float(environment("SIGNOFF_VDDL"))

    # transistor sweep and block curves, side by side
    started = time.monotonic()
    durations = {}

    def timed(name, deck):
        begin = time.monotonic()
        result = simulate(work, name, deck)
        durations[name] = time.monotonic() - begin
        return result

    names = list(characterisation_schedules())
    # the sweep is the longest run, and the four block runs take turns on a second thread beside it
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep = pool.submit(timed, "transistor_sweep", characterisation_deck("transistor_sweep", header, netlist, vddl))
        runs = {name: pool.submit(timed, name, characterisation_deck(name, header, netlist, vddl)) for name in names}
        characterised = {name: run.result() for name, run in runs.items()}
        sweep.result()
    dark = re.search(r"^dark_current (\S+)$", characterised["ramp"].stdout, re.M)
    if not dark:
        raise BenchError("the characterisation printed no dark current")
    parameters = block_curves(work, abs(float(dark[1])))
    write_parameters(work / "model_parameters.txt", parameters)
    transistor_exposure, transistor_cds = transistor_sweep(work)
    if len(transistor_exposure) != SWEEP_FRAMES:
        raise BenchError(f"the transistor sweep gave {len(transistor_exposure)} frames, {SWEEP_FRAMES} expected")

    # the model, through the sequencer and on real exposures
    compile_result = subprocess.run(["iverilog", "-g2012", "-o", str(work / "model_sweep.vvp"),
                                     str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "model" / "channel.sv"),
                                     str(ROOT / "tb" / "model_sweep.sv")], capture_output=True, text=True)
    if compile_result.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_result.stderr.strip()}")
    begin = time.monotonic()
    model_exposure, model_cds = run_model(work, "model_parameters.txt", "sequencer", "model_sweep.txt")
    durations["model sweep"] = time.monotonic() - begin
    begin = time.monotonic()
    long_exposure, long_cds = run_model(work, "model_parameters.txt", "exposures", "model_exposures.txt")
    durations["model exposures"] = time.monotonic() - begin
    if len(long_exposure) != MODEL_EXPOSURES or abs(long_exposure[-1] - LONGEST_EXPOSURE) > 1e-12:
        raise BenchError(f"the model's exposure run gave {len(long_exposure)} frames up to {long_exposure[-1]:g} s")
    if len(model_exposure) != SWEEP_FRAMES:
        raise BenchError(f"the model's sweep gave {len(model_exposure)} frames, {SWEEP_FRAMES} expected")

    # agreement, point by point
    errors = agreement(model_exposure, model_cds, transistor_exposure, transistor_cds)
    for frame, (exposure, model, transistors, error) in enumerate(
            zip(model_exposure, model_cds, transistor_cds, errors)):
        print(f"frame {frame} of {exposure * 1e6:.2f} us: transistors {transistors * 1e3:.4f} mV, "
              f"model {model * 1e3:.4f} mV, error {error * 1e6:+.1f} uV")
    model_nl, model_slope = fit(model_exposure, model_cds)
    transistor_nl, transistor_slope = fit(transistor_exposure, transistor_cds)
    long_nl, long_slope = fit(long_exposure, long_cds)
    for name, seconds in durations.items():
        print(f"{name} took {seconds:.1f} s")
    print(f"bench took {time.monotonic() - started:.1f} s")
    figures = {
        "max_err_mV": 1e3 * max(abs(error) for error in errors),
        "cg_uV_per_e": per_electron(model_slope),
        "nl_pct": model_nl,
        "nl_4096_pct": long_nl,
        "cg_4096_uV_per_e": per_electron(long_slope),
        "transistor_cg_uV_per_e": per_electron(transistor_slope),
        "transistor_nl_pct": transistor_nl,
        "feedback_fF": 1e15 * parameters["feedback_capacitance"],
        "follower_gain": parameters["follower_gain"],
        "dark_current_fA": 1e15 * parameters["dark_current"],
        "hold_drift_uV_per_us": parameters["hold_drift"],
        "column_difference_mV": 1e3 * parameters["largest_column_difference"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    run_bench(main)
