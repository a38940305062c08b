# ---------------------------------------------------------------------------
# test_results.py    datasheet table from a run's figures
# ---------------------------------------------------------------------------

import pytest

from dumrdr import results


def test_worst_corner_and_margin(cases, tmp_path):
    out = tmp_path / "table.rst"
    assert results.main([str(cases / "results_values.csv"), str(cases / "results_rows.toml"),
                         "--run", "Z", "--source", "schematic", "--out", str(out)]) == 0
    cells = [line.strip().removeprefix("* ").removeprefix("-").strip() for line in out.read_text().splitlines()
             if line.strip().startswith(("* -", "-"))]
    gain = cells[cells.index("Gain of the test mode (gain)") + 1:][:6]
    assert gain == ["0.7 to 0.95 V/V", "0.85", "0.72", "0.93", "0.02", "schematic, run Z"]
    settle = cells[cells.index("Settling of the column (settle)") + 1:][:6]
    assert settle == ["at most 2 us", "0.57", "", "", "1.43", "schematic, run Z"]


@pytest.mark.parametrize("figures, expected", [([0.72, 0.93], 0.93), ([0.93, 0.72], 0.93), ([0.72, 0.90], 0.72), ([0.90, 0.72], 0.72)])
def test_worst_of_two_sided_row_in_both_orders(figures, expected):
    assert results.worst({"min": 0.7, "max": 0.95}, figures) == expected


@pytest.mark.parametrize("name", ["results_garbled.csv", "absent.csv"])
def test_bad_values_fail(cases, tmp_path, capsys, name):
    assert results.main([str(cases / name), str(cases / "results_rows.toml"),
                         "--run", "Z", "--source", "schematic", "--out", str(tmp_path / "t.rst")]) == 1
    assert "results:" in capsys.readouterr().err


def test_row_without_figure_fails(cases, tmp_path, capsys):
    rows = tmp_path / "rows.toml"
    rows.write_text((cases / "results_rows.toml").read_text() + '\n[[spec]]\nname = "lag"\nfigure = "lag.error_mv"\nmax = 1\nabout = "lag"\n')
    assert results.main([str(cases / "results_values.csv"), str(rows),
                         "--run", "Z", "--source", "schematic", "--out", str(tmp_path / "t.rst")]) == 1
    assert "row lag" in capsys.readouterr().err


def test_only_the_named_rows(cases, tmp_path):
    out = tmp_path / "table.rst"
    assert results.main([str(cases / "results_values.csv"), str(cases / "results_rows.toml"), "--only", "settle",
                         "--run", "Z", "--source", "schematic", "--out", str(out)]) == 0
    text = out.read_text()
    assert "(settle)" in text and "(gain)" not in text


def test_only_an_unknown_row_fails(cases, tmp_path, capsys):
    assert results.main([str(cases / "results_values.csv"), str(cases / "results_rows.toml"), "--only", "nosuchrow",
                         "--run", "Z", "--source", "schematic", "--out", str(tmp_path / "t.rst")]) == 1
    assert "nosuchrow" in capsys.readouterr().err


def test_note_joins_the_description(cases, tmp_path):
    out = tmp_path / "table.rst"
    assert results.main([str(cases / "results_values.csv"), str(cases / "results_rows.toml"),
                         "--note", "settle", "with 2 pF on the line",
                         "--run", "Z", "--source", "schematic", "--out", str(out)]) == 0
    text = out.read_text()
    assert "Settling of the column, with 2 pF on the line (settle)" in text
    assert "Gain of the test mode (gain)" in text


@pytest.mark.parametrize("note", [["nosuchrow", "at OUT"], ["settle", " "]])
def test_bad_note_fails(cases, tmp_path, capsys, note):
    assert results.main([str(cases / "results_values.csv"), str(cases / "results_rows.toml"), "--note", *note,
                         "--run", "Z", "--source", "schematic", "--out", str(tmp_path / "t.rst")]) == 1
    assert "results:" in capsys.readouterr().err
