import math
import os
import re
import sys
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.noise import cds_weighted_rms, ktc_rms, root_sum_square, shot_rms
from measure.spicedata import read_wrdata
from tb.bench import (AMPLIFIER_CURRENT, ROOT, SPAN, BenchError, column_load, environment, pixel_include, run_bench,
                      simulate, spice_number)

PERIOD = 9e-6
PERIOD_LONGEST = 4095 * 20e-9
CHARGE_FREQUENCY = 1e3
HOLD_GAIN = 1e-7
HOLD_CROSSOVER = 0.01
HOLD_RESISTOR = 1e9
NOMINAL_FEEDBACK = 10e-15
CAPACITANCE_TOLERANCE = 0.01
HOLD_TOLERANCE = 1e-3


def cmim_instances(path, plate=None):
    """(w, l) of the cap_cmim instances in a cell file, or of those whose top plate is that net."""
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3].lower() != "cap_cmim" or fields[0][0] not in "xX":
            continue
        if plate is not None and fields[1].upper() != plate.upper():
            continue
        size = dict(re.findall(r"(\w+)=(\S+)", line))
        if "w" not in size or "l" not in size:
            raise BenchError(f"{path.name}: cap_cmim without w and l: {line}")
        found.append((size["w"], size["l"]))
    return found


def sampling_capacitor_sizes():
    """The hold capacitors on VR and VS, beside the block's bootstrap capacitors."""
    sizes = {}
    for name, plate in (("reset_sample", "VR"), ("signal_sample", "VS")):
        sampling = cmim_instances(ROOT / "cells" / "cds.sp", plate)
        if len(sampling) != 1:
            raise BenchError(f"expected one sampling capacitor on {plate}, found {len(sampling)}")
        sizes[name] = sampling[0]
    return sizes


def hold_network(gain=HOLD_GAIN, crossover=HOLD_CROSSOVER, feedback=NOMINAL_FEEDBACK, resistor=HOLD_RESISTOR):
    """Lag network that leaves the servo's full gain (A/V) at DC and puts the loop's crossover through an
    integrator on feedback at crossover (Hz), with the network's zero a decade below it."""
    if not gain > 0 or not crossover > 0 or not feedback > 0 or not resistor > 0:
        raise BenchError("the servo's gain, crossover, feedback capacitance and resistor must be positive")
    share = 2 * math.pi * crossover * feedback / gain
    if not share < 1e-3:
        raise BenchError(f"a servo of {gain:g} A/V is too weak for a crossover at {crossover:g} Hz")
    lead = resistor * share / (1 - share)
    zero = crossover / 10
    return {"gain": gain, "high_gain": gain * share, "resistor": resistor, "lead": lead,
            "capacitor": 1 / (2 * math.pi * lead * zero), "zero": zero}


def device_totals(names):
    """Names of whole devices among the noise vectors; a component is a device's name with a suffix."""
    names = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum" and " " not in name]
    return sorted({name for name in names if not any(name.startswith(other + "_") for other in names if other != name)})


def read_spectra(path):
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path.name}: no noise spectra written")
    # Some model noise sources carry spaces in their names, so the header is cut at each frequency scale.
    # The scale itself comes first, as the pair "frequency frequency".
    header = re.fullmatch(r"\s*frequency\s+frequency\s+(.*)", lines[0])
    if not header:
        raise BenchError(f"{path.name}: unexpected header")
    parts = re.split(r"\s*\bfrequency\b\s*", header[1].strip())
    if parts[0] != "" or len(parts) < 2 or "" in parts[1:]:
        raise BenchError(f"{path.name}: unexpected header")
    names = ["frequency"] + parts[1:]
    numbers = path.with_suffix(".data")
    numbers.write_text("\n".join(lines[1:]) + "\n")
    columns = read_wrdata(numbers)
    if len(columns) != len(names) + 1:
        raise BenchError(f"{path.name}: {len(columns) - 1} spectra against {len(names)} names")
    return columns[0], dict(zip(names, columns[1:]))


