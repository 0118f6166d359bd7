import argparse
import csv
import fnmatch
import math
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.linearity import emva_nonlinearity, weighted_fit
from measure.loop import phase_margin, unwrapped_phase
from measure.noise import cds_weighted_rms
from measure.spicedata import read_values
from tb.loop import tian_return_ratio
from tb.noise import PERIOD, read_spectra
from tb.sweep_post import SPAN, read_sweep

MATPLOTLIB = "matplotlib==3.10.8"
USAGE = f"""build/plot-venv/bin/python doc/datasheet.py RUN [--folder FOLDER ...] [--about TEXT] [--table-only]

The curves need {MATPLOTLIB} in build/plot-venv, which two commands make:
  /usr/bin/python3 -m venv build/plot-venv
  build/plot-venv/bin/pip install --no-cache-dir {MATPLOTLIB}
The table alone needs only the standard library: python3 doc/datasheet.py RUN --table-only"""

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "configured", "layout"}
WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<changes>(?: \w+=\S+)*)(?: sample (?P<seed>\d+))?"
                   r"(?:, (?P<statistic>\S+) of (?P<count>\d+) samples)?")
EXTRACTED = re.compile(r"^\* (\S+), extracted by ", re.M)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)
FIXED_SOURCES = {"model": "model", "logic": "RTL with the channel model", "flow": "sequencer layout"}
EXTRA_FIGURES = [("sweep.cg_fit_uV_per_e", "uV/e-", "conversion gain, slope of the sweep's fit at 1 nA", "post.log")]
COLOURS = {"tt": "#1f4e9c", "ss_cold": "#2a9d8f", "ff_hot": "#c0392b"}
WIDTH_INCHES, DPI = 7.0, 100


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    corners: list = ()
    at: dict = field(default_factory=dict)
    samples: int = 0
    statistic: str = "worst"
    stretch: bool = False
    extra: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=0)

    @property
    def limit(self):
        if self.min is not None and self.max is not None:
            text = f"{self.min:g} to {self.max:g}"
        elif self.min is not None:
            text = f"at least {self.min:g}"
        elif self.max is not None:
            text = f"at most {self.max:g}"
        else:
            return "none"
        if self.statistic != "worst":
            text = f"{self.statistic} {text}"
        return text + " (stretch)" * self.stretch


@dataclass
class Value:
    corner: str
    changes: dict
    seed: int
    count: int
    number: float
    run_folder: Path


@dataclass
class Config:
    name: str
    corners: list
    typical: str
    rows: list
    drawn: set

    def corners_of(self, row):
        """The corners that a row holds at, as signoff takes them: its own, else the typical one for samples, else all."""
        return list(row.corners) or ([self.typical] if row.samples else list(self.corners))


def read_config(path):
    path = Path(path)
    merged = {}
    for part in _config_parts(path, ()):
        for key, value in part.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            else:
                merged[key] = value
    corners = merged.get("corner", [])
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    typical = [corner["name"] for corner in corners
               if corner.get("process") == "tt" and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))]
    if not typical:
        raise DatasheetError(f"{path}: no typical corner")
    names = [corner["name"] for corner in corners]
    rows = []
    for entry in merged.get("spec", []):
        if "figure" not in entry or "." not in entry["figure"]:
            raise DatasheetError(f"{path}: row {entry.get('name')} has no figure BENCH.NAME")
        if unknown := [name for name in entry.get("corners", []) if name not in names]:
            raise DatasheetError(f"{path}: row {entry['name']} names unknown corners {unknown}")
        rows.append(Row(name=entry["name"], figure=entry["figure"], unit=entry.get("unit", ""), about=entry.get("about", ""),
                        min=entry.get("min"), max=entry.get("max"), corners=entry.get("corners", ()),
                        at=entry.get("at", {}), samples=entry.get("samples", 0), statistic=entry.get("statistic", "worst"),
                        stretch=entry.get("stretch", False)))
    figures = {row.figure.lower() for row in rows}
    for figure, unit, about, _ in EXTRA_FIGURES:
        if figure.lower() not in figures:
            rows.append(Row(name=figure.rpartition(".")[2], figure=figure, unit=unit, about=about, extra=True))
    drawn = {cell["name"] for cell in merged.get("cell", []) if "layout" in cell}
    return Config(merged.get("name", path.stem), names, typical[0], rows, drawn)


