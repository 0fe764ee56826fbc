#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# contributions.py  Tilt after trim of each mismatch term
# ------------------------------------------------------------------------------
"""Signoff command bench: the TC after trim that each device's mismatch gives.

The part is started at code 16 and the corner's supply at -40, 27 and 125 C,
once as drawn, once at code 17 (the direction of the trim), and once for each
mismatch term moved by three sigma of the kit's matching: a source in series
with a MOSFET gate for its threshold, the length of a resistor string for its
sheet, and the Is or beta term of a PNP. A trim that is PTAT in shape is fitted
to each change at 27 C, and what is left from -40 to 125 C is the tilt that the
term gives after trim. It is printed in ppm/C for one sigma, with the groups of
matched devices added in quadrature. Run it on the schematic netlist
(signoff sim --schematic), whose device names the groups match. With
--record LOG it prints the tables of a finished run from its log instead.
"""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import trim_bench  # noqa: E402

TEMPS      = (-40, 27, 125)
CODE       = 16
SIGMAS     = 3.0
QUIET_MV   = 0.01
QUIET_SPAN = "40u"
LATEST     = "700u"
TARGET_V   = 0.600

# Threshold matching (V um) and other matching constants of the kit
VT_MATCH = {"sky130_fd_pr__pfet_01v8_lvt": 10.89e-3, "sky130_fd_pr__pfet_01v8": 5.856e-3,
            "sky130_fd_pr__pfet_01v8_hvt": 5.5e-3, "sky130_fd_pr__nfet_01v8": 3.356e-3,
            "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3}
RES_MATCH = 4.64e-2
PNP_IS    = 0.13 * 1.662e-2
PNP_BF    = 0.45 * 5.537e-2

# Groups of matched devices: (label, cell, kind, instance pattern)
GROUPS = [
    ("amplifier input pair",     "unaref_amp",  "mos", r"XM[12]"),
    ("amplifier fold cascodes",  "unaref_amp",  "mos", r"XMC[12]"),
    ("amplifier fold sinks",     "unaref_amp",  "mos", r"XMS[12][A-Z]"),
    ("amplifier loads",          "unaref_amp",  "mos", r"XMP[12][A-Z]"),
    ("amplifier load cascodes",  "unaref_amp",  "mos", r"XMPC[12]"),
    ("amplifier load resistors", "unaref_amp",  "res", r"XRL[12][A-C]"),
    ("mirror leg A",             "unaref_core", "mos", r"XMMA\d+"),
    ("mirror leg B",             "unaref_core", "mos", r"XMMB\d+"),
    ("mirror leg OUT",           "unaref_core", "mos", r"XMMO\d+"),
    ("mirror cascodes",          "unaref_core", "mos", r"XMC[ABO]\d+"),
    ("R2a",                      "unaref_core", "string", r"XR2A_\d+"),
    ("R2b",                      "unaref_core", "string", r"XR2B_\d+"),
    ("R3",                       "unaref_core", "string", r"XR3_\d+"),
    ("Q1 Is and XTI",            "unaref_core", "pnp_is", r"XQ1"),
    ("Q1 beta",                  "unaref_core", "pnp_bf", r"XQ1"),
    ("Q2 Is and XTI",            "unaref_core", "pnp_is", r"XQ2[a-h]"),
    ("Q2 beta",                  "unaref_core", "pnp_bf", r"XQ2[a-h]"),
]
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*", re.IGNORECASE)
PNP_CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def logical_lines(text):
    """Netlist lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instances(lines, cell, pattern):
    """Indices of the instances of cell whose names match pattern whole."""
    found, inside = [], None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = fields[1] if len(fields) > 1 else None
        elif word == ".ends":
            inside = None
        elif inside == cell and re.fullmatch(pattern, fields[0], re.IGNORECASE):
            found.append(index)
    return found


def parameter(line, name):
    match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", line, re.IGNORECASE)
    if not match:
        raise measure.MeasureError(f"no {name}= in: {line.strip()}")
    return float(match.group(1))


def mos_sigma(line):
    """Threshold sigma in volts of one MOSFET instance line."""
    model = MOSFET.search(line)
    if not model or model.group(0).lower() not in VT_MATCH:
        raise measure.MeasureError(f"no MOSFET model with a matching constant in: {line.strip()}")
    width, length = parameter(line, "w"), parameter(line, "l")
    mult = parameter(line, "mult") if re.search(r"\bmult\s*=", line, re.IGNORECASE) else 1.0
    return VT_MATCH[model.group(0).lower()] / math.sqrt(width * length * mult)


def with_gate_shift(lines, index, shift):
    """The gate of one MOSFET moved by shift through a series source."""
    fields = lines[index].split()
    if len(fields) < 6:
        raise measure.MeasureError(f"MOSFET line too short: {lines[index].strip()}")
    node = f"shifted_{fields[0].lower()}"
    out = list(lines)
    out[index] = " ".join([fields[0], fields[1], node] + fields[3:])
    out.insert(index + 1, f"vshift_{fields[0].lower()} {node} {fields[2]} dc {shift:.6g}")
    return out


def resistor_width(line):
    match = re.search(r"res_xhigh_po_(\d)p(\d\d)", line)
    if not match:
        raise measure.MeasureError(f"no res_xhigh_po of a kit width in: {line.strip()}")
    return float(f"{match.group(1)}.{match.group(2)}")


def string_sigma(lines, indices):
    """Relative sigma of the sum of a resistor string."""
    sigmas = [RES_MATCH / math.sqrt(resistor_width(lines[i]) * parameter(lines[i], "l")) for i in indices]
    return math.sqrt(sum(s * s for s in sigmas)) / len(sigmas)


def with_resistors_scaled(lines, indices, factor):
    """Resistor bodies scaled by factor through their drawn length."""
    out = list(lines)
    for i in indices:
        length = parameter(out[i], "l")
        new = trim_bench.LENGTH_CUT + (length - trim_bench.LENGTH_CUT) * factor
        out[i] = re.sub(r"\bl\s*=\s*[-+0-9.eE]+", f"l={new:.6g}", out[i], count=1, flags=re.IGNORECASE)
    return out


def pnp_copy(models_text, is_shift, beta_shift):
    """The kit's W3p40L3p40 subcircuit as pnp_shifted, with fixed mismatch terms."""
    match = re.search(rf"\.subckt\s+{PNP_CELL}\b.*?\.ends\s+{PNP_CELL}", models_text, re.S | re.IGNORECASE)
    if not match:
        raise measure.MeasureError(f"{PNP_CELL} not found in the kit's bipolar models")
    body = match.group(0).replace(PNP_CELL, "pnp_shifted")
    body = re.sub(r"sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model", "pnp_shifted_model", body)
    body, count_is = re.subn(r"\+\s*mm_is\s*=\s*\{.*\}", f"+ mm_is = {is_shift:.6g}", body)
    body, count_bf = re.subn(r"\+\s*mm_bf\s*=\s*\{.*\}", f"+ mm_bf = {beta_shift:.6g}", body)
    if count_is != 1 or count_bf != 1:
        raise measure.MeasureError(f"{PNP_CELL}: mismatch terms mm_is and mm_bf not found once each")
    return body.splitlines()


def with_pnp_shift(lines, indices, models_text, is_shift, beta_shift):
    out = list(lines)
    for i in indices:
        if PNP_CELL.lower() not in out[i].lower():
            raise measure.MeasureError(f"not a {PNP_CELL}: {out[i].strip()}")
        out[i] = re.sub(PNP_CELL, "pnp_shifted", out[i], flags=re.IGNORECASE)
    return pnp_copy(models_text, is_shift, beta_shift) + out


def terms(lines, models_text):
    """(group, name, sigma text, netlist lines, sigmas moved) for every term."""
    found = []
    for label, cell, kind, pattern in GROUPS:
        indices = instances(lines, cell, pattern)
        if kind == "mos":
            for i in indices:
                sigma = mos_sigma(lines[i])
                shift = SIGMAS * sigma * (1 if "pfet" in lines[i].lower() else -1)
                found.append((label, lines[i].split()[0], f"{sigma * 1e3:.3f} mV", with_gate_shift(lines, i, shift), SIGMAS))
        elif kind in ("res", "string") and indices:
            groups = [[i] for i in indices] if kind == "res" else [indices]
            for group in groups:
                sigma = string_sigma(lines, group)
                name = lines[group[0]].split()[0] if kind == "res" else label
                found.append((label, name, f"{sigma * 100:.3f} %", with_resistors_scaled(lines, group, 1 + SIGMAS * sigma), SIGMAS))
        elif kind.startswith("pnp") and indices:
            per_device = PNP_IS if kind == "pnp_is" else PNP_BF
            shifts = (SIGMAS * per_device, 0.0) if kind == "pnp_is" else (0.0, SIGMAS * per_device)
            # every unit moved by one device sigma: the group's own sigma is that over root n
            moved = SIGMAS * math.sqrt(len(indices))
            found.append((label, label, f"{per_device * 100 / math.sqrt(len(indices)):.3f} %",
                          with_pnp_shift(lines, indices, models_text, *shifts), moved))
    return found


# ------------------------------------------------------------------------------
# Tilt after trim
# ------------------------------------------------------------------------------
def tilt_after_trim(base, step, moved, sigmas):
    """Tilt in V from the coldest to the hottest point for one sigma.

    base, step and moved map temperature to Vref: as drawn, one code up and
    with the term moved by sigmas. The trim is a multiple of the code step
    that cancels the change at 27 C."""
    temps = sorted(base)
    if set(step) != set(temps) or set(moved) != set(temps) or 27 not in temps or len(temps) < 3:
        raise measure.MeasureError("tilt needs the same three or more temperatures, 27 C among them")
    if sigmas <= 0:
        raise measure.MeasureError(f"sigmas moved is {sigmas}, not positive")
    slope = {t: step[t] - base[t] for t in temps}
    if abs(slope[27]) < 1e-4:
        raise measure.MeasureError(f"code step at 27 C is {slope[27] * 1e3:.3f} mV, too small to trim with")
    change = {t: (moved[t] - base[t]) / sigmas for t in temps}
    left = {t: change[t] - change[27] / slope[27] * slope[t] for t in temps}
    return left[temps[-1]] - left[temps[0]]


def tilt_ppm(tilt_v, span_c):
    return tilt_v / (TARGET_V * span_c) * 1e6


def quadrature(values):
    return math.sqrt(sum(value * value for value in values))


class QuietPoint(trim_bench.SettlingPoint):
    """A start of the trim bench that runs until Vref moves by less than a few
    microvolts, since the changes read here are a fraction of a millivolt."""

    def __init__(self, run_dir, header, netlist, top):
        super().__init__(run_dir, header, netlist, top)
        self.latest = LATEST

    def deck(self, name, code, temp, supply, netlist, step, max_step, stop, integration=trim_bench.FIRST_TRY):
        return trim_bench.SETTLING_DECK.format(
            report=trim_bench.REPORT, header=self.header, netlist=netlist, top=self.top, supply=supply,
            ramp=trim_bench.pwl_text(trim_bench.ramp_points(supply, self.ramp_end)), trim_sources=trim_bench.trim_sources(code, supply),
            temp=temp, step=step, max_step=max_step or step, stop=stop, sentinels=trim_bench.SENTINELS,
            zero_start=self.zero_start, first_check=self.first_check, check_every=trim_bench.CHECK_EVERY,
            quiet_span=QUIET_SPAN, quiet_mv=QUIET_MV, latest=self.latest, integration=integration)

    @staticmethod
    def settled(figures):
        return figures["drift_mv"] < QUIET_MV and figures["released"] == 1


def sweep(run_dir, header, top, lines, code, supply):
    os.makedirs(run_dir, exist_ok=True)
    netlist = os.path.join(run_dir, "cells.spice")
    with open(netlist, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    point = QuietPoint(run_dir, header, netlist, top)
    return {temp: point(code, temp, supply) for temp in TEMPS}


TERM_LINE = re.compile(r"^term (?P<group>[^|]+?) \| (?P<name>[^|]+?) \| (?P<sigma>[^|]+?) \| (?P<ppm>[-+0-9.]+)$")


def record_tables(log_text):
    """Markdown tables of the groups and terms from the term lines of a bench log."""
    rows = []
    for line in log_text.splitlines():
        if line.startswith("term "):
            match = TERM_LINE.match(line.strip())
            if not match:
                raise measure.MeasureError(f"garbled term line: {line.strip()}")
            rows.append((match.group("group"), match.group("name"), match.group("sigma"), float(match.group("ppm"))))
    if not rows:
        raise measure.MeasureError("no term lines in the log")
    groups = {}
    for group, _, _, ppm in rows:
        groups.setdefault(group, []).append(ppm)
    out = ["| Group | Terms | ppm/C per sigma |", "|---|---:|---:|"]
    out += [f"| {group} | {len(values)} | {quadrature(values):.2f} |" for group, values in groups.items()]
    out += [f"| all | {len(rows)} | {quadrature([row[3] for row in rows]):.2f} |", ""]
    out += ["| Group | Term | Sigma | ppm/C |", "|---|---|---:|---:|"]
    out += [f"| {group} | {name} | {sigma} | {ppm:+.2f} |" for group, name, sigma, ppm in rows]
    return "\n".join(out) + "\n"


def figure_name(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--record":
        try:
            with open(sys.argv[2]) as stream:
                sys.stdout.write(record_tables(stream.read()))
        except (measure.MeasureError, OSError) as error:
            sys.exit(f"contributions: {error}")
        return
    vdd, = measure.signoff_environment("contributions", ["SIGNOFF_VDD"])
    run_dir, header = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"]
    top = os.path.abspath("build/spice/unaref_top.spice")
    if not os.path.isfile(top):
        sys.exit(f"contributions: {top} is missing (make netlists)")
    jobs = int(os.environ.get("CONTRIBUTION_JOBS", "1"))
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as stream:
            lines = logical_lines(stream.read())
        with open(header) as stream:
            bjt = re.findall(r"^\.include\s+(\S*models_bjt\.spice)", stream.read(), re.MULTILINE)
        if len(bjt) != 1:
            raise measure.MeasureError(f"the header includes {len(bjt)} bipolar model files, expected one")
        with open(bjt[0]) as stream:
            models_text = stream.read()
        found = terms(lines, models_text)
        if not instances(lines, "unaref_core", r"XMMA\d+"):
            raise measure.MeasureError("no mirror device XMMA.. in unaref_core: run on the schematic (--schematic)")
        runs = [("drawn", lines, CODE), ("code_step", lines, CODE + 1)]
        runs += [(f"term{index:02d}", term[3], CODE) for index, term in enumerate(found)]
        with ThreadPoolExecutor(max(1, jobs)) as pool:
            futures = [pool.submit(sweep, os.path.join(run_dir, name), header, top, netlist, code, vdd)
                       for name, netlist, code in runs]
            results = [future.result() for future in futures]
    except (measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"contributions: {error}")

    base, step = results[0], results[1]
    span = TEMPS[-1] - TEMPS[0]
    groups = {}
    for (label, name, sigma, _, moved), result in zip(found, results[2:]):
        ppm = tilt_ppm(tilt_after_trim(base, step, result, moved), span)
        groups.setdefault(label, []).append(ppm)
        print(f"term {label} | {name} | {sigma} | {ppm:+.2f}")
    for label, values in groups.items():
        print(f"group_{figure_name(label)}_ppm = {quadrature(values):.2f}")
    print(f"total_ppm = {quadrature([v for values in groups.values() for v in values]):.2f}")
    print(f"vref_drawn_mv = {base[27] * 1e3:.4f}")


if __name__ == "__main__":
    main()
