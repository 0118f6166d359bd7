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


def run(work, parameters, mode="sequencer", plusargs=()):
    output = work / "sweep.txt"
    output.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(work / "sweep.vvp"), f"+model_parameters={parameters}", f"+{mode}",
                             f"+output={output}", *plusargs], capture_output=True, text=True)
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


NO_DRIFT = "2 2\n0 3.3\n0 0 0\n3.3 0 0\n"
# held from the signal sample to the model's last update as SEL falls
SELECT_HOLD = 500e-9


def with_drift(tmp_path, reset, signal, release=None):
    """Parameters with each node's drift surface as 'rows columns' text, and a release curve if given."""
    text = NOMINAL.read_text()
    text = text.replace(f"surface reset_drift {NO_DRIFT}", f"surface reset_drift {reset}")
    text = text.replace(f"surface signal_drift {NO_DRIFT}", f"surface signal_drift {signal}")
    if release is not None:
        text = text.replace("curve release 2\n0 0\n1e-6 0\n", release)
    path = tmp_path / "drift.txt"
    path.write_text(text)
    return path


def flat(rate):
    return f"2 2\n0 3.3\n0 {rate} {rate}\n3.3 {rate} {rate}\n"


@pytest.mark.parametrize("reset, signal", [(100, 40), (40, 100)])
def test_each_node_drifts_at_its_own_rate(simulation, tmp_path, reset, signal):
    # the reset sample drifts from its edge, t_int longer than the signal sample
    failed, rows = run(simulation, with_drift(tmp_path, flat(reset), flat(signal)))
    assert not failed
    for exposure, cds in rows:
        expected = 0.85 * 1e-9 * exposure / 10e-15 + signal * SELECT_HOLD - reset * (exposure + SELECT_HOLD)
        assert cds == pytest.approx(expected, abs=1e-9)


def test_drift_follows_the_node_level(simulation, tmp_path):
    # 100 uV/us above 2.5 V and none below 2.4 V, the same surface on both nodes
    surface = "3 2\n0 3.3\n0 0 0\n2.4 0 0\n2.5 100 100\n"
    failed, rows = run(simulation, with_drift(tmp_path, surface, surface))
    assert not failed
    for exposure, cds in rows:
        ideal = 0.85 * 1e-9 * exposure / 10e-15
        signal_level = 1.3 + 0.85 * (0.7 + 1e-9 * (1e-6 + exposure) / 10e-15)
        if signal_level > 2.5:
            assert cds == pytest.approx(ideal + 100 * SELECT_HOLD, abs=1e-9)
        elif signal_level < 2.4:
            assert cds == pytest.approx(ideal, abs=1e-12)
    assert any(1.3 + 0.85 * (0.7 + 1e-9 * (1e-6 + exposure) / 10e-15) > 2.5 for exposure, _ in rows)


def test_drift_follows_the_column_and_an_idle_frame_reads_as_any_other(simulation, tmp_path):
    # 1 mV/us on the reset node once the deselected column sits at 3.3 V, none below 3.2 V
    surface = "2 3\n0 3.2 3.3\n0 0 0 1000\n3.3 0 0 1000\n"
    release = "curve release 3\n0 -0.007\n50e-9 0.004\n1e-6 0.011\n"
    failed, rows = run(simulation, with_drift(tmp_path, surface, flat(0), release), mode="idle")
    assert not failed and len(rows) == 4
    ideal = 0.85 * 1e-9 * 580e-9 / 10e-15
    assert rows[0][1] == pytest.approx(ideal, abs=1e-12)
    assert rows[2][1] == rows[1][1] == rows[0][1]
    # 50 us after the last frame, read within the model's 100 ns update
    assert rows[3][1] == pytest.approx(rows[2][1] - 1000 * 50e-6, abs=0.11e-3)


def test_release_transient_runs_in_time_at_any_photocurrent(simulation, tmp_path):
    # a release curve that rises 20 mV over 20 us adds 1 mV of pixel output per microsecond of exposure at any current
    frames = tmp_path / "frames.txt"
    frames.write_text("0\n29\n116\n")
    path = with_drift(tmp_path, flat(0), flat(0), "curve release 2\n0 0\n20e-6 0.02\n")
    for current in (1e-9, 0.1e-9):
        failed, rows = run(simulation, path, plusargs=[f"+frames={frames}", f"+photocurrent={current:g}"])
        assert not failed and [round(exposure * 1e9) for exposure, _ in rows] == [0, 580, 2320]
        for exposure, cds in rows:
            assert cds == pytest.approx(0.85 * (current * exposure / 10e-15 + 1e3 * exposure), abs=1e-9)