def _config_parts(path, seen):
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    with open(path, "rb") as stream:
        part = tomllib.load(stream)
    included = part.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        yield from _config_parts(ROOT / name, (*seen, path))
    yield part


def read_pending(path, config_name):
    """(pattern, reason) of the rows NAME:spec:ROW in a pending list."""
    found = []
    for line in Path(path).read_text().splitlines():
        fields = line.split(None, 1)
        if not fields or line.startswith("#"):
            continue
        parts = fields[0].split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]):
            found.append((parts[2], fields[1].strip() if len(fields) > 1 else ""))
    return found


def spec_folder(folder):
    folder = Path(folder)
    for candidate in (folder / "spec", folder):
        if (candidate / "values.csv").is_file():
            return candidate
    raise DatasheetError(f"{folder}: no spec/values.csv, so it is no signoff output folder")


def run_folder_name(where):
    return re.sub(r"[^\w.+-]", "_", where)


def read_values_csv(folder, config):
    """{row name: [Value]} of one signoff folder's spec/values.csv; anything unexpected is an error."""
    spec = spec_folder(folder)
    path = spec / "values.csv"
    rows = {row.name: row for row in config.rows if not row.extra}
    found = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], 2):
        where_text = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{where_text}: {len(fields)} fields, {len(HEADER)} expected")
        name, where, text, unit, netlist = fields
        if name not in rows:
            raise DatasheetError(f"{where_text}: no row {name!r} in the configuration")
        row = rows[name]
        try:
            number_value = float(text)
        except ValueError:
            raise DatasheetError(f"{where_text}: {text!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{where_text}: {text!r} is not finite")
        if unit != row.unit:
            raise DatasheetError(f"{where_text}: unit {unit!r}, the row's is {row.unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where_text}: netlist {netlist!r} is none of {', '.join(sorted(NETLISTS))}")
        value = _parse_where(where, row, config, where_text)
        value.number = number_value
        if value.count:
            value.run_folder = spec / row.bench / (run_folder_name(where.split(",")[0] + " sample") + "_*")
        else:
            value.run_folder = spec / row.bench / run_folder_name(where)
        found.setdefault(name, []).append(value)
    return found


def _parse_where(where, row, config, where_text):
    match = WHERE.fullmatch(where)
    if not match:
        raise DatasheetError(f"{where_text}: cannot read the conditions {where!r}")
    if match["corner"] not in config.corners:
        raise DatasheetError(f"{where_text}: no corner {match['corner']!r} in the configuration")
    changes = dict(change.split("=", 1) for change in match["changes"].split())
    expected = {name.lower(): [str(value) for value in (values if isinstance(values, list) else [values])]
                for name, values in row.at.items()}
    if set(changes) != set(expected) or any(changes[name] not in expected[name] for name in changes):
        raise DatasheetError(f"{where_text}: conditions {where!r} are not those of row {row.name}")
    seed = int(match["seed"]) if match["seed"] else 0
    count = int(match["count"]) if match["count"] else 0
    if (seed or count) and not row.samples:
        raise DatasheetError(f"{where_text}: row {row.name} has no samples, and {where!r} is one")
    if row.samples and not (seed if row.statistic == "worst" else count):
        raise DatasheetError(f"{where_text}: row {row.name} is over samples, and {where!r} is none")
    if count and match["statistic"] != row.statistic:
        raise DatasheetError(f"{where_text}: statistic {match['statistic']!r}, the row's is {row.statistic!r}")
    return Value(match["corner"], changes, seed, count, math.nan, None)


def read_extra(folder, row, config):
    """Values of a figure that no row holds, from the log of each corner's plain run."""
    spec = spec_folder(folder)
    log = next(name for figure, _, _, name in EXTRA_FIGURES if figure == row.figure)
    found = []
    for corner in config.corners:
        run = spec / row.bench / corner
        if not (run / log).is_file():
            continue
        values = {name.lower(): value for name, value in read_values(run / log).items()}
        if row.quantity.lower() in values:
            found.append(Value(corner, {}, 0, 0, values[row.quantity.lower()], run))
    return found


