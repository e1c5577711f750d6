# Crossing table generator tests

import pytest

from lodsah import crossings_table
from lodsah.crossings_table import TableError, figure_cells, render

LIMITS = """
[[spec]]
name = "current_source_drain"
figure = "mrgc_op.source_drain_v"
min = 0.2
max = 0.3
"""

CONFIG = """
include = "limits.toml"

[[cell]]
name = "ota_core"
schematic = "ota_core.spice"
layout = "ota_core.gds"

[[cell]]
name = "bootstrap_switch"
schematic = "bootstrap_switch.spice"

[[corner]]
name = "fast_n_slow_p_cold_1v62"
process = "sf"
vdd = 1.62
temp = -40

[[corner]]
name = "tt_high_passives"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[spec]]
name = "bias_stack_margin"
figure = "bias_op.stack_margin_v"
min = 0.2

[[spec]]
name = "sfdr_row"
figure = "sfdr.sfdr_db"
min = 68
"""

MET = "row current_source_drain, met on the schematic: 0.2707799 V (at least 0.2, at most 0.3) at {corner}; 4 values"
MISSED = "row bias_stack_margin, missed on the schematic: 0.1321706 V (at least 0.2) at {corner}; 2 values"
GOOD = "row bias_stack_margin, met on the schematic: 0.5028952 V (at least 0.2) at {corner}; 2 values"
BROKEN = ("row current_source_drain, not measured: 1 of 1 runs gave no value: at {corner}, "
          "ngspice: Error: no such vector")
SAMPLED = ("row current_source_drain, met on the schematic: 0.2999681 V (at least 0.2, at most 0.3) "
           "at {corner} sample 5; 20 values from 0.28837 to 0.29997")
COMMIT = "c169faac829cb1a4e09b9b98613241ba00e16bf9"
LATER_COMMIT = "f311cc4a2b54e0d9c8f7a6b5c4d3e2f1a0b9c8d7"
EXTRACTED_CELLS = "* ota_core, extracted by Magic\n.subckt ota_core inp inn vdd vss\n.ends\n"
SCHEMATIC_CELLS = "* bootstrap_switch\n.subckt bootstrap_switch in out vdd vss\n.ends\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "commit").write_text(COMMIT + "\n")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def write_log(project, corner, *lines, finished=True):
    text = "\n".join(line.format(corner=corner) for line in lines)
    closing = "\nNot a sign-off. Schematic of bootstrap_switch; runs in runs\n" if finished else "\n"
    (project / "runs" / f"{corner}.log").write_text("bias_op x: stack_margin_v=0.1\n" + text + closing)


def write_cells(project, corner, bench, text):
    folder = project / "runs" / corner / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)


def test_figure_and_limit_are_split():
    assert figure_cells("met", "0.2707799 V (at least 0.2, at most 0.3) at tt; 4 values") == (
        "0.2707799 V", "at least 0.2, at most 0.3")
    assert figure_cells("met", "1.2 (at least 1) at ss_cold") == ("1.2", "at least 1")
    assert figure_cells("not measured", "1 of 1 runs gave no value") == ("1 of 1 runs gave no value", "")
    assert figure_cells("met", SAMPLED.split(": ", 1)[1].format(corner="tt")) == (
        "0.2999681 V", "at least 0.2, at most 0.3")


def test_misses_are_listed_in_either_corner_order(project):
    print("writing two corners, the miss in the first")
    write_log(project, "fast_n_slow_p_cold_1v62", MET, MISSED)
    write_log(project, "tt_high_passives", MET, GOOD)
    _, results, misses = crossings_table.build_table("crossings.toml", "runs", ["mrgc_op", "bias_op"], project)
    assert len(results) == 4
    assert misses == [("bias_gen", "bias_stack_margin", "fast_n_slow_p_cold_1v62", "0.1321706 V", "at least 0.2",
                       "missed on the schematic", "no netlist found")]

    print("swapping the corners")
    write_log(project, "fast_n_slow_p_cold_1v62", MET, GOOD)
    write_log(project, "tt_high_passives", MET, MISSED)
    _, _, misses = crossings_table.build_table("crossings.toml", "runs", ["mrgc_op", "bias_op"], project)
    assert [miss[2] for miss in misses] == ["tt_high_passives"]


