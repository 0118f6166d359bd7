import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "channel.sv", ROOT / "tb" / "model_sweep.sv"]


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    work = tmp_path_factory.mktemp("model")
    subprocess.run(["iverilog", "-g2012", "-o", str(work / "sweep.vvp"), *map(str, SOURCES)], check=True)
    return work


def run(work, parameters, mode="sequencer"):
    output = work / "sweep.txt"
    output.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(work / "sweep.vvp"), f"+model_parameters={parameters}", f"+{mode}",
                             f"+output={output}"], capture_output=True, text=True)
    failed = result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    rows = [tuple(map(float, line.split())) for line in output.read_text().splitlines()] if output.exists() else []
    return failed, rows


def with_gates(tmp_path, reset, signal):
    text = NOMINAL.read_text()
    text = text.replace("curve reset_gate 2\n0 0\n3.3 0\n", f"curve reset_gate 2\n0 {reset}\n3.3 {reset}\n")
    text = text.replace("curve signal_gate 2\n0 0\n3.3 0\n", f"curve signal_gate 2\n0 {signal}\n3.3 {signal}\n")
    path = tmp_path / "gates.txt"
    path.write_text(text)
    return path


def test_nominal_sweep_is_gain_charge_over_capacitance(simulation):
    failed, rows = run(simulation, NOMINAL)
    assert not failed and len(rows) == 17
    for exposure, cds in rows:
        assert cds == pytest.approx(0.85 * 1e-9 * exposure / 10e-15, abs=1e-9)


def test_pedestal_difference_has_its_sign(simulation, tmp_path):
    # the signal gate's 4 mV against the reset gate's 10 mV takes 6 mV off every exposed frame
    failed, rows = run(simulation, with_gates(tmp_path, 0.010, 0.004))
    assert not failed
    for exposure, cds in rows[1:]:
        assert cds == pytest.approx(0.85 * 1e-9 * exposure / 10e-15 - 0.006, abs=1e-9)


def test_gates_opening_together_hold_the_same_level(simulation, tmp_path):
    failed, rows = run(simulation, with_gates(tmp_path, 0.010, 0.004))
    assert not failed
    assert rows[0] == (0.0, pytest.approx(0.0, abs=1e-12))


def test_held_samples_drift(simulation, tmp_path):
    # a reset sample that rises 100 uV/us takes 100 uV/us of t_int off the CDS output
    path = tmp_path / "drift.txt"
    path.write_text(NOMINAL.read_text().replace("hold_drift 0\n", "hold_drift 100\n"))
    failed, rows = run(simulation, path)
    assert not failed
    for exposure, cds in rows:
        assert cds == pytest.approx(0.85 * 1e-9 * exposure / 10e-15 - 100 * exposure, abs=1e-8)


def test_output_saturates(simulation, tmp_path):
    # a tenth of the capacitance drives the pixel into its 2.0 V top, 1.3 V above the reset level
    path = tmp_path / "small.txt"
    path.write_text(NOMINAL.read_text().replace("13e-15 2.0\n20e-15 2.0\n", "1.3e-15 2.0\n20e-15 2.0\n"))
    failed, rows = run(simulation, path)
    assert not failed
    assert rows[-1][1] < 0.85 * 1.3 + 1e-9


def test_real_exposures_reach_the_longest(simulation):
    failed, rows = run(simulation, NOMINAL, mode="exposures")
    assert not failed and len(rows) == 4096
    assert rows[-1][0] == pytest.approx(9.28e-6, rel=1e-9)
    assert rows[1][0] == pytest.approx(9.28e-6 / 4095, rel=1e-6)
    assert rows[1][1] == pytest.approx(0.85 * 1e-9 * rows[1][0] / 10e-15, abs=1e-9)


def test_garbled_parameters_fail(simulation, tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(NOMINAL.read_text().replace("follower_gain 0.85", "follower_gain x"))
    assert run(simulation, path)[0]


def test_curve_that_does_not_rise_fails(simulation, tmp_path):
    path = tmp_path / "falling.txt"
    path.write_text(NOMINAL.read_text().replace("13e-15 2.0\n20e-15 2.0\n", "13e-15 2.0\n12e-15 2.0\n"))
    assert run(simulation, path)[0]


def test_missing_parameters_fail(simulation, tmp_path):
    assert run(simulation, tmp_path / "absent.txt")[0]
