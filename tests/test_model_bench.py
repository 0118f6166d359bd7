import math

import pytest

from tb import model
from tb.bench import BenchError

FEEDBACK = 11e-15
GAIN = 0.98
RESET = 0.66
RESET_PEDESTAL = 0.045
SIGNAL_PEDESTAL = 0.040
STEP = 5e-9
# the release transient of the review's finding at ff_hot: -7 mV at the release, +11 mV once settled
SETTLED_STEP = 0.011
RELEASE_STEP = -0.018
RELEASE_TIME = 50e-9


def transient(since):
    return SETTLED_STEP + RELEASE_STEP * math.exp(-since / RELEASE_TIME)


def pixel_output(moment, current=model.PHOTOCURRENT, top=3.0, release=True):
    since = moment - model.RESET_RELEASE
    if since < 1e-12:
        return RESET
    return min(RESET + (transient(since) if release else 0.0) + current * since / FEEDBACK, top)


def column(moment, current=model.PHOTOCURRENT):
    return 1.4 + GAIN * (pixel_output(moment, current, release=False) - RESET)


def write_run(path, stop, current=model.PHOTOCURRENT, lag=0.0):
    rows = []
    for index in range(int(stop / STEP) + 1):
        moment = index * STEP
        values = (pixel_output(moment, current), column(moment - lag, current),
                  column(moment - lag, current) + RESET_PEDESTAL, column(moment, current) + SIGNAL_PEDESTAL)
        rows.append(" ".join(f"{moment:.12e} {value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def runs(tmp_path):
    write_run(tmp_path / "ramp.txt", model.STOP)
    write_run(tmp_path / "reset_opening.txt", model.OPENING_STOP)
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


def model_pixel_output(parameters, since, current):
    """The model's pixel output, reset level plus the release transient in time plus the integrator at the charge."""
    release, integrator = parameters["curves"]["release"], parameters["curves"]["integrator"]
    settled = min(since, release[-1][0])
    return (parameters["reset_level"] + model.interpolate(*zip(*release), settled)
            + model.interpolate(*zip(*integrator), current * since))


def test_release_transient_is_carried_in_time(runs):
    parameters = model.block_curves(runs, 0.0)
    release = parameters["curves"]["release"]
    assert release[0] == (0.0, 0.0)
    assert release[1] == (pytest.approx(5e-9), pytest.approx(transient(5e-9), abs=1e-9))
    assert release[-1] == (pytest.approx(model.SETTLED), pytest.approx(SETTLED_STEP, abs=1e-9))
    assert model.interpolate(*zip(*release), 100e-9) == pytest.approx(transient(100e-9), abs=1e-9)


@pytest.mark.parametrize("current", [1e-9, 0.1e-9, 0.01e-9])
def test_model_equations_give_the_pixel_output_at_any_photocurrent(runs, current):
    # the reset sample 1 us after the release and a signal sample 4.64 us later
    parameters = model.block_curves(runs, 0.0)
    for since in (1e-6, 5.64e-6):
        expected = RESET + transient(since) + current * since / FEEDBACK
        assert model_pixel_output(parameters, since, current) == pytest.approx(expected, abs=1e-6)


def test_integrator_starts_from_no_charge(runs):
    integrator = model.block_curves(runs, 0.0)["curves"]["integrator"]
    assert integrator[0] == (0.0, 0.0)
    assert all(later[0] > earlier[0] for earlier, later in zip(integrator, integrator[1:]))


def test_dark_current_adds_to_the_charge(runs):
    # 1 pA of dark current on 1 nA makes the same ramp read as 0.1 % more capacitance
    assert model.block_curves(runs, 1e-12)["feedback_capacitance"] == pytest.approx(FEEDBACK * 1.001, rel=1e-6)


def test_integrator_curve_gives_the_output_at_a_charge(runs):
    integrator = model.block_curves(runs, 0.0)["curves"]["integrator"]
    charge = [point[0] for point in integrator]
    output = [point[1] for point in integrator]
    assert model.interpolate(charge, output, 5e-15) == pytest.approx(5e-15 / FEEDBACK, abs=1e-9)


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
    _, _, lines = model.sweep_schedule(model.PHOTOCURRENT, model.sweep_frames())
    reset_opens = [moment for moment, level in lines["shr"] if level == 0]
    signal_opens = [moment for moment, level in lines["shs"] if level == 0]
    for (_, exposure, _), reset, signal in zip(model.sweep_frames(), reset_opens, signal_opens):
        assert signal - reset == pytest.approx(exposure, abs=1e-15)


def test_reset_is_high_between_frames_and_rises_as_select_falls():
    current, stop, lines = model.sweep_schedule(model.LOW_PHOTOCURRENT, model.low_frames())
    assert current == model.LOW_PHOTOCURRENT
    assert len(lines["rst"]) == 2 * len(model.LOW_EXPOSURE_CLOCKS)
    falls = [moment for moment, level in lines["rst"] if level == 0]
    rises = [moment for moment, level in lines["rst"] if level == 1]
    selected = [moment for moment, level in lines["sel"] if level == 1]
    deselected = [moment for moment, level in lines["sel"] if level == 0]
    assert rises == deselected
    for start, fall in zip(selected, falls):
        assert fall - start == pytest.approx(1.4e-6, abs=1e-15)
    assert model.pwl(lines["rst"], 1.2, start=1).startswith("PWL(0 1.2 ")


def test_low_frames_reach_both_ends_of_the_span():
    timed = model.low_frames()
    assert [round(exposure / 20e-9) for _, exposure, _ in timed] == list(model.LOW_EXPOSURE_CLOCKS)
    longest = timed[-1][1]
    # a tenth of a nanoampere on 11 fF over the longest frame is near the top of the 0.8 V span
    assert 0.6 < model.LOW_PHOTOCURRENT * longest / FEEDBACK < 0.8


HOLD_OUTPUT = "\n".join(
    f"{quantity} {kind} {row} {column} {value}"
    for row in range(len(model.NODE_LEVELS)) for column in range(len(model.HOLD_LEVELS) + 1)
    for kind, scale in (("reset", 1.0), ("signal", 2.0))
    for quantity, value in (("leak", scale * (1e-12 if column == len(model.HOLD_LEVELS) else 1e-14 * (row + 1))),
                            ("capacitance", 0.5e-12)))


def test_drift_surfaces_of_a_known_leak():
    surfaces = model.drift_surfaces(HOLD_OUTPUT, 3.3)
    # 1 pA into 0.5 pF is 2 V/s, 2 uV/us, and the signal node leaks twice the reset node's
    assert surfaces["reset"][0][-1] == pytest.approx(2.0)
    assert surfaces["signal"][0][-1] == pytest.approx(4.0)
    assert surfaces["reset"][2][0] == pytest.approx(0.06)
    assert surfaces["signal"][2][0] == pytest.approx(0.12)
    assert len(surfaces["reset"]) == len(model.NODE_LEVELS)
    assert all(len(rates) == len(model.HOLD_LEVELS) + 1 for rates in surfaces["reset"])


def test_a_current_out_of_the_node_is_a_falling_drift():
    surfaces = model.drift_surfaces(HOLD_OUTPUT.replace("leak reset 0 0 1e-14", "leak reset 0 0 -1e-14"), 3.3)
    assert surfaces["reset"][0][0] == pytest.approx(-0.02)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("leak signal 3 2 ", "gone signal 3 2 "),
    lambda text: text.replace("capacitance reset 1 1 5e-13", "capacitance reset 1 1 0"),
    lambda text: text + "\nleak reset 0 0 1e-14",
    lambda text: "",
])
def test_a_missing_repeated_or_garbled_hold_point_fails(change):
    with pytest.raises((BenchError, ValueError)):
        model.drift_surfaces(change(HOLD_OUTPUT), 3.3)


