#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_blocks.py  Block decks and fits for the unaref model
# ------------------------------------------------------------------------------
"""Decks that characterise the core's devices at a corner, and their fits.

Every deck includes the corner's header and copies device lines of
unaref_core from the corner's netlist, so that the model sees the drawn
devices (extracted lengths and junction areas) at the corner's models.
"""
import os
import re
import subprocess

import numpy as np

import measure
import pnp_fit

BOLTZMANN_OVER_Q = pnp_fit.BOLTZMANN_OVER_Q
KELVIN_OFFSET    = pnp_fit.KELVIN_OFFSET
TR_K             = pnp_fit.TR_K
CODES            = 32
TIMEOUT_S        = 600

# Emitter currents near the working point at 27 C, and a second pair for nf
Q1_EMITTER_A = (0.5e-6, 1.0e-6)
Q2_EMITTER_A = (62.5e-9, 125e-9)

# Forced node voltages of the resistor and leakage decks, near the working point
NODE_A_V   = 0.66
NODE_B_V   = 0.69
NODE_E2_V  = 0.61
NODE_REF_V = 0.60


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def core_body(netlist_text):
    """Device lines of the unaref_core subcircuit."""
    lines = joined_lines(netlist_text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(r"\.subckt\s+unaref_core\b", line, re.IGNORECASE)), None)
    if start is None:
        raise measure.MeasureError("the netlist holds no unaref_core subcircuit")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise measure.MeasureError("unaref_core has no .ends")
    ports = lines[start].split()[2:]
    body = [line for line in lines[start + 1:end] if line.strip() and not line.lstrip().startswith("*")]
    return ports, body


def device_model(line):
    """Kit cell of an X line: the first field that names a sky130_fd_pr cell."""
    for field in line.split()[1:]:
        if field.lower().startswith("sky130_fd_pr__"):
            return field.lower()
    return ""


def device_nets(line):
    fields = line.split()
    nets = []
    for field in fields[1:]:
        if "=" in field or field.lower().startswith("sky130_fd_pr__"):
            break
        nets.append(field)
    return nets


def split_core(netlist_text):
    """Resistors, PNPs, pfets and nfets of unaref_core, checked against the design."""
    _, body = core_body(netlist_text)
    parts = {"res": [], "pnp": [], "pfet": [], "nfet": []}
    for line in body:
        model = device_model(line)
        if "res_xhigh_po" in model:
            parts["res"].append(line)
        elif "__pnp_" in model:
            parts["pnp"].append(line)
        elif "pfet" in model:
            parts["pfet"].append(line)
        elif "nfet" in model:
            parts["nfet"].append(line)
    emitters = [device_nets(line)[2] for line in parts["pnp"] if len(device_nets(line)) >= 3]
    if emitters.count("a") != 1:
        raise measure.MeasureError(f"unaref_core has {emitters.count('a')} PNPs on node a, expected 1")
    if emitters.count("e2") < 1:
        raise measure.MeasureError("unaref_core has no PNP on node e2")
    if not parts["res"]:
        raise measure.MeasureError("unaref_core holds no res_xhigh_po")
    return parts


def q2_units(parts):
    return sum(1 for line in parts["pnp"] if device_nets(line)[2] == "e2")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def run_deck(run_dir, name, text):
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as stream:
        stream.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run_dir, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise measure.MeasureError(f"{name}: ngspice did not finish in {TIMEOUT_S} s")
    log = result.stdout + result.stderr
    with open(os.path.join(run_dir, name + ".log"), "w") as stream:
        stream.write(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise measure.MeasureError(f"{name}: ngspice failed (exit {result.returncode}), see {name}.log")
    return log


def pnp_deck(header, parts):
    model = device_model(next(line for line in parts["pnp"] if device_nets(line)[2] == "a"))
    unit = device_model(next(line for line in parts["pnp"] if device_nets(line)[2] == "e2"))
    devices = []
    for index, (cell, current) in enumerate([(model, Q1_EMITTER_A[0]), (model, Q1_EMITTER_A[1]),
                                             (unit, Q2_EMITTER_A[0]), (unit, Q2_EMITTER_A[1])]):
        devices.append(f"ie{index}  0     e{index}  dc {current:.6g}\n"
                       f"vb{index}  b{index}    0    dc 0\n"
                       f"xq{index}  0     b{index}   e{index}  {cell}")
    return f"""model pnp bench, Vbe and base current against temperature
.include {header}
{chr(10).join(devices)}
.control
set num_threads=1
set wr_singlescale
dc temp -40 125 5
wrdata pnp_block.txt v(e0) i(vb0) v(e1) i(vb1) v(e2) i(vb2) v(e3) i(vb3)
.endc
.end
"""


def read_columns(path, count):
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror}")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise measure.MeasureError(f"{path}: not a table of numbers")
    if table.ndim != 2 or table.shape[1] != count or table.shape[0] < 5 or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: expected {count} columns of finite numbers in 5 rows or more")
    return table


