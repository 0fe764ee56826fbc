#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench_times.py  Time record of each bench of a signoff run
# ------------------------------------------------------------------------------
"""Table of runs, wall-time sum and share for each bench of a signoff run.

signoff reports time only for a whole check (the seconds of spec and faults
in report.json and its log). A run folder holds the command line (run.log.cmd,
or command.log.cmd for a command bench), which signoff writes when it queues
the run, the log, which the tool creates when the run starts, and the logs and
waveforms written up to its end. A run lasts from the creation of its log to
the newest file time in its folder; where the file system keeps no creation
time, it starts at the command line. On a loaded machine a run's wall time
exceeds its core time.
"""
import argparse
import json
import os
import subprocess
import sys

STARTS = ("run.log.cmd", "command.log.cmd")
ENDS   = ("run.log", "command.log")


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def birth_time(path):
    """Creation time of a file, or None where the file system does not keep it."""
    result = subprocess.run(["stat", "-c", "%.9W", path], capture_output=True, text=True)
    try:
        value = float(result.stdout)
    except ValueError:
        return None
    return value if result.returncode == 0 and value > 0 else None


def run_seconds(folder):
    """Wall time of one run folder, from the start of its log to its newest file."""
    names = os.listdir(folder)
    starts = [name for name in STARTS if name in names]
    if len(starts) != 1:
        raise RecordError(f"{folder}: expected one of {', '.join(STARTS)}, found {len(starts)}")
    logs = [name for name in ENDS if name in names]
    if not logs:
        raise RecordError(f"{folder}: no {' or '.join(ENDS)}, so the run did not finish")
    start = birth_time(os.path.join(folder, logs[0]))
    if start is None:
        start = os.path.getmtime(os.path.join(folder, starts[0]))
    end = max(os.path.getmtime(os.path.join(folder, name)) for name in names
              if os.path.isfile(os.path.join(folder, name)))
    return end - start


def bench_runs(spec_folder):
    """Wall time of every run, by bench, under one spec folder."""
    if not os.path.isdir(spec_folder):
        raise RecordError(f"{spec_folder} is not a folder")
    runs = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        folders = sorted(os.path.join(bench_folder, name) for name in os.listdir(bench_folder)
                         if os.path.isdir(os.path.join(bench_folder, name)))
        if not folders:
            raise RecordError(f"{bench_folder} holds no run folder")
        runs[bench] = [run_seconds(folder) for folder in folders]
    return runs


def signoff_runs(out_folder):
    """Runs of the spec check and of each planted fault, as (group, bench) -> seconds."""
    spec = os.path.join(out_folder, "spec")
    if not os.path.isdir(spec):
        raise RecordError(f"{out_folder} holds no spec folder (is it a signoff run folder?)")
    runs = {("spec", bench): times for bench, times in bench_runs(spec).items()}
    faults = os.path.join(out_folder, "faults")
    if os.path.isdir(faults):
        for fault in sorted(os.listdir(faults)):
            fault_spec = os.path.join(faults, fault, "run", "spec")
            if os.path.isdir(fault_spec):
                runs.update({(f"fault {fault}", bench): times for bench, times in bench_runs(fault_spec).items()})
    if not runs:
        raise RecordError(f"{out_folder} holds no bench runs")
    return runs


def check_seconds(out_folder):
    """Seconds of each check from signoff's report.json, when there is one."""
    path = os.path.join(out_folder, "report.json")
    if not os.path.exists(path):
        return {}
    try:
        with open(path) as stream:
            checks = json.load(stream)["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items() if check.get("seconds")}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise RecordError(f"{path}: unreadable report ({error})")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def record(out_folder, runs, checks):
    total = sum(sum(times) for times in runs.values())
    if total <= 0:
        raise RecordError(f"{out_folder}: the runs add up to no time")
    ordered = sorted(runs.items(), key=lambda item: -sum(item[1]))
    lines = ["# Bench times", "",
             f"The table below gives the wall time of every bench run of the signoff run in {out_folder}, "
             "summed for each bench, from the file times of each run folder (creation of the log to its "
             "newest file). Benches of a planted fault are listed under the fault.", "",
             "| Group | Bench | Runs | Wall sum (min) | Share (%) | Mean (s) | Longest (s) |",
             "|---|---|---:|---:|---:|---:|---:|"]
    for (group, bench), times in ordered:
        lines.append(f"| {group} | {bench} | {len(times)} | {sum(times) / 60:.1f} | {100 * sum(times) / total:.1f} "
                     f"| {sum(times) / len(times):.1f} | {max(times):.1f} |")
    lines.append(f"| all | | {sum(len(times) for times in runs.values())} | {total / 60:.1f} | 100.0 | | |")
    if checks:
        lines += ["", "signoff's own time for each check is given in the next table (report.json).", "",
                  "| Check | Wall (s) |", "|---|---:|"]
        lines += [f"| {name} | {seconds:.0f} |" for name, seconds in checks.items()]
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    """Replace path only once the new text is complete."""
    partial = path + ".partial"
    with open(partial, "w") as stream:
        stream.write(text)
    os.replace(partial, path)


def main():
    parser = argparse.ArgumentParser(description="Write the per-bench time record of a signoff run.")
    parser.add_argument("folder", help="signoff output folder, for example build/signoff/unaref")
    parser.add_argument("--out", help="markdown file to write; standard output by default")
    args = parser.parse_args()
    try:
        text = record(args.folder, signoff_runs(args.folder), check_seconds(args.folder))
        if args.out:
            write_atomic(args.out, text)
        else:
            sys.stdout.write(text)
    except (RecordError, OSError) as error:
        sys.exit(f"bench_times: {error}")


if __name__ == "__main__":
    main()
