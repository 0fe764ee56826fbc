#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pnp_fit.py  Bandgap voltage and eta from Vbe(T)
# ------------------------------------------------------------------------------
"""Fit Vg0 and eta to Vbe(T) of both core PNP densities.

The model is Vbe(T) = Vg0 (1 - T/Tr) + Vbe(Tr) T/Tr - (eta - m) (kT/q) ln(T/Tr)
(Wang and Meijer, Sensors and Actuators A, 2000, section 3.1), fitted by linear
least squares with Vbe(Tr) as a third free coefficient and m = 0, because the
bench holds the emitter current constant.
"""

import argparse
import json
import math
import os
import sys
import tempfile

import numpy as np

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19   # V/K
KELVIN_OFFSET    = 273.15
TR_K             = 300.15                           # fit reference, 27 C
T0_K             = 315.65                           # mid-range of -40 to 125 C
VREF_V           = 0.600
MIN_POINTS       = 5
COLUMNS          = ("q1", "q2")


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def read_table(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise TableError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read: {error}")

    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith(("#", "*")):
            continue
        fields = text.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 3 or not all(math.isfinite(v) for v in values):
            raise TableError(f"{path}:{number}: expected three numbers "
                             f"(temp_c vbe_q1_v vbe_q2_v), got {text!r}")
        rows.append(values)

    if not rows:
        raise TableError(f"{path}: table is empty")
    table = np.array(rows)
    temp_c = table[:, 0]
    if len(temp_c) < MIN_POINTS:
        raise TableError(f"{path}: {len(temp_c)} temperatures, "
                         f"at least {MIN_POINTS} are needed")
    step = np.diff(temp_c)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise TableError(f"{path}: temperatures are not strictly monotonic")
    if temp_c.min() + KELVIN_OFFSET <= 0:
        raise TableError(f"{path}: temperature below absolute zero")
    return table


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def model_matrix(temp_k, tr_k=TR_K, m=0.0):
    """Columns for Vg0, Vbe(Tr) and eta, with the (-m) part moved to a constant."""
    ratio = temp_k / tr_k
    thermal = BOLTZMANN_OVER_Q * temp_k * np.log(ratio)
    return np.column_stack([1 - ratio, ratio, -thermal]), m * thermal


def fit_vbe(temp_k, vbe_v, tr_k=TR_K, m=0.0):
    matrix, offset = model_matrix(temp_k, tr_k, m)
    coefficients, *_ = np.linalg.lstsq(matrix, vbe_v - offset, rcond=None)
    vg0, vbe_tr, eta = (float(c) for c in coefficients)
    residual = vbe_v - offset - matrix @ coefficients
    return {"vg0_v": vg0, "vbe_tr_v": vbe_tr, "eta": eta,
            "residual_max_uv": float(np.max(np.abs(residual)) * 1e6)}


def flat_sum(vg0, eta, t0_k=T0_K, m=1.0):
    # S = Vbe + K VT gives S - T dS/dT = Vg0 + (eta - m) kT/q, so S equals that where dS/dT = 0.
    return vg0 + (eta - m) * BOLTZMANN_OVER_Q * t0_k


def analyse(table):
    temp_k = table[:, 0] + KELVIN_OFFSET
    figures = {}
    for index, name in enumerate(COLUMNS, start=1):
        fit = fit_vbe(temp_k, table[:, index])
        figures[f"vg0_{name}_v"] = fit["vg0_v"]
        figures[f"eta_{name}"] = fit["eta"]
        figures[f"vbe_tr_{name}_v"] = fit["vbe_tr_v"]
        figures[f"residual_max_{name}_uv"] = fit["residual_max_uv"]
    vbg_flat = flat_sum(figures["vg0_q1_v"], figures["eta_q1"])
    figures["vbg_flat_v"] = vbg_flat
    figures["r3_over_r2"] = VREF_V / vbg_flat
    return figures


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

FORMATS = {
    "vg0_q1_v": "{:.5f}", "eta_q1": "{:.4f}", "vbe_tr_q1_v": "{:.5f}",
    "residual_max_q1_uv": "{:.2f}",
    "vg0_q2_v": "{:.5f}", "eta_q2": "{:.4f}", "vbe_tr_q2_v": "{:.5f}",
    "residual_max_q2_uv": "{:.2f}",
    "vbg_flat_v": "{:.5f}", "r3_over_r2": "{:.5f}",
}


def write_json(path, document):
    # Write beside the target and rename, to avoid a partial file on a failed run.
    folder = os.path.dirname(os.path.abspath(path))
    handle, scratch = tempfile.mkstemp(dir=folder, prefix=".pnp_fit.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(document, stream, indent=2)
            stream.write("\n")
        os.replace(scratch, path)
    except BaseException:
        if os.path.exists(scratch):
            os.unlink(scratch)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="temp_c vbe_q1_v vbe_q2_v, from benches/pnp.sp")
    parser.add_argument("--json", metavar="PATH", help="write the figures here")
    options = parser.parse_args(argv)

    try:
        table = read_table(options.table)
    except TableError as error:
        print(f"pnp_fit: error: {error}", file=sys.stderr)
        return 1

    figures = analyse(table)
    for name, value in figures.items():
        print(f"{name} = {FORMATS[name].format(value)}")

    if options.json:
        document = dict(figures)
        document["inputs"] = {
            "table": options.table,
            "tr_k": TR_K,
            "t0_k": T0_K,
            "m_fit": 0,
            "m_design": 1,
            "vref_v": VREF_V,
            "vbe_tr": "fitted coefficient",
            "temp_c": table[:, 0].tolist(),
            "vbe_q1_v": table[:, 1].tolist(),
            "vbe_q2_v": table[:, 2].tolist(),
        }
        try:
            write_json(options.json, document)
        except OSError as error:
            print(f"pnp_fit: error: cannot write {options.json}: {error}",
                  file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
