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
    text = "head\n<!-- generated rows: begin -->\nOLD BLOCK\n<!-- generated rows: end -->\ntail\n"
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


# A whole run folder, made up: every corner's trim, model and model_trim logs and a values.csv

def trim_log(code, lo, hi):
    """The trim bench's figures: lo and hi are (f0 MHz, corner MHz, Q)."""
    lines = [f"code = {code}"]
    for name, (f0, corner, q), target in (("lo", lo, 2.0), ("hi", hi, 8.0)):
        lines += [f"f0_{name}_mhz = {f0}", f"corner_{name}_mhz = {corner}", f"q_{name} = {q}",
                  f"corner_{name}_err_pct = {100 * (corner / target - 1):.4f}"]
    lines += ["ratio_c16_pct = -8.1", "ratio_c48_pct = -7.9", f"ratio_trimmed_pct = {100 * (hi[0] / (4 * lo[0]) - 1):.4f}"]
    return "\n".join(lines) + "\n"


def model_log():
    names = [key for key, _ in datasheet.PARAMETERS + datasheet.TAIL_PARAMETERS]
    names += [f"{key}_{n}_c{code}" for key, _ in datasheet.SET_PARAMETERS for n in ("lo", "hi") for code in (16, 48)]
    lines = [f"{name} = 1.5" for name in names]
    for n, f0 in (("lo", 2.0), ("hi", 7.3)):
        lines += [f"f0_model_mhz_{n} = {f0}", f"f0_transistors_mhz_{n} = {f0 * 1.01}",
                  f"q_model_{n} = 0.70", f"q_transistors_{n} = 0.71",
                  f"corner_model_mhz_{n} = {f0 * 0.99}", f"corner_transistors_mhz_{n} = {f0 * 0.98}"]
    lines += ["snr_model_db = 58.1", "snr_transistors_db = 58.4"]
    return "\n".join(lines) + "\n"


def run_folder(root, corners=datasheet.CORNER_ORDER, drop=None):
    spec = root / "spec"
    for corner in corners:
        logs = {("trim", f"{corner}_temp_27"): trim_log(33, (2.0164, 2.0295, 0.698), (7.41, 7.2693, 0.7003)),
                ("model", corner): model_log(),
                ("model_trim", f"{corner}_temp_27"): "code_exact_model = 32.2\ncode_exact_transistors = 32.4\n"
                                                      "code_transistors = 33\n"}
        for (bench, where), text in logs.items():
            folder = spec / bench / where
            folder.mkdir(parents=True)
            if drop and drop[0] == bench:
                text = "\n".join(line for line in text.splitlines() if not line.startswith(drop[1]))
            (folder / "command.log").write_text(text)
    write_values(spec / "values.csv", [("corner_hi", "tt temp=27", -9.1), ("ratio", "tt temp=27", -7.9),
                                       ("ratio", "ss_cold temp=27", -8.3), ("corner_f0", "tt temp=27", -1.9)])
    return spec


SHEET = "\n".join(f"<!-- generated {name}: begin -->\nOLD BLOCK\n<!-- generated {name}: end -->"
                  for name in ("rows", "model predictions", "model parameters", "corner and f0", "psrr")) + "\n"

PSRR = """# Supply rejection

Generated by `make psrr` on 2026-12-25 05:29 UTC from a made-up run. Do not edit: rerun the command.

| corner | range | 100 kHz |
|---|---|---|
| tt | low (2 MHz) | -53.4 dB |
"""


def psrr_file(root, text=PSRR):
    path = root / "psrr.md"
    path.write_text(text)
    return str(path)


def test_corner_table_gives_f0_and_corner_side_by_side(tmp_path):
    table = datasheet.corner_table(run_folder(tmp_path))
    lines = table.splitlines()
    assert len(lines) == 2 + len(datasheet.CORNER_ORDER)
    assert lines[2] == ("| tt | 33 | 2.0164 / 2.0295 | 0.698 | +1.48 | 7.4100 / 7.2693 | 0.700 | -9.13 | "
                        "-8.10, -7.90, -8.13 |")


def test_corner_table_fails_on_a_missing_figure_or_corner(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="corner_hi_mhz"):
        datasheet.corner_table(run_folder(tmp_path / "a", drop=("trim", "corner_hi_mhz")))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_table(run_folder(tmp_path / "b", corners=("tt", "ss_cold")))


def test_datasheet_from_a_run_folder(tmp_path):
    spec = run_folder(tmp_path)
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SHEET)
    assert datasheet.main([str(spec), str(sheet), "--run", "a made-up run", "--psrr", psrr_file(tmp_path)]) == 0
    text = sheet.read_text()
    assert "| tt | low (2 MHz) | -53.4 dB |" in text
    assert "Copied from psrr.md: generated by `make psrr` on 2026-12-25 05:29 UTC from a made-up run." in text
    assert "OLD BLOCK" not in text
    assert "| tt | 33 | 2.0164 / 2.0295 |" in text
    # the model's corner beside its f0
    assert "| tt | 2.0000 / 2.0200 | 7.3000 / 7.3730 | 1.9800 / 1.9600 | 7.2270 / 7.1540 |" in text
    # the new rows in the electrical table, measured or not
    assert "| corner_hi: " in text and "| -9.1 | tt temp=27 |" in text
    assert "| ratio: " in text and "| -8.3 | ss_cold temp=27 |" in text
    assert "| model_corner: " in text and "not measured in this run" in text
    assert text.count("Generated by `python3 -m sikquad.datasheet` from a made-up run.") == 4


def test_datasheet_fails_on_a_run_without_the_trim_logs(tmp_path, capsys):
    spec = run_folder(tmp_path)
    for log in (spec / "trim").glob("*/command.log"):
        log.unlink()
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SHEET)
    assert datasheet.main([str(spec), str(sheet), "--psrr", psrr_file(tmp_path)]) == 1
    assert sheet.read_text() == SHEET
    assert "datasheet failed" in capsys.readouterr().err


def test_datasheet_fails_without_the_supply_rejection_table(tmp_path, capsys):
    spec = run_folder(tmp_path)
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SHEET)
    assert datasheet.main([str(spec), str(sheet), "--psrr", str(tmp_path / "none.md")]) == 1
    assert datasheet.main([str(spec), str(sheet), "--psrr", psrr_file(tmp_path, "# Supply rejection\n")]) == 1
    assert sheet.read_text() == SHEET


def test_the_project_s_rows_are_in_the_configuration():
    names = [row["name"] for row in datasheet.rows()]
    for name in ("corner_lo", "corner_hi", "ratio", "q_hi_trimmed", "corner_f0", "model_corner"):
        assert name in names


def test_the_ratio_row_names_its_codes():
    row = {"name": "ratio", "figure": "trim.ratio_err_pct", "min": -1.0, "max": 1.0, "unit": "%"}
    values = {"ratio": [("tt temp=27", -0.4), ("ss_cold temp=27", 0.8)]}
    assert "| 0.8 | ss_cold temp=27 | extracted core | codes 16 and 48, and after | met |" in \
        datasheet.results_table(values, [row])
    assert "| codes 16 and 48, and after |" in datasheet.electrical_table(values, [row])
