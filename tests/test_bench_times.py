# ------------------------------------------------------------------------------
# test_bench_times.py  Per-bench time record of a signoff run
# ------------------------------------------------------------------------------
import json
import os
import subprocess
import sys
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_times  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "bench_times.py")
BIRTH_TIME = bench_times.birth_time
NOW = time.time()


def touch(path, when):
    """A file whose time is when seconds after the start of the tests."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write("x\n")
    os.utime(path, (NOW + when, NOW + when))


def deck_run(folder, start, end, post=None):
    touch(os.path.join(folder, "run.sp"), start)
    touch(os.path.join(folder, "run.log.cmd"), start)
    touch(os.path.join(folder, "run.log"), end)
    if post is not None:
        touch(os.path.join(folder, "post.log"), post)


def command_run(folder, start, end):
    touch(os.path.join(folder, "command.log.cmd"), start)
    touch(os.path.join(folder, "point01.log"), end - 5)
    touch(os.path.join(folder, "command.log"), end)


@pytest.fixture(autouse=True)
def no_birth_times(monkeypatch):
    # The files of a test are created now, whatever times they are given.
    monkeypatch.setattr(bench_times, "birth_time", lambda path: None)


@pytest.fixture
def signoff_out(tmp_path):
    out = tmp_path / "unaref"
    deck_run(str(out / "spec" / "startup" / "tt"), 1000, 1060, post=1061)
    deck_run(str(out / "spec" / "startup" / "ss_cold"), 1000, 1119)
    command_run(str(out / "spec" / "trim" / "tt"), 1000, 1600)
    deck_run(str(out / "faults" / "amp_inputs_swapped" / "run" / "spec" / "startup" / "tt"), 2000, 2120)
    touch(str(out / "faults" / "amp_inputs_swapped" / "patch.log"), 1990)
    touch(str(out / "spec" / "table.md"), 1700)
    with open(out / "report.json", "w") as stream:
        json.dump({"checks": {"spec": {"seconds": 700.0}, "faults": {"seconds": 130.0}, "lock": {"seconds": 0.0}}},
                  stream)
    return str(out)


# ------------------------------------------------------------------------------
# Times
# ------------------------------------------------------------------------------
def test_run_lasts_from_its_command_line_to_its_newest_file(signoff_out):
    assert bench_times.run_seconds(os.path.join(signoff_out, "spec", "startup", "tt")) == pytest.approx(61)
    assert bench_times.run_seconds(os.path.join(signoff_out, "spec", "trim", "tt")) == pytest.approx(600)


def test_run_queued_before_it_starts_counts_from_its_log(signoff_out, monkeypatch):
    folder = os.path.join(signoff_out, "spec", "startup", "ss_cold")
    monkeypatch.setattr(bench_times, "birth_time", lambda path: NOW + 1100 if path.endswith("run.log") else None)
    assert bench_times.run_seconds(folder) == pytest.approx(19)


def test_birth_time_of_a_new_file_is_now_or_unknown(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("x\n")
    born = BIRTH_TIME(str(path))
    assert born is None or abs(born - time.time()) < 60
    assert BIRTH_TIME(str(tmp_path / "missing.log")) is None


def test_runs_are_grouped_by_check_and_bench(signoff_out):
    runs = bench_times.signoff_runs(signoff_out)
    assert sorted(runs) == [("fault amp_inputs_swapped", "startup"), ("spec", "startup"), ("spec", "trim")]
    assert sorted(runs[("spec", "startup")]) == pytest.approx([61, 119])


def test_record_rows(signoff_out):
    text = bench_times.record(signoff_out, bench_times.signoff_runs(signoff_out),
                              bench_times.check_seconds(signoff_out))
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    assert rows[1] == "| spec | trim | 1 | 10.0 | 66.7 | 600.0 | 600.0 |"
    assert rows[2] == "| spec | startup | 2 | 3.0 | 20.0 | 90.0 | 119.0 |"
    assert rows[3] == "| fault amp_inputs_swapped | startup | 1 | 2.0 | 13.3 | 120.0 | 120.0 |"
    assert rows[4] == "| all | | 4 | 15.0 | 100.0 | | |"
    assert "| spec | 700 |" in rows and "| faults | 130 |" in rows


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_unfinished_run_stops_the_record(signoff_out):
    os.remove(os.path.join(signoff_out, "spec", "startup", "tt", "run.log"))
    with pytest.raises(bench_times.RecordError, match="did not finish"):
        bench_times.signoff_runs(signoff_out)


def test_folder_without_command_line_stops_the_record(signoff_out):
    os.remove(os.path.join(signoff_out, "spec", "trim", "tt", "command.log.cmd"))
    with pytest.raises(bench_times.RecordError, match="expected one of"):
        bench_times.signoff_runs(signoff_out)


def test_folder_that_is_no_signoff_run_is_refused(tmp_path):
    with pytest.raises(bench_times.RecordError, match="no spec folder"):
        bench_times.signoff_runs(str(tmp_path))


def test_garbled_report_is_refused(signoff_out):
    with open(os.path.join(signoff_out, "report.json"), "w") as stream:
        stream.write("{\"checks\": [")
    with pytest.raises(bench_times.RecordError, match="unreadable report"):
        bench_times.check_seconds(signoff_out)


def test_failed_record_leaves_the_old_one(signoff_out, tmp_path):
    record = tmp_path / "bench_times.md"
    record.write_text("old record\n")
    os.remove(os.path.join(signoff_out, "spec", "startup", "ss_cold", "run.log"))
    result = subprocess.run([sys.executable, SCRIPT, signoff_out, "--out", str(record)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "did not finish" in result.stderr
    assert record.read_text() == "old record\n"


def test_record_is_written(signoff_out, tmp_path):
    record = tmp_path / "bench_times.md"
    result = subprocess.run([sys.executable, SCRIPT, signoff_out, "--out", str(record)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert record.read_text().startswith("# Bench times\n")
    assert not os.path.exists(str(record) + ".partial")
