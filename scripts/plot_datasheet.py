#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py  Datasheet curves from the sign-off and model runs
# ------------------------------------------------------------------------------
import argparse
import csv
import glob
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_psrr  # noqa: E402

CORNERS      = ("tt", "ss_cold", "ff_hot")
TEMPS        = (-40, -10, 27, 50, 75, 100, 125)
ENDS         = (-40, 125)
CODES        = 32
FIGURE_SIZE  = (5, 3.2)
DPI          = 100
PD_WINDOW_S  = (380e-6, 900e-6)
YIELD_COLUMN = "vref_untrimmed_mv"
FIGURE_LINE  = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class InputError(Exception):
    """A missing or garbled input, named with its path."""


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_figures(path):
    """Figures printed as 'name = number' in a bench log, the last of each name."""
    if not path.is_file():
        raise InputError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE_LINE.match(line)
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            continue
    return figures


def read_waveform(path):
    """Time and value from a two-column ngspice wrdata file."""
    try:
        time, value = plot_psrr.read_columns(path, "time and value")
    except ValueError as error:
        raise InputError(str(error)) from None
    if np.any(np.diff(time) < 0):
        raise InputError(f"{path}: time runs backwards")
    return time, value


def read_report(folder):
    """The run's report.json, which must name unaref and carry its figures."""
    path = folder / "report.json"
    if not path.is_file():
        raise InputError(f"{path}: missing (run signoff run signoff/unaref.toml first)")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise InputError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or report.get("name") != "unaref" or not isinstance(report.get("figures"), dict):
        raise InputError(f"{path}: not a report of unaref with its figures")
    return report


def read_values(folder):
    """Rows of spec/values.csv as dictionaries."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"{path}: missing")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    needed = {"row", "where", "value", "netlist"}
    if not rows or not needed <= set(rows[0]):
        raise InputError(f"{path}: no rows with the columns {', '.join(sorted(needed))}")
    return rows


def netlist_kind(report):
    """'extracted core' when the run read a layout, else 'schematic'.

    signoff's values.csv says schematic for every row while any cell is a
    schematic, so the run's inputs are read instead."""
    inputs = report.get("inputs") or {}
    return "extracted core" if any(str(name).endswith(".gds") for name in inputs) else "schematic"


def temperature_name(temp):
    return f"vref_{'m' if temp < 0 else ''}{abs(temp)}c_mv"


def vref_against_temperature(folder):
    """Vref at each temperature of the trim bench, for each corner."""
    curves = {}
    for corner in CORNERS:
        path = folder / "spec" / "trim" / corner / "command.log"
        figures = read_figures(path)
        missing = [temperature_name(temp) for temp in TEMPS if temperature_name(temp) not in figures]
        if missing:
            raise InputError(f"{path}: no {', '.join(missing)}")
        curves[corner] = [figures[temperature_name(temp)] for temp in TEMPS]
    return curves


def vref_against_code(folder):
    """Vref at 27 C and 1.8 V for each code, from the point logs of make run.

    A point that was repeated keeps its last log, which holds the reading that
    the run used."""
    if not folder.is_dir():
        raise InputError(f"{folder}: missing (make run writes it)")
    readings = {}
    for code in range(CODES):
        logs = sorted(glob.glob(str(folder / f"main_c{code}_t27_*.log")))
        if not logs:
            continue
        figures = read_figures(Path(logs[-1]))
        if "point" not in figures:
            raise InputError(f"{logs[-1]}: no 'point = ' reading")
        readings[code] = figures["point"] * 1e3
    if len(readings) < 2:
        raise InputError(f"{folder}: fewer than two codes at 27 C (main_c<code>_t27_<n>.log)")
    codes = sorted(readings)
    return codes, [readings[code] for code in codes]


def run_folder(parent, corner, temp):
    """The one nominal run folder of a corner and temperature (no mismatch sample)."""
    pattern = str(parent / f"{corner}_temp_{temp}")
    found = [path for path in glob.glob(pattern) + glob.glob(pattern + "_vdd_*") if "_sample_" not in path]
    if len(found) != 1:
        raise InputError(f"{parent}: expected one folder {corner}_temp_{temp}[_vdd_*], found {len(found)}")
    return Path(found[0])


def waveforms(folder, bench, file_name):
    curves = {}
    for corner in CORNERS:
        for temp in ENDS:
            path = run_folder(folder / "spec" / bench, corner, temp) / file_name
            curves[(corner, temp)] = read_waveform(path)
    return curves


def psrr_curves(folder):
    curves = {}
    for corner in CORNERS:
        try:
            curves[corner] = plot_psrr.read_curve(folder / corner / "psrr_curve.txt")
        except ValueError as error:
            raise InputError(str(error)) from None
    return curves


def untrimmed_samples(path):
    """Untrimmed Vref of every sample of the model's yield run, in mV."""
    if not path.is_file():
        raise InputError(f"{path}: missing (the model's yield run writes it)")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or YIELD_COLUMN not in rows[0]:
        raise InputError(f"{path}: no column {YIELD_COLUMN}")
    values = []
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row[YIELD_COLUMN])
        except (TypeError, ValueError):
            raise InputError(f"{path}: line {number}: {YIELD_COLUMN} is not a number") from None
        if not np.isfinite(value):
            raise InputError(f"{path}: line {number}: {YIELD_COLUMN} is not finite")
        values.append(value)
    if len(values) < 2:
        raise InputError(f"{path}: fewer than two samples")
    return np.array(values)


