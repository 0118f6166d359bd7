import os
import re
import subprocess
import sys
import time
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.linearity import emva_nonlinearity
from measure.spicedata import read_wrdata
from tb.bench import (ROOT, SPAN, BenchError, environment, open_gate_nodeset, pixel_include, run_bench, simulate,
                      subcircuit_ports)
from tb.sweep_post import CLOCK, PHOTOCURRENT, fitted_slope, per_electron, read_sweep

SWEEP_FRAMES = 17
SWEEP_STEP_CLOCKS = 29
FIRST_ACCEPT = 520e-9
FRAME_END_CLOCKS = 145
COSIMULATION_DELAY = 10e-9
MODEL_EXPOSURES = 4096
LONGEST_EXPOSURE = 9.28e-6

# Frames at a tenth of the photocurrent cover the release transient stretched ten times, from
# the frame of no exposure to the low end of the span, and the top of the span. Their slow ramp
# needs no 5 ns step, so the deck's step is 20 ns.
LOW_PHOTOCURRENT = 0.1e-9
LOW_EXPOSURE_CLOCKS = (0, 29, 116, 232, 4095)
LOW_STEP = 20e-9

# The 0.4 mV agreement is a hundred times the microvolts that the sweep bench resolves, so
# every deck here runs ten times looser than it in reltol and in charge. A charge tolerance of
# 1e-14 stopped the transistor sweep at ff_hot with the step too small at a frame's end. The
# 1 nA transistor sweep is read only where the samples hold, and steps of up to 10 ns moved
# its frames by under 8 uV at ff_hot against 5 ns.
TOLERANCES = "reltol=1e-4 abstol=1e-14 vntol=1e-6 chgtol=1e-15"
STEP_CAPS = {"transistor_sweep": 10e-9, "transistor_low": LOW_STEP}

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
LAG_WINDOW = 100e-9
STOP = RESET_SAMPLE + (SAMPLES - 1) * SAMPLE_STEP + 0.5e-6
INTEGRATOR_STEP = 20e-9
RELEASE_STEP = 5e-9
# The release transient has settled where every frame takes its reset sample.
SETTLED = 1e-6
SETTLED_SLOPE = 0.5e-6
FOLLOWER_STEP = 40e-9
FOLLOWER_SETTLE = 0.3e-6
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SATURATING_PHOTOCURRENT = 10e-9
SATURATION_STOP = RESET_RELEASE + 4e-6
OPENING_SETTLED = 1.5e-6
# The opening run's signal gate opens once the opening transient has settled and holds while
# the column goes on rising, as the ramp run's reset gate holds.
SIGNAL_HOLD = RESET_SAMPLE + OPENING_SETTLED
COUPLING_FROM, COUPLING_SPAN = 0.5e-6, 2e-6
OPENING_STOP = SIGNAL_HOLD + COUPLING_FROM + COUPLING_SPAN + 0.1e-6


def pwl(transitions, high, start=0):
    """A start at level start and a 3 ns ramp at each (time, level) transition, level 0 or 1."""
    points, level = [f"0 {start * high:g}"], start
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