def fit_beta(temp_k, gain):
    """beta(T) = beta(Tr) (T/Tr)^xtb, fitted in logs."""
    slope, intercept = np.polyfit(np.log(temp_k / TR_K), np.log(gain), 1)
    return float(np.exp(intercept)), float(slope)


def fit_pnp(table):
    """Vg0, eta and Vbe(Tr) at a fixed collector current, beta(T) and nf, for Q1 and a Q2 unit.

    table: temp_c, then Vbe and base current of Q1 at two emitter currents and
    of a Q2 unit at two emitter currents."""
    temp_c = table[:, 0]
    temp_k = temp_c + KELVIN_OFFSET
    thermal = BOLTZMANN_OVER_Q * temp_k
    figures = {}
    slopes = []
    for unit, columns, currents in (("q1", (1, 3), Q1_EMITTER_A), ("q2", (5, 7), Q2_EMITTER_A)):
        collector, base, vbe = [], [], []
        for column, emitter in zip(columns, currents):
            ib = np.abs(table[:, column + 1])
            collector.append(emitter - ib)
            base.append(ib)
            vbe.append(table[:, column])
        if np.any(collector[0] <= 0) or np.any(base[0] <= 0):
            raise measure.MeasureError(f"{unit}: base current not below the emitter current")
        slopes.append((vbe[1] - vbe[0]) / (thermal * np.log(collector[1] / collector[0])))
        figures[f"{unit}_collector"] = collector[0]
        figures[f"{unit}_vbe"] = vbe[0]
        figures[f"{unit}_base"] = base[0]
    nf = float(np.mean(np.concatenate(slopes)))
    params = {"nf": nf}
    for unit in ("q1", "q2"):
        collector = figures[f"{unit}_collector"]
        reference = float(np.interp(TR_K, temp_k, collector))
        # Vbe referred to a constant collector current, then Wang and Meijer with m = 0
        constant = figures[f"{unit}_vbe"] - nf * thermal * np.log(collector / reference)
        fit = pnp_fit.fit_vbe(temp_k, constant)
        beta_tr, xtb = fit_beta(temp_k, collector / figures[f"{unit}_base"])
        params.update({f"vg0_{unit}": fit["vg0_v"], f"eta_{unit}": fit["eta"], f"vbe_tr_{unit}": fit["vbe_tr_v"],
                       f"ic_ref_{unit}": reference, f"beta_tr_{unit}": beta_tr, f"xtb_{unit}": xtb,
                       f"residual_{unit}_uv": fit["residual_max_uv"]})
    return params


def resistor_deck(header, parts):
    return f"""model resistor bench, core resistors at the working voltages
.include {header}
vvss  vss  0  dc 0
va    a    0  dc {NODE_A_V}
vb    b    0  dc {NODE_B_V}
ve2   e2   0  dc {NODE_E2_V}
vref  vref 0  dc {NODE_REF_V}
{chr(10).join(parts['res'])}
.control
set num_threads=1
op
let ia = -i(va)
let ib = -i(vb)
let ie2 = i(ve2)
let iref = -i(vref)
echo "ia = $&ia"
echo "ib = $&ib"
echo "ie2 = $&ie2"
echo "iref = $&iref"
{chr(10).join(f'let tap_v = v(t{code})' + chr(10) + f'echo "tap{code} = $&tap_v"' for code in range(1, CODES))}
.endc
.end
"""