def netlist_cells(run_folder):
    """(cells, extracted cells) of the netlist that signoff gave the runs."""
    runs = sorted(run_folder.parent.glob(run_folder.name)) if "*" in run_folder.name else [run_folder]
    if not runs:
        raise DatasheetError(f"{run_folder}: no such run folder")
    sets = set()
    for run in runs:
        netlist = run / "cells.spice"
        if not netlist.is_file():
            raise DatasheetError(f"{netlist}: missing, so the netlist of the run is unknown")
        text = netlist.read_text(errors="replace")
        sets.add((frozenset(name.lower() for name in SUBCIRCUIT.findall(text)), frozenset(EXTRACTED.findall(text))))
    if len(sets) != 1:
        raise DatasheetError(f"{run_folder}: the runs simulated different netlists")
    return sets.pop()


def source_of(row, values, config):
    if row.bench in FIXED_SOURCES:
        return FIXED_SOURCES[row.bench]
    sets = {netlist_cells(value.run_folder) for value in values}
    if len(sets) != 1:
        raise DatasheetError(f"row {row.name}: its runs simulated different netlists")
    held, extracted = sets.pop()
    if not extracted:
        return "schematic"
    if row.bench == "loop":
        return "schematic with extracted wiring"
    if held & config.drawn <= extracted:
        return "extracted"
    return ", ".join(sorted(extracted)) + " extracted"


def expected_points(row, config):
    """The (corner, conditions) that the row asks for, as sorted tuples."""
    combos = [()]
    for name, values in sorted(row.at.items()):
        combos = [combo + ((name.lower(), str(value)),) for combo in combos for value in (values if isinstance(values, list) else [values])]
    return {(corner, combo) for corner in config.corners_of(row) for combo in combos}


@dataclass
class Line:
    row: Row
    values: list
    source: str = ""
    status: str = ""
    low: str = ""
    typical: str = ""
    high: str = ""
    over: str = ""


def gather(folders, config):
    """{row name: [Value]} over the folders; a value measured twice is an error."""
    gathered = {row.name: [] for row in config.rows}
    seen = {}
    for folder in folders:
        measured = read_values_csv(folder, config)
        for row in config.rows:
            for value in read_extra(folder, row, config) if row.extra else measured.get(row.name, []):
                key = (row.name, value.corner, tuple(sorted(value.changes.items())), value.seed, value.count)
                if key in seen:
                    raise DatasheetError(f"row {row.name} at {value.corner} {value.changes or ''} is in both {seen[key]} and {folder}")
                seen[key] = folder
                gathered[row.name].append(value)
    return gathered


def number(value):
    return f"{value:.4g}"


def describe(row, config, gathered, run, pending):
    corners = config.corners_of(row)
    values = [value for value in gathered[row.name] if value.corner in corners]
    # A single-bench run with --corner gives a row's figure at corners that the row does not hold.
    if outside := sorted({value.corner for value in gathered[row.name]} - set(corners)):
        print(f"row {row.name}: its values at {', '.join(outside)} are left out, the row holds at {', '.join(corners)}")
    line = Line(row, values)
    wanted = expected_points(row, config)
    points = {(value.corner, tuple(sorted(value.changes.items()))) for value in values}
    reasons = [reason for pattern, reason in pending if fnmatch.fnmatchcase(row.name, pattern)]
    if row.samples:
        line.over = f"{row.samples} samples at {config.typical}"
    else:
        line.over = _conditions(row, corners, config)
    if not values:
        line.status = f"not measured in run {run}" + "".join(f", {reason}" for reason in reasons[:1])
        return line
    line.source = source_of(row, values, config)
    numbers = [value.number for value in values]
    if row.samples and row.statistic == "worst":
        line.typical = number(statistics.fmean(numbers))
        count = len({value.seed for value in values})
        line.over = f"{count} samples at {config.typical}, mean as typical"
    else:
        typical = [value.number for value in values if value.corner == config.typical]
        if typical:
            line.typical = number(min(typical, key=row.margin))
        if row.samples:
            count = max(value.count for value in values)
            line.over = f"{count} samples at {config.typical}"
    if len(numbers) > 1:
        line.low, line.high = number(min(numbers)), number(max(numbers))
    if row.extra:
        verdict = "measured"
    else:
        verdict = "met" if all(row.margin(value) >= 0 for value in numbers) else "missed"
    missing = wanted - points
    short = bool(row.samples) and count < row.samples
    if missing:
        line.status = (f"{verdict} at {_points(wanted - missing, wanted, config)}, "
                       f"not measured at {_points(missing, wanted, config)} in run {run}")
    elif short:
        line.status = f"{verdict} over {count} of {row.samples} samples in run {run}"
    else:
        line.status = verdict
    if reasons and verdict == "missed":
        line.status += f", open item: {reasons[0]}"
    return line


