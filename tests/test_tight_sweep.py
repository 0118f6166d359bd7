import pytest

from tb.tight_sweep import tightened


def test_every_tolerance_is_ten_times_tighter():
    deck = "title\n.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18\nR1 a 0 1k\n"
    line = tightened(deck).splitlines()[1]
    assert line == ".options method=gear reltol=1e-06 abstol=1e-16 vntol=1e-08 chgtol=1e-19"


def test_other_lines_are_untouched():
    deck = "title\n.options reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18\n.param reltol=1e-3\n"
    assert tightened(deck).splitlines()[2] == ".param reltol=1e-3"


def test_a_missing_tolerance_fails():
    with pytest.raises(ValueError):
        tightened("title\n.options reltol=1e-5 abstol=1e-15 vntol=1e-7\n")
