import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPAN = 0.8
AMPLIFIER_CURRENT = 1.5e-6
BOLTZMANN_OVER_CHARGE = 8.617333e-5
PIXEL_PORTS = ["PD", "COL", "RST", "RSTB", "SEL", "VBP", "VCP", "VCN", "VDD", "VSS"]


class BenchError(Exception):
    pass


def environment(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise BenchError(f"{name} is not set")
    return value


def simulate(work, name, deck):
    """Run a deck in the bench's folder; its output, or BenchError on any ngspice error."""
    (work / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise BenchError(f"ngspice failed in {name}, see {work / (name + '.log')}")
    # A failed operating point becomes a transient one, which may leave a node floating or unsettled.
    if "Transient op" in result.stdout + result.stderr:
        raise BenchError(f"an operating point of {name} converged only by ngspice's transient fallback, see {work / (name + '.log')}")
    return result


def signoff_spice_init(run):
    """The spice/ folder with the .spiceinit of the signoff run that holds a run folder, or None."""
    return next((parent / "spice" for parent in run.parents if (parent / "spice" / ".spiceinit").is_file()), None)


def rerun_copy(run, work, deck, text, log_name, outputs=()):
    """Run a deck in a fresh copy of a signoff run folder with that run's .spiceinit, its own outputs removed first.

    The process is returned, with its output written to log_name in the copy.
    """
    spice_init = signoff_spice_init(run)
    if spice_init is None:
        raise BenchError(f"{run} is not in a signoff run with a .spiceinit")
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(run, work, symlinks=True)
    for pattern in outputs:
        for stale in work.glob(pattern):
            stale.unlink()
    (work / deck).write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init), PDK="ihp-sg13g2")
    with open(work / log_name, "w") as log:
        return subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment)


def run_bench(main):
    """Call main and turn a bench failure into an 'Error:' line and a non-zero exit."""
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)


def subcircuit_ports(text, name):
    """Ports of the one subcircuit of that name in a netlist, or None where there is none."""
    lines = text.replace("\n+", " ").splitlines()
    headers = [line.split() for line in lines if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if len(headers) > 1:
        raise BenchError(f"the netlist defines {name} {len(headers)} times")
    if not headers:
        return None
    return [word for word in headers[0][2:] if "=" not in word and word.lower() != "params:"]


# Each bootstrap node of an open gate at its level, which the operating point starts from.
OPEN_GATE_NODES = {"gate": "0", "boost_top": "{vdd}", "boost_bottom": "0", "connect": "{vdd}", "clock_bar": "{vdd}",
                   "pull": "0"}


def open_gate_nodeset(instance, gates):
    """A .nodeset line that puts the bootstrap nodes of these open gates of one CDS instance at their levels."""
    return ".nodeset " + " ".join(f"v({instance}.{gate}_{node})={level}" for gate in gates
                                  for node, level in OPEN_GATE_NODES.items())


def column_load(sample="both"):
    """The sampling network on the column, with both gates, only the signal gate or neither closed."""
    if sample not in ("both", "signal", "none"):
        raise BenchError(f"'{sample}' names no state of the sampling gates")
    closed = {"reset": sample == "both", "signal": sample != "none"}
    nodesets = "\n".join(open_gate_nodeset("xcds", [gate]) for gate, shut in closed.items() if not shut)
    return ("Xcds col shr shs vr vs vdd 0 cds\n"
            f"Vshr shr 0 dc {'{vdd}' if closed['reset'] else '0'}\nVshs shs 0 dc {'{vdd}' if closed['signal'] else '0'}\n"
            f"{nodesets}").rstrip("\n")


def spice_number(text):
    """A SPICE number such as 10f, 2.5meg or 1e-12, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2], 1.0)


def amplifier_include(netlist_text):
    """An include of the schematic CTIA where the netlist that signoff gives has none."""
    if subcircuit_ports(netlist_text, "ctia") is not None:
        return ""
    return f'.include "{ROOT / "cells" / "ctia.sp"}"'


def pixel_include(netlist_text):
    """Nothing where the netlist that signoff gives holds the pixel, else includes of its schematic."""
    ports = subcircuit_ports(netlist_text, "pixel")
    if ports is not None:
        if [port.upper() for port in ports] != PIXEL_PORTS:
            raise BenchError(f"the pixel in the netlist has ports {ports}, {PIXEL_PORTS} expected")
        return ""
    return "\n".join(filter(None, [amplifier_include(netlist_text), f'.include "{ROOT / "cells" / "pixel.sp"}"']))