def _points(points, wanted, config):
    """Corners in the configuration's order, by name where all of the row's conditions are among the points, else
    each with its conditions that are."""
    combos = {combo for _, combo in wanted}
    words = []
    for corner in config.corners:
        present = sorted(combo for name, combo in points if name == corner)
        if set(present) == combos:
            words.append(corner)
        else:
            words += [corner + "".join(f" {name}={value}" for name, value in combo) for combo in present]
    return ", ".join(words)


def _conditions(row, corners, config):
    words = ["every corner" if corners == config.corners else ", ".join(corners)]
    for name, values in sorted(row.at.items()):
        values = values if isinstance(values, list) else [values]
        words.append(f"{' and '.join(map(str, values))} C" if name == "temp" else f"{name} {' and '.join(map(str, values))}")
    return ", ".join(words)


def shown_folders(folders):
    parents = {Path(folder).parent for folder in folders}
    if len(folders) > 3 and len(parents) == 1:
        return f"{len(folders)} folders in {parents.pop()}"
    return ", ".join(str(folder) for folder in folders)


def table_text(lines, run, folders, about, curves):
    shown = shown_folders(folders)
    out = [f".. Generated by doc/datasheet.py from {shown} as run {run}; rerun the script rather than edit this file.", "",
           f".. list-table:: Electrical characteristics, run {run}", "   :header-rows: 1", "   :widths: 9 12 24 8 5 5 5 9 9 3 11", ""]
    header = ["Row", "Figure", "Parameter", "Limit", "Min", "Typ", "Max", "Over", "Source", "Run", "Status"]
    for cells in [header] + [_cells(line, run) for line in lines]:
        out.append(f"   * - {_cell(cells[0])}".rstrip())
        out += [f"     - {_cell(cell)}".rstrip() for cell in cells[1:]]
    words = [f"Run {run} is the signoff output in {shown}.", about, "The curves come from the same run." if curves else ""]
    out += ["", " ".join(word for word in words if word), ""]
    return "\n".join(out)


def _cells(line, run):
    row = line.row
    parameter = row.about or row.name.replace("_", " ")
    return ["" if row.extra else f"``{row.name}``", f"``{row.figure}``", parameter + f" ({row.unit})" * bool(row.unit), row.limit,
            line.low, line.typical, line.high, line.over, line.source, run if line.values else "", line.status]


def _cell(text):
    return str(text).replace("*", r"\*").replace("|", r"\|")


def table_lines(config_path, pending_path, folders, run):
    config = read_config(config_path)
    pending = read_pending(pending_path, config.name)
    gathered = gather(folders, config)
    return [describe(row, config, gathered, run, pending) for row in config.rows]


def run_folders(folders, bench, name):
    """The one run folder of a bench at a point, over the given signoff folders."""
    found = [spec_folder(folder) / bench / name for folder in folders if (spec_folder(folder) / bench / name).is_dir()]
    if len(found) != 1:
        raise DatasheetError(f"the {bench} bench at {name} is in {len(found)} of the folders, one is needed")
    return found[0]