def transistor_samples(rows):
    values = [float(row["value"]) for row in rows
              if row["row"] == "untrimmed_reach_mismatch" and row["value"] not in ("", "nan")]
    return np.array(values)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def new_axes(plt):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path


def draw_all(args, data, kind):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    args.out.mkdir(parents=True, exist_ok=True)
    written = []

    figure, axes = new_axes(plt)
    for corner, values in data["temperature"].items():
        axes.plot(TEMPS, values, marker="o", markersize=3, label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("Vref (mV)")
    axes.set_title(f"Vref after trim, transistors ({kind})", fontsize=9)
    axes.legend(fontsize=8)
    written.append(save(plt, figure, args.out / "vref_temperature.png"))

    codes, values = data["code"]
    figure, axes = new_axes(plt)
    axes.plot(codes, values, marker="o", markersize=3)
    axes.set_xlabel("trim code")
    axes.set_ylabel("Vref (mV)")
    axes.set_title("Vref at 27 C and 1.8 V, tt, transistors (make run)", fontsize=9)
    written.append(save(plt, figure, args.out / "vref_code.png"))

    figure, axes = new_axes(plt)
    for corner, (frequency, rejection) in data["psrr"].items():
        axes.semilogx(frequency, rejection, label=corner)
    axes.axhline(40, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("supply rejection, 1 pF load, transistors", fontsize=9)
    axes.legend(fontsize=8)
    written.append(save(plt, figure, args.out / "psrr.png"))

    figure, axes = new_axes(plt)
    for (corner, temp), (time, value) in data["startup"].items():
        axes.plot(time * 1e6, value * 1e3, linewidth=0.8, label=f"{corner} {temp} C")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("Vref (mV)")
    axes.set_title(f"start-up, 10 us ramp to 1.62 V at 1 us, transistors ({kind})", fontsize=9)
    axes.legend(fontsize=7)
    written.append(save(plt, figure, args.out / "startup.png"))

    figure, axes = new_axes(plt)
    for (corner, temp), (time, value) in data["release"].items():
        kept = (time >= PD_WINDOW_S[0]) & (time <= PD_WINDOW_S[1])
        axes.plot(time[kept] * 1e6, value[kept] * 1e3, linewidth=0.8, label=f"{corner} {temp} C")
    axes.axvspan(400, 500, color="grey", alpha=0.15, linewidth=0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("Vref (mV)")
    axes.set_title(f"pd high from 400 to 500 us, transistors ({kind})", fontsize=9)
    axes.legend(fontsize=7)
    written.append(save(plt, figure, args.out / "pd_release.png"))

    figure, axes = new_axes(plt)
    model = data["model_samples"]
    bins = np.linspace(min(model.min(), 600 - 46), max(model.max(), 600 + 46), 40)
    axes.hist(model, bins=bins, density=True, alpha=0.6, label=f"model, {len(model)} samples")
    transistors = data["transistor_samples"]
    if len(transistors):
        axes.hist(transistors, bins=bins, density=True, histtype="step", linewidth=1.2,
                  label=f"transistors, {len(transistors)} samples")
    for edge in (600 - 46, 600 + 46):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Vref at code 16, 27 C, 1.8 V (mV)")
    axes.set_ylabel("density (1/mV)")
    axes.set_title("untrimmed spread against the trim reach", fontsize=9)
    axes.legend(fontsize=7)
    written.append(save(plt, figure, args.out / "untrimmed_spread.png"))
    return written


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves of unaref as small PNG files.")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/unaref"),
                        help="folder of a signoff run of signoff/unaref.toml")
    parser.add_argument("--psrr", type=Path, default=Path("build/psrr_ac/spec/psrr_ac"),
                        help="psrr_ac run folder with one folder per corner (make psrr-plot)")
    parser.add_argument("--main-run", type=Path, default=Path("build/run/tt"),
                        help="folder of make run, with every code at 27 C")
    parser.add_argument("--yield-run", type=Path, required=True,
                        help="CSV of the model's yield run, one sample a row, with a vref_untrimmed_mv column")
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    args = parser.parse_args()

    try:
        report = read_report(args.signoff)
        rows = read_values(args.signoff)
        data = {
            "temperature": vref_against_temperature(args.signoff),
            "code": vref_against_code(args.main_run),
            "psrr": psrr_curves(args.psrr),
            "startup": waveforms(args.signoff, "startup", "startup_vref.txt"),
            "release": waveforms(args.signoff, "supply", "supply_vref.txt"),
            "model_samples": untrimmed_samples(args.yield_run),
            "transistor_samples": transistor_samples(rows),
        }
    except InputError as error:
        sys.exit(f"plot_datasheet: {error}")

    for path in draw_all(args, data, netlist_kind(report)):
        print(path)


if __name__ == "__main__":
    main()
