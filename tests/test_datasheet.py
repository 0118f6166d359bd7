import csv
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet_config.toml"
PENDING = CASES / "datasheet_pending"
EXTRACTED = "* pixel, extracted by Magic\n.subckt pixel PD\n.ends pixel\n* colsrc, extracted by Magic\n.subckt colsrc COL\n.ends colsrc\n"
SCHEMATIC = ".subckt cds COL\n.ends cds\n"

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)


def signoff_folder(folder, text, netlists=None, logs=None):
    """A signoff output folder with this values.csv and a run folder with a netlist for each value."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(text)
    benches = {row.name: row.bench for row in datasheet.read_config(CONFIG).rows}
    for fields in list(csv.reader(text.splitlines()))[1:]:
        if len(fields) != 5 or fields[0] not in benches:
            continue
        where = fields[1]
        names = [f"{where.split(',')[0]} sample {seed}" for seed in (1, 2, 3)] if "," in where else [where]
        for name in names:
            run = spec / benches[fields[0]] / datasheet.run_folder_name(name)
            run.mkdir(parents=True, exist_ok=True)
            (run / "cells.spice").write_text((netlists or {}).get(benches[fields[0]], EXTRACTED))
    for path, content in (logs or {}).items():
        (spec / path).parent.mkdir(parents=True, exist_ok=True)
        (spec / path).write_text(content)
    return folder


def table(folders, run="T"):
    config = datasheet.read_config(CONFIG)
    pending = datasheet.read_pending(PENDING, config.name)
    gathered = datasheet.gather(folders, config)
    return {line.row.name: line for line in (datasheet.describe(row, config, gathered, run, pending) for row in config.rows)}


def test_known_minimum_typical_and_maximum(tmp_path):
    lines = table([signoff_folder(tmp_path / "run", (CASES / "datasheet_values.csv").read_text())])
    gain = lines["gain"]
    assert (gain.low, gain.typical, gain.high) == ("13.52", "14.76", "16.35")
    assert gain.status == "met"
    assert gain.source == "extracted"
    assert gain.over == "every corner"
    typical = lines["gain_typ"]
    assert (typical.low, typical.typical, typical.high, typical.over) == ("", "14.76", "", "tt")
    pedestal = lines["pedestal"]
    assert (pedestal.low, pedestal.typical, pedestal.high) == ("-23.2", "18.6", "18.6")
    level = lines["level"]
    assert (level.low, level.typical, level.high) == ("2.05", "2.08", "2.11")
    assert level.over == "3 samples at tt, mean as typical"
    assert lines["spread"].typical == "0.0019"
    assert lines["spread"].over == "3 samples at tt"


def test_missed_row_is_shown_as_missed(tmp_path):
    lines = table([signoff_folder(tmp_path / "run", (CASES / "datasheet_values.csv").read_text())])
    assert lines["noise"].status == "missed"
    assert (lines["noise"].typical, lines["noise"].high) == ("0.4144", "1.62")
    assert lines["noise"].over == "every corner, 85 C"


@pytest.mark.parametrize("order", [("10f", "30f"), ("30f", "10f")])
def test_typical_is_the_worse_value_at_tt_in_either_order(tmp_path, order):
    text = (CASES / "datasheet_values.csv").read_text()
    first, second = (f"margin,tt cpd={cpd}," for cpd in order)
    lines = text.splitlines(keepends=True)
    index = [i for i, line in enumerate(lines) if line.startswith(("margin,tt cpd=10f,", "margin,tt cpd=30f,"))]
    chosen = sorted((lines[i] for i in index), key=lambda line: not line.startswith(first))
    for i, line in zip(index, chosen):
        lines[i] = line
    assert lines[index[0]].startswith(first) and lines[index[1]].startswith(second)
    margin = table([signoff_folder(tmp_path / "run", "".join(lines))])["margin"]
    assert (margin.low, margin.typical, margin.high) == ("71.2", "71.7", "72.9")
    assert margin.status == "met"


def test_typical_of_a_two_sided_row_is_nearest_a_limit(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text() + "pedestal,tt,-29,mV,schematic\n"
    text = text.replace("pedestal,tt,18.6,mV,schematic\n", "")
    folder = signoff_folder(tmp_path / "run", text)
    assert table([folder])["pedestal"].typical == "-29"


def test_missing_figure_is_not_measured(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text().replace("noise,ff_hot temp=85,1.62,mV rms,schematic\n", "")
    lines = table([signoff_folder(tmp_path / "run", text)], run="B")
    assert lines["agree"].status == "not measured in run B, the model is not built yet"
    assert lines["agree"].source == ""
    assert lines["noise"].status == "met at tt, ss_cold, not measured at ff_hot in run B"
    assert lines["cg_fit_uV_per_e"].status == "not measured in run B"


def test_missing_condition_is_named(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text().replace("margin,ss_cold cpd=30f,72.9,deg,schematic\n", "")
    lines = table([signoff_folder(tmp_path / "run", text)], run="B")
    assert lines["margin"].status == "met at tt, ss_cold cpd=10f, ff_hot, not measured at ss_cold cpd=30f in run B"


def test_every_row_reaches_the_table(tmp_path):
    folder = signoff_folder(tmp_path / "run", "row,where,value,unit,netlist\n")
    output = tmp_path / "table.rst"
    assert datasheet.main(["C", "--folder", str(folder), "--config", str(CONFIG), "--pending", str(PENDING),
                           "--table", str(output), "--table-only"]) == 0
    text = output.read_text()
    assert text.startswith(".. Generated by doc/datasheet.py")
    for name in ("gain_typ", "gain", "margin", "noise", "agree", "spread", "pedestal", "level"):
        assert f"``{name}``" in text
    assert "``sweep.cg_fit_uV_per_e``" in text
    assert text.count("not measured in run C") == 9


def test_sources_follow_the_netlists(tmp_path):
    netlists = {"loop": EXTRACTED, "reset": SCHEMATIC, "frame": "* pixel, extracted by Magic\n.subckt pixel PD\n.subckt colsrc COL\n",
                "noise": "* pixel, extracted by Magic\n.subckt pixel PD\n.subckt cds COL\n"}
    lines = table([signoff_folder(tmp_path / "run", (CASES / "datasheet_values.csv").read_text(), netlists)])
    assert lines["margin"].source == "schematic with extracted wiring"
    assert lines["pedestal"].source == "schematic"
    assert lines["gain"].source == "pixel extracted"
    assert lines["noise"].source == "extracted"
    assert lines["level"].source == "pixel extracted"


def test_missing_netlist_fails(tmp_path):
    folder = signoff_folder(tmp_path / "run", (CASES / "datasheet_values.csv").read_text())
    (folder / "spec" / "reset" / "ss_cold" / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cells.spice"):
        table([folder])


def test_figure_from_the_sweep_log(tmp_path):
    logs = {"sweep/tt/post.log": "nl_pct = 0.089\ncg_fit_uV_per_e = 14.61\n", "sweep/tt/cells.spice": EXTRACTED,
            "sweep/ff_hot/post.log": "nl_pct = 0.081\n", "sweep/ff_hot/cells.spice": EXTRACTED}
    line = table([signoff_folder(tmp_path / "run", (CASES / "datasheet_values.csv").read_text(), logs=logs)])["cg_fit_uV_per_e"]
    assert line.typical == "14.61"
    assert line.status == "measured at tt, not measured at ss_cold, ff_hot in run T"


def test_folders_add_up_and_a_value_twice_fails(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text()
    header, *rows = text.splitlines(keepends=True)
    first = signoff_folder(tmp_path / "first", header + "".join(row for row in rows if not row.startswith("gain,")))
    second = signoff_folder(tmp_path / "second", header + "".join(row for row in rows if row.startswith("gain,")))
    assert table([first, second])["gain"].typical == "14.76"
    with pytest.raises(datasheet.DatasheetError, match="in both"):
        table([first, signoff_folder(tmp_path / "third", header + rows[0])])


def test_values_outside_a_row_s_corners_are_left_out(tmp_path, capsys):
    text = (CASES / "datasheet_values.csv").read_text() + "gain_typ,ff_hot,21,uV/e-,schematic\n"
    line = table([signoff_folder(tmp_path / "run", text)])["gain_typ"]
    assert (line.typical, line.status) == ("14.76", "met")
    assert "gain_typ: its values at ff_hot are left out" in capsys.readouterr().out


GOOD = "gain,tt,14.76,uV/e-,schematic\n"


@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist\n", "row,where,value,unit\n"),
    (GOOD, "gain,tt,14.76,uV/e-\n"),
    (GOOD, "gain,tt,abc,uV/e-,schematic\n"),
    (GOOD, "gain,tt,nan,uV/e-,schematic\n"),
    (GOOD, "gain,tt,14.76,mV,schematic\n"),
    (GOOD, "gain,tt,14.76,uV/e-,drawn\n"),
    (GOOD, "gains,tt,14.76,uV/e-,schematic\n"),
    (GOOD, "gain,nokit,14.76,uV/e-,schematic\n"),
    (GOOD, "gain,tt cpd=10f,14.76,uV/e-,schematic\n"),
    ("margin,tt cpd=10f,", "margin,tt cpd=20f,"),
    ("noise,tt temp=85,", "noise,tt,"),
    (GOOD, "gain,tt sample 1,14.76,uV/e-,schematic\n"),
    ("level,tt sample 1,", "level,tt,"),
])
def test_garbled_values_fail(tmp_path, old, new):
    text = (CASES / "datasheet_values.csv").read_text()
    assert old in text
    folder = signoff_folder(tmp_path / "run", text.replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError):
        table([folder])


def test_garbled_file_fails_the_script(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text((CASES / "datasheet_garbled.csv").read_text())
    output = tmp_path / "table.rst"
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), "G", "--folder", str(folder), "--config", str(CONFIG),
                             "--pending", str(PENDING), "--table", str(output), "--table-only"], capture_output=True, text=True)
    assert result.returncode == 1
    assert re.search(r"values.csv:3: '?uV/e-'? is not a number", result.stderr)
    assert not output.exists()


def test_folder_without_values_fails(tmp_path):
    assert datasheet.main(["G", "--folder", str(tmp_path), "--config", str(CONFIG), "--pending", str(PENDING),
                           "--table", str(tmp_path / "table.rst"), "--table-only"]) == 1
