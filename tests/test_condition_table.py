# MRGC design-condition table from mrgc_condition logs

import pytest

from lodsah import condition_table

FIGURES = {"condition_ratio": 2.5, "gm2_us": 90.0, "rx_kohm": 250.0, "ro1_kohm": 13.5,
           "ry_kohm": 11000.0, "follower_gain": 0.9, "improvement": 0.93}


def write_runs(root, drop=None):
    for corner in condition_table.CORNERS:
        lines = ["mrgc_condition: progress line", "output_error_mv = 0.2"]
        for net in ("foldp", "srcp"):
            for mode in ("differential", "common"):
                lines.append(f"mrgc xdut.xota.x14 (found by its device loop) on xdut.xota.{net}, {mode} mode")
                lines += [f"{key} = {value}" for key, value in FIGURES.items() if key != drop]
        (root / corner).mkdir()
        (root / corner / "command.log").write_text("\n".join(lines) + "\n")


def test_table_has_every_corner_node_and_mode(tmp_path):
    write_runs(tmp_path)
    text = condition_table.table(tmp_path, "a test run")
    assert text.count("   * - ss_cold") == 4
    assert "     - srcp\n     - common\n     - 2.50\n     - 0.900" in text
    # r_y is given in Mohm
    assert "     - 11.00\n" in text
    assert "a test run" in text


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, drop="follower_gain")
    with pytest.raises(ValueError, match="has no follower_gain"):
        condition_table.table(tmp_path, "a test run")


def test_missing_corner_and_empty_log_fail(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "ff_hot" / "command.log").write_text("nothing here\n")
    with pytest.raises(ValueError, match="no MRGC figures"):
        condition_table.table(tmp_path, "a test run")
    (tmp_path / "ff_hot" / "command.log").unlink()
    assert condition_table.main(["--runs", str(tmp_path), "--run-name", "x", "--out", str(tmp_path / "t.rst")]) == 1


def test_ranges_sentence_takes_both_modes(tmp_path):
    print("condition_table: rho of 1.4 and 6.0 in one mode reads as 1.40 to 6.00")
    spans = {("common", "condition_ratio"): [6.0, 1.4], ("common", "improvement"): [1.1, 2.9],
             ("differential", "condition_ratio"): [4.0, 12.0], ("differential", "improvement"): [1.2, 1.05]}
    sentence = condition_table.ranges(spans)
    assert "in common mode rho spans 1.40 to 6.00 and the improvement 1.10 to 2.90" in sentence
    assert "in differential mode rho spans 4.00 to 12.00 and the improvement 1.05 to 1.20" in sentence
    del spans[("differential", "improvement")]
    with pytest.raises(ValueError, match="differential"):
        condition_table.ranges(spans)


def test_table_gives_the_ranges(tmp_path):
    write_runs(tmp_path)
    text = condition_table.table(tmp_path, "a test run")
    assert "{ranges}" not in text
    assert "rho spans 2.50 to 2.50" in text


def test_other_corners_and_title(tmp_path):
    print("condition_table: two skewed corners make a table of their own")
    corners = ("fast_n_slow_p_typical", "slow_n_fast_p_typical")
    for corner in corners:
        (tmp_path / corner).mkdir()
        lines = []
        for net in ("foldp", "srcp"):
            for mode in ("differential", "common"):
                lines.append(f"mrgc xdut.xota.x14 (found by its device loop) on xdut.xota.{net}, {mode} mode")
                lines += [f"{key} = {value}" for key, value in FIGURES.items()]
        (tmp_path / corner / "command.log").write_text("\n".join(lines) + "\n")
    text = condition_table.table(tmp_path, "a test run", corners, "Skewed corners")
    assert text.startswith("Skewed corners\n==============\n")
    assert text.count("   * - slow_n_fast_p_typical") == 4
    assert "ss_cold" not in text
    out = tmp_path / "t.rst"
    assert condition_table.main(["--runs", str(tmp_path), "--run-name", "x", "--corners", ",".join(corners),
                                 "--out", str(out)]) == 0
    assert "fast_n_slow_p_typical" in out.read_text()
