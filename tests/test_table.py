import pytest

from sikquad import table


def test_figures_read_from_every_log_and_skip_samples(tmp_path):
    run = tmp_path / "spec" / "lpf" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("idd_op = 0.00088\n")
    (run / "post.log").write_text("f0_mid_mhz = 2.059\nnot a figure\n")
    sample = tmp_path / "spec" / "lpf" / "tt_sample_1"
    sample.mkdir()
    (sample / "post.log").write_text("f0_mid_mhz = 9.9\n")
    found = table.figures(tmp_path, "lpf")
    assert found["f0_mid_mhz"] == [2.059]
    assert found["idd_op"] == [0.00088]


def test_figures_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        table.figures(tmp_path, "lpf")


CELLS = """* The cells of bench trim
* cccii, extracted by Magic
.subckt cccii VDD VSS Y X Z I0P I0N VBN VBP
* a comment inside the cell
X0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends
* trim_mirror, extracted by Magic
.subckt trim_mirror VDD VSS
.ends
* bias
.subckt bias VDD VSS VBN VBP
.ends
* rload
.SUBCKT rload A B VSS
.ends
"""

TRIM_LOG = """code = 33
f0_lo_mhz = 2.01642
corner_lo_mhz = 2.02950
q_lo = 0.6980
corner_lo_err_pct = 1.4750
corner_f0_lo_pct = 0.6487
corner_f0_pct = 0.6487
f0_hi_mhz = 7.41000
corner_hi_mhz = 7.27000
q_hi = 0.7003
corner_hi_err_pct = -9.1290
corner_f0_hi_pct = -1.8893
corner_f0_pct = -1.8893
"""


def run_folder(tmp_path, bench, log, cells=CELLS):
    run = tmp_path / f"sikquad.sim.{bench}" / "spec" / bench / "tt_temp_27"
    run.mkdir(parents=True)
    (run / "command.log").write_text(log)
    if cells is not None:
        (run / "cells.spice").write_text(cells)
    return run.parent.parent.parent


def test_netlist_sources(tmp_path):
    folder = run_folder(tmp_path, "trim", TRIM_LOG)
    sources = table.netlist_sources(folder, "trim")
    assert sources == {"cccii": True, "trim_mirror": True, "bias": False, "rload": False}
    assert table.source_text(sources) == ("cccii, trim_mirror from their extraction; "
                                          "bias, rload from their schematic")
    # in any order, the same text: benches with the same cells share one line
    assert table.source_text(dict(reversed(list(sources.items())))) == table.source_text(sources)
    assert table.source_text({"bias": False}) == "bias from its schematic"


@pytest.mark.parametrize("cells", [None, "", "* bias\n", ".subckt bias VDD VSS\n.ends\n",
                                   "* rload\n.subckt bias VDD VSS\n.ends\n"])
def test_netlist_sources_missing_or_garbled_fail(tmp_path, cells):
    folder = run_folder(tmp_path, "trim", TRIM_LOG, cells)
    with pytest.raises((FileNotFoundError, ValueError)):
        table.netlist_sources(folder, "trim")


def test_range_table_puts_the_corner_beside_f0_and_q(tmp_path):
    found = table.figures(run_folder(tmp_path, "trim", TRIM_LOG), "trim")
    text = table.range_table(found)
    assert "| low (2.0 MHz) | 2.0164 | 0.698 | 2.0295 | +1.48 | +0.65 |" in text
    assert "| high (8.0 MHz) | 7.4100 | 0.700 | 7.2700 | -9.13 | -1.89 |" in text
    del found["corner_hi_mhz"]
    with pytest.raises(KeyError):
        table.range_table(found)


def test_main_names_the_extracted_cells_and_fails_on_a_missing_bench(tmp_path, capsys):
    trim_folder = run_folder(tmp_path, "trim", TRIM_LOG)
    status = table.main(["table", str(trim_folder)])
    out = capsys.readouterr().out
    assert status == 1   # lpf and thd not given
    assert "trim: cccii, trim_mirror from their extraction; bias, rload from their schematic." in out
    assert "| high (8.0 MHz) | 7.4100 |" in out
    assert "Schematic, tt" not in out
