import os
import pathlib
import shutil
import time

import pytest

from sikquad import cputime

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "cputime" / "run"

# seconds from the copy's start to each log's last write
KNOWN = {"spec/lpf/tt/run.log": 12.0, "spec/lpf/tt/post.log": 0.5,
         "spec/lpf/ss_cold/run.log": 20.0, "spec/lpf/ss_cold/post.log": 1.5,
         "spec/trim/tt_temp_27/command.log": 300.0,
         "faults/start_kick_grounded/run/spec/startup/tt/run.log": 7.0}


def made_run(tmp_path):
    """The case copied afresh (new birth times), each log's last write set KNOWN seconds later."""
    start = time.time()
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    for name, seconds in KNOWN.items():
        os.utime(run / name, (start + seconds, start + seconds))
    # the commands were written 100 s before a core was free: the wait is not run time
    for command in run.rglob("*.log.cmd"):
        os.utime(command, (start - 100, start - 100))
    return run


def test_known_times_per_bench(tmp_path):
    totals = cputime.bench_seconds(made_run(tmp_path))
    assert set(totals) == {("lpf", False), ("trim", False), ("startup", True)}
    assert totals[("lpf", False)] == (2, pytest.approx(34.0, abs=0.2))
    assert totals[("trim", False)] == (1, pytest.approx(300.0, abs=0.1))
    assert totals[("startup", True)] == (1, pytest.approx(7.0, abs=0.1))


def test_table_lists_most_first_and_the_total(tmp_path, capsys):
    run = made_run(tmp_path)
    assert cputime.main([str(run)]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| bench")]
    assert [row.split(" | ")[0] for row in rows] == ["| trim", "| lpf", "| startup, fault reruns", "| total"]
    assert rows[0].split(" | ")[1] == "1" and float(rows[0].split(" | ")[2].rstrip(" |")) == pytest.approx(300.0, abs=0.2)
    total = rows[-1].split(" | ")
    assert total[1] == "4"
    assert float(total[2].split()[0]) == pytest.approx(341.0, abs=0.3)


def test_missing_folder_fails(tmp_path, capsys):
    with pytest.raises(cputime.CputimeError, match="no such run folder"):
        cputime.bench_seconds(tmp_path / "absent")
    assert cputime.main([str(tmp_path / "absent")]) == 1


def test_folder_without_bench_runs_fails(tmp_path):
    (tmp_path / "drc").mkdir()
    with pytest.raises(cputime.CputimeError, match="no bench run"):
        cputime.bench_seconds(tmp_path)


def test_run_without_its_log_fails(tmp_path):
    run = made_run(tmp_path)
    (run / "spec/lpf/ss_cold/run.log").unlink()
    with pytest.raises(cputime.CputimeError, match="run.log.cmd without its log run.log"):
        cputime.bench_seconds(run)


def test_run_with_no_log_at_all_fails(tmp_path):
    run = made_run(tmp_path)
    for log in (run / "spec/trim/tt_temp_27").glob("command.log*"):
        log.unlink()
    with pytest.raises(cputime.CputimeError, match="no log"):
        cputime.bench_seconds(run)


def test_log_written_before_it_was_created_fails(tmp_path):
    run = made_run(tmp_path)
    past = time.time() - 3600
    os.utime(run / "spec/lpf/tt/post.log", (past, past))
    with pytest.raises(cputime.CputimeError, match="modified before it was created"):
        cputime.bench_seconds(run)
