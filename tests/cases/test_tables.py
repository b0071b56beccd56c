"""Results tables from values.csv."""

import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from crisp_chop.tables import END, START, TablesError, load_rows, main, read_values, render

HEADER = ["Row", "Limit", "tt", "slow_cold", "fast_hot", "Unit", "View", "Status"]


def cells(block):
    table = {}
    for line in block.splitlines():
        if line.startswith("| ") and not line.startswith("| Row "):
            parts = [part.strip() for part in line.strip("|").split("|")]
            table[parts[0]] = dict(zip(HEADER, parts))
    return table


def block_of(name):
    rows, corners = load_rows(ROOT / "signoff/crisp_chop.toml")
    return cells(render(rows, read_values(CASES / name), corners, "heading"))


@pytest.fixture(params=["tables_rising.csv", "tables_falling.csv"])
def table(request):
    return block_of(request.param)


def test_max_row_takes_largest_value_per_corner(table):
    offset = table["offset"]
    assert (offset["tt"], offset["slow_cold"], offset["fast_hot"]) == ("2.20", "2.75", "31.5")
    assert offset["Status"] == "missed"


def test_min_row_takes_smallest_value_per_corner(table):
    ugf = table["ugf"]
    assert (ugf["tt"], ugf["slow_cold"], ugf["fast_hot"]) == ("180", "174", "331")
    assert ugf["Limit"] == "at least 150"
    assert ugf["Status"] == "met"


def test_stretch_row_missed(table):
    assert table["ripple (stretch)"]["slow_cold"] == "2.05"
    assert table["ripple (stretch)"]["Status"] == "stretch missed"


def test_row_without_values_reads_not_measured(table):
    row = table["model_settling"]
    assert [row[corner] for corner in ("tt", "slow_cold", "fast_hot")] == ["not measured"] * 3
    assert row["Status"] == "not measured"
    assert table["phase_margin"]["tt"] == "not measured"


def test_corners_outside_a_row_are_not_required(table):
    supply = table["supply_current"]
    assert (supply["tt"], supply["slow_cold"], supply["fast_hot"]) == ("17.8", "not required", "not required")
    assert supply["Status"] == "met"
    assert table["rz_tempco"]["View"] == "as configured"


def test_garbled_value_fails():
    with pytest.raises(TablesError, match="0.4.1"):
        read_values(CASES / "tables_garbled.csv")


def test_missing_column_fails():
    with pytest.raises(TablesError, match="netlist"):
        read_values(CASES / "tables_no_netlist.csv")


def test_missing_file_fails(tmp_path):
    run = subprocess.run(
        [sys.executable, "-m", "crisp_chop.tables", "--values", str(tmp_path / "values.csv"),
         str(tmp_path / "doc.md")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode != 0
    assert "does not exist" in run.stderr


def test_garbled_value_leaves_documents_alone(tmp_path, capsys):
    document = tmp_path / "doc.md"
    document.write_text(f"before\n{START}\nstale line\n{END}\nafter\n")
    assert main(["--values", str(CASES / "tables_garbled.csv"), str(document)]) == 1
    assert "error" in capsys.readouterr().err
    assert "stale line" in document.read_text()


def test_writes_between_markers_and_repeats(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text(f"before\n{START}\nstale line\n{END}\nafter\n")
    arguments = ["--values", str(CASES / "tables_rising.csv"), "--report", str(tmp_path / "none.json"),
                 str(document)]
    assert main(arguments) == 0
    first = document.read_text()
    assert first.startswith("before\n") and first.endswith(f"{END}\nafter\n")
    assert "stale line" not in first and "verdict not recorded" in first
    assert main(arguments) == 0
    assert document.read_text() == first


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text("no table here\n")
    assert main(["--values", str(CASES / "tables_rising.csv"), str(document)]) == 1
    assert document.read_text() == "no table here\n"


def write_model_log(folder, name, text):
    log = folder / "model" / name / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_model_figures_are_read_per_corner_and_direction(tmp_path):
    from crisp_chop.tables import model_figures, model_table

    write_model_log(tmp_path, "tt", "model: running\ninput_step_mv = 50\nmodel_settle_us = 565.8\n"
                    "transistor_settle_us = 577.7\nsettle_error_pct = 2.07\n")
    write_model_log(tmp_path, "tt_input_step_-0.05", "input_step_mv = -50\nsettle_error_pct = 3.67\n")
    write_model_log(tmp_path, "fast_hot", "input_step_mv = 50\nsettle_error_pct = 6.62\n")
    write_model_log(tmp_path, "slow_cold_input_step_-0.05", "input_step_mv = -50\nsettle_error_pct = 4.9\n")
    found = model_figures(tmp_path, ["tt", "slow", "slow_cold", "fast_hot"])
    assert found[("model_settle_us", "tt", "rising")] == 565.8
    assert found[("settle_error_pct", "tt", "falling")] == 3.67
    assert found[("settle_error_pct", "fast_hot", "rising")] == 6.62
    assert found[("settle_error_pct", "slow_cold", "falling")] == 4.9
    assert not any(corner == "slow" for _, corner, _ in found)
    lines = model_table(found, ["tt", "slow_cold", "fast_hot"])
    assert "| rising step, difference (%) | 2.07 | not measured | 6.62 |" in lines
    assert "| falling step, difference (%) | 3.67 | 4.90 | not measured |" in lines


def test_garbled_model_figure_fails(tmp_path):
    from crisp_chop.tables import model_figures

    write_model_log(tmp_path, "tt", "input_step_mv = 50\nsettle_error_pct = two\n")
    with pytest.raises(TablesError):
        model_figures(tmp_path, ["tt"])


def test_model_figures_without_the_step_fail(tmp_path):
    from crisp_chop.tables import model_figures

    write_model_log(tmp_path, "tt", "settle_error_pct = 2.07\n")
    with pytest.raises(TablesError, match="direction"):
        model_figures(tmp_path, ["tt"])


def test_two_runs_of_one_direction_fail(tmp_path):
    from crisp_chop.tables import model_figures

    write_model_log(tmp_path, "tt", "input_step_mv = -50\nsettle_error_pct = 2.07\n")
    write_model_log(tmp_path, "tt_input_step_-0.05", "input_step_mv = -50\nsettle_error_pct = 3.67\n")
    with pytest.raises(TablesError, match="second falling"):
        model_figures(tmp_path, ["tt"])
