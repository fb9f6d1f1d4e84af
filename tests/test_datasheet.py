import pytest

from sikquad import datasheet

ROW = {"name": "f0_trim_lo", "figure": "trim.f0_lo_err_pct", "min": -3.0, "max": 3.0, "unit": "%",
       "about": "f0 after trim"}


def write_values(path, records):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},%,schematic\n" for r, w, v in records))
    return path


def test_worst_is_the_least_margin_in_either_order(tmp_path):
    for records in ([("f0_trim_lo", "tt temp=27", 0.5), ("f0_trim_lo", "tt sample 3", -2.7),
                     ("f0_trim_lo", "ff_hot temp=27", 2.5)],
                    [("f0_trim_lo", "ff_hot temp=27", 2.5), ("f0_trim_lo", "tt sample 3", -2.7),
                     ("f0_trim_lo", "tt temp=27", 0.5)]):
        values = datasheet.read_values(write_values(tmp_path / "values.csv", records))
        typical, worst, where, status = datasheet.summarise(ROW, values["f0_trim_lo"])
        assert typical == [0.5]
        assert (worst, where, status) == (-2.7, "tt sample 3", "met")


def test_a_value_outside_is_missed_and_a_stretch_row_says_so():
    measured = [("tt", 0.25), ("ss_cold", 0.99)]
    assert datasheet.summarise({"max": 1.0}, measured)[3] == "met"
    assert datasheet.summarise({"max": 0.3}, measured)[1:] == (0.99, "ss_cold", "missed")
    assert datasheet.summarise({"max": 0.3, "stretch": True}, measured)[3] == "missed, stretch"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "nothing.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(tmp_path / "bad.csv", [("f0_trim_lo", "tt", "n/a")]))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(tmp_path / "empty.csv", []))


def test_a_row_without_values_is_printed_as_not_measured():
    table = datasheet.electrical_table({}, [ROW])
    assert "not measured in this run" in table
    assert "-3 .. 3 %" in table


def test_blocks_are_replaced_between_markers_only():
    text = "head\n<!-- generated rows: begin -->\nold\n<!-- generated rows: end -->\ntail\n"
    new = datasheet.replace_block(text, "rows", "new")
    assert new == "head\n<!-- generated rows: begin -->\nnew\n<!-- generated rows: end -->\ntail\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("no markers", "rows", "new")


def test_missing_model_logs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_parameters(tmp_path)


def test_the_configuration_s_rows_include_the_locked_file():
    names = [row["name"] for row in datasheet.rows()]
    assert names[0] == "f0_trim_lo"
    assert "model_f0" in names and "stopband" in names


def test_typical_is_tt_without_mismatch():
    assert datasheet.is_typical("tt") and datasheet.is_typical("tt temp=27")
    assert not datasheet.is_typical("tt temp=27 sample 3")
    assert not datasheet.is_typical("tt sample 1")
    assert not datasheet.is_typical("ss_cold temp=27")


def test_a_sampled_row_takes_its_typical_figure_from_the_corner_row():
    values = {"f0_trim_lo": [("tt temp=27 sample 1", -0.3), ("tt temp=27 sample 2", 0.5)],
              "f0_trim_lo_corners": [("tt temp=27", 0.12), ("ss_cold temp=27", -0.5)]}
    table = datasheet.electrical_table(values, [ROW])
    assert "| 0.12 | 0.5 | tt temp=27 sample 2 |" in table


def test_the_readme_table_names_each_row_once_with_its_worst():
    values = {"f0_trim_lo": [("tt temp=27 sample 1", -0.3), ("tt temp=27 sample 2", 0.5)]}
    table = datasheet.results_table(values, [ROW, dict(ROW, name="other")])
    assert "| f0_trim_lo | -3 .. 3 % | 0.5 | tt temp=27 sample 2 | extracted core | after | met |" in table
    assert "| other | -3 .. 3 % | | | extracted core | after | not measured |" in table
