import cmath
import math

import pytest

from tb.bench import BenchError
from tb.noise import cmim_instances, device_totals, hold_network, read_spectra


def test_device_totals_keep_whole_devices():
    names = ["onoise_spectrum", "onoise_xm1", "onoise_xm1_id", "onoise_xm1_fn", "onoise_xm2_rd", "inoise_spectrum"]
    assert device_totals(names) == ["onoise_xm1", "onoise_xm2_rd"]


def test_spectra_with_spaced_names(tmp_path):
    path = tmp_path / "noise_spectra.txt"
    path.write_text(
        " frequency frequency frequency onoise_spectrum frequency onoise_m.x1 thermal noise\n"
        " 1.0e+00 1.0e+00 1.0e+00 2.0e-08 1.0e+00 1.0e-08\n"
        " 1.0e+01 1.0e+01 1.0e+01 1.5e-08 1.0e+01 0.5e-08\n")
    freq, spectra = read_spectra(path)
    assert freq == [1.0, 10.0]
    assert spectra["onoise_spectrum"] == [2e-08, 1.5e-08]
    assert spectra["onoise_m.x1 thermal noise"] == [1e-08, 0.5e-08]


@pytest.mark.parametrize("text", [
    "",
    " frequency frequency onoise_spectrum\n",
    " time time onoise_spectrum\n 1 1 2e-8\n 2 2 2e-8\n",
    " frequency frequency onoise_spectrum frequency onoise_a\n 1 1 2e-8\n 2 2 2e-8\n",
    " frequency frequency frequency onoise_spectrum\n 1 1 1 2e-8\n 2 2 2 abc\n",
    " frequency frequency frequency onoise_spectrum\n 1 1 1 2e-8\n 2 2 3 2e-8\n",
])
def test_garbled_spectra_fail(tmp_path, text):
    path = tmp_path / "noise_spectra.txt"
    path.write_text(text)
    with pytest.raises((BenchError, ValueError)):
        read_spectra(path)


def servo_loop_gain(parts, frequency, feedback):
    """Loop gain of the servo through an ideal integrator on feedback, from the network's parts."""
    impedance = parts["lead"] + 1 / (2j * math.pi * frequency * parts["capacitor"])
    share = impedance / (parts["resistor"] + impedance)
    return parts["gain"] * share / (2j * math.pi * frequency * feedback)


@pytest.mark.parametrize("crossover", [0.01, 0.02])
def test_hold_network_known_answer(crossover):
    parts = hold_network(gain=1e-7, crossover=crossover, feedback=10e-15, resistor=1e9)
    assert abs(servo_loop_gain(parts, crossover, 10e-15)) == pytest.approx(1, rel=0.01)
    assert abs(servo_loop_gain(parts, 2 * crossover, 10e-15)) == pytest.approx(0.5, rel=0.01)
    assert 180 + math.degrees(cmath.phase(servo_loop_gain(parts, crossover, 10e-15))) > 80
    assert abs(servo_loop_gain(parts, 1.0, 10e-15)) == pytest.approx(crossover, rel=0.01)
    # full gain at DC, where the capacitor is open
    assert parts["gain"] == 1e-7
    impedance = parts["lead"] + 1 / (2j * math.pi * 1e-18 * parts["capacitor"])
    assert abs(impedance / (parts["resistor"] + impedance)) == pytest.approx(1, rel=1e-3)
    assert parts["zero"] == pytest.approx(crossover / 10)


@pytest.mark.parametrize("arguments", [
    {"gain": 0},
    {"crossover": -0.01},
    {"feedback": 0},
    {"gain": 1e-15},
])
def test_bad_hold_network_fails(arguments):
    with pytest.raises(BenchError):
        hold_network(**arguments)


CELL = """.subckt cds COL SHR SHS VR VS VDD VSS
XCRESET_BOOST RESET_BOOST_TOP RESET_BOOST_BOTTOM cap_cmim w=14u l=14u
XCR VR VSS cap_cmim w=19.3u l=19.1u
XCSIGNAL_BOOST SIGNAL_BOOST_TOP SIGNAL_BOOST_BOTTOM cap_cmim w=14u l=14u
XCS vs VSS cap_cmim w=18u l=19.3u
.ends cds
"""


def test_hold_capacitors_are_found_by_their_top_plate(tmp_path):
    path = tmp_path / "cds.sp"
    path.write_text(CELL)
    assert cmim_instances(path, "VR") == [("19.3u", "19.1u")]
    assert cmim_instances(path, "VS") == [("18u", "19.3u")]
    assert len(cmim_instances(path)) == 4


@pytest.mark.parametrize("text", [CELL.replace("XCS vs", "XCS VSIGNAL"), CELL.replace(" l=19.1u", "")])
def test_a_missing_or_unsized_hold_capacitor_is_not_taken(tmp_path, text):
    path = tmp_path / "cds.sp"
    path.write_text(text)
    if " l=19.1u" not in text:
        with pytest.raises(BenchError):
            cmim_instances(path, "VR")
    else:
        assert cmim_instances(path, "VS") == []
