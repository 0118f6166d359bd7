import pytest

from flow import run

CASES = run.ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def reversed_paths(report):
    paths = report.split("Startpoint:")[1:]
    return "".join("Startpoint:" + path for path in reversed(paths))


def test_setup_slack_is_the_worst_group():
    report = case("flow_setup.rpt")
    assert run.worst_slack(report) == pytest.approx(13.4335, abs=1e-6)
    assert run.worst_slack(reversed_paths(report)) == pytest.approx(13.4335, abs=1e-6)


def test_a_violated_hold_keeps_its_sign():
    report = case("flow_hold_violated.rpt")
    assert run.worst_slack(report) == pytest.approx(-0.0412, abs=1e-6)
    assert run.worst_slack(reversed_paths(report)) == pytest.approx(-0.0412, abs=1e-6)


@pytest.mark.parametrize("change", [
    ("13.4335   slack (MET)", "13.43.35   slack (MET)"),
    ("13.4335   slack (MET)", "-13.4335   slack (MET)"),
    ("13.4335   slack (MET)", "INF   slack (MET)"),
    ("13.4335   slack (MET)", "13.4335   slack"),
    ("13.4335   slack (MET)", ""),
    ("13.4335   slack (MET)", "-0.0000   slack (VIOLATED)"),
])
def test_a_garbled_slack_fails(change):
    with pytest.raises(run.FlowError):
        run.worst_slack(case("flow_setup.rpt").replace(*change))


@pytest.mark.parametrize("report", ["", "No paths found.\n", "Startpoint: rst_n (input port clocked by clk)\n"])
def test_a_report_without_paths_fails(report):
    with pytest.raises(run.FlowError):
        run.worst_slack(report)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.read(tmp_path / "setup.rpt")


def test_route_counts_markers_and_antenna_nets():
    assert run.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_a_clean_route_counts_nothing():
    assert run.route_violations("", case("flow_route_clean.log")) == 0


@pytest.mark.parametrize("report, log", [
    ("", "flow_route.log"),
    ("flow_route_drc.rpt", "flow_route_clean.log"),
    ("flow_route_drc.rpt", None),
])
def test_a_report_that_disagrees_with_the_log_fails(report, log):
    drc = case(report) if report else ""
    text = case(log) if log else "[INFO DRT-0198] Complete detail routing.\n"
    with pytest.raises(run.FlowError):
        run.route_violations(drc, text)


def test_a_garbled_route_report_fails():
    drc = case("flow_route_drc.rpt").replace("bbox = ", "box ")
    with pytest.raises(run.FlowError):
        run.route_violations(drc, case("flow_route.log"))
    with pytest.raises(run.FlowError):
        run.route_violations("Segmentation fault\n", case("flow_route_clean.log"))


def test_a_route_log_without_antenna_check_fails():
    log = "".join(line for line in case("flow_route_clean.log").splitlines(True) if "ANT-" not in line)
    with pytest.raises(run.FlowError):
        run.route_violations("", log)


def test_the_project_sdc_derates_by_five_percent():
    assert run.derate_pct((run.FLOW / "constraint.sdc").read_text()) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("sdc", [
    "set_timing_derate -early 0.95\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late 1.10\n",
    "set_timing_derate -early 1.05\nset_timing_derate -late 0.95\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\nset_timing_derate -cell_delay -late 1.10\n",
    "set_timing_derate -early 0.95 -cell_delay\nset_timing_derate -late 1.05\n",
])
def test_a_partial_or_uneven_derate_fails(sdc):
    with pytest.raises(run.FlowError):
        run.derate_pct(sdc)


def test_annotation():
    log = case("flow_sta.log")
    assert run.annotated(log)
    assert not run.annotated(log.replace("Found 0 unannotated", "Found 3 unannotated"))
    with pytest.raises(run.FlowError):
        run.annotated(log.replace("partially ", ""))


def test_a_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    assert run.main() != 0
    out = capsys.readouterr().out
    assert out.startswith("Error:")
    assert " = " not in out