# The channels run apart, so that the edges of one do not set the time steps of another.
# ramp opens its reset gate early and keeps its signal gate closed, so its pixel output and
# column give the integrator's and the follower's curves. reset_opening opens its reset gate
# at the frame's reset sample, and its column against the ramp run's gives the column's
# transient after that opening; its signal gate then opens and holds. reset_gate opens and recloses its
# reset gate along the same ramp with the signal gate closed, and signal_gate its signal gate
# with the reset gate open, each as the sweep has the other gate when it samples. saturation
# integrates 10 nA into the top of the amplifier's range.
def characterisation_schedules():
    # a frame of no exposure first, as the sweep's first frame, with RST high between frames
    first = FIRST_FRAME - FRAME_START
    release = [(RESET_RELEASE + first, 0), (RESET_SAMPLE + first + 0.5e-6, 1), (RESET_RELEASE, 0)]
    select = [(FIRST_FRAME, 1), (RESET_SAMPLE + first + 0.5e-6, 0), (FRAME_START, 1)]
    previous = [(GATES_CLOSE + first, 1), (RESET_SAMPLE + first, 0)]
    closed = previous + [(GATES_CLOSE, 1)]
    early = previous + [(GATES_CLOSE, 1), (EARLY_RESET_SAMPLE, 0)]
    on_time = previous + [(GATES_CLOSE, 1), (RESET_SAMPLE, 0)]
    held = previous + [(GATES_CLOSE, 1), (SIGNAL_HOLD, 0)]
    return {
        "ramp": (PHOTOCURRENT, STOP, {"rst": release, "sel": select, "shr": early, "shs": closed}),
        "reset_opening": (PHOTOCURRENT, OPENING_STOP, {"rst": release, "sel": select, "shr": on_time, "shs": held}),
        "reset_gate": (PHOTOCURRENT, STOP, {"rst": release, "sel": select, "shr": toggled(sample_times(), previous), "shs": closed}),
        "signal_gate": (PHOTOCURRENT, STOP, {"rst": release, "sel": select, "shr": early, "shs": toggled(sample_times(), previous)}),
        "saturation": (SATURATING_PHOTOCURRENT, SATURATION_STOP, {"rst": release, "sel": select, "shr": early, "shs": closed}),
    }


def characterisation_deck(name, header, netlist, vddl):
    if name == "transistor_sweep":
        photocurrent, stop, lines = sweep_schedule(PHOTOCURRENT, sweep_frames())
    elif name == "transistor_low":
        photocurrent, stop, lines = sweep_schedule(LOW_PHOTOCURRENT, low_frames())
    else:
        photocurrent, stop, lines = characterisation_schedules()[name]
    return Template((ROOT / "tb" / "model_characterise.sp").read_text()).substitute(
        header=header, netlist=netlist, pixel_include=pixel_include(Path(netlist).read_text()), root=ROOT,
        stdcells=standard_cells(), tolerances=TOLERANCES, photocurrent=f"{photocurrent:g}", name=name,
        step=f"{LOW_STEP if name == 'transistor_low' else 5e-9:g}", stop=f"{stop:.9g}",
        largest=f"{STEP_CAPS.get(name, 5e-9):g}",
        **{line: pwl(transitions, vddl, start=1 if line == "rst" else 0) for line, transitions in lines.items()})


def frames(exposure_clocks):
    """(accepting edge, exposure, frame end) of frames back to back, as the sweep bench's sequencer times them."""
    found, accept = [], FIRST_ACCEPT
    for clocks in exposure_clocks:
        found.append((accept, clocks * CLOCK, accept + (FRAME_END_CLOCKS + clocks) * CLOCK))
        accept += (FRAME_END_CLOCKS + 1 + clocks) * CLOCK
    return found


def sweep_frames():
    """The 17 frames of the agreement sweep, 29 clocks apart."""
    return frames([SWEEP_STEP_CLOCKS * frame for frame in range(SWEEP_FRAMES)])


def low_frames():
    return frames(LOW_EXPOSURE_CLOCKS)


# The transistor sweeps take the sequencer's edge times on bench control lines, 10 ns after
# each clock edge as the sweep bench's cosimulation gives them, without the cosimulation's
# steps at every clock. RST is high between frames and falls at each release.
def sweep_schedule(photocurrent, timed):
    lines = {"rst": [], "sel": [], "shr": [], "shs": []}
    for accept, exposure, end in timed:
        edge = accept + COSIMULATION_DELAY
        lines["rst"] += [(edge + RESET_RELEASE - FRAME_START, 0), (end + COSIMULATION_DELAY, 1)]
        lines["sel"] += [(edge, 1), (end + COSIMULATION_DELAY, 0)]
        lines["shr"] += [(edge + GATES_CLOSE - FRAME_START, 1), (edge + RESET_SAMPLE - FRAME_START, 0)]
        lines["shs"] += [(edge + GATES_CLOSE - FRAME_START, 1), (edge + RESET_SAMPLE - FRAME_START + exposure, 0)]
    return photocurrent, timed[-1][2] + 0.2e-6, lines


