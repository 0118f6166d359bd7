import pytest

from tb.tight_sweep import SETTINGS, compare, misses, retuned

DECK = """sweep
.option seed=1 itl1=500
.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-16
.control
let t_int_clocks = vector(5)
    tran 5n $&longest 0 10n
    let t_int_clocks[3] = 999
    let complete_frames = frames
.endc
.end
"""


def test_tolerances_replace_and_join_the_options_line():
    line = retuned(DECK, SETTINGS["tight"], "5n", [0, 30, 300, 23, 42]).splitlines()[2]
    assert line == ".options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-8 chgtol=1e-17 trtol=7"
    line = retuned(DECK, SETTINGS["reference"], "5n", [0, 30, 300, 23, 42]).splitlines()[2]
    assert line.endswith("chgtol=1e-18 trtol=1")


def test_step_cap_exposures_and_xtrtol_are_set():
    lines = retuned(DECK, SETTINGS["tight"], "5n", [0, 30, 300, 23, 42]).splitlines()
    assert "    tran 5n $&longest 0 5n" not in lines
    assert "tran 5n $&longest 0 5n" in lines
    assert lines[lines.index(".control") + 1] == "set xtrtol=1"
    anchor = lines.index("    let complete_frames = frames")
    assert lines[anchor - 2:anchor] == ["    let t_int_clocks[3] = 23", "    let t_int_clocks[4] = 42"]


def test_a_deck_without_its_anchor_or_step_cap_fails():
    with pytest.raises(ValueError):
        retuned(DECK.replace("let complete_frames = frames", "let complete = frames"), SETTINGS["tight"], "5n", [0])
    with pytest.raises(ValueError):
        retuned(DECK.replace("tran 5n $&longest 0 10n", "tran 5n $&longest"), SETTINGS["tight"], "5n", [0])
    with pytest.raises(ValueError):
        retuned(DECK.replace(".options", "* options"), SETTINGS["tight"], "5n", [0])


EXPOSURE = [0.0] + [0.5e-6 * frame for frame in range(1, 9)]
SIGNAL = [1.0] + [1.0 + 0.09e6 * x for x in EXPOSURE[1:]]


def test_a_known_point_difference_is_found_in_both_orders():
    other = list(SIGNAL)
    other[3] -= 5e-6
    found = compare(EXPOSURE, SIGNAL, other)
    assert dict(found["points"])[EXPOSURE[3]] == pytest.approx(5.0, abs=1e-6)
    assert [miss for miss in misses(found) if "point" in miss] == [f"point at {EXPOSURE[3] * 1e6:.2f} us differs by +5.00 uV"]
    reverse = compare(EXPOSURE, other, SIGNAL)
    assert dict(reverse["points"])[EXPOSURE[3]] == pytest.approx(-5.0, abs=1e-6)
    assert found["nl_pct"] == pytest.approx(-reverse["nl_pct"])


def test_a_dark_shift_moves_every_point_and_within_bounds_passes():
    other = list(SIGNAL)
    other[0] += 2e-6
    found = compare(EXPOSURE, SIGNAL, other)
    assert all(value == pytest.approx(2.0, abs=1e-6) for _, value in found["points"])
    assert misses(found) == []


def test_a_gain_difference_is_caught():
    other = [SIGNAL[0]] + [SIGNAL[0] + 1.002 * (value - SIGNAL[0]) for value in SIGNAL[1:]]
    found = compare(EXPOSURE, SIGNAL, other)
    assert found["cg_uV_per_e"] < 0
    assert any("conversion gain" in miss for miss in misses(found))


def test_sweeps_of_other_lengths_fail():
    with pytest.raises(ValueError):
        compare(EXPOSURE, SIGNAL, SIGNAL[:-1])
