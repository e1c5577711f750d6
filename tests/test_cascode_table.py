# MRGC comparison table

from lodsah import cascode_table


def write_run(root, corner, drop=None):
    folder = root / corner / "spec" / "cascode_compare" / corner
    folder.mkdir(parents=True)
    lines = ["cascode_compare: running ngspice on cascode_compare.cir"]
    for _, figure, _ in cascode_table.QUANTITIES:
        names = [figure.format(kind=kind) for kind in cascode_table.KINDS] if "{kind}" in figure else [figure]
        lines += [f"{name} = {index + 1.5}" for index, name in enumerate(names) if name != drop]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_cells_give_the_three_kinds_in_order(tmp_path):
    write_run(tmp_path, "tt")
    text, failed = cascode_table.table(tmp_path, ["tt"], "a test run")
    assert failed == []
    assert "   * - Output resistance, differential mode\n     - 1.500 / 2.500 / 3.500\n     - Mohm" in text
    assert "   * - Output resistance, MRGC over the plain cell\n     - 1.500\n" in text


def test_missing_figure_or_run_is_written_as_failed_and_exits_1(tmp_path):
    write_run(tmp_path, "tt", drop="rout_held_mohm")
    out = tmp_path / "table.rst"
    status = cascode_table.main(["--runs", str(tmp_path), "--corners", "tt", "ss_cold",
                                 "--run-name", "a test run", "--out", str(out)])
    assert status == 1
    text = out.read_text()
    assert text.count("run failed") == 2 * len(cascode_table.QUANTITIES)
    assert "The runs at tt, ss_cold failed" in text