def transistor_sweep(work, name, timed):
    """Exposure and CDS output of each frame of a transistor sweep, read just before SEL falls."""
    (_, _, reset_sample, signal_sample), _ = waveforms(work / f"{name}.txt")
    exposure, cds = [], []
    for _, frame_exposure, end in timed:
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
    (_, column_a, held_a, _), _ = waveforms(work / "reset_gate.txt")
    (_, column_d, _, held_d), _ = waveforms(work / "reset_opening.txt")
    (_, column_b, _, held_b), _ = waveforms(work / "signal_gate.txt")
    _, saturating = waveforms(work / "saturation.txt")
    saturating_out, saturating_column = saturating[1], saturating[2]
    current = PHOTOCURRENT + dark_current

    # short integration, once the early reset sample has taken its gate's load off the column
    early, late = EARLY_RESET_SAMPLE + 0.5e-6, EARLY_RESET_SAMPLE + 2.5e-6
    feedback = current * (late - early) / (out(late) - out(early))
    gain = (column_c(late) - column_c(early)) / (out(late) - out(early))

    # Integrator against charge from the settled part of the ramp, carried down to no charge at
    # its first slope, and continued at its last slope towards saturation. The release transient
    # is the rest, against time since the release, and holds its settled value from then on.
    settled = RESET_RELEASE + SETTLED
    first_slope = (out(settled + SETTLED_SLOPE) - out(settled)) / (current * SETTLED_SLOPE)
    rise = first_slope * current * SETTLED
    integrator = [(0.0, 0.0)]
    moment = settled
    while moment <= STOP - INTEGRATOR_STEP:
        integrator.append((current * (moment - RESET_RELEASE), out(moment) - out(settled) + rise))
        moment += INTEGRATOR_STEP
    last_slope = (integrator[-1][1] - integrator[-101][1]) / (integrator[-1][0] - integrator[-101][0])
    integrator.append((integrator[-1][0] + 20e-15, integrator[-1][1] + 20e-15 * last_slope))
    reset_level = out(RESET_RELEASE)
    release = []
    for step in range(round(SETTLED / RELEASE_STEP) + 1):
        since = step * RELEASE_STEP
        release.append((since, out(RESET_RELEASE + since) - reset_level - first_slope * current * since))

    # follower along the settled ramp, continued below at its small-signal gain
    follower = []
    moment = EARLY_RESET_SAMPLE + FOLLOWER_SETTLE
    while moment <= STOP - FOLLOWER_STEP:
        point = (out(moment), column_c(moment))
        if not follower or point[0] > follower[-1][0] + 1e-6:
            follower.append(point)
        moment += FOLLOWER_STEP
    follower.insert(0, (follower[0][0] - 0.5, follower[0][1] - 0.5 * gain))

    # The reset gate's run tracks with both gates, as a frame does before its reset sample, and
    # its column lags the ramp run's by the column's slope times the further lag. Both gates
    # track together only up to the reset sample, so the lag is the one at its level.
    moment = RESET_SAMPLE
    slope = (column_c(moment) - column_c(moment - LAG_WINDOW)) / LAG_WINDOW
    tracking_lag = (column_c(moment) - column_a(moment)) / slope

    # column after the reset gate opens, less the ramp run's whose gate opened 1.5 us before
    opening = []
    for step in range(round(OPENING_SETTLED / RELEASE_STEP) + 1):
        moment = RESET_SAMPLE + step * RELEASE_STEP
        opening.append((step * RELEASE_STEP, column_d(moment) - column_c(moment)))

    # gates, against the column of their own run at the digital edge
    reset_gate, signal_gate, kicks = [], [], []
    for moment in sample_times():
        level = column_c(moment)
        reset_gate.append((column_a(moment), held_a(moment + HOLD_READ) - column_a(moment)))
        signal_gate.append((level, held_b(moment + HOLD_READ) - level))
        kicks.append(abs(column_b(moment) - level))
    for curve, name in ((reset_gate, "reset gate"), (signal_gate, "signal gate")):
        if any(later[0] <= earlier[0] for earlier, later in zip(curve, curve[1:])):
            raise BenchError(f"the column does not rise through the {name}'s samples")

    saturation = max(saturating_out)
    if not saturating_out[-1] > saturation - 0.01:
        raise BenchError("the saturating channel does not end at its top")
    if not saturation > reset_level + release[-1][1] + integrator[-2][1]:
        raise BenchError(f"the pixel saturates at {saturation:.3f} V inside the integrator's curve")
    return {
        "reset_level": reset_level,
        "saturation_level": saturation,
        "column_top": max(saturating_column),
        "dark_current": dark_current,
        "deselected_column": column_c(FIRST_FRAME - 10e-9),
        "feedback_capacitance": feedback,
        "follower_gain": gain,
        "tracking_lag": tracking_lag,
        "curves": {"release": release, "integrator": integrator, "follower": follower, "reset_opening": opening,
                   "reset_gate": reset_gate, "signal_gate": signal_gate},
        "largest_column_difference": max(kicks),
        "held_moves": {"reset": (held_c, column_c, EARLY_RESET_SAMPLE), "signal": (held_d, column_d, SIGNAL_HOLD)},
    }