def figure_axes(plt, rows, height):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_INCHES, height), sharex=True, dpi=DPI)
    return figure, list(axes) if rows > 1 else [axes]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    size = path.stat().st_size
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}, {size // 1024} kB")


def sweep_curve(plt, folders, corners, path):
    figure, (output_axes, deviation_axes) = figure_axes(plt, 2, 5.6)
    for corner in corners:
        exposure, signal = read_sweep(run_folders(folders, "sweep", corner) / "sweep.txt")
        nonlinearity, deviations = emva_nonlinearity(exposure, signal, span=SPAN)
        offset, slope = weighted_fit([x for x, _, _ in deviations], [y for _, y, _ in deviations])
        colour = COLOURS.get(corner)
        output_axes.plot([x * 1e6 for x in exposure], [y * 1e3 for y in signal], "o", color=colour, markersize=3.5, label=f"{corner}")
        line = [exposure[0], max(exposure)]
        output_axes.plot([x * 1e6 for x in line], [(signal[0] + offset + slope * x) * 1e3 for x in line], "-", color=colour, linewidth=0.8)
        # the calibration frames come first in the sweep, so the points are joined in order of exposure
        ordered = sorted(deviations)
        deviation_axes.plot([x * 1e6 for x, _, _ in ordered], [value for _, _, value in ordered], "o-", color=colour, markersize=3.5,
                            linewidth=1, label=f"{corner}, {nonlinearity:.3f} %")
        print(f"sweep {corner}: {len(deviations)} fitted frames, nonlinearity {nonlinearity:.4f} %, slope {slope * 1e-3:.3f} mV/us")
    output_axes.set_ylabel("CDS output (mV)")
    output_axes.legend(loc="upper left", fontsize=8)
    deviation_axes.axhline(0, color="0.6", linewidth=0.6)
    deviation_axes.set_ylabel("deviation from fit (%)")
    deviation_axes.set_xlabel("integration time (us)")
    low, high = deviation_axes.get_ylim()
    deviation_axes.set_ylim(low, high + 0.5 * (high - low))
    deviation_axes.legend(loc="upper center", fontsize=8, ncol=len(corners), title="EMVA 1288 nonlinearity", title_fontsize=8)
    for axes in (output_axes, deviation_axes):
        axes.grid(True, linewidth=0.3)
    save(figure, path)


def loop_curve(plt, folders, corner, photodiodes, path):
    figure, (gain_axes, phase_axes) = figure_axes(plt, 2, 5.6)
    styles = {"reset": "-", "integrate": "--"}
    words = {"reset": "reset", "integrate": "integrating"}
    shades = ["#1f4e9c", "#c0392b", "#2a9d8f"]
    for shade, photodiode in zip(shades, photodiodes):
        run = run_folders(folders, "loop", run_folder_name(f"{corner} cpd={photodiode}"))
        for mode, style in styles.items():
            freq, loop = tian_return_ratio(run / f"loop_{mode}_voltage.txt", run / f"loop_{mode}_current.txt")
            real, imag = [value.real for value in loop], [value.imag for value in loop]
            margin, crossover = phase_margin(freq, real, imag)
            label = f"{words[mode]}, {photodiode}F, {margin:.1f} deg at {crossover / 1e6:.2f} MHz"
            gain_axes.semilogx(freq, [20 * math.log10(abs(value)) for value in loop], style, color=shade, linewidth=1, label=label)
            phase_axes.semilogx(freq, unwrapped_phase(real, imag), style, color=shade, linewidth=1)
            print(f"loop {corner} {photodiode}F {mode}: phase margin {margin:.2f} deg at {crossover / 1e6:.3f} MHz")
    gain_axes.axhline(0, color="0.6", linewidth=0.6)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.legend(loc="lower left", fontsize=7, title=f"{corner}, phase margin", title_fontsize=7)
    phase_axes.axhline(-180, color="0.6", linewidth=0.6)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, path)


