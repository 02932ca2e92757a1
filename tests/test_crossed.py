import pytest

from twostep import crossed

VALUES = """row,where,value,unit,netlist
th_settle,ss_low_hot,0.13,mV,schematic
th_settle,ff_high_cold,0.11,mV,schematic
front_end_gain,ss_low_hot,0.838,,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold error | at most 1.6 | 0.13 | mV | ss_low_hot | 0.11 | 0.13 | met on the schematic |
| gain | at least 0.815 | 0.838 |  | ss_low_hot | 0.838 | 0.838 | met on the schematic |
| settling | at most 500 |  | ns |  |  |  | not measured |
"""

NAMES = {"hold error": ["th_settle"], "gain": ["front_end_gain"], "settling": ["bias_startup"]}


def write(tmp_path, values, table):
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "table.md").write_text(table)
    return tmp_path


def test_each_corner_gets_its_own_column(tmp_path):
    folder = write(tmp_path, VALUES, TABLE)
    text = crossed.render(crossed.read_values(folder / "values.csv"), crossed.read_status(folder / "table.md", NAMES),
                          ["ss_low_hot", "ff_high_cold"])
    assert "| th_settle | at most 1.6 | mV | 0.13 | 0.11 | met on the schematic |" in text
    assert "| front_end_gain | at least 0.815 |  | 0.838 | no value | met on the schematic |" in text
    assert "| bias_startup | at most 500 | ns | no value | no value | not measured |" in text


def test_the_configuration_names_every_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nabout = "the gain"\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[[spec]]\nname = "hold"\nabout = "the hold"\n')
    assert crossed.row_names(config) == {"the gain": ["gain"], "the hold": ["hold"]}


def test_rows_that_share_an_about_text_keep_their_order(tmp_path):
    folder = write(tmp_path, VALUES, TABLE.replace("| gain |", "| hold error |"))
    names = {"hold error": ["th_settle", "front_end_gain"], "settling": ["bias_startup"]}
    assert list(crossed.read_status(folder / "table.md", names)) == ["th_settle", "front_end_gain", "bias_startup"]


def test_a_garbled_value_fails(tmp_path):
    folder = write(tmp_path, VALUES.replace("0.13", "high"), TABLE)
    with pytest.raises(ValueError):
        crossed.read_values(folder / "values.csv")


def test_an_empty_or_headless_record_fails(tmp_path):
    folder = write(tmp_path, "row,where,value\n", TABLE)
    with pytest.raises(ValueError):
        crossed.read_values(folder / "values.csv")
    folder = write(tmp_path, "name,corner\nx,y\n", TABLE)
    with pytest.raises(ValueError):
        crossed.read_values(folder / "values.csv")


def test_an_unknown_row_or_an_orphan_value_fails(tmp_path):
    folder = write(tmp_path, VALUES, TABLE.replace("| gain |", "| other |"))
    with pytest.raises(ValueError):
        crossed.read_status(folder / "table.md", NAMES)
    folder = write(tmp_path, VALUES + "orphan,ss_low_hot,1,,schematic\n", TABLE)
    with pytest.raises(ValueError):
        crossed.render(crossed.read_values(folder / "values.csv"), crossed.read_status(folder / "table.md", NAMES),
                       ["ss_low_hot"])


def test_a_rerun_adds_a_second_line_under_its_row(tmp_path):
    first = write(tmp_path, VALUES, TABLE)
    again = tmp_path / "again"
    again.mkdir()
    write(again, "row,where,value,unit,netlist\nth_settle,ss_low_hot,0.09,mV,schematic\n",
          TABLE.splitlines()[0] + "\n" + TABLE.splitlines()[1] + "\n" + TABLE.splitlines()[2] + "\n")
    text = crossed.render(crossed.read_values(first / "values.csv"), crossed.read_status(first / "table.md", NAMES),
                          ["ss_low_hot"],
                          [(crossed.read_values(again / "values.csv"), crossed.read_status(again / "table.md", NAMES))])
    lines = text.splitlines()
    at = lines.index("| th_settle | at most 1.6 | mV | 0.13 | met on the schematic |")
    assert lines[at + 1] == "| th_settle (rerun) | at most 1.6 | mV | 0.09 | met on the schematic |"


def test_an_escaped_pipe_stays_inside_its_cell(tmp_path):
    table = TABLE.replace("| hold error |", "| largest \\|ap - an\\| |")
    folder = write(tmp_path, VALUES, table)
    names = {"largest |ap - an|": ["th_settle"], "gain": ["front_end_gain"], "settling": ["bias_startup"]}
    status = crossed.read_status(folder / "table.md", names)
    assert status["th_settle"] == ("at most 1.6", "mV", "met on the schematic")
    assert crossed.table_cells("| a \\| b | c |") == ["a | b", "c"]