def main():
    work = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    cpd = os.environ.get("SIGNOFF_CPD") or "20f"
    netlist = environment("SIGNOFF_NETLIST")

    servo = hold_network()
    copies, measures = [], []
    sizes = sampling_capacitor_sizes()
    for name, (width, length) in sizes.items():
        copies.append(f"Vmeasure_{name} measure_{name} 0 dc 0 ac 1\nXCmeasure_{name} measure_{name} 0 cap_cmim w={width} l={length}")
        measures.append(f"let capacitance_{name} = abs(imag(i(vmeasure_{name})))/(2*pi*{CHARGE_FREQUENCY:g})\n"
                        f"echo \"op {name} $$&capacitance_{name}\"")
    deck = Template((ROOT / "tb" / "noise.sp").read_text()).substitute(
        header=environment("SIGNOFF_HEADER"),
        netlist=netlist,
        pixel_include=pixel_include(Path(netlist).read_text()),
        root=ROOT,
        cpd=cpd,
        hold_gain=f"{servo['gain']:.6g}",
        hold_gain_high=f"{servo['high_gain']:.3g}",
        hold_zero=f"{servo['zero']:g}",
        hold_resistor=f"{servo['resistor']:.6g}",
        hold_lead=f"{servo['lead']:.6g}",
        hold_capacitor=f"{servo['capacitor']:.6g}",
        hold_crossover=f"{HOLD_CROSSOVER:g}",
        charge_frequency=f"{CHARGE_FREQUENCY:g}",
        column_load=column_load(sample="signal"),
        capacitor_copies="\n".join(copies),
        capacitor_measures=Template("\n".join(measures)).substitute(),
        spectra="noise_spectra.txt",
    )
    result = simulate(work, "noise", deck)

    point = {key: float(value) for key, value in re.findall(r"^op (\w+) (\S+)$", result.stdout, re.M)}
    expected = {"target", "column", "out", "in", "ground", "column_current", "dark", "hold", "photodiode",
                "follower_gain", "feedback", *sizes}
    if set(point) != expected:
        raise BenchError(f"operating point lacks {sorted(expected - set(point))}")
    # The pixel's ground port carries the input device's current and the follower's, which is the column source's.
    input_current = point["ground"] - point["column_current"]
    if not 0.5 * AMPLIFIER_CURRENT < input_current < 2 * AMPLIFIER_CURRENT:
        raise BenchError(f"input device carries {input_current * 1e6:.3f} uA")
    if not abs(point["column"] - point["target"]) <= HOLD_TOLERANCE:
        raise BenchError(f"the column sits at {point['column']:.4f} V, not at its reset level of {point['target']:.4f} V")
    if not point["in"] - 0.05 <= point["out"] <= point["in"] + SPAN:
        raise BenchError(f"OUT at {point['out']:.3f} V lies outside the span above IN at {point['in']:.3f} V")
    if not 0.5 < point["follower_gain"] < 1.0:
        raise BenchError(f"follower gain {point['follower_gain']:.3f} is not plausible")
    if not abs(point["photodiode"] / spice_number(cpd) - 1) <= CAPACITANCE_TOLERANCE:
        raise BenchError(f"photodiode of {point['photodiode'] * 1e15:.3f} fF at its operating point, {cpd} asked")
    if not 5e-15 < point["feedback"] < 20e-15:
        raise BenchError(f"feedback capacitance of {point['feedback'] * 1e15:.2f} fF is not plausible")

    freq, spectra = read_spectra(work / "noise_spectra.txt")
    if "onoise_spectrum" not in spectra:
        raise BenchError("no output noise spectrum")
    for name, density in spectra.items():
        if name.startswith("onoise") and min(density) < 0:
            raise BenchError(f"{name} is negative, a device model gives false noise")

    # The bench's current source and ideal sampling make no noise in .noise, so the dark-current shot
    # noise and the kT/C of both sampling capacitors are added here at the run's temperature. The
    # feedback capacitance is the one measured at the operating point, with whatever a netlist adds across it.
    sampling = root_sum_square(ktc_rms(point["reset_sample"], temp), ktc_rms(point["signal_sample"], temp))
    figures = {}
    for label, period in (("read_noise_mV", PERIOD), ("read_noise_4095_mV", PERIOD_LONGEST)):
        column = cds_weighted_rms(freq, spectra["onoise_spectrum"], period)
        shot = shot_rms(point["dark"], period, point["feedback"], point["follower_gain"])
        figures[label] = 1e3 * root_sum_square(column, sampling, shot)
        if period == PERIOD:
            figures["column_noise_mV"] = 1e3 * column
            figures["shot_noise_mV"] = 1e3 * shot
    figures["ktc_noise_mV"] = 1e3 * sampling
    figures["follower_gain"] = point["follower_gain"]
    figures["out_V"] = point["out"]
    figures["in_V"] = point["in"]
    figures["column_V"] = point["column"]
    figures["input_current_uA"] = input_current * 1e6
    figures["hold_current_pA"] = point["hold"] * 1e12
    figures["feedback_fF"] = point["feedback"] * 1e15
    figures["photodiode_fF"] = point["photodiode"] * 1e15

    shares = sorted(((cds_weighted_rms(freq, spectra[name], PERIOD), name) for name in device_totals(spectra)), reverse=True)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for rank, (value, name) in enumerate(shares[:5], 1):
        print(f"contributor {rank}: {name[len('onoise_'):]} {value * 1e3:.3f} mV rms")


if __name__ == "__main__":
    run_bench(main)
