import os
import stat

import pytest

from tb.bench import (ROOT, BenchError, amplifier_include, column_load, pixel_include, simulate, spice_number,
                      subcircuit_ports)

NETLIST = """* cells
.subckt ctia IN OUT VBP VCP VCN VDD VSS
XMinput drain IN VSS VSS sg13_hv_nmos w=5u l=0.9u
.ends ctia
.subckt pixel PD COL RST RSTB SEL VBP VCP VCN
+ VDD VSS params: gain=1
Xamplifier PD OUT VBP VCP VCN VDD VSS ctia
.ends pixel
"""
PIXEL = ".subckt pixel PD COL RST RSTB SEL VBP VCP VCN VDD VSS\n.ends pixel\n"
AMPLIFIER = ".subckt ctia IN OUT VBP VCP VCN VDD VSS\n.ends ctia\n"


@pytest.mark.parametrize("text, value", [
    ("10f", 10e-15), ("30F", 30e-15), ("2.5meg", 2.5e6), ("1m", 1e-3), ("1e-12", 1e-12), ("0.5u", 0.5e-6),
    ("4.7pF", 4.7e-12), ("3", 3.0),
])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f10", "ten", "1..2f", "--1"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(BenchError):
        spice_number(text)


def test_subcircuit_ports_across_a_continuation():
    assert subcircuit_ports(NETLIST, "pixel") == ["PD", "COL", "RST", "RSTB", "SEL", "VBP", "VCP", "VCN", "VDD", "VSS"]
    assert subcircuit_ports(NETLIST, "ctia") == ["IN", "OUT", "VBP", "VCP", "VCN", "VDD", "VSS"]
    assert subcircuit_ports(NETLIST, "pix") is None
    assert subcircuit_ports(NETLIST, "bias") is None


def test_a_subcircuit_defined_twice_fails():
    with pytest.raises(BenchError):
        subcircuit_ports(NETLIST + ".subckt ctia A B\n.ends\n", "ctia")


def test_amplifier_included_only_where_the_netlist_lacks_it():
    assert amplifier_include(NETLIST) == ""
    without = NETLIST.replace(".subckt ctia", ".subckt other")
    assert amplifier_include(without) == f'.include "{ROOT / "cells" / "ctia.sp"}"'


def fake_ngspice(folder, output, code=0):
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return str(program.parent) + os.pathsep + os.environ["PATH"]


def test_simulate_keeps_the_deck_and_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "op out 1.2"))
    result = simulate(tmp_path, "deck", "title\n.end\n")
    assert "op out 1.2" in result.stdout
    assert (tmp_path / "deck.sp").read_text() == "title\n.end\n"
    assert "op out 1.2" in (tmp_path / "deck.log").read_text()


@pytest.mark.parametrize("output, code", [
    ("Note: Transient op started\nNote: Transient op finished successfully", 0),
    ("Error: no such vector", 0),
    ("op out 1.2", 1),
])
def test_simulate_fails_on_errors_and_the_transient_fallback(tmp_path, monkeypatch, output, code):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, output, code))
    with pytest.raises(BenchError):
        simulate(tmp_path, "deck", "title\n.end\n")


def test_pixel_from_the_netlist_when_it_has_one():
    assert pixel_include(PIXEL + AMPLIFIER) == ""
    assert pixel_include(PIXEL) == ""


def test_schematic_pixel_when_the_netlist_has_none():
    assert pixel_include(AMPLIFIER) == f'.include "{ROOT / "cells" / "pixel.sp"}"'
    assert pixel_include("") == f'.include "{ROOT / "cells" / "ctia.sp"}"\n.include "{ROOT / "cells" / "pixel.sp"}"'


def test_pixel_with_other_ports_fails():
    with pytest.raises(BenchError):
        pixel_include(PIXEL.replace(" VDD VSS", " VSS VDD"))


def test_column_load_closes_the_gates_it_names():
    both, signal, none = (column_load(sample) for sample in ("both", "signal", "none"))
    assert "Vshr shr 0 dc {vdd}" in both and "Vshs shs 0 dc {vdd}" in both and ".nodeset" not in both
    assert "Vshr shr 0 dc 0" in signal and "Vshs shs 0 dc {vdd}" in signal
    assert "v(xcds.reset_boost_top)={vdd}" in signal and "xcds.signal_" not in signal
    assert "Vshr shr 0 dc 0" in none and "Vshs shs 0 dc 0" in none and "v(xcds.signal_gate)=0" in none


def test_column_load_refuses_an_unknown_state():
    with pytest.raises(BenchError):
        column_load("reset")
