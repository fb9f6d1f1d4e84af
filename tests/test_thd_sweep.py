import pathlib
import tomllib

import pytest

from sikquad import crossings, thd_sweep


def write_thd(root, corner, code, lo, hi):
    folder = pathlib.Path(root) / "spec" / "thd" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"code = {code}\nout_peak_ua_lo = 44.5\nvcm_peak_ua = 92\n"
                                        f"thd_pct = {lo}\nout_peak_ua_hi = 44.5\nvcm_peak_ua = 92\n"
                                        f"thd_pct = {hi}\n")


def test_sixty_distinct_cases():
    names = [case.name for case in thd_sweep.cases()]
    assert len(names) == 60 == len(set(names))
    assert "sweep_ss_171_m40_low" in names and "sweep_fs_189_85_high" in names


def test_config_text_reads_back(tmp_path):
    sweep = thd_sweep.cases()
    data = tomllib.loads(thd_sweep.config_text(sweep))
    assert data["include"] == "signoff/sikquad.toml"
    corners = {c["name"]: c for c in data["corner"]}
    cold = corners["sweep_sf_171_m40_low"]
    assert (cold["process"], cold["vdd"], cold["temp"], cold["res"], cold["cap"]) == ("sf", 1.71, -40, "low", "low")
    assert "res" not in corners["sweep_tt_189_85_typical"]


@pytest.mark.parametrize("order", [(0.95, 0.31), (0.31, 0.95)])
def test_worst_in_either_range_and_either_order(tmp_path, order):
    sweep = thd_sweep.cases()[:3]
    write_thd(tmp_path, sweep[0].name, 20, 0.5, 0.4)
    write_thd(tmp_path, sweep[1].name, 40, *order)
    write_thd(tmp_path, sweep[2].name, 60, 0.7, 0.2)
    results = thd_sweep.read_results([tmp_path], sweep)
    top = thd_sweep.worst(results)
    assert top.case == sweep[1] and top.worst == pytest.approx(0.95) and top.code == 40
    text = thd_sweep.section(results, limit=1.0)
    assert f"The worst case is {sweep[1].name}" in text
    assert "1 of 3 cases are above 0.9% and 0 above 1%" in text


def test_missing_case_fails(tmp_path):
    sweep = thd_sweep.cases()[:2]
    write_thd(tmp_path, sweep[0].name, 20, 0.5, 0.4)
    with pytest.raises(crossings.CrossingsError):
        thd_sweep.read_results([tmp_path], sweep)


def test_garbled_case_fails(tmp_path):
    sweep = thd_sweep.cases()[:1]
    folder = tmp_path / "spec" / "thd" / sweep[0].name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("code = 20\nthd_pct = 0.5\nthd_pct = nan\n")
    with pytest.raises(crossings.CrossingsError):
        thd_sweep.read_results([tmp_path], sweep)


def test_empty_sweep_fails():
    with pytest.raises(crossings.CrossingsError):
        thd_sweep.worst([])


def write_one(root, bench, text):
    folder = pathlib.Path(root) / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_drawing_checks_known_differences(tmp_path):
    runs = [tmp_path / name for name in ("s", "x", "c", "rc")]
    write_one(runs[0], "lpf", "f0_mid_mhz = 2.0\n")
    write_one(runs[1], "lpf", "f0_mid_mhz = 1.9\n")
    write_one(runs[2], "conveyor", "rx_ohm = 1800\n")
    write_one(runs[3], "conveyor", "rx_ohm = 1809\n")
    checks = crossings.drawing_checks(*runs)
    assert checks["f0"][2] == pytest.approx(-5.0)
    assert checks["rx"][2] == pytest.approx(0.5)
    text = crossings.drawing_section(checks)
    assert "-5.00% | OUTSIDE" in text and "+0.50% | within" in text


def test_drawing_checks_missing_run_fails(tmp_path):
    runs = [tmp_path / name for name in ("s", "x", "c", "rc")]
    write_one(runs[0], "lpf", "f0_mid_mhz = 2.0\n")
    write_one(runs[1], "lpf", "f0_mid_mhz = 1.9\n")
    write_one(runs[2], "conveyor", "rx_ohm = 1800\n")
    with pytest.raises(crossings.CrossingsError):
        crossings.drawing_checks(*runs)