# The hold run drives both hold nodes of one CDS cell at each pair of a node level and a column
# level, with both gates open, and reads the current that each node's source takes from the
# cell at the operating point and the node's capacitance at 1 MHz. Nothing in the cell latches,
# and a transient stalls on the nodes that sources pin at both ends of a switch.
# A junction's leakage falls steeply with the node's level at 85 C, so the node levels are 0.1 V
# apart. The column reaches the bootstrapped gates' hold nodes only through their switches' leakage.
NODE_LEVELS = tuple(round(1.1 + 0.1 * step, 1) for step in range(21))
HOLD_LEVELS = (1.1, 1.5, 1.9, 2.3, 2.7, 3.1)
HOLD_FREQUENCY = 1e6
# what each port of the cds cell sees while both gates hold
HOLD_CONNECTIONS = {"COL": "column", "VR": "reset", "VS": "signal", "SHR": "0", "SHS": "0", "VDD": "vdd", "VSS": "0"}
HOLD_DECK = Template("""hold drift of the CDS cell for the channel's model
.include "$header"
.include "$netlist"

* A current tolerance of 1e-16 left the bootstrapped cells' operating point to ngspice's
* transient fallback, and with all of them side by side so did 1e-14 at tt and 1e-13 at ss_cold.
* At 1e-12 each node's leakage, about 0.1 pA at 85 C, is read to within a picoampere, a drift of
* 2 uV/us on the hold capacitor.
.options method=gear reltol=1e-5 abstol=1e-12 vntol=1e-9

VDD vdd 0 {vdd}

$cells

.control
op
$leaks
ac lin 1 $frequency $frequency
$capacitances
.endc

.end
""")


def column_levels(vdd):
    """Column levels of the hold run, up to VDD where no row is selected."""
    return [*HOLD_LEVELS, vdd]


