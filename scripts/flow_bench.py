#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_bench.py  Trim decoder through OpenROAD-flow-scripts
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "unaref_trimdec"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
ENDPOINTS = {f"sel[{bit}]" for bit in range(32)}
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_METRICS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                  "finish__timing__drv__max_fanout")

ENDPOINT_LINE = re.compile(r"^(\S+) \((?:output|input|internal pin)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def read_metrics(path, names):
    """Integer counts from an ORFS metrics file; every name must be there."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error.msg}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    counts = {}
    for name in names:
        if name not in metrics:
            raise FlowError(f"{path} has no {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
            raise FlowError(f"{path}: {name} is not a count: {value!r}")
        counts[name] = int(value)
    return counts


def read_drc_count(path):
    """The count of markers that the flow's KLayout DRC wrote."""
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{path} holds no marker count: {text[:40]!r}")
    return int(text)


def read_slack(text, corners=CORNERS, endpoints=ENDPOINTS):
    """Worst setup and hold slack at each corner, with every endpoint timed."""
    sections = {}
    current = None
    for line in text.splitlines():
        header = re.fullmatch(r"corner (\S+) (max|min)", line.strip())
        if header:
            current = sections.setdefault((header.group(1), header.group(2)), {})
            continue
        match = ENDPOINT_LINE.match(line.strip())
        if match:
            if current is None:
                raise FlowError("slack line before any corner heading")
            try:
                slack = float(match.group(4))
            except ValueError:
                raise FlowError(f"slack is not a number: {line.strip()!r}")
            if not math.isfinite(slack):
                raise FlowError(f"slack is not finite: {line.strip()!r}")
            current[match.group(1)] = slack

    worst = {}
    for corner in corners:
        for delay in ("max", "min"):
            found = sections.get((corner, delay))
            if found is None:
                raise FlowError(f"no {delay} section for corner {corner}")
            if not found:
                raise FlowError(f"no slack lines for corner {corner} {delay}")
            missing = sorted(endpoints - found.keys())
            if missing:
                raise FlowError(f"corner {corner} {delay}: {len(missing)} endpoints untimed, "
                                f"first {missing[0]}")
            worst[corner, delay] = min(found.values())
    return {corner: min(worst[corner, "max"], worst[corner, "min"]) for corner in corners}, worst


def check_derate(path):
    text = read_text(path)
    for line in DERATES:
        if line not in text:
            raise FlowError(f"{path} lacks '{line}'")


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run_make(flow_home, work, log, target, extra, timeout):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"UNAREF_ROOT={ROOT}"] + extra + [target]
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    with open(log, "a") as stream:
        stream.write("$ " + " ".join(command) + "\n")
        stream.flush()
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"make {target} did not finish in {timeout} s, see {log}")
    if result.returncode != 0:
        raise FlowError(f"make {target} exited {result.returncode}, see {log}")


def one_thread_deck(flow_home, work):
    """The platform's DRC deck, set to one thread, as a run-time copy."""
    deck = flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    text = read_text(deck)
    copy = work / f"{PLATFORM}_one_thread.lydrc"
    copy.write_text(re.sub(r"^(\s*)threads\(\d+\)", r"\1threads(1)", text, flags=re.M))
    return copy


def run_flow(flow_home, work, timeout):
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts at {flow_home}")
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    log.unlink(missing_ok=True)

    run_make(flow_home, work, log, "finish", [], timeout)
    deck = one_thread_deck(flow_home, work)
    run_make(flow_home, work, log, "drc", [f"KLAYOUT_DRC_FILE={deck}"], timeout)


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    if not (results / "6_final.gds").is_file():
        raise FlowError(f"{results / '6_final.gds'} was not written")
    check_derate(results / "6_final.sdc")

    route = read_metrics(logs / "5_2_route.json", ROUTE_METRICS)
    finish = read_metrics(logs / "6_report.json", FINISH_METRICS)
    drc = read_drc_count(reports / "6_drc_count.rpt")
    slack, worst = read_slack(read_text(reports / "unaref_slack.rpt"))

    parts = {
        "route_drc": route["detailedroute__route__drc_errors"],
        "antenna_nets": route["detailedroute__antenna__violating__nets"],
        "electrical": sum(finish.values()),
        "klayout_drc": drc,
    }
    return parts, slack, worst


def main():
    parser = argparse.ArgumentParser(description="Run the trim decoder through the stock flow and print "
                                                 "violations and the worst slack at each corner.")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "flow", help="flow work folder")
    parser.add_argument("--flow-home", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")))
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    parser.add_argument("--timeout", type=int, default=1200, help="limit for each make in s")
    args = parser.parse_args()

    work = args.work.resolve()
    start = time.monotonic()
    try:
        if not args.reports_only:
            run_flow(args.flow_home, work, args.timeout)
        parts, slack, worst = figures(work)
    except FlowError as error:
        sys.exit(f"flow_bench: {error}")

    for (corner, delay), value in sorted(worst.items()):
        print(f"flow_bench: {corner} {'setup' if delay == 'max' else 'hold'} slack {value:.4f} ns", file=sys.stderr)
    print(f"flow_bench: {', '.join(f'{name} {count}' for name, count in parts.items())}, "
          f"{time.monotonic() - start:.0f} s", file=sys.stderr)
    print(f"violations = {sum(parts.values())}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    main()