@pytest.mark.parametrize("ports, connected", [
    ("COL SHR SHS VR VS VDD VSS", "column_1_6 0 0 reset_1_6 signal_1_6 vdd 0 cds"),
    ("VR VS COL SHS SHR VSS VDD", "reset_1_6 signal_1_6 column_1_6 0 0 0 vdd cds"),
])
def test_hold_deck_connects_the_cds_ports_by_name(tmp_path, ports, connected):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt cds {ports}\n.ends cds\n")
    deck = model.hold_deck("header.spice", str(netlist), 3.3)
    assert deck.count(" cds\n") == len(model.NODE_LEVELS) * (len(model.HOLD_LEVELS) + 1)
    assert "VCOLUMN_1_6 column_1_6 0 3.3" in deck
    assert "VRESET_4_6 reset_4_6 0 dc 1.5 ac 1" in deck
    assert f"XHOLD_1_6 {connected}" in deck


@pytest.mark.parametrize("ports", ["COL SHR SHS MIDDLE VR VS VDD VSS", "COL SHR SHS VR VDD VSS"])
def test_hold_deck_fails_on_a_port_it_cannot_place(tmp_path, ports):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt cds {ports}\n.ends cds\n")
    with pytest.raises(BenchError):
        model.hold_deck("header.spice", str(netlist), 3.3)