def fit_resistors(log):
    names = ["ia", "ib", "ie2", "iref"] + [f"tap{code}" for code in range(1, CODES)]
    figures = measure.parse_figures(log, names)
    string = figures["ie2"]
    if string <= 0 or figures["ia"] <= 0 or figures["iref"] <= 0 or figures["ib"] <= string:
        raise measure.MeasureError("resistor bench: currents out of sign, a false state of the resistors")
    taps = [NODE_B_V] + [figures[f"tap{code}"] for code in range(1, CODES)]
    if any(not NODE_E2_V < later < earlier <= NODE_B_V for earlier, later in zip(taps, taps[1:])):
        raise measure.MeasureError("resistor bench: tap voltages not falling from b to e2")
    r1_low = [(tap - NODE_E2_V) / string for tap in taps]
    return {"r2a": NODE_A_V / figures["ia"], "r2b": NODE_B_V / (figures["ib"] - string),
            "r3": NODE_REF_V / figures["iref"], "r1_low": r1_low}


def leak_deck(header, parts):
    line = next((line for line in parts["nfet"] if device_nets(line)[2:3] == ["p"]), None)
    if line is None:
        raise measure.MeasureError("unaref_core has no tap switch on node p")
    fields = line.split()
    nets = device_nets(line)
    device = " ".join(["xleak", "nd", "0", "ns", "0"] + fields[1 + len(nets):])
    return f"""model leakage bench, one tap switch held off
.include {header}
vd   nd  0  dc {NODE_E2_V}
vs   ns  0  dc {NODE_E2_V}
{device}
.control
set num_threads=1
set wr_singlescale
dc temp -40 125 5
let leak = -(i(vd) + i(vs)) / 2
wrdata leak_block.txt leak
.endc
.end
"""


def fit_leak(table):
    """Junction leakage at 125 C and its activation energy, from 85 C up."""
    temp_k = table[:, 0] + KELVIN_OFFSET
    leak = table[:, 1]
    hot = temp_k >= 85 + KELVIN_OFFSET
    if np.count_nonzero(hot) < 3 or np.any(leak[hot] <= 0):
        raise measure.MeasureError("leakage bench: no positive junction leakage above 85 C")
    slope, intercept = np.polyfit(1 / temp_k[hot], np.log(leak[hot]), 1)
    at_125 = float(np.exp(intercept + slope / (125 + KELVIN_OFFSET)))
    return {"leak_a": at_125, "leak_ea": float(-slope * BOLTZMANN_OVER_Q)}


MIRROR_DRAINS = ("a", "b", "vref")


def mirror_deck(header, parts, vdd, cascode_v):
    lines = []
    for line in parts["pfet"]:
        nets = device_nets(line)
        if nets and nets[0] in MIRROR_DRAINS:
            fields = line.split()
            fields[1] = nets[0] + "_leg"
            line = " ".join(fields)
        lines.append(line)
    return f"""model mirror bench, leg currents against pg
.include {header}
vvdd  vdd      0  dc {vdd}
vpg   pg       0  dc {vdd - 0.9}
bpc   pc       0  v = v(pg) - {cascode_v}
va    a_leg    0  dc {NODE_A_V}
vb    b_leg    0  dc {NODE_B_V}
vref  vref_leg 0  dc {NODE_REF_V}
{chr(10).join(lines)}
.control
set num_threads=1
set wr_singlescale
dc vpg {vdd - 1.3} {vdd - 0.5} 2m
let ia = i(va)
let ib = i(vb)
let iout = i(vref)
wrdata mirror_block.txt ia ib iout
.endc
.end
"""


def fit_mirror(table, current_a):
    """Ratios of legs B and OUT to leg A where leg A carries current_a."""
    leg_a, leg_b, leg_out = table[:, 1], table[:, 2], table[:, 3]
    order = np.argsort(leg_a)
    if not leg_a[order][0] < current_a < leg_a[order][-1]:
        raise measure.MeasureError(f"mirror bench: leg A never carries {current_a:.3g} A")
    pg = float(np.interp(current_a, leg_a[order], table[order, 0]))
    at_b = float(np.interp(current_a, leg_a[order], leg_b[order]))
    at_out = float(np.interp(current_a, leg_a[order], leg_out[order]))
    return {"k_b": at_b / current_a, "k_out": at_out / current_a, "pg_v": pg}
