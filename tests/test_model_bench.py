import pytest

from tb import model
from tb.bench import BenchError

FEEDBACK = 11e-15
GAIN = 0.98
RESET = 0.66
RESET_PEDESTAL = 0.045
SIGNAL_PEDESTAL = 0.040
STEP = 5e-9
HOLD_DRIFT = 40.0


def pixel_output(moment, current=model.PHOTOCURRENT, top=3.0):
    if moment < model.RESET_RELEASE:
        return RESET
    return min(RESET + current * (moment - model.RESET_RELEASE) / FEEDBACK, top)


def column(moment, current=model.PHOTOCURRENT):
    return 1.4 + GAIN * (pixel_output(moment, current) - RESET)


def write_run(path, stop, current=model.PHOTOCURRENT, drift=None):
    rows = []
    for index in range(int(stop / STEP) + 1):
        moment = index * STEP
        reset_sample = column(moment, current) + RESET_PEDESTAL if drift is None else 1.5 + drift * moment
        values = (pixel_output(moment, current), column(moment, current),
                  reset_sample, column(moment, current) + SIGNAL_PEDESTAL)
        rows.append(" ".join(f"{moment:.12e} {value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def runs(tmp_path):
    write_run(tmp_path / "ramp.txt", model.STOP, drift=HOLD_DRIFT)
    for name in ("reset_gate", "signal_gate"):
        write_run(tmp_path / f"{name}.txt", model.STOP)
    write_run(tmp_path / "saturation.txt", model.SATURATION_STOP, current=model.SATURATING_PHOTOCURRENT)
    return tmp_path


def test_feedback_and_follower_gain_of_a_known_ramp(runs):
    parameters = model.block_curves(runs, 0.0)
    assert parameters["feedback_capacitance"] == pytest.approx(FEEDBACK, rel=1e-6)
    assert parameters["follower_gain"] == pytest.approx(GAIN, rel=1e-6)
    assert parameters["reset_level"] == pytest.approx(RESET, abs=1e-9)
    assert parameters["saturation_level"] == pytest.approx(3.0, abs=1e-9)


def test_hold_drift_of_the_held_reset_sample(runs):
    # 40 V/s is 40 uV/us
    assert model.block_curves(runs, 0.0)["hold_drift"] == pytest.approx(HOLD_DRIFT, rel=1e-6)


def test_dark_current_adds_to_the_charge(runs):
    # 1 pA of dark current on 1 nA makes the same ramp read as 0.1 % more capacitance
    assert model.block_curves(runs, 1e-12)["feedback_capacitance"] == pytest.approx(FEEDBACK * 1.001, rel=1e-6)


def test_integrator_curve_gives_the_output_at_a_charge(runs):
    integrator = model.block_curves(runs, 0.0)["curves"]["integrator"]
    charge = [point[0] for point in integrator]
    output = [point[1] for point in integrator]
    assert model.interpolate(charge, output, 5e-15) == pytest.approx(RESET + 5e-15 / FEEDBACK, abs=1e-9)


def test_each_gate_keeps_its_own_pedestal(runs):
    curves = model.block_curves(runs, 0.0)["curves"]
    # the held level is read 70 ns after the edge, while the column goes on rising
    lag = GAIN * model.PHOTOCURRENT / FEEDBACK * model.HOLD_READ
    for level, pedestal in curves["reset_gate"]:
        assert pedestal == pytest.approx(RESET_PEDESTAL + lag, abs=1e-9)
    for level, pedestal in curves["signal_gate"]:
        assert pedestal == pytest.approx(SIGNAL_PEDESTAL + lag, abs=1e-9)


def test_follower_curve_is_continued_below_at_its_gain(runs):
    follower = model.block_curves(runs, 0.0)["curves"]["follower"]
    (x0, y0), (x1, y1) = follower[:2]
    assert (y1 - y0) / (x1 - x0) == pytest.approx(GAIN, rel=1e-6)
    assert all(later[0] > earlier[0] for earlier, later in zip(follower, follower[1:]))


def test_a_missing_run_fails(runs):
    (runs / "signal_gate.txt").unlink()
    with pytest.raises((BenchError, ValueError)):
        model.block_curves(runs, 0.0)


def test_a_saturation_inside_the_curve_fails(runs):
    write_run(runs / "saturation.txt", model.SATURATION_STOP, current=model.PHOTOCURRENT)
    with pytest.raises(BenchError):
        model.block_curves(runs, 0.0)


def test_interpolation_outside_the_table_fails():
    with pytest.raises(BenchError):
        model.interpolate([0.0, 1.0], [0.0, 2.0], 1.5)
    assert model.interpolate([0.0, 1.0], [0.0, 2.0], 0.25) == pytest.approx(0.5)


def test_agreement_is_the_signed_error_of_each_point():
    exposure = [0.0, 1e-6, 2e-6]
    errors = model.agreement(exposure, [0.0, 0.1003, 0.1995], exposure, [0.0, 0.1, 0.2])
    assert errors == pytest.approx([0.0, 0.3e-3, -0.5e-3], abs=1e-12)
    assert max(abs(error) for error in errors) == pytest.approx(0.5e-3)
    swapped = model.agreement(exposure, [0.0, 0.0995, 0.2003], exposure, [0.0, 0.1, 0.2])
    assert max(abs(error) for error in swapped) == pytest.approx(0.5e-3)


def test_agreement_needs_the_same_exposures():
    with pytest.raises(BenchError):
        model.agreement([0.0, 1e-6], [0.0, 0.1], [0.0, 1.02e-6], [0.0, 0.1])
    with pytest.raises(BenchError):
        model.agreement([0.0, 1e-6], [0.0, 0.1], [0.0], [0.0])
    with pytest.raises(BenchError):
        model.agreement([], [], [], [])


def test_fit_of_a_known_line():
    exposure = [0.58e-6 * frame for frame in range(17)]
    nl, slope = model.fit(exposure, [0.002 + 91.7e3 * t for t in exposure])
    assert slope == pytest.approx(91.7e3, rel=1e-9)
    assert nl == pytest.approx(0.0, abs=1e-9)


def test_control_line_must_move():
    assert model.pwl([(1e-6, 1), (2e-6, 0)], 1.2) == "PWL(0 0 1e-06 0 1.003e-06 1.2 2e-06 1.2 2.003e-06 0)"
    with pytest.raises(BenchError):
        model.pwl([(1e-6, 1), (2e-6, 1)], 1.2)


def test_sweep_frames_follow_the_sequencer():
    frames = model.sweep_frames()
    assert len(frames) == 17
    # 146 clocks for the frame of no exposure, then 29 more for each later frame
    assert frames[1][0] - frames[0][0] == pytest.approx(146 * 20e-9)
    assert frames[2][0] - frames[1][0] == pytest.approx(175 * 20e-9)
    assert frames[-1][1] == pytest.approx(9.28e-6)
    assert frames[-1][2] == pytest.approx(129.02e-6)


def test_sweep_schedule_opens_the_signal_gate_after_the_reset_gate():
    _, _, lines = model.sweep_schedule()
    reset_opens = [moment for moment, level in lines["shr"] if level == 0]
    signal_opens = [moment for moment, level in lines["shs"] if level == 0]
    for (_, exposure, _), reset, signal in zip(model.sweep_frames(), reset_opens, signal_opens):
        assert signal - reset == pytest.approx(exposure, abs=1e-15)