def test_failed_run_missing_row_and_missing_log_are_misses(project):
    write_log(project, "fast_n_slow_p_cold_1v62", BROKEN)
    _, results, misses = crossings_table.build_table("crossings.toml", "runs", ["mrgc_op", "bias_op"], project)
    statuses = {(name, corner): status for _, name, corner, _, _, status, _ in misses}
    assert statuses == {
        ("current_source_drain", "fast_n_slow_p_cold_1v62"): "not measured",
        ("bias_stack_margin", "fast_n_slow_p_cold_1v62"): "no verdict",
        ("current_source_drain", "tt_high_passives"): "not run",
        ("bias_stack_margin", "tt_high_passives"): "not run",
    }
    assert len(results) == 4


def test_unfinished_run_keeps_its_verdicts_and_fails_the_rest(project):
    print("writing a log cut off after one verdict")
    write_log(project, "fast_n_slow_p_cold_1v62", MISSED, "Traceback (most recent call last):", finished=False)
    _, _, misses = crossings_table.build_table("crossings.toml", "runs", ["mrgc_op", "bias_op"], project)
    found = {(name, corner): (value, limit, status) for _, name, corner, value, limit, status, _ in misses}
    assert found[("bias_stack_margin", "fast_n_slow_p_cold_1v62")] == (
        "0.1321706 V", "at least 0.2", "missed on the schematic")
    value, limit, status = found[("current_source_drain", "fast_n_slow_p_cold_1v62")]
    assert status == "run did not finish"
    assert "Traceback" in value
    assert limit == "at least 0.2, at most 0.3"

    print("writing an empty log")
    (project / "runs" / "fast_n_slow_p_cold_1v62.log").write_text("")
    _, _, misses = crossings_table.build_table("crossings.toml", "runs", ["bias_op"], project)
    assert misses[0][3] == "the run ended before signoff's closing line, and it is empty"
    assert misses[0][5] == "run did not finish"


def test_view_is_read_from_the_cells_each_run_was_given(project):
    write_log(project, "fast_n_slow_p_cold_1v62", MET, GOOD)
    write_cells(project, "fast_n_slow_p_cold_1v62", "mrgc_op", EXTRACTED_CELLS)
    write_cells(project, "fast_n_slow_p_cold_1v62", "bias_op", SCHEMATIC_CELLS)
    _, results, _ = crossings_table.build_table("crossings.toml", "runs", ["mrgc_op", "bias_op"], project)
    views = {(name, corner): view for _, name, corner, _, _, _, view in results}
    assert views[("current_source_drain", "fast_n_slow_p_cold_1v62")] == "extracted ota_core, other blocks schematic"
    assert views[("bias_stack_margin", "fast_n_slow_p_cold_1v62")] == "schematic"
    assert views[("bias_stack_margin", "tt_high_passives")] == "not run"

    print("giving the drawn cell its schematic instead")
    schematic_core = EXTRACTED_CELLS.replace("* ota_core, extracted by Magic", "* ota_core")
    (project / "runs" / "fast_n_slow_p_cold_1v62" / "spec" / "mrgc_op" / "fast_n_slow_p_cold_1v62"
     / "cells.spice").write_text(schematic_core)
    _, results, _ = crossings_table.build_table("crossings.toml", "runs", ["mrgc_op"], project)
    assert results[0][6] == "schematic ota_core (the drawn layout was not used)"


def test_rendered_file_says_it_is_generated(project):
    write_log(project, "fast_n_slow_p_cold_1v62", MET, GOOD)
    write_log(project, "tt_high_passives", MET, MISSED)
    text, count, missed = render("crossings.toml", "runs", ["mrgc_op", "bias_op"], project)
    assert (count, missed) == (4, 1)
    assert text.startswith(".. Generated by python3 -m lodsah.crossings_table from the logs of make crossings, "
                           "run on commit c169faac829c.")
    assert "generated by ``python3 -m lodsah.crossings_table``" in text
    assert "simulated as its extracted\nlayout" in text
    assert "signoff sim crossings.toml mrgc_op bias_op --corner CORNER -j 2" in text
    assert "     - tt_high_passives\n     - 0.1321706 V\n     - at least 0.2\n     - missed on the schematic" in text
    assert "``tt_high_passives``\n     - tt\n     - 1.8\n     - 27\n     - high" in text
    assert "sfdr_row" not in text


