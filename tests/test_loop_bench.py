import pytest

from tb.bench import BenchError
from tb.loop import extracted_wiring, probed_pixel, schematic_nets, with_lines

PIXEL = """.subckt pixel PD COL RST RSTB SEL VBP VCP VCN VDD VSS
Xamplifier PD OUT VBP VCP VCN VDD VSS ctia
XCfeedback PD OUT cap_cmim w=2.6u l=2.6u
.ends pixel
"""


def lines_of(text):
    return [line.split() for line in text.splitlines() if line.split()]


def test_input_device_is_sensed_at_the_amplifier_ground():
    text, output = probed_pixel(PIXEL)
    assert output == "out"
    lines = lines_of(text)
    amplifier = next(line for line in lines if line[0] == "Xamplifier")
    assert amplifier == ["Xamplifier", "PD", "loop_amplifier_output", "VBP", "VCP", "VCN", "VDD", "loop_amplifier_ground", "ctia_loop"]
    sense = next(line for line in lines if line[0] == "Vinput_sense")
    # current leaving the amplifier's ground port enters the source's positive node
    assert sense[1:4] == ["loop_amplifier_ground", "VSS", "dc"]
    assert not any(line[0].lower().startswith("v") and "VDD" in line[1:3] for line in lines)


def test_probe_and_hold_sit_at_the_output():
    lines = lines_of(probed_pixel(PIXEL)[0])
    assert lines[0][:2] == [".subckt", "pixel_loop"]
    assert next(line for line in lines if line[0] == "Vprobe")[1:3] == ["loop_amplifier_output", "OUT"]
    assert next(line for line in lines if line[0] == "Rhold")[1:4] == ["loop_hold", "PD", "100G"]
    assert lines[-1][0] == ".ends"


@pytest.mark.parametrize("text", [
    PIXEL.replace("VDD VSS\n", "VDD\n", 1),
    PIXEL.replace("Xamplifier PD OUT VBP VCP VCN VDD VSS ctia", "Xamplifier PD OUT VBP VCP VCN VDD ctia"),
    PIXEL.replace(".ends pixel\n", ""),
    PIXEL + PIXEL,
    PIXEL.replace("ctia\n", "ota\n"),
])
def test_garbled_pixel_fails(text):
    with pytest.raises(BenchError):
        probed_pixel(text)


EXTRACTED = """* extracted
.subckt pixel PD COL RST RSTB SEL VBP VCP VCN VDD VSS
X0 xamplifier_drain VCN out VSS sg13_hv_nmos w=12u l=5u
Cw0 PD out 4.5e-16
Cw1 VSS out 7.5e-15
Cw2 PD xamplifier_drain 1.4e-16
Cw3 COL xamplifier_source 2e-17
.ends
"""


def test_wiring_splits_between_pixel_and_amplifier():
    pixel, amplifier = extracted_wiring(EXTRACTED, schematic_nets(PIXEL))
    assert [line.split()[1:] for line in pixel] == [["pd", "out", "4.5e-16"], ["vss", "out", "7.5e-15"]]
    # an end in the amplifier keeps its port name there, any other end goes to VSS
    assert [line.split()[1:] for line in amplifier] == [["IN", "drain", "1.4e-16"], ["VSS", "source", "2e-17"]]


def test_schematic_netlist_brings_no_wiring():
    assert extracted_wiring(PIXEL.replace("pixel", "other"), schematic_nets(PIXEL)) == ([], [])


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("Cw0 PD out 4.5e-16", "Cw0 PD out"),
    EXTRACTED.replace("Cw0 PD out", "Cw0 PD stray"),
    EXTRACTED.replace("Cw0 PD out 4.5e-16", "Cw0 PD out abc"),
    EXTRACTED.replace(".ends\n", ""),
])
def test_garbled_wiring_fails(text):
    with pytest.raises(BenchError):
        extracted_wiring(text, schematic_nets(PIXEL))


def test_lines_go_before_the_end():
    text = with_lines(PIXEL, "pixel", "pixel_copy", ["Cextra PD VSS 1f"])
    lines = lines_of(text)
    assert lines[0][:2] == [".subckt", "pixel_copy"]
    assert lines[-2] == ["Cextra", "PD", "VSS", "1f"]
    with pytest.raises(BenchError):
        with_lines(PIXEL + PIXEL, "pixel", "pixel_copy", [])