def noise_curve(plt, folders, corners, temp, path):
    figure, (density_axes, total_axes) = figure_axes(plt, 2, 5.6)
    floor = math.inf
    for corner in corners:
        run = run_folders(folders, "noise", run_folder_name(f"{corner} temp={temp}"))
        with tempfile.TemporaryDirectory() as scratch:
            # read_spectra writes its numbers beside the file it reads, so it reads a copy
            copy = Path(scratch) / "noise_spectra.txt"
            shutil.copy(run / "noise_spectra.txt", copy)
            freq, spectra = read_spectra(copy)
        density = spectra["onoise_spectrum"]
        weighted = [value * 2 * abs(math.sin(math.pi * f * PERIOD)) for f, value in zip(freq, density)]
        running = [cds_weighted_rms(freq[:end], density[:end], PERIOD) for end in range(2, len(freq) + 1)]
        colour = COLOURS.get(corner)
        density_axes.loglog(freq, [value * 1e9 for value in density], "-", color=colour, linewidth=1.2, label=f"{corner}")
        density_axes.loglog(freq, [value * 1e9 for value in weighted], "-", color=colour, linewidth=0.5, alpha=0.6)
        total_axes.semilogx(freq[1:], [value * 1e3 for value in running], "-", color=colour, linewidth=1.2,
                            label=f"{corner}, {running[-1] * 1e3:.3f} mV rms")
        floor = min(floor, min(density))
        print(f"noise {corner} at {temp} C: {running[-1] * 1e3:.4f} mV rms at the column after CDS")
    # The weight is zero at multiples of 1/T, so the plot stops a decade below the lowest density.
    density_axes.set_ylim(bottom=floor * 1e9 / 10)
    density_axes.set_ylabel("density (nV/rtHz)")
    density_axes.set_title(rf"at the column at {temp} C (thick) and weighted by $4\,\sin^2(\pi f T)$ for T = {PERIOD * 1e6:g} us (thin)",
                           fontsize=9)
    density_axes.legend(loc="upper right", fontsize=8)
    total_axes.set_ylabel("after CDS, up to f (mV rms)")
    total_axes.set_xlabel("frequency (Hz)")
    total_axes.legend(loc="upper left", fontsize=8)
    for axes in (density_axes, total_axes):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, path)


TIMING_BENCH = """`timescale 1ns / 1ps
module datasheet_timing;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [11:0] t_int = 12'd{t_int};
    logic rst, sel, shr, shs, busy;
    sequencer dut (.*);
    always #10 clk = ~clk;
    always @(posedge clk) begin
        #1 $display("%0d %b %b %b %b %b %b", $time - 1, start, rst, sel, shr, shs, busy);
    end
    initial begin
        #45 rst_n = 1'b1;
        #60 start = 1'b1;
        #20 start = 1'b0;
        #{length} $finish;
    end
endmodule
"""
SIGNALS = ["start", "rst", "sel", "shr", "shs", "busy"]