def test_missing_or_garbled_commit_fails(project):
    write_log(project, "fast_n_slow_p_cold_1v62", MET, GOOD)
    (project / "runs" / "commit").write_text("not a commit\n")
    with pytest.raises(TableError, match="not a commit"):
        render("crossings.toml", "runs", ["bias_op"], project)
    (project / "runs" / "commit").unlink()
    with pytest.raises(TableError, match="no record of the commit"):
        render("crossings.toml", "runs", ["bias_op"], project)

    print("recording a tree with uncommitted changes")
    (project / "runs" / "commit").write_text(COMMIT + "\nwith uncommitted changes\n")
    text, _, _ = render("crossings.toml", "runs", ["bias_op"], project)
    assert "run on commit c169faac829c with uncommitted changes." in text


def test_each_corner_names_its_own_commit(project):
    print("running one corner before the per-corner record and one after it")
    write_log(project, "fast_n_slow_p_cold_1v62", MET, GOOD)
    write_log(project, "tt_high_passives", MET, MISSED)
    (project / "runs" / "tt_high_passives.commit").write_text(LATER_COMMIT + "\n")
    text, _, _ = render("crossings.toml", "runs", ["mrgc_op", "bias_op"], project)
    assert text.startswith(".. Generated by python3 -m lodsah.crossings_table from the logs of make crossings, "
                           "run on commits c169faac829c and f311cc4a2b54.")
    assert "     - typical\n     - c169faac829c\n" in text
    assert "     - high\n     - f311cc4a2b54\n" in text

    print("dropping the shared record, which the older corner still needs")
    (project / "runs" / "commit").unlink()
    with pytest.raises(TableError, match="fast_n_slow_p_cold_1v62"):
        render("crossings.toml", "runs", ["bias_op"], project)

    print("removing the older corner's log, so it reads as not run")
    (project / "runs" / "fast_n_slow_p_cold_1v62.log").unlink()
    text, _, _ = render("crossings.toml", "runs", ["bias_op"], project)
    assert "run on commit f311cc4a2b54." in text
    assert "     - typical\n     - not run\n" in text


def test_no_log_at_all_fails(project):
    with pytest.raises(TableError, match="no corner"):
        render("crossings.toml", "runs", ["bias_op"], project)


def test_garbled_or_missing_config_fails(project):
    (project / "bad.toml").write_text("[[corner]\nname = ")
    with pytest.raises(TableError, match="bad.toml"):
        render("bad.toml", "runs", ["bias_op"], project)
    with pytest.raises(TableError, match="absent.toml"):
        render("absent.toml", "runs", ["bias_op"], project)
    (project / "bare.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(TableError, match="no corner"):
        render("bare.toml", "runs", ["bias_op"], project)


def test_command_line(project, capsys):
    write_log(project, "fast_n_slow_p_cold_1v62", MET, GOOD)
    assert crossings_table.main(["--config", "crossings.toml", "--list-corners"]) == 0
    assert capsys.readouterr().out.split() == ["fast_n_slow_p_cold_1v62", "tt_high_passives"]
    assert crossings_table.main(["--config", "crossings.toml", "--runs", "runs", "--benches", "bias_op",
                                 "--out", "table.rst"]) == 0
    assert "not run" in (project / "table.rst").read_text()
    assert crossings_table.main(["--config", "absent.toml", "--out", "table.rst"]) == 1


def test_project_extraction_counts_as_extracted(tmp_path):
    print("crossings_table: the merged netlist of make extracted is the drawn layout")
    folder = tmp_path / "tt" / "spec" / "ota_ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* ota_core, extracted by the project\n* ota_core\n"
                                        ".subckt ota_core inp inn vdd vss\n.ends\n")
    view = crossings_table.run_view(tmp_path, "tt", "ota_ac", ["ota_core"])
    assert view == "extracted ota_core, other blocks schematic"