def test_further_lag_with_both_gates_tracking(runs):
    # a reset gate run whose column lags 35 ns more keeps its pedestal against its own column
    write_run(runs / "reset_gate.txt", model.STOP, lag=35e-9)
    parameters = model.block_curves(runs, 0.0)
    assert parameters["tracking_lag"] == pytest.approx(35e-9, rel=1e-3)
    lag = GAIN * model.PHOTOCURRENT / FEEDBACK * model.HOLD_READ
    for level, pedestal in parameters["curves"]["reset_gate"]:
        assert pedestal == pytest.approx(RESET_PEDESTAL + lag, abs=1e-9)
    assert model.block_curves(runs, 0.0)["tracking_lag"] > 0
    write_run(runs / "reset_gate.txt", model.STOP, lag=-35e-9)
    assert model.block_curves(runs, 0.0)["tracking_lag"] == pytest.approx(-35e-9, rel=1e-3)


def test_opening_transient_against_the_ramp_run(runs):
    # a column 2 mV low at the reset gate's opening that settles in 100 ns
    def write(path):
        rows = []
        for index in range(int(model.OPENING_STOP / STEP) + 1):
            moment = index * STEP
            since = moment - model.RESET_SAMPLE
            dip = -0.002 * max(0.0, 1 - since / 100e-9) if since >= 0 else -0.002
            values = (pixel_output(moment), column(moment) + dip, 1.5, 1.5)
            rows.append(" ".join(f"{moment:.12e} {value:.12e}" for value in values))
        path.write_text("\n".join(rows) + "\n")
    write(runs / "reset_opening.txt")
    opening = model.block_curves(runs, 0.0)["curves"]["reset_opening"]
    assert opening[0] == (0.0, pytest.approx(-0.002, abs=1e-9))
    assert model.interpolate(*zip(*opening), 50e-9) == pytest.approx(-0.001, abs=1e-9)
    assert opening[-1] == (pytest.approx(model.OPENING_SETTLED), pytest.approx(0.0, abs=1e-12))


def test_couplings_of_a_known_held_node():
    # a node that follows 0.7 % of a 90 mV/us column and leaks 20 uV/us on its own
    column = lambda moment: 1.5 + 0.09e6 * moment
    held = lambda moment: 1.6 + 0.007 * 0.09e6 * moment + 20.0 * moment
    surfaces = {kind: [[20.0] * (len(model.HOLD_LEVELS) + 1) for _ in model.NODE_LEVELS] for kind in ("reset", "signal")}
    found = model.couplings({"reset": (held, column, 1e-6), "signal": (column, column, 1e-6)}, surfaces, 3.3)
    assert found["reset"] == pytest.approx(0.007, rel=1e-6)
    assert found["signal"] == pytest.approx(1.0 - 20.0 / 0.09e6, rel=1e-6)
    falling = lambda moment: 1.6 - 0.007 * 0.09e6 * moment
    assert model.couplings({"reset": (falling, column, 1e-6)}, {"reset": surfaces["reset"]}, 3.3)["reset"] < 0


def test_coupling_needs_a_moving_column():
    still = lambda moment: 1.5
    surfaces = {"reset": [[0.0] * (len(model.HOLD_LEVELS) + 1) for _ in model.NODE_LEVELS]}
    with pytest.raises(BenchError):
        model.couplings({"reset": (still, still, 1e-6)}, surfaces, 3.3)


def test_drift_at_is_bilinear_and_held_at_the_edges():
    rows = [[level * 10 + column for column in range(len(model.HOLD_LEVELS) + 1)] for level in range(len(model.NODE_LEVELS))]
    assert model.drift_at(rows, 3.3, 1.15, 1.1) == pytest.approx(5.0)
    assert model.drift_at(rows, 3.3, 1.1, 1.3) == pytest.approx(0.5)
    assert model.drift_at(rows, 3.3, 0.5, 0.5) == pytest.approx(0.0)
    assert model.drift_at(rows, 3.3, 4.0, 4.0) == pytest.approx(rows[-1][-1])