def sequencer_edges(t_int):
    """Output changes of one frame from Icarus, as (clocks from the accepting edge, signal, level)."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise DatasheetError(f"{tool} is not on the path")
    with tempfile.TemporaryDirectory() as scratch:
        bench = Path(scratch) / "datasheet_timing.sv"
        bench.write_text(TIMING_BENCH.replace("{t_int}", str(t_int)).replace("{length}", str(20 * (t_int + 200))))
        compiled = Path(scratch) / "timing.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "rtl" / "sequencer.sv"), str(bench)], check=True)
        result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    samples = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 7 and fields[0].isdigit():
            samples.append((int(fields[0]), fields[1:]))
        elif line.strip() and "$finish" not in line:
            raise DatasheetError(f"unexpected line from the timing bench: {line!r}")
    accepting = next((time for time, levels in samples if levels[SIGNALS.index("busy")] == "1"), None)
    if accepting is None:
        raise DatasheetError("the sequencer never accepted the start")
    edges, last = [], None
    for time, levels in samples:
        if last is not None:
            edges += [((time - accepting) / 20, name, int(level)) for name, level, before in zip(SIGNALS, levels, last)
                      if level != before and name != "start"]
        if any(level not in "01" for level in levels[1:]) and time >= accepting:
            raise DatasheetError(f"an output is unknown at {time} ns")
        last = levels
    return accepting, samples, edges


def expected_edges(t_int):
    return sorted([(0, "sel", 1), (0, "busy", 1), (20, "shr", 1), (20, "shs", 1), (70, "rst", 0), (120, "shr", 0),
                   (120 + t_int, "shs", 0), (145 + t_int, "rst", 1), (145 + t_int, "sel", 0), (145 + t_int, "busy", 0)])


def timing_curve(plt, t_int, path):
    accepting, samples, edges = sequencer_edges(t_int)
    if sorted(edges) != expected_edges(t_int):
        raise DatasheetError(f"the sequencer's edges {sorted(edges)} differ from the datasheet's timing table {expected_edges(t_int)}")
    figure, (axes,) = figure_axes(plt, 1, 3.4)
    clocks = [(time - accepting) / 20 for time, _ in samples]
    for index, name in enumerate(SIGNALS):
        base = (len(SIGNALS) - 1 - index) * 1.5
        levels = [base + int(levels[index]) for _, levels in samples]
        axes.step(clocks, levels, where="post", color="#1f4e9c", linewidth=1.2)
        axes.text(clocks[0] - 4, base + 0.3, name.upper() if name not in ("start", "busy") else name, ha="right", va="center", fontsize=8)
    for clock in sorted({edge for edge, _, _ in edges}):
        axes.axvline(clock, color="0.7", linewidth=0.5, linestyle=":")
        label = f"{clock:g}" if clock < 120 + t_int else f"{clock - t_int:g}+t"
        axes.text(clock, len(SIGNALS) * 1.5 - 0.1, label, ha="center", va="bottom", fontsize=7)
    axes.set_xlim(clocks[0], clocks[-1])
    axes.set_ylim(-0.3, len(SIGNALS) * 1.5 + 0.4)
    axes.set_yticks([])
    axes.set_xlabel(f"clocks of 20 ns from the accepting edge, t_int = {t_int}")
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    print(f"timing: edges at {', '.join(sorted({f'{edge:g}' for edge, _, _ in edges}, key=float))} clocks for t_int = {t_int}")
    save(figure, path)


def make_curves(folders, config_path, output):
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError(f"matplotlib is missing; usage: {USAGE}") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    config = read_config(config_path)
    corners = config.corners
    noise_rows = [row for row in config.rows if row.bench == "noise" and "temp" in row.at]
    loop_rows = [row for row in config.rows if row.bench == "loop" and "cpd" in row.at]
    if len(noise_rows) != 1 or len(loop_rows) != 1:
        raise DatasheetError("the configuration needs one noise row at a temperature and one loop row over photodiodes")
    sweep_curve(plt, folders, corners, output / "datasheet_sweep.png")
    loop_curve(plt, folders, config.typical, loop_rows[0].at["cpd"], output / "datasheet_loop.png")
    noise_curve(plt, folders, corners, noise_rows[0].at["temp"], output / "datasheet_noise.png")
    timing_curve(plt, 50, output / "datasheet_timing.png")


def main(argv=None):
    parser = argparse.ArgumentParser(usage=USAGE)
    parser.add_argument("run", help="label of the run that made the folders")
    parser.add_argument("--folder", action="append", type=Path,
                        help="signoff output folder, repeated for several single-bench folders (default build/signoff/buntia)")
    parser.add_argument("--about", default="", help="a sentence on the run, printed under the table")
    parser.add_argument("--table-only", action="store_true", help="write the table and no curves")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "buntia.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "datasheet_table.rst")
    parser.add_argument("--curves", type=Path, default=ROOT / "doc", help="folder for the curves")
    args = parser.parse_args(argv)
    folders = args.folder or [Path("build/signoff/buntia")]
    try:
        lines = table_lines(args.config, args.pending, folders, args.run)
        if not args.table_only:
            make_curves(folders, args.config, args.curves)
        args.table.write_text(table_text(lines, args.run, folders, args.about, not args.table_only))
        print(f"wrote {args.table}: {len(lines)} rows, {sum(not line.values for line in lines)} not measured in run {args.run}")
    except (DatasheetError, ValueError, OSError, subprocess.CalledProcessError, tomllib.TOMLDecodeError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