def hold_deck(header, netlist, vdd):
    ports = subcircuit_ports(Path(netlist).read_text(), "cds")
    if ports is None:
        raise BenchError("the netlist holds no cds cell")
    unknown = [port for port in ports if port.upper() not in HOLD_CONNECTIONS]
    missing = {"COL", "VR", "VS"} - {port.upper() for port in ports}
    if unknown or missing:
        raise BenchError(f"the cds cell's ports {ports} lack {sorted(missing)} or have no hold level for {unknown}")
    cells, leaks, capacitances = [], [], []
    for row, node in enumerate(NODE_LEVELS):
        for column, level in enumerate(column_levels(vdd)):
            point = f"{row}_{column}"
            nets = [HOLD_CONNECTIONS[port.upper()] for port in ports]
            nets = [f"{net}_{point}" if net in ("column", "reset", "signal") else net for net in nets]
            cells += [f"VCOLUMN_{point} column_{point} 0 {level:g}",
                      f"VRESET_{point} reset_{point} 0 dc {node:g} ac 1",
                      f"VSIGNAL_{point} signal_{point} 0 dc {node:g} ac 1",
                      f"XHOLD_{point} {' '.join(nets)} cds",
                      # Without these the cells side by side converged only by ngspice's transient fallback at ss_cold.
                      open_gate_nodeset(f"xhold_{point}", ("reset", "signal"))]
            for kind in ("reset", "signal"):
                leaks.append(f"let leak = i(v{kind}_{point})\n"
                             f"echo \"leak {kind} {row} {column} $&leak\"")
                capacitances.append(f"let capacitance = abs(imag(i(v{kind}_{point}))) / (2 * pi * {HOLD_FREQUENCY:g})\n"
                                    f"echo \"capacitance {kind} {row} {column} $&capacitance\"")
    return HOLD_DECK.substitute(header=header, netlist=netlist, cells="\n".join(cells),
                                frequency=f"{HOLD_FREQUENCY:g}", leaks="\n".join(leaks),
                                capacitances="\n".join(capacitances))


def drift_surfaces(text, vdd):
    """Drift in V/s of each hold node, {"reset": rows, "signal": rows}, a row for each node level, from the hold run."""
    found = {}
    for quantity, kind, row, column, value in re.findall(
            r"^(leak|capacitance) (reset|signal) (\d+) (\d+) (\S+)$", text, re.M):
        key = (quantity, kind, int(row), int(column))
        if key in found:
            raise BenchError(f"the hold run printed {quantity} {kind} {row} {column} twice")
        found[key] = float(value)
    surfaces = {}
    for kind in ("reset", "signal"):
        rows = []
        for row in range(len(NODE_LEVELS)):
            rates = []
            for column in range(len(column_levels(vdd))):
                leak, capacitance = found.get(("leak", kind, row, column)), found.get(("capacitance", kind, row, column))
                if leak is None or capacitance is None:
                    raise BenchError(f"the hold run gave no {kind} node at level {row} and column {column}")
                if not 0.1e-12 < capacitance < 10e-12:
                    raise BenchError(f"the {kind} hold node reads {capacitance:g} F")
                # the source takes what leaks into the node, so the node would rise by it
                rates.append(leak / capacitance)
            rows.append(rates)
        surfaces[kind] = rows
    return surfaces


def couplings(moves, surfaces, vdd, step=INTEGRATOR_STEP):
    """Share of the column's move that each held node follows while the column rises, its own leakage taken off."""
    found = {}
    for kind, (held, column, opened) in moves.items():
        begin = opened + COUPLING_FROM
        leaked, moment = 0.0, begin
        while moment < begin + COUPLING_SPAN - 1e-15:
            leaked += drift_at(surfaces[kind], vdd, held(moment), column(moment)) * step
            moment += step
        moved = column(begin + COUPLING_SPAN) - column(begin)
        if not moved > 0.05:
            raise BenchError(f"the column rises {moved * 1e3:.1f} mV while the {kind} node holds, too little for its coupling")
        found[kind] = (held(begin + COUPLING_SPAN) - held(begin) - leaked) / moved
    return found


