#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw_record.py  Sample rows of one bench over a signoff sim draw
# ------------------------------------------------------------------------------
"""Judge the sample rows of a command bench from the run folders of a draw.

signoff sim prints a sample row as not measured once any sample gave no value,
so this reads every sample's own figures from its command.log, holds each to
the row's limits from the configuration, and writes a Markdown record with
the worst sample, the samples outside the limits and those with no figure.
"""
import argparse
import glob
import math
import os
import re
import sys

try:
    import tomllib
except ModuleNotFoundError:  # Python before 3.11
    import tomli as tomllib

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class RecordError(Exception):
    pass


def sample_rows(config_path, bench):
    """The [[spec]] rows with samples whose figure is bench.NAME, with includes."""
    rows, seen = [], set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"cannot read {path}: {error}")
        if "include" in data:
            read(data["include"])
        for row in data.get("spec", []):
            if row.get("samples") and row.get("figure", "").startswith(bench + ".") and not row.get("stretch"):
                rows.append(row)

    read(config_path)
    if not rows:
        raise RecordError(f"{config_path} has no sample rows on bench {bench}")
    return rows


def sample_figures(text):
    """Every value printed as 'name = number', in order, by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RecordError(f"{match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise RecordError(f"{match.group(1)} is not finite: {match.group(2)}")
            found.setdefault(match.group(1), []).append(value)
    return found


def read_samples(out_dir, bench, corner):
    """(sample number, figures or None, reason) for each sample folder."""
    folders = sorted(glob.glob(os.path.join(out_dir, "spec", bench, f"{corner}_sample_*")))
    if not folders:
        raise RecordError(f"no sample folders of {bench} at {corner} under {out_dir}")
    samples = []
    for folder in folders:
        number = int(SAMPLE.search(folder).group(1))
        path = os.path.join(folder, "command.log")
        try:
            with open(path) as stream:
                text = stream.read()
        except OSError:
            samples.append((number, None, "no command.log"))
            continue
        errors = [line.strip() for line in text.splitlines() if line.startswith((f"{bench}_bench:", "Traceback"))]
        figures = sample_figures(text)
        if errors or not figures:
            samples.append((number, None, errors[-1] if errors else "no figure printed"))
        else:
            samples.append((number, figures, ""))
    return samples


def judge(row, samples):
    """Worst value, its sample, the samples outside the limits and those without the figure."""
    name = row["figure"].split(".", 1)[1]
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    worst, where, outside, missing = None, None, [], []
    for number, figures, _ in samples:
        values = (figures or {}).get(name)
        if not values:
            missing.append(number)
            continue
        for value in values:
            excess = max(low - value, value - high, 0.0)
            badness = excess if excess > 0 else -min(value - low, high - value)
            if worst is None or badness > worst[0]:
                worst, where = (badness, value), number
        if any(not low <= value <= high for value in values):
            outside.append(number)
    return {"worst": None if worst is None else worst[1], "where": where, "outside": outside, "missing": missing}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def record(rows, samples, heading):
    lines = [heading, "", "The rows over the samples are judged below. A row is met only when every sample gave",
             "its figure and every figure lies within the limits.", "",
             "| Row | Limit | Worst | Sample | Outside | No figure | Status |", "|---|---|---:|---:|---:|---:|---|"]
    verdicts = []
    for row in rows:
        result = judge(row, samples)
        met = not result["outside"] and not result["missing"]
        verdicts.append((row["name"], met))
        worst = "" if result["worst"] is None else f"{result['worst']:.3f} {row.get('unit', '')}".strip()
        lines.append(f"| {row['name']} | {limit_text(row)} | {worst} | {result['where'] or ''} | "
                     f"{len(result['outside'])} | {len(result['missing'])} | {'met' if met else 'missed'} |")
    names = ["code"] + list(dict.fromkeys(row["figure"].split(".", 1)[1] for row in rows))
    lines += ["", f"The figures of each of the {len(samples)} samples are listed below.", "",
              "| Sample | " + " | ".join(names) + " | Reason for no figure |",
              "|---:|" + "---:|" * len(names) + "---|"]
    for number, figures, reason in samples:
        cells = [" / ".join(f"{v:g}" for v in (figures or {}).get(name, [])) for name in names]
        lines.append(f"| {number} | " + " | ".join(cells) + f" | {reason} |")
    return "\n".join(lines) + "\n", verdicts


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out_dir", help="the --out folder of signoff sim")
    parser.add_argument("--config", default="signoff/unaref.toml")
    parser.add_argument("--bench", default="trim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--heading", default="## Rows over the draw")
    args = parser.parse_args()
    try:
        rows = sample_rows(args.config, args.bench)
        samples = read_samples(args.out_dir, args.bench, args.corner)
        text, verdicts = record(rows, samples, args.heading)
    except RecordError as error:
        sys.exit(f"draw_record: {error}")
    sys.stdout.write(text)
    for name, met in verdicts:
        print(f"draw_record: {name} {'met' if met else 'missed'}", file=sys.stderr)


if __name__ == "__main__":
    main()
