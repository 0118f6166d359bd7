import pytest

from tb import logic
from tb.bench import BenchError, run_bench

OUTPUT = """FAIL frame 3 (t_int 464, accepted at 9750 ns): shs fell at clock 585, expected to fall at clock 584
frames 18, checks 200
failures = 7
logic.sv:448: $finish called at 158320000 (1ps)
"""


def test_a_known_output_gives_its_count():
    assert logic.read_count(OUTPUT, "failures") == 7
    assert logic.read_count("601 samples\nunknown_outputs = 0\n", "unknown_outputs") == 0


def test_a_longer_name_is_not_the_figure():
    assert logic.read_count("failures_total = 3\nfailures = 1\n", "failures") == 1


@pytest.mark.parametrize("text, name", [
    ("frames 18, checks 200\n", "failures"),
    ("failures = 7\n", "unknown_outputs"),
    ("", "failures"),
])
def test_a_missing_line_fails(text, name):
    with pytest.raises(BenchError):
        logic.read_count(text, name)


@pytest.mark.parametrize("line", ["failures = seven", "failures = -1", "failures = 3.5", "failures: 3", "failures =", "failures = 3 4"])
def test_a_garbled_line_fails(line):
    with pytest.raises(BenchError):
        logic.read_count(f"frames 18, checks 200\n{line}\n", "failures")


def test_a_repeated_line_fails():
    with pytest.raises(BenchError):
        logic.read_count("failures = 0\nfailures = 2\n", "failures")


def bench(folder, name, body):
    (folder / f"{name}.sv").write_text(f"module {name};\n initial begin\n{body}\n end\nendmodule\n")
    return f"{name}.sv"


def test_benches_are_built_run_and_read(tmp_path):
    counted = bench(tmp_path, "counted", '  $display("FAIL one edge late");\n  $display("failures = 3");\n  $finish;')
    clean = bench(tmp_path, "clean", '  $display("unknown_outputs = 0");\n  $finish;')
    benches = [("counted", ["failures"], [counted], []), ("clean", ["unknown_outputs"], [clean], [])]
    found = logic.run(tmp_path / "out", benches, root=tmp_path)
    assert found == [({"failures": 3}, ["FAIL one edge late"]), ({"unknown_outputs": 0}, [])]


def test_each_figure_of_a_bench_is_read(tmp_path):
    both = bench(tmp_path, "both", '  $display("unknown_outputs = 0");\n  $display("idle_errors = 2");\n  $finish;')
    found = logic.run(tmp_path / "out", [("both", ["unknown_outputs", "idle_errors"], [both], [])], root=tmp_path)
    assert found == [({"unknown_outputs": 0, "idle_errors": 2}, [])]
    with pytest.raises(BenchError):
        logic.run(tmp_path / "out", [("both", ["unknown_outputs", "failures"], [both], [])], root=tmp_path)


@pytest.mark.parametrize("body", [
    '  $display("failures = 0");\n  $fatal(1, "parameters missing");',
    '  $display("failures = 0")\n  $finish;',
    '  $display("checks 200");\n  $finish;',
])
def test_a_fatal_error_a_compile_error_or_a_missing_figure_fails(tmp_path, body):
    source = bench(tmp_path, "broken", body)
    with pytest.raises(BenchError):
        logic.run(tmp_path / "out", [("broken", ["failures"], [source], [])], root=tmp_path)


def test_no_figure_is_printed_when_a_bench_fails(tmp_path, monkeypatch, capsys):
    good = bench(tmp_path, "good", '  $display("failures = 0");\n  $finish;')
    bad = bench(tmp_path, "bad", '  $fatal(1, "stop");')
    monkeypatch.setattr(logic, "BENCHES", [("good", ["failures"], [good], []), ("bad", ["unknown_outputs"], [bad], [])])
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    with pytest.raises(SystemExit) as stop:
        run_bench(logic.main)
    printed = capsys.readouterr().out
    assert stop.value.code == 1
    assert printed.startswith("Error:")
    assert "failures =" not in printed
