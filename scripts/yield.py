#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# yield.py  Trim-coverage yield over mismatch from the model
# ------------------------------------------------------------------------------
"""Draw mismatch samples of the model's parameters, trim each, and count.

The nominal parameters come from a model bench run (model_params.json). Each
sample draws the kit's device mismatch as the error budget states it, is
trimmed at 27 C and 1.8 V to the code nearest 600 mV with the numpy twin of
the model, and is then judged on 600 +- 3 mV from 1.62 to 1.98 V at 27 C and
on the box-method TC from -40 to 125 C, as ngspice simulates the resistors
and with the kit's tc1 and tc2. Optionally the per-sample figures of a trim
bench mismatch run are read for comparison.
"""
import argparse
import glob
import json
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_core  # noqa: E402
import model_twin  # noqa: E402

# ------------------------------------------------------------------------------
# Kit mismatch (error budget, sections 2 and 4)
# ------------------------------------------------------------------------------
RES_MATCH_PCT_UM  = 4.64      # res_xhigh_po, % um over sqrt(W L)
PFET_LVT_VT_MV_UM = 10.89     # pfet_01v8_lvt threshold, mV um over sqrt(W L)
PNP_IS_SIGMA      = 0.0022    # W3p40, 0.13 x 1.662 %
PNP_BF_SIGMA      = 0.025     # W3p40, 0.45 x 5.537 %
PNP_XTI           = 5.0       # xti = 5 (1 + mm_is), same draw as Is
MIRROR_GM_OVER_I  = 4.5       # /V, mirror main device at 1.14 uA
MIRROR_AREA_UM2   = 320.0     # 2 x 2 of 4/20 for each leg
PAIR_AREA_UM2     = 1440.0    # 180/8 for each input device
SINKS_AT_INPUT_V  = 0.33e-3   # fold sinks referred to the input, both
LOADS_AT_INPUT_V  = 0.43e-3   # load mirror referred to the input, both
OFFSET_DRIFT_V    = 0.13e-3   # RMS change of the offset from -40 to 125 C