def drift_at(rows, vdd, level, column):
    """A drift surface at a node level and a column level, bilinear and held at its edges."""
    def along(axis, x):
        low = max(0, min(len(axis) - 2, sum(1 for value in axis[1:-1] if x > value)))
        share = min(1.0, max(0.0, (x - axis[low]) / (axis[low + 1] - axis[low])))
        return low, share
    row, down = along(NODE_LEVELS, level)
    col, across = along(column_levels(vdd), column)
    low = rows[row][col] + (rows[row][col + 1] - rows[row][col]) * across
    high = rows[row + 1][col] + (rows[row + 1][col + 1] - rows[row + 1][col]) * across
    return low + (high - low) * down


def write_parameters(path, parameters):
    lines = [f"{name} {parameters[name]:.12g}" for name in
             ("reset_level", "saturation_level", "column_top", "dark_current", "deselected_column",
              "feedback_capacitance", "follower_gain", "tracking_lag", "reset_coupling", "signal_coupling")]
    for name, curve in parameters["curves"].items():
        lines.append(f"curve {name} {len(curve)}")
        lines += [f"{x:.12g} {y:.12g}" for x, y in curve]
    columns = parameters["column_levels"]
    for kind in ("reset", "signal"):
        lines.append(f"surface {kind}_drift {len(NODE_LEVELS)} {len(columns)}")
        lines.append(" ".join(f"{level:.12g}" for level in columns))
        lines += [" ".join(f"{value:.12g}" for value in [level, *rates])
                  for level, rates in zip(NODE_LEVELS, parameters["drift"][kind])]
    path.write_text("\n".join(lines) + "\n")


