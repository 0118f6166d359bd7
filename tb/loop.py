import math
import os
import re
import sys
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.loop import phase_margin, tian_loop_gain, worse
from measure.spicedata import read_wrdata
from tb.bench import (AMPLIFIER_CURRENT, BOLTZMANN_OVER_CHARGE, PIXEL_PORTS, ROOT, SPAN, BenchError, column_load,
                      environment, run_bench, simulate, spice_number, subcircuit_ports)

CAPACITANCE_TOLERANCE = 0.01


def probed_pixel(text, wiring=()):
    """The pixel with a Tian probe at the amplifier output, a sense in the amplifier's VSS port, a noiseless hold across
    Cf and the given wiring capacitors."""
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt pixel ")]
    amplifier = [index for index, line in enumerate(lines) if line.split() and line.split()[0][0] in "xX" and line.split()[-1].lower() == "ctia"]
    if len(header) != 1 or len(amplifier) != 1:
        raise BenchError("cells/pixel.sp must hold one pixel subcircuit with one ctia instance")
    ports = lines[header[0]].split()[2:]
    if ports != PIXEL_PORTS:
        raise BenchError(f"unexpected pixel ports {ports}")
    fields = lines[amplifier[0]].split()
    name, nodes = fields[0], fields[1:-1]
    if len(nodes) != 7:
        raise BenchError(f"ctia instance {name} has {len(nodes)} nodes, 7 expected")
    input_node, output_node, ground_node = nodes[0], nodes[1], nodes[6]
    nodes[1] = "loop_amplifier_output"
    nodes[6] = "loop_amplifier_ground"
    lines[amplifier[0]] = " ".join([name] + nodes + ["ctia_loop"])
    probe = [
        f"Vprobe loop_amplifier_output {output_node} dc 0 ac {{vac}}",
        "Iprobe 0 loop_amplifier_output dc 0 ac {iac}",
        f"Vinput_sense loop_amplifier_ground {ground_node} dc 0",
        f"Vhold {output_node} loop_hold dc {{hold}}",
        f"Rhold loop_hold {input_node} 100G noisy=0",
    ]
    return with_lines("\n".join(lines), "pixel", "pixel_loop", probe + list(wiring)), output_node.lower()


AMPLIFIER_PORTS = {"pd": "IN", "out": "OUT", "vbp": "VBP", "vcp": "VCP", "vcn": "VCN", "vdd": "VDD", "vss": "VSS"}
AMPLIFIER_INNER = {"xamplifier_drain": "drain", "xamplifier_source": "source"}


def subcircuit_body(text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines = text.replace("\n+", " ").splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"the netlist defines {name} {len(starts)} times")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.strip().lower().startswith(".ends"):
            return body
        body.append(line)
    raise BenchError(f"subcircuit {name} has no .ends")


def schematic_nets(text):
    """Nets of the schematic pixel: its ports and every node of its instances."""
    nets = {port.lower() for port in PIXEL_PORTS}
    for line in subcircuit_body(text, "pixel"):
        fields = line.split()
        if fields and fields[0][0] in "xX":
            nodes = [field for field in fields[1:] if "=" not in field][:-1]
            nets.update(node.lower() for node in nodes)
    return nets


def extracted_wiring(netlist_text, nets):
    """The drawn pixel's wiring capacitors as lines for the schematic copy: those between its nets, and those
    that reach the amplifier's inner nets, with any other end of those taken to VSS."""
    if subcircuit_ports(netlist_text, "pixel") is None:
        return [], []
    pixel_lines, amplifier_lines = [], []
    for line in subcircuit_body(netlist_text, "pixel"):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) != 4:
            raise BenchError(f"unexpected wiring capacitor '{line.strip()}'")
        name, first, second, value = fields[0], fields[1].lower(), fields[2].lower(), spice_number(fields[3])
        if first in AMPLIFIER_INNER or second in AMPLIFIER_INNER:
            ends = [AMPLIFIER_INNER.get(node, AMPLIFIER_PORTS.get(node, "VSS")) for node in (first, second)]
            amplifier_lines.append(f"Cwiring_{name} {ends[0]} {ends[1]} {value:.6g}")
        elif first in nets and second in nets:
            pixel_lines.append(f"Cwiring_{name} {first} {second} {value:.6g}")
        else:
            raise BenchError(f"wiring capacitor {name} joins {first} and {second}, which the schematic pixel lacks")
    return pixel_lines, amplifier_lines


def with_lines(text, name, new_name, lines):
    """A subcircuit renamed, with lines added before its .ends."""
    body = text.splitlines()
    headers = [index for index, line in enumerate(body) if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line, re.I)]
    ends = [index for index, line in enumerate(body) if line.strip().lower().startswith(".ends")]
    if len(headers) != 1 or len(ends) != 1:
        raise BenchError(f"expected one subcircuit {name} in its file")
    body[headers[0]] = re.sub(rf"(\.subckt\s+){re.escape(name)}", rf"\g<1>{new_name}", body[headers[0]], flags=re.I)
    body[ends[0]:ends[0]] = lines
    return "\n".join(body) + "\n"


def tian_return_ratio(voltage_path, current_path):
    """Loop gain from a series voltage injection and a shunt current injection at the same point."""
    voltage = read_wrdata(voltage_path)
    current = read_wrdata(current_path)
    if len(voltage) != 5 or len(current) != 5 or voltage[0] != current[0]:
        raise BenchError("the two injections do not share one frequency grid of probe current and voltage")
    loop = []
    for index in range(len(voltage[0])):
        current_v = complex(voltage[1][index], voltage[2][index])
        node_v = complex(voltage[3][index], voltage[4][index])
        current_i = complex(current[1][index], current[2][index])
        node_i = complex(current[3][index], current[4][index])
        loop.append(tian_loop_gain(current_v, node_v, current_i, node_i))
    return voltage[0], loop


