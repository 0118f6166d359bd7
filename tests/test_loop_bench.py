import pytest

from tb.bench import BenchError
from tb.loop import probed_pixel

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
    assert amplifier == ["Xamplifier", "PD", "loop_amplifier_output", "VBP", "VCP", "VCN", "VDD", "loop_amplifier_ground", "ctia"]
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
