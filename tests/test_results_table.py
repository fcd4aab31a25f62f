import pytest

from scripts import results_table


def write(folder, values):
    (folder / "signoff").mkdir()
    (folder / "signoff" / "limits.toml").write_text(
        '[[spec]]\nname = "margin"\nfigure = "snm.m"\nmin = 120\nunit = "mV"\n\n'
        '[[spec]]\nname = "delay"\nfigure = "read.t"\nmax = 3.5\nunit = "ns"\n')
    (folder / "signoff" / "main.toml").write_text('include = "signoff/limits.toml"\n')
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + values)
    return folder / "signoff" / "main.toml", path


def test_worst_of_each_corner_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config, values = write(tmp_path, 'margin,"tt, 3sigma of 30 samples",150,mV,schematic\n'
                                     'margin,"tt, 3sigma of 30 samples",130,mV,schematic\n'
                                     'margin,"ss, 3sigma of 30 samples",90,mV,schematic\n'
                                     'margin,"ss, 3sigma of 30 samples",200,mV,schematic\n'
                                     'delay,ff,0.5,ns,schematic\ndelay,ss,1.75,ns,schematic\n')
    text = results_table.table(config, values)
    margin = next(line for line in text.split("\n") if line.startswith("| margin"))
    assert "| 130 | 90 |" in margin and "missed" in margin
    delay = next(line for line in text.split("\n") if line.startswith("| delay"))
    assert "| 1.75 | 0.5 |" in delay and "| met |" in delay


def test_max_row_picks_the_highest_sample():
    row = {"max": 0}
    assert results_table.worst([0.0, 2.0, 1.0], row) == 2.0
    assert results_table.worst([2.0, 0.0], {"min": 1}) == 0.0


def test_missing_and_garbled_values_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config, values = write(tmp_path, "margin,tt,abc,mV,schematic\n")
    with pytest.raises(ValueError):
        results_table.table(config, values)
    with pytest.raises(FileNotFoundError):
        results_table.read_values(tmp_path / "absent.csv")
    values.write_text("name,value\nmargin,1\n")
    with pytest.raises(ValueError):
        results_table.read_values(values)


def test_model_rows_name_the_model_and_rst_keeps_every_cell(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config, values = write(tmp_path, "delay,tt,1.0,ns,schematic\n")
    assert results_table.source({"figure": "model.read_error_pct"}, {"netlist": "schematic"}) == "model against transistors"
    assert results_table.source({"figure": "read.t"}, {"netlist": "schematic"}) == "schematic"
    text = results_table.table(config, values, rst=True)
    assert text.startswith(".. list-table::")
    rows = [block for block in text.split("   * - ")[1:]]
    # header, margin and delay, each with row, limit, unit, five corners, status and source
    assert len(rows) == 3 and all(block.count("\n     - ") == 9 for block in rows)
    assert "- 1\n" in rows[2] and "- met\n" in rows[2]
