import pytest

from measure.timesteps import classify, crossings, read_accounting, read_steps
from tb.profile import has_lines, instrumented

BLOCK = """Total iterations = {total}
Transient iterations = {iterations}
Transient timepoints = {points}
Accepted timepoints = {accepted}
Rejected timepoints = {rejected}
Transient load time = {load}
Transient analysis time = {analysis}
Transient iterations for the last time point = 0
"""


def block(number, kind, points, accepted, iterations=100, load=1.0, analysis=2.0):
    return (f"profile analysis {number} {kind}\n" +
            BLOCK.format(total=iterations + 5, iterations=iterations, points=points, accepted=accepted,
                         rejected=points - accepted, load=load, analysis=analysis))


def test_accounting_of_separate_analyses_adds_up():
    found = read_accounting(block(1, "tran", 100, 80) + "noise\n" + block(2, "tran", 50, 45, load=3.0))
    assert found["accepted"] == 125
    assert found["rejected"] == 25
    assert found["load_s"] == 4.0


def test_a_resumed_analysis_replaces_the_one_it_resumes():
    found = read_accounting(block(1, "tran", 100, 80) + block(2, "resume", 300, 250))
    assert found["accepted"] == 250
    assert found["timepoints"] == 300


def test_a_repeated_analysis_on_one_circuit_replaces_the_one_before():
    found = read_accounting(block(1, "tran", 100, 80) + block(2, "repeat", 250, 200) +
                            block(3, "tran", 40, 30) + block(4, "repeat", 90, 70))
    assert found["accepted"] == 270
    assert found["timepoints"] == 340


def test_missing_or_garbled_accounting_fails():
    with pytest.raises(ValueError):
        read_accounting("Transient timepoints = 10\n")
    with pytest.raises(ValueError):
        read_accounting(block(1, "tran", 100, 80).replace("Accepted timepoints = 80\n", ""))
    with pytest.raises(ValueError):
        read_accounting(block(1, "tran", 100, 80).replace("= 80", "= eighty"))
    with pytest.raises(ValueError):
        read_accounting(block(2, "tran", 100, 80))
    with pytest.raises(ValueError):
        read_accounting(block(1, "resume", 100, 80))
    with pytest.raises(ValueError):
        read_accounting(block(1, "repeat", 100, 80))


def test_crossings_of_a_rising_and_a_falling_edge():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    wave = [0.0, 0.0, 1.2, 1.2, 0.0]
    assert crossings(time, wave, 0.6) == pytest.approx([1.5, 3.5])


def test_steps_are_counted_by_phase_and_limit():
    # reset until 10 ns, then integration with SHS closed, held from 30 ns
    time = [0, 2e-9, 4e-9, 9e-9, 10e-9, 10.01e-9, 10.1e-9, 15e-9, 20e-9, 25e-9, 28e-9, 30e-9, 35e-9]
    reset = [1.2 if moment < 10e-9 else 0 for moment in time]
    signal_gate = [0 if moment >= 30e-9 else 1.2 for moment in time]
    counts = classify(time, reset, signal_gate, [10e-9], 5e-9, 2e-9, 1.2)
    assert counts[("reset", "truncation")] == 2
    assert counts[("reset", "step cap")] == 1
    assert counts[("reset", "edge")] == 1
    assert counts[("integration", "edge")] == 3
    assert counts[("integration", "step cap")] == 2
    assert counts[("integration", "truncation")] == 2
    assert counts[("held", "step cap")] == 1
    assert sum(counts.values()) == len(time) - 1


def test_time_that_does_not_rise_fails():
    with pytest.raises(ValueError):
        classify([0, 1, 1], [0, 0, 0], [0, 0, 0], [], 1, 1, 1.2)
    with pytest.raises(ValueError):
        classify([0, 1, 2], [0, 0], [0, 0, 0], [], 1, 1, 1.2)


def test_step_file_is_read_and_a_garbled_one_fails(tmp_path):
    path = tmp_path / "steps"
    path.write_text("0 1.2 0 0 0 0 0 0\n1e-9 1.2 1e-9 0 1e-9 0 1e-9 1.2\n")
    time, reset, select, reset_gate, signal_gate = read_steps(path)
    assert time == [0, 1e-9]
    assert signal_gate == [0, 1.2]
    path.write_text("0 1.2 0 0 0 0 0 0\n1e-9 1.2 2e-9 0 1e-9 0 1e-9 1.2\n")
    with pytest.raises(ValueError):
        read_steps(path)
    path.write_text("0 1.2 0 0\n")
    with pytest.raises(ValueError):
        read_steps(path)
    with pytest.raises(ValueError):
        read_steps(tmp_path / "missing")


def test_a_deck_is_instrumented_after_each_analysis():
    deck = "title\nXCHANNEL pd col vr vs iref rst sel shr shs vddl vdd 0 channel\n.control\ntran 1n 1u\nresume\n.endc\n.end\n"
    assert has_lines(deck)
    lines = instrumented(deck).splitlines()
    assert lines[lines.index(".control") + 1] == "set profile_count = 0"
    assert "echo profile analysis $profile_count tran" in lines
    assert "echo profile analysis $profile_count resume" in lines
    assert "echo profile analysis $profile_count repeat" in lines
    assert lines[-2].startswith(".save v(rst)")
    with pytest.raises(ValueError):
        instrumented("title\n.control\nop\n.endc\n.end\n")
    assert not has_lines("title\nVDD vdd 0 3.3\n.control\ntran 1n 1u\n.endc\n.end\n")


def test_only_a_new_circuit_starts_a_fresh_count():
    deck = "title\nVDD vdd 0 3.3\n.control\ntran 1n 1u\nalter vdd dc = 3\ntran 1n 1u\nreset\ntran 1n 1u\n.endc\n.end\n"
    lines = instrumented(deck, lines=False).splitlines()
    news = [index for index, line in enumerate(lines) if line == "set profile_new = 1"]
    clears = [index for index, line in enumerate(lines) if line == "set profile_new = 0"]
    assert len(news) == 2 and len(clears) == 3
    assert lines[news[1] - 1] == "reset"
    assert news[0] < clears[0] < clears[1] < news[1] < clears[2]