TARGET_V   = 0.600
WINDOW_V   = 0.003
REACH_V    = (0.554, 0.646)
SUPPLIES_V = (1.62, 1.8, 1.98)
TEMPS      = tuple(range(-40, 126, 5))
TC_LIMITS  = (100.0, 40.0)
TC1_BASE   = -1.47e-3
TC1_PER_RS = -5e-7
TC2        = 2.7e-6
SHEET_OHM  = 2000.0
CHUNK      = 25000


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_params(path):
    try:
        with open(path) as stream:
            document = json.load(stream)
    except FileNotFoundError:
        raise InputError(f"{path}: no such file (make {path} runs the model bench at tt)")
    except (OSError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: not a model parameter file: {error}")
    if not isinstance(document, dict):
        raise InputError(f"{path}: not a model parameter file")
    missing = [name for name in model_twin.SCALARS + ("r1_low",) if name not in document]
    if missing:
        raise InputError(f"{path}: missing " + ", ".join(missing))
    params = {}
    for name in model_twin.SCALARS:
        value = document[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{path}: {name} is not a finite number")
        params[name] = float(value)
    r1_low = document["r1_low"]
    if (not isinstance(r1_low, list) or len(r1_low) != model_twin.CODES
            or not all(isinstance(value, (int, float)) and value > 0 for value in r1_low)
            or any(later >= earlier for earlier, later in zip(r1_low, r1_low[1:]))):
        raise InputError(f"{path}: r1_low must be {model_twin.CODES} positive values falling with the code")
    if document.get("corner", "tt") != "tt":
        raise InputError(f"{path}: parameters of corner {document.get('corner')}, the yield is run at tt")
    return params, np.array(r1_low, dtype=float)


FIGURE = re.compile(r"^\s*(vref_untrimmed_mv|tc_ppm|tc_silicon_ppm|code)\s*=\s*(\S+)\s*$")


def read_transistor_samples(folder):
    """Per-sample figures of a trim bench mismatch run, from each sample's command.log."""
    logs = sorted(glob.glob(os.path.join(folder, "*sample*", "command.log")))
    if not logs:
        raise InputError(f"{folder}: no */command.log of mismatch samples")
    samples = []
    for path in logs:
        with open(path) as stream:
            found = {}
            for line in stream:
                match = FIGURE.match(line)
                if match:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise InputError(f"{path}: garbled line {line.strip()!r}")
        if {"vref_untrimmed_mv", "tc_ppm", "tc_silicon_ppm"} <= set(found):
            samples.append(found)
    if len(samples) < 3:
        raise InputError(f"{folder}: {len(samples)} samples with figures, at least 3 are needed")
    return samples, len(logs)


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------
def segment_sigmas():
    """Relative sigma of each resistor chain and of each R1 segment, from the drawn geometry."""
    sigma = {}
    chains = {"r2a": [], "r2b": [], "r3": []}
    string = {}
    for device in gen_core.devices():
        if device.kind != "res":
            continue
        one = RES_MATCH_PCT_UM / 100 / math.sqrt(device.width * device.length)
        if device.group in chains:
            chains[device.group].append(one)
        elif device.name == "R1B":
            string[model_twin.CODES - 1] = one
        elif device.group == "r1":
            string[device.extra["code"]] = one
    for name, values in chains.items():
        sigma[name] = math.sqrt(sum(value ** 2 for value in values)) / len(values)
    if sorted(string) != list(range(model_twin.CODES)):
        raise InputError("gen_core gives an R1 string that is not 31 segments and R1B")
    sigma["r1"] = np.array([string[index] for index in range(model_twin.CODES)])
    return sigma


def offset_sigma():
    pair = PFET_LVT_VT_MV_UM * 1e-3 / math.sqrt(PAIR_AREA_UM2) * math.sqrt(2)
    return math.sqrt(pair ** 2 + SINKS_AT_INPUT_V ** 2 + LOADS_AT_INPUT_V ** 2)


def draw(params, r1_low, count, rng, sigma):
    """count samples of every parameter of the twin; R1 below each tap as an array."""
    vt = model_twin.BOLTZMANN_OVER_Q * model_twin.TR_K
    sample = {name: np.full(count, value) for name, value in params.items()}
    for name in ("r2a", "r2b", "r3"):
        sample[name] = params[name] * (1 + sigma[name] * rng.standard_normal(count))

    # R1 segments, code 0 at the top; the last is R1B
    segments = np.append(r1_low[:-1] - r1_low[1:], r1_low[-1])
    drawn = segments * (1 + sigma["r1"] * rng.standard_normal((count, model_twin.CODES)))
    table = np.cumsum(drawn[:, ::-1], axis=1)[:, ::-1]

    # PNPs: Q1 alone, Q2 the mean of eight units
    for unit, devices in (("q1", 1), ("q2", model_twin.Q2_UNITS)):
        is_draw = rng.standard_normal((count, devices)).mean(axis=1) * PNP_IS_SIGMA
        sample[f"vbe_tr_{unit}"] = params[f"vbe_tr_{unit}"] - vt * np.log1p(is_draw)
        sample[f"eta_{unit}"] = params[f"eta_{unit}"] + PNP_XTI * is_draw
        sample[f"beta_tr_{unit}"] = params[f"beta_tr_{unit}"] * (
            1 + PNP_BF_SIGMA * rng.standard_normal((count, devices)).mean(axis=1))

    # mirror legs and amplifier
    leg = MIRROR_GM_OVER_I * PFET_LVT_VT_MV_UM * 1e-3 / math.sqrt(MIRROR_AREA_UM2)
    legs = 1 + leg * rng.standard_normal((count, 3))
    sample["k_b"] = params["k_b"] * legs[:, 1] / legs[:, 0]
    sample["k_out"] = params["k_out"] * legs[:, 2] / legs[:, 0]
    sample["vos"] = params["vos"] + offset_sigma() * rng.standard_normal(count)
    sample["vos_tc"] = params["vos_tc"] + OFFSET_DRIFT_V / 165.0 * rng.standard_normal(count)
    return sample, table


# ------------------------------------------------------------------------------
# Trim and figures
# ------------------------------------------------------------------------------
def evaluate(sample, table):
    """Untrimmed output, code, trimmed outputs and TCs of every sample."""
    count = table.shape[0]
    by_code = np.stack([model_twin.solve(sample, table, code, 27.0) for code in range(model_twin.CODES)], axis=1)
    code = np.argmin(np.abs(by_code - TARGET_V), axis=1)
    trimmed = by_code[np.arange(count), code]
    supplies = np.stack([trimmed + model_twin.line_term(sample, vdd) for vdd in SUPPLIES_V], axis=1)
    figures = {"untrimmed": by_code[:, 16], "code": code, "supplies": supplies}
    silicon = dict(sample, tc1=np.full(count, TC1_BASE + TC1_PER_RS * SHEET_OHM), tc2=np.full(count, TC2))
    for name, params in (("tc_kit", sample), ("tc_silicon", silicon)):
        sweep = np.stack([model_twin.solve(params, table, code, temp) for temp in TEMPS])
        nominal = model_twin.solve(params, table, code, 27.0)
        figures[name] = model_twin.box_tc_ppm(TEMPS, sweep, nominal)
    return figures


def run(params, r1_low, count, seed):
    rng = np.random.default_rng(seed)
    sigma = segment_sigmas()
    parts = []
    for start in range(0, count, CHUNK):
        sample, table = draw(params, r1_low, min(CHUNK, count - start), rng, sigma)
        parts.append(evaluate(sample, table))
    return {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}


def summary(figures):
    inside = np.all(np.abs(figures["supplies"] - TARGET_V) <= WINDOW_V, axis=1)
    reach = (figures["untrimmed"] >= REACH_V[0]) & (figures["untrimmed"] <= REACH_V[1])
    result = {"samples": int(inside.size), "accuracy": float(inside.mean()), "reach": float(reach.mean())}
    for name in ("tc_kit", "tc_silicon"):
        for limit in TC_LIMITS:
            result[f"{name}_{limit:g}"] = float((figures[name] <= limit).mean())
            result[f"{name}_{limit:g}_and_accuracy"] = float(((figures[name] <= limit) & inside).mean())
    for name in ("untrimmed", "tc_kit", "tc_silicon"):
        values = figures[name] * (1e3 if name == "untrimmed" else 1)
        result[f"{name}_mean"] = float(values.mean())
        result[f"{name}_sigma"] = float(values.std(ddof=1))
        result[f"{name}_min"] = float(values.min())
        result[f"{name}_max"] = float(values.max())
    result["code_min"] = int(figures["code"].min())
    result["code_max"] = int(figures["code"].max())
    result["at_end_code"] = float(((figures["code"] == 0) | (figures["code"] == model_twin.CODES - 1)).mean())
    return result


def report(result, transistors=None, count_logs=0):
    lines = [f"samples = {result['samples']}",
             f"accuracy_fraction = {result['accuracy']:.5f}",
             f"reach_fraction = {result['reach']:.5f}",
             f"end_code_fraction = {result['at_end_code']:.5f}",
             f"code_range = {result['code_min']} {result['code_max']}"]
    for name in ("tc_kit", "tc_silicon"):
        for limit in TC_LIMITS:
            lines.append(f"{name}_{limit:g}_fraction = {result[f'{name}_{limit:g}']:.5f}")
            lines.append(f"{name}_{limit:g}_and_accuracy_fraction = {result[f'{name}_{limit:g}_and_accuracy']:.5f}")
    for name, unit in (("untrimmed", "mv"), ("tc_kit", "ppm"), ("tc_silicon", "ppm")):
        for statistic in ("mean", "sigma", "min", "max"):
            lines.append(f"{name}_{statistic}_{unit} = {result[f'{name}_{statistic}']:.3f}")
    if transistors:
        for key, name in (("vref_untrimmed_mv", "untrimmed"), ("tc_ppm", "tc_kit"),
                          ("tc_silicon_ppm", "tc_silicon")):
            values = np.array([sample[key] for sample in transistors])
            lines.append(f"transistor_{name}_mean = {values.mean():.3f}")
            lines.append(f"transistor_{name}_sigma = {values.std(ddof=1):.3f}")
            lines.append(f"transistor_{name}_range = {values.min():.3f} {values.max():.3f}")
        lines.append(f"transistor_samples = {len(transistors)} of {count_logs}")
    return "\n".join(lines) + "\n"


def write_csv(path, figures):
    """One row for each sample, written beside the report for the datasheet plots."""
    columns = np.column_stack([figures["untrimmed"] * 1e3, figures["code"], figures["tc_kit"], figures["tc_silicon"]])
    np.savetxt(path, columns, fmt=["%.4f", "%d", "%.3f", "%.3f"], delimiter=",",
               header="vref_untrimmed_mv,code,tc_ppm,tc_silicon_ppm", comments="")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="model_params.json of a model bench run at tt")
    parser.add_argument("--samples", type=int, default=100000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--transistors", metavar="FOLDER", help="trim bench run folder with sample logs")
    parser.add_argument("--out", metavar="PATH", help="also write the report here")
    parser.add_argument("--csv", metavar="PATH", help="write every sample's figures here")
    options = parser.parse_args(argv)
    if options.samples < 1:
        parser.error("--samples must be positive")

    try:
        params, r1_low = read_params(options.params)
        transistors, count_logs = (read_transistor_samples(options.transistors) if options.transistors
                                   else (None, 0))
        figures = run(params, r1_low, options.samples, options.seed)
        result = summary(figures)
    except InputError as error:
        print(f"yield: error: {error}", file=sys.stderr)
        return 1
    text = report(result, transistors, count_logs)
    sys.stdout.write(text)
    if options.out:
        with open(options.out, "w") as stream:
            stream.write(text)
    if options.csv:
        write_csv(options.csv, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