def run_model(work, parameters, mode, output, plusargs=()):
    log = work / f"{Path(output).stem}.log"
    result = subprocess.run(["vvp", "-n", "model_sweep.vvp", f"+model_parameters={parameters}", f"+{mode}",
                             f"+output={output}", *plusargs], cwd=work, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"fatal|error", result.stdout + result.stderr, re.I):
        raise BenchError(f"the model's {mode} run failed, see {log}")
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
    vddl, vdd = float(environment("SIGNOFF_VDDL")), float(environment("SIGNOFF_VDD"))

    # transistor sweeps and block curves
    # The decks run one after another, so that the bench is one simulation among the cores that
    # signoff's -j counts.
    started = time.monotonic()
    durations, results = {}, {}
    decks = {name: characterisation_deck(name, header, netlist, vddl)
             for name in ["transistor_sweep", "transistor_low", *characterisation_schedules()]}
    decks["hold"] = hold_deck(header, netlist, vdd)
    for name, deck in decks.items():
        begin = time.monotonic()
        results[name] = simulate(work, name, deck)
        durations[name] = time.monotonic() - begin
    dark = re.search(r"^dark_current (\S+)$", results["ramp"].stdout, re.M)
    if not dark:
        raise BenchError("the characterisation printed no dark current")
    parameters = block_curves(work, abs(float(dark[1])))
    parameters["column_levels"] = column_levels(vdd)
    parameters["drift"] = drift_surfaces(results["hold"].stdout, vdd)
    coupled = couplings(parameters["held_moves"], parameters["drift"], vdd)
    parameters["reset_coupling"], parameters["signal_coupling"] = coupled["reset"], coupled["signal"]
    write_parameters(work / "model_parameters.txt", parameters)
    transistor_exposure, transistor_cds = transistor_sweep(work, "transistor_sweep", sweep_frames())
    low_exposure, low_cds = transistor_sweep(work, "transistor_low", low_frames())

    # the model, through the sequencer and on real exposures
    compile_result = subprocess.run(["iverilog", "-g2012", "-o", str(work / "model_sweep.vvp"),
                                     str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "model" / "channel.sv"),
                                     str(ROOT / "tb" / "model_sweep.sv")], capture_output=True, text=True)
    if compile_result.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_result.stderr.strip()}")
    (work / "low_frames.txt").write_text("".join(f"{clocks}\n" for clocks in LOW_EXPOSURE_CLOCKS))
    begin = time.monotonic()
    model_exposure, model_cds = run_model(work, "model_parameters.txt", "sequencer", "model_sweep.txt")
    durations["model sweep"] = time.monotonic() - begin
    model_low_exposure, model_low_cds = run_model(work, "model_parameters.txt", "sequencer", "model_low.txt",
                                                  ["+frames=low_frames.txt", f"+photocurrent={LOW_PHOTOCURRENT:g}"])
    idle = run_model(work, "model_parameters.txt", "idle", "model_idle.txt")[1]
    if len(idle) != 4:
        raise BenchError(f"the model's idle run gave {len(idle)} readings, 4 expected")
    begin = time.monotonic()
    long_exposure, long_cds = run_model(work, "model_parameters.txt", "exposures", "model_exposures.txt")
    durations["model exposures"] = time.monotonic() - begin
    if len(long_exposure) != MODEL_EXPOSURES or abs(long_exposure[-1] - LONGEST_EXPOSURE) > 1e-12:
        raise BenchError(f"the model's exposure run gave {len(long_exposure)} frames up to {long_exposure[-1]:g} s")

    # agreement, point by point
    errors = agreement(model_exposure, model_cds, transistor_exposure, transistor_cds)
    low_errors = agreement(model_low_exposure, model_low_cds, low_exposure, low_cds)
    for current, exposures, models, transistors, found in (
            (PHOTOCURRENT, model_exposure, model_cds, transistor_cds, errors),
            (LOW_PHOTOCURRENT, model_low_exposure, model_low_cds, low_cds, low_errors)):
        for frame, (exposure, model, transistor, error) in enumerate(zip(exposures, models, transistors, found)):
            print(f"frame {frame} of {exposure * 1e6:.2f} us at {current * 1e9:g} nA: transistors "
                  f"{transistor * 1e3:.4f} mV, model {model * 1e3:.4f} mV, error {error * 1e6:+.1f} uV")
    model_nl, model_slope = fit(model_exposure, model_cds)
    transistor_nl, transistor_slope = fit(transistor_exposure, transistor_cds)
    long_nl, long_slope = fit(long_exposure, long_cds)
    for name, seconds in durations.items():
        print(f"{name} took {seconds:.1f} s")
    print(f"bench took {time.monotonic() - started:.1f} s")
    figures = {
        "max_err_mV": 1e3 * max(abs(error) for error in errors),
        "max_err_low_mV": 1e3 * max(abs(error) for error in low_errors),
        "cg_uV_per_e": per_electron(model_slope),
        "nl_pct": model_nl,
        "nl_4096_pct": long_nl,
        "cg_4096_uV_per_e": per_electron(long_slope),
        "transistor_cg_uV_per_e": per_electron(transistor_slope),
        "transistor_nl_pct": transistor_nl,
        "feedback_fF": 1e15 * parameters["feedback_capacitance"],
        "follower_gain": parameters["follower_gain"],
        "dark_current_fA": 1e15 * parameters["dark_current"],
        "release_settled_mV": 1e3 * parameters["curves"]["release"][-1][1],
        "tracking_lag_ns": 1e9 * parameters["tracking_lag"],
        "opening_settled_uV": 1e6 * parameters["curves"]["reset_opening"][-1][1],
        "reset_coupling_pct": 100 * parameters["reset_coupling"],
        "signal_coupling_pct": 100 * parameters["signal_coupling"],
        "reset_drift_max_uV_per_us": max(max(map(abs, rates)) for rates in parameters["drift"]["reset"]),
        "signal_drift_max_uV_per_us": max(max(map(abs, rates)) for rates in parameters["drift"]["signal"]),
        "column_difference_mV": 1e3 * parameters["largest_column_difference"],
        "idle_frame_difference_uV": 1e6 * abs(idle[2] - idle[1]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    run_bench(main)