def run_mode(work, mode, level, cpd, output):
    netlist = environment("SIGNOFF_NETLIST")
    deck = Template((ROOT / "tb" / "loop.sp").read_text()).substitute(
        header=environment("SIGNOFF_HEADER"),
        netlist=netlist,
        root=ROOT,
        pixel=work / "pixel_loop.sp",
        output=output,
        cpd=cpd,
        rst="{vdd}" if mode == "reset" else "0",
        rstb="0" if mode == "reset" else "{vdd}",
        # A closed bootstrapped gate has no DC level of its own, and its operating point fell back to a
        # transient one at tt, so the column carries the CDS block with both gates open.
        column_load=column_load(sample="none"),
        settle_hold="" if mode == "reset" else
            f"let hold_new = 2*{level} - (v(xpixel.{output}) - v(pd))\nalterparam hold = $&hold_new",
        voltage_data=f"loop_{mode}_voltage.txt",
        current_data=f"loop_{mode}_current.txt",
        hold=level,
    )
    name = f"loop_{mode}"
    result = simulate(work, name, deck)
    point = dict(re.findall(r"^op (\w+) (\S+)$", result.stdout, re.M))
    if sorted(point) != ["current", "drain", "in", "out", "photodiode"]:
        raise BenchError(f"{name}: operating point not printed")
    return {key: float(value) for key, value in point.items()}


def add_margin(work, mode, point):
    freq, loop = tian_return_ratio(work / f"loop_{mode}_voltage.txt", work / f"loop_{mode}_current.txt")
    margin, crossover = phase_margin(freq, [value.real for value in loop], [value.imag for value in loop])
    point.update(margin=margin, crossover=crossover, gain=20 * math.log10(abs(loop[0])))


def check(name, point, reset_level, temp, cpd):
    if not point["current"] > 0.5 * AMPLIFIER_CURRENT or not point["current"] < 2 * AMPLIFIER_CURRENT:
        raise BenchError(f"{name}: input device carries {point['current'] * 1e6:.3f} uA")
    if not abs(point["photodiode"] / cpd - 1) <= CAPACITANCE_TOLERANCE:
        raise BenchError(f"{name}: photodiode of {point['photodiode'] * 1e15:.3f} fF at its operating point, "
                         f"{cpd * 1e15:.3f} fF asked")
    if not reset_level - 0.05 <= point["out"] <= reset_level + SPAN + 0.05:
        raise BenchError(f"{name}: OUT at {point['out']:.3f} V lies outside {reset_level:.3f} V to {reset_level + SPAN:.3f} V")
    return point["drain"] / (BOLTZMANN_OVER_CHARGE * (temp + 273.15))


def main():
    work = Path(environment("SIGNOFF_DIR"))
    cpd = os.environ.get("SIGNOFF_CPD") or "20f"
    temp = float(environment("SIGNOFF_TEMP"))
    # The drawn pixel's schematic has no wire loads, so the extracted wiring goes into the copies.
    schematic = (ROOT / "cells" / "pixel.sp").read_text()
    pixel_wiring, amplifier_wiring = extracted_wiring(Path(environment("SIGNOFF_NETLIST")).read_text(), schematic_nets(schematic))
    pixel, output = probed_pixel(schematic, pixel_wiring)
    amplifier = with_lines((ROOT / "cells" / "ctia.sp").read_text(), "ctia", "ctia_loop", amplifier_wiring)
    (work / "pixel_loop.sp").write_text(pixel + amplifier)

    reset = run_mode(work, "reset", 0, cpd, output)
    integrate = run_mode(work, "integrate", 0, cpd, output)
    span = run_mode(work, "span", SPAN, cpd, output)
    reset_level = reset["out"]
    vds_reset = check("reset", reset, reset_level, temp, spice_number(cpd))
    check("integrate", integrate, reset_level, temp, spice_number(cpd))
    vds_span = check("span", span, reset_level, temp, spice_number(cpd))
    if span["out"] - reset_level < SPAN - 0.05:
        raise BenchError(f"span: OUT only {span['out'] - reset_level:.3f} V above the reset level")
    for mode, point in (("reset", reset), ("integrate", integrate), ("span", span)):
        add_margin(work, mode, point)

    pm_integrate = worse(integrate["margin"], span["margin"])
    crossover_integrate = integrate["crossover"] if integrate["margin"] <= span["margin"] else span["crossover"]
    figures = {
        "pm_deg": worse(reset["margin"], pm_integrate),
        "pm_reset_deg": reset["margin"],
        "pm_integrate_deg": pm_integrate,
        "crossover_reset_MHz": reset["crossover"] / 1e6,
        "crossover_integrate_MHz": crossover_integrate / 1e6,
        "gain_reset_dB": reset["gain"],
        "gain_span_dB": span["gain"],
        "input_vds_reset_kT": vds_reset,
        "input_vds_span_kT": vds_span,
        "out_reset_V": reset["out"],
        "in_reset_V": reset["in"],
        "out_span_V": span["out"],
        "in_span_V": span["in"],
        "input_current_reset_uA": reset["current"] * 1e6,
        "input_current_span_uA": span["current"] * 1e6,
        "photodiode_reset_fF": reset["photodiode"] * 1e15,
        "photodiode_span_fF": span["photodiode"] * 1e15,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    run_bench(main)
