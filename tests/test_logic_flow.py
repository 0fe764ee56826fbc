# ------------------------------------------------------------------------------
# test_logic_flow.py  Report reading of the decoder's flow bench
# ------------------------------------------------------------------------------

import json
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "flow_bench.py"

sys.path.insert(0, str(ROOT / "scripts"))
import flow_bench  # noqa: E402

SLACK = (CASES / "flow_slack.rpt").read_text()
ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
FINISH = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
          "finish__timing__drv__max_fanout": 0}


def set_slack(text, corner, delay, endpoint, value):
    """The report with one endpoint's slack replaced."""
    lines = text.splitlines()
    start = lines.index(f"corner {corner} {delay}")
    for index in range(start + 1, len(lines)):
        if lines[index].startswith(f"{endpoint} "):
            lines[index] = re.sub(r"\S+ \((MET|VIOLATED)\)$", f"{value} (MET)", lines[index])
            return "\n".join(lines)
    raise AssertionError(endpoint)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slack_of_the_routed_decoder():
    slack, worst = flow_bench.read_slack(SLACK)
    assert worst == {("slow", "max"): 3.0958, ("slow", "min"): 1.4960,
                     ("fast", "max"): 4.8913, ("fast", "min"): 0.5679}
    assert slack == {"slow": 1.4960, "fast": 0.5679}


def test_worst_is_taken_in_both_orders():
    # Setup worse than hold at slow, hold worse than setup at fast
    text = set_slack(SLACK, "slow", "max", "sel[31]", "0.2500")
    text = set_slack(text, "fast", "min", "sel[3]", "-0.0400")
    slack, worst = flow_bench.read_slack(text)
    assert worst["slow", "max"] == 0.25
    assert worst["fast", "min"] == -0.04
    assert slack == {"slow": 0.25, "fast": -0.04}


def test_negative_slack_line():
    text = SLACK.replace("sel[24] (output)                        0.0500    0.6179    0.5679 (MET)",
                         "sel[24] (output)                        0.0500    0.0100   -0.0400 (VIOLATED)")
    assert text != SLACK
    slack, _ = flow_bench.read_slack(text)
    assert slack["fast"] == -0.04


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(line for line in text.splitlines()
                            if "(MET)" not in line), "no slack lines"),
    (lambda text: text.replace("corner fast min", "corner fast typ"), "no min section for corner fast"),
    (lambda text: "\n".join(line for line in text.splitlines()
                            if not line.startswith("sel[7] ")), "untimed, first sel[7]"),
    (lambda text: text.replace("3.0958 (MET)", "3.09.58 (MET)"), "not a number"),
    (lambda text: text.replace("3.0958 (MET)", "nan (MET)"), "not finite"),
    (lambda text: "", "no max section for corner slow"),
])
def test_slack_report_errors(change, message):
    with pytest.raises(flow_bench.FlowError, match=re.escape(message)):
        flow_bench.read_slack(change(SLACK))


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def test_metrics_and_marker_count(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps(dict(ROUTE, detailedroute__route__drc_errors=3, other=1.5)))
    assert flow_bench.read_metrics(metrics, ROUTE) == dict(ROUTE, detailedroute__route__drc_errors=3)

    count = tmp_path / "count.rpt"
    count.write_text("12\n")
    assert flow_bench.read_drc_count(count) == 12


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ('{"detailedroute__route__drc_errors": 0,', "not valid JSON"),
    ("[0, 0]", "holds no metrics"),
    ('{"detailedroute__route__drc_errors": 0}', "has no detailedroute__antenna__violating__nets"),
    ('{"detailedroute__route__drc_errors": "N/A", "detailedroute__antenna__violating__nets": 0}',
     "is not a count"),
    ('{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
     "is not a count"),
])
def test_metrics_errors(tmp_path, text, message):
    path = tmp_path / "route.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(flow_bench.FlowError, match=re.escape(message)):
        flow_bench.read_metrics(path, ROUTE)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "holds no marker count"),
    ("grep: no such file\n", "holds no marker count"),
])
def test_marker_count_errors(tmp_path, text, message):
    path = tmp_path / "6_drc_count.rpt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(flow_bench.FlowError, match=re.escape(message)):
        flow_bench.read_drc_count(path)


# ------------------------------------------------------------------------------
# Whole script on a finished run
# ------------------------------------------------------------------------------

def finished_run(work):
    base = ("sky130hd", "unaref_trimdec", "base")
    logs = work.joinpath("logs", *base)
    reports = work.joinpath("reports", *base)
    results = work.joinpath("results", *base)
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(ROUTE))
    (logs / "6_report.json").write_text(json.dumps(dict(FINISH, finish__timing__drv__max_cap=2)))
    (reports / "6_drc_count.rpt").write_text("1\n")
    (reports / "unaref_slack.rpt").write_text(SLACK)
    (results / "6_final.gds").write_text("")
    (results / "6_final.sdc").write_text("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    return logs, reports, results


def run_script(work):
    return subprocess.run([sys.executable, str(SCRIPT), "--reports-only", "--work", str(work)],
                          capture_output=True, text=True, timeout=60)


def test_script_prints_figures(tmp_path):
    finished_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 3", "slack_slow_ns = 1.4960", "slack_fast_ns = 0.5679"]


@pytest.mark.parametrize("damage, message", [
    (lambda logs, reports, results: (reports / "unaref_slack.rpt").write_text("corner slow max\n"),
     "no slack lines for corner slow max"),
    (lambda logs, reports, results: (reports / "unaref_slack.rpt").unlink(), "cannot read"),
    (lambda logs, reports, results: (logs / "6_report.json").write_text("{"), "not valid JSON"),
    (lambda logs, reports, results: (results / "6_final.gds").unlink(), "was not written"),
    (lambda logs, reports, results: (results / "6_final.sdc").write_text("set_timing_derate -late 1.0500\n"),
     "lacks 'set_timing_derate -early 0.9500'"),
])
def test_script_stops_on_bad_reports(tmp_path, damage, message):
    damage(*finished_run(tmp_path))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not result.stdout


def test_no_flow_installed(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--flow-home", str(tmp_path / "orfs"),
                             "--work", str(tmp_path / "work")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no OpenROAD-flow-scripts at" in result.stderr
    assert not result.stdout


def test_deck_set_to_one_thread(tmp_path):
    deck = tmp_path / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    deck.parent.mkdir(parents=True)
    deck.write_text("verbose(true)\nthreads(4)\nsource($in_gds)\n")
    copy = flow_bench.one_thread_deck(tmp_path, tmp_path)
    assert copy.read_text() == "verbose(true)\nthreads(1)\nsource($in_gds)\n"
    assert deck.read_text() == "verbose(true)\nthreads(4)\nsource($in_gds)\n"