@pytest.mark.parametrize("listed", ["", "29\nten\n", "4096\n", "-1\n"])
def test_garbled_frame_list_fails(simulation, tmp_path, listed):
    frames = tmp_path / "frames.txt"
    frames.write_text(listed)
    assert run(simulation, NOMINAL, plusargs=[f"+frames={frames}"])[0]


@pytest.mark.parametrize("surface", [
    "2 2\n0 3.3\n0 0 0\n3.3 0\n",
    "2 2\n0 3.3\n0 0 0\n0 0 0\n",
    "2 2\n3.3 0\n0 0 0\n3.3 0 0\n",
    "1 2\n0 3.3\n0 0 0\n",
    "2 2\n0 3.3\n0 0 x\n3.3 0 0\n",
])
def test_garbled_drift_surface_fails(simulation, tmp_path, surface):
    assert run(simulation, with_drift(tmp_path, surface, flat(0)))[0]


def test_text_after_the_last_surface_fails(simulation, tmp_path):
    path = tmp_path / "longer.txt"
    path.write_text(NOMINAL.read_text() + "hold_drift 0\n")
    assert run(simulation, path)[0]


def test_output_saturates(simulation, tmp_path):
    # a tenth of the capacitance drives the pixel into its 2.0 V top, 1.3 V above the reset level
    path = tmp_path / "small.txt"
    path.write_text(NOMINAL.read_text().replace("13e-15 1.3\n20e-15 1.3\n", "1.3e-15 1.3\n20e-15 1.3\n"))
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
    path.write_text(NOMINAL.read_text().replace("13e-15 1.3\n20e-15 1.3\n", "13e-15 1.3\n12e-15 1.3\n"))
    assert run(simulation, path)[0]


def test_missing_parameters_fail(simulation, tmp_path):
    assert run(simulation, tmp_path / "absent.txt")[0]


@pytest.mark.parametrize("current", [1e-9, 0.1e-9])
def test_column_lags_further_while_both_gates_track(simulation, tmp_path, current):
    # 35 ns more lag at 0.85 x I / 10 fF lowers the reset sample, and gates that open together share it
    path = tmp_path / "lag.txt"
    path.write_text(NOMINAL.read_text().replace("tracking_lag 0\n", "tracking_lag 35e-9\n"))
    failed, rows = run(simulation, path, plusargs=[f"+photocurrent={current:g}"])
    assert not failed
    assert rows[0][1] == pytest.approx(0.0, abs=1e-12)
    for exposure, cds in rows[1:]:
        assert cds == pytest.approx(0.85 * current * (exposure + 35e-9) / 10e-15, abs=1e-9)


def test_column_settles_after_the_reset_gate_opens(simulation, tmp_path):
    # 5 mV falling to nothing over 100 ns after the reset gate opens, seen by early signal samples only
    frames = tmp_path / "frames.txt"
    frames.write_text("0\n1\n2\n5\n29\n")
    path = tmp_path / "opening.txt"
    path.write_text(NOMINAL.read_text().replace("curve reset_opening 2\n0 0\n1e-6 0\n",
                                                "curve reset_opening 2\n0 0.005\n100e-9 0\n"))
    failed, rows = run(simulation, path, plusargs=[f"+frames={frames}"])
    assert not failed and len(rows) == 5
    # the gate takes its level 1 ps after the edge, 0.05 uV further down the transient
    for (exposure, cds), added in zip(rows, [0.0, 0.004, 0.003, 0.0, 0.0]):
        assert cds == pytest.approx(0.85 * 1e-9 * exposure / 10e-15 + added, abs=1e-7)


@pytest.mark.parametrize("reset, signal", [(0.01, 0.02), (0.02, 0.01)])
def test_held_samples_follow_their_share_of_the_column(simulation, tmp_path, reset, signal):
    # the column rises 85 mV/us, from the reset sample and from the signal sample to the read
    path = tmp_path / "coupled.txt"
    path.write_text(NOMINAL.read_text().replace("reset_coupling 0\nsignal_coupling 0\n",
                                                f"reset_coupling {reset}\nsignal_coupling {signal}\n"))
    failed, rows = run(simulation, path)
    assert not failed
    slope = 0.85 * 1e-9 / 10e-15
    for exposure, cds in rows:
        expected = slope * exposure + signal * slope * SELECT_HOLD - reset * slope * (exposure + SELECT_HOLD)
        assert cds == pytest.approx(expected, abs=1e-9)
