#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  Real-number model against the transistors
# ------------------------------------------------------------------------------
"""Signoff command bench for the model rows.

Block decks at the corner give the model's parameters: the PNPs at both
emitter currents over temperature (Vg0, eta, beta, nf), the core's resistors,
a tap switch's junction leakage and the mirror legs. Whole-part starts give
what only the closed loop shows: the amplifier's offset in operation (pd
released at -40, 27 and 125 C), the line regulation and the start-up delays. The model then runs in
Icarus at -40, 0, 27, 85 and 125 C, 1.8 V and code 16, beside starts of the
whole transistor circuit at the same points, and error_mv is printed for each
temperature. The model is also trimmed at 27 C and 1.8 V and swept with the
kit's res_xhigh_po tc1 and tc2 (tc_silicon_ppm). Figures are printed as
"name = value"; parameters are written to model_params.json in the run folder.
"""
import concurrent.futures
import json
import math
import os
import shutil
import struct
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model_blocks  # noqa: E402
import model_twin  # noqa: E402
import trim_bench  # noqa: E402

ROOT         = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPS        = (-40, 0, 27, 85, 125)
MODEL_VDD    = 1.8
MODEL_CODE   = 16
SUPPLIES_V   = (1.62, 1.98)
TARGET_V     = 0.600
SWEEP_TEMPS  = tuple(range(-40, 126, 5))
CASCODE_V    = 0.25
WORKERS      = 2
START_BAND   = 0.01
PD_RELEASE_S = 150e-6
VDD_ON_V     = 1.5
OFFSET_TEMPS = (-40, 27, 125)
SOURCES      = ("rtl/unaref_model.sv", "rtl/unaref_trimdec.sv")

# ------------------------------------------------------------------------------
# Whole-part starts
# ------------------------------------------------------------------------------
EXTRA = """let vos_now = (v(xref.p)[last] - v(xref.ax)[last]) * 1000
echo "vos_mv = $&vos_now"
set wr_singlescale
wrdata {wave} v(vref)
"""


class Start(trim_bench.SettlingPoint):
    """A settling start of the whole part that also reports the amplifier
    offset and keeps Vref(t). With pd_release the part starts in power-down,
    and its checks are timed from the release."""

    FIGURES = trim_bench.SettlingPoint.FIGURES + ["vos_mv"]

    def __init__(self, run_dir, header, netlist, top, prefix, pd_release=None):
        super().__init__(run_dir, header, netlist, top, prefix)
        self.pd_release = pd_release
        self.figures = {}
        if pd_release is not None:
            self.first_check = f"{(pd_release + trim_bench.seconds(trim_bench.FIRST_CHECK)) * 1e6:.6g}u"
            self.latest = f"{(pd_release + trim_bench.seconds(trim_bench.LATEST)) * 1e6:.6g}u"

    def settle(self, code, temp, supply, netlist, step, max_step=None):
        figures, name = super().settle(code, temp, supply, netlist, step, max_step)
        self.figures = dict(figures, wave=os.path.join(self.run_dir, name + "_vref.txt"))
        return figures, name

    def deck(self, name, code, temp, supply, netlist, step, max_step, stop, integration=trim_bench.FIRST_TRY):
        deck = super().deck(name, code, temp, supply, netlist, step, max_step, stop, integration)
        deck = deck.replace(".endc", EXTRA.format(wave=name + "_vref.txt") + ".endc")
        if self.pd_release is not None:
            deck = deck.replace("vpd    pdsrc  0 dc 0",
                                f"vpd    pdsrc  0 pwl(0 {supply} {self.pd_release:.6g} {supply} "
                                f"{self.pd_release + 10e-9:.6g} 0)")
        return deck


def temp_label(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp)}c"


def settle_after(wave, origin):
    """Time from origin until Vref last enters 1% of its final value."""
    times, values = measure.read_sweep(wave)
    return measure.settle_time(times, values, origin, START_BAND)


def supply_crossing(supply, level):
    """Time at which the bench's 10 us ramp from 1 us passes level."""
    return 1e-6 + 10e-6 * level / supply


def whole_part(run_dir, header, netlist, top):
    """Starts at the five temperatures and the two supply ends, and three pd releases."""
    jobs = {("temp", temp): (Start(run_dir, header, netlist, top, f"part_{temp_label(temp)}_"), temp, MODEL_VDD)
            for temp in TEMPS}
    for supply in SUPPLIES_V:
        jobs[("supply", supply)] = (Start(run_dir, header, netlist, top, f"part_{supply:.2f}v_"), 27, supply)
    for temp in OFFSET_TEMPS:
        jobs[("pd", temp)] = (Start(run_dir, header, netlist, top, f"release_{temp_label(temp)}_", PD_RELEASE_S),
                              temp, MODEL_VDD)

    def one(key):
        start, temp, supply = jobs[key]
        value = start(MODEL_CODE, temp, supply)
        return key, value, start.figures

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for key, value, figures in pool.map(one, list(jobs)):
            results[key] = (value, figures)
    return results


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def block_parameters(run_dir, header, netlist_text, vdd):
    parts = model_blocks.split_core(netlist_text)
    if model_blocks.q2_units(parts) != model_twin.Q2_UNITS:
        raise measure.MeasureError(f"unaref_core has {model_blocks.q2_units(parts)} PNPs on e2, "
                                   f"the model has {model_twin.Q2_UNITS}")
    model_blocks.run_deck(run_dir, "pnp_block", model_blocks.pnp_deck(header, parts))
    params = model_blocks.fit_pnp(model_blocks.read_columns(os.path.join(run_dir, "pnp_block.txt"), 9))
    resistors = model_blocks.fit_resistors(model_blocks.run_deck(run_dir, "res_block",
                                                                 model_blocks.resistor_deck(header, parts)))
    model_blocks.run_deck(run_dir, "leak_block", model_blocks.leak_deck(header, parts))
    params.update(model_blocks.fit_leak(model_blocks.read_columns(os.path.join(run_dir, "leak_block.txt"), 2)))
    r1_low = resistors.pop("r1_low")
    params.update(resistors)
    params.update({"k_b": 1.0, "k_out": 1.0, "vos": 0.0, "vos_tc": 0.0, "vos_tc2": 0.0, "line_low": 0.0,
                   "line_high": 0.0,
                   "tc1": 0.0, "tc2": 0.0})

    # mirror ratios where leg A carries its current at the corner's temperature
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    _, current_a = model_twin.balance(params, temp, *working_string(params, r1_low, temp))
    model_blocks.run_deck(run_dir, "mirror_block", model_blocks.mirror_deck(header, parts, vdd, CASCODE_V))
    params.update({key: value for key, value in model_blocks.fit_mirror(
        model_blocks.read_columns(os.path.join(run_dir, "mirror_block.txt"), 4), float(current_a)).items()
        if key in ("k_b", "k_out")})
    return params, r1_low


def working_string(params, r1_low, temp):
    """Arguments of model_twin.balance at the working point of code 16."""
    tap, below, from_b, top = model_twin.string_sums(r1_low, MODEL_CODE)
    low, high = math.log(model_twin.IE2_LOW_A), math.log(model_twin.IE2_HIGH_A)
    for _ in range(model_twin.BISECTIONS):
        middle = 0.5 * (low + high)
        error, _ = model_twin.balance(params, temp, tap, below, from_b, top, math.exp(middle), params["vos"])
        low, high = (middle, high) if error > 0 else (low, middle)
    return tap, below, from_b, top, math.exp(low), params["vos"]


def loop_parameters(params, results, corner_temp):
    """Offset, line regulation and delays from the whole-part starts.

    The offset is read at the end of the pd-release starts at -40, 27 and
    125 C, runs of their own, and a parabola through the three gives it at
    any temperature, so no start that the model is compared with gives it a
    parameter."""
    offsets = {temp: results[("temp", temp)][1]["vos_mv"] * 1e-3 for temp in TEMPS}
    deltas = np.array([temp - 27.0 for temp in OFFSET_TEMPS])
    released = np.array([results[("pd", temp)][1]["vos_mv"] * 1e-3 for temp in OFFSET_TEMPS])
    params["vos_tc2"], params["vos_tc"], params["vos"] = (float(value) for value in np.polyfit(deltas, released, 2))
    middle = results[("temp", 27)][0]
    params["line_low"] = (middle - results[("supply", 1.62)][0]) / (MODEL_VDD - 1.62)
    params["line_high"] = (results[("supply", 1.98)][0] - middle) / (1.98 - MODEL_VDD)
    nearest = min(TEMPS, key=lambda temp: abs(temp - corner_temp))
    params["start_delay"] = settle_after(results[("temp", nearest)][1]["wave"], supply_crossing(MODEL_VDD, VDD_ON_V))
    nearest = min(OFFSET_TEMPS, key=lambda temp: abs(temp - corner_temp))
    params["pd_delay"] = settle_after(results[("pd", nearest)][1]["wave"], PD_RELEASE_S)
    params["vdd_on"] = VDD_ON_V
    return offsets


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------
SV_NAMES = {name: name.upper() for name in model_twin.SCALARS}
SV_NAMES.update({"start_delay": "START_DELAY", "pd_delay": "PD_DELAY", "vdd_on": "VDD_ON"})

TESTBENCH = """`timescale 1ns / 1ps
module model_tb;
    real vdd, vref_kit, vref_silicon;
    logic pd;
    logic [4:0] trim_kit, trim_silicon;
    int code;

    unaref_model #({kit}) kit (.vdd(vdd), .pd(pd), .trim(trim_kit), .vref(vref_kit));
    unaref_model #({silicon}) silicon (.vdd(vdd), .pd(pd), .trim(trim_silicon), .vref(vref_silicon));

    task automatic trim_at_27 (input bit use_silicon);
        real value, error, best;
        best = 1.0e9;
        vdd = 1.8;
        kit.temp_c = 27.0;
        silicon.temp_c = 27.0;
        for (int candidate = 0; candidate < 32; candidate++) begin
            trim_kit = candidate;
            trim_silicon = candidate;
            #1;
            value = use_silicon ? vref_silicon : vref_kit;
            error = value > {target} ? value - {target} : {target} - value;
            if (error < best) begin
                best = error;
                code = candidate;
            end
        end
        trim_kit = code;
        trim_silicon = code;
        #1;
    endtask

    initial begin
        vdd = 0.0;
        pd = 1'b0;
        trim_kit = {code16};
        trim_silicon = {code16};

        // start-up after the supply comes up, then power-down and release
        #1000 vdd = {vdd_model};
        #({start_delay_ns} / 2) $display("start_half %.9e", vref_kit);
        #({start_delay_ns} / 2 + 1000) $display("start_done %.9e", vref_kit);
        pd = 1'b1;
        #1000 $display("pd_high %.9e", vref_kit);
        pd = 1'b0;
        #({pd_delay_ns} / 2) $display("pd_half %.9e", vref_kit);
        #({pd_delay_ns} / 2 + 1000) $display("pd_done %.9e", vref_kit);

        // kit figures at code 16, 1.8 V
{kit_points}
        // trimmed sweeps, kit and silicon
        trim_at_27(1'b0);
        $display("kit_code %0d", code);
        vdd = {vdd_corner};
{kit_sweep}
        trim_at_27(1'b1);
        $display("silicon_code %0d", code);
        vdd = {vdd_corner};
{silicon_sweep}
        $finish;
    end
endmodule
"""


def sv_real(value):
    return f"{value:.12e}"


def sv_overrides(params, r1_low, tc1, tc2):
    pairs = [f".{SV_NAMES[name]}({sv_real(params[name])})" for name in model_twin.SCALARS
             if name not in ("tc1", "tc2")]
    pairs += [f".{SV_NAMES[name]}({sv_real(params[name])})" for name in ("start_delay", "pd_delay", "vdd_on")]
    pairs += [f".TC1({sv_real(tc1)})", f".TC2({sv_real(tc2)})"]
    words = ", ".join("64'h" + struct.pack(">d", value).hex() for value in reversed(r1_low))
    pairs.append(f".R1_LOW({{{words}}})")
    return ",\n        ".join(pairs)


def testbench(params, r1_low, tc1, tc2, vdd_corner):
    kit_points = "\n".join(f"        kit.temp_c = {temp:.1f}; #1 $display(\"kit_point {temp} %.9e\", vref_kit);"
                           for temp in TEMPS)
    kit_sweep = "\n".join(f"        kit.temp_c = {temp:.1f}; #1 $display(\"kit_sweep {temp} %.9e\", vref_kit);"
                          for temp in SWEEP_TEMPS)
    silicon_sweep = "\n".join(f"        silicon.temp_c = {temp:.1f}; #1 "
                              f"$display(\"silicon_sweep {temp} %.9e\", vref_silicon);" for temp in SWEEP_TEMPS)
    return TESTBENCH.format(kit=sv_overrides(params, r1_low, 0.0, 0.0),
                            silicon=sv_overrides(params, r1_low, tc1, tc2),
                            target=TARGET_V, code16=MODEL_CODE, vdd_model=MODEL_VDD, vdd_corner=vdd_corner,
                            start_delay_ns=f"{params['start_delay'] * 1e9:.3f}",
                            pd_delay_ns=f"{params['pd_delay'] * 1e9:.3f}",
                            kit_points=kit_points, kit_sweep=kit_sweep, silicon_sweep=silicon_sweep)


def run_model(run_dir, text):
    path = os.path.join(run_dir, "model_tb.sv")
    with open(path, "w") as stream:
        stream.write(text)
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    compiled = os.path.join(run_dir, "model_tb.vvp")
    for command in (["iverilog", "-g2012", "-o", compiled] + sources + [path], ["vvp", "-n", compiled]):
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True, timeout=300)
        with open(os.path.join(run_dir, "model_tb.log"), "a") as stream:
            stream.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0:
            raise measure.MeasureError(f"{command[0]} failed, see model_tb.log: {result.stderr.strip()[:200]}")
    return parse_model(result.stdout)


def parse_model(text):
    """Lines of the model testbench: a tag, an optional temperature, a value."""
    found = {"kit_point": {}, "kit_sweep": {}, "silicon_sweep": {}}
    for line in text.splitlines():
        fields = line.split()
        try:
            if fields and fields[0] in found and len(fields) == 3:
                found[fields[0]][int(fields[1])] = float(fields[2])
            elif fields and fields[0] in ("start_half", "start_done", "pd_high", "pd_half", "pd_done",
                                          "kit_code", "silicon_code") and len(fields) == 2:
                found[fields[0]] = float(fields[1])
        except ValueError:
            raise measure.MeasureError(f"garbled model line: {line.strip()}")
    missing = [name for name in ("start_half", "start_done", "pd_high", "pd_half", "pd_done", "kit_code",
                                 "silicon_code") if name not in found]
    if missing or set(found["kit_point"]) != set(TEMPS) or set(found["kit_sweep"]) != set(SWEEP_TEMPS) \
            or set(found["silicon_sweep"]) != set(SWEEP_TEMPS):
        raise measure.MeasureError("the model testbench did not print every figure: " + ", ".join(missing or ["sweeps"]))
    for name, values in found.items():
        for value in (values.values() if isinstance(values, dict) else [values]):
            if not math.isfinite(value):
                raise measure.MeasureError(f"model figure {name} is not finite")
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def environment():
    return measure.signoff_environment("model_bench", ["SIGNOFF_VDD", "SIGNOFF_TEMP"])


def main():
    vdd, corner_temp = environment()
    run_dir = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    top = os.path.join(ROOT, "build/spice/unaref_top.spice")
    for path, hint in ((top, "make netlists"), (os.path.join(ROOT, "benches/zero_start.spice"), "the checkout"),
                       *((os.path.join(ROOT, source), "the checkout") for source in SOURCES)):
        if not os.path.isfile(path):
            sys.exit(f"model_bench: {path} is missing ({hint})")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"model_bench: {tool} is not on the path")

    try:
        with open(header) as stream:
            sheet_ohm = trim_bench.sheet_resistance(stream.read())
        with open(netlist) as stream:
            params, r1_low = block_parameters(run_dir, header, stream.read(), vdd)
        results = whole_part(run_dir, header, netlist, top)
        offsets = loop_parameters(params, results, corner_temp)
        tc1 = trim_bench.TC1_BASE + trim_bench.TC1_PER_RS * sheet_ohm
        model = run_model(run_dir, testbench(params, r1_low, tc1, trim_bench.TC2, vdd))
        kit_tc = measure.box_tc_ppm(list(SWEEP_TEMPS), [model["kit_sweep"][t] for t in SWEEP_TEMPS], -40, 125)
        silicon_tc = measure.box_tc_ppm(list(SWEEP_TEMPS), [model["silicon_sweep"][t] for t in SWEEP_TEMPS],
                                        -40, 125)
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"model_bench: {error}")

    if not (model["start_half"] == 0.0 and model["pd_high"] == 0.0 and model["pd_half"] == 0.0
            and model["start_done"] > 0.3 and model["pd_done"] > 0.3):
        sys.exit("model_bench: the model's start-up or power-down sequence is wrong "
                 f"({model['start_half']}, {model['start_done']}, {model['pd_high']}, {model['pd_half']}, "
                 f"{model['pd_done']})")

    document = dict(params, r1_low=r1_low, corner=os.environ.get("SIGNOFF_CORNER", ""),
                    tc1_silicon=tc1, tc2_silicon=trim_bench.TC2, offsets_mv={t: v * 1e3 for t, v in offsets.items()})
    with open(os.path.join(run_dir, "model_params.json"), "w") as stream:
        json.dump(document, stream, indent=2)
        stream.write("\n")

    errors = []
    for temp in TEMPS:
        transistor = results[("temp", temp)][0]
        value = model["kit_point"][temp]
        errors.append(abs(value - transistor) * 1e3)
        print(f"vref_model_{temp_label(temp)}_mv = {value * 1e3:.4f}")
        print(f"vref_transistor_{temp_label(temp)}_mv = {transistor * 1e3:.4f}")
    for error in errors:
        print(f"error_mv = {error:.4f}")
    print(f"error_worst_mv = {max(errors):.4f}")
    print(f"tc_ppm = {kit_tc:.3f}")
    print(f"tc_silicon_ppm = {silicon_tc:.3f}")
    print(f"code_kit = {int(model['kit_code'])}")
    print(f"code_silicon = {int(model['silicon_code'])}")
    print(f"vos_mv = {params['vos'] * 1e3:.4f}")
    print(f"vg0_q1_v = {params['vg0_q1']:.5f}")
    print(f"eta_q1 = {params['eta_q1']:.4f}")
    print(f"vg0_q2_v = {params['vg0_q2']:.5f}")
    print(f"eta_q2 = {params['eta_q2']:.4f}")
    print(f"leak_125c_pa = {params['leak_a'] * 1e12:.3f}")
    print(f"line_low_mv_per_v = {params['line_low'] * 1e3:.4f}")
    print(f"line_high_mv_per_v = {params['line_high'] * 1e3:.4f}")
    print(f"start_delay_us = {params['start_delay'] * 1e6:.3f}")
    print(f"pd_delay_us = {params['pd_delay'] * 1e6:.3f}")


if __name__ == "__main__":
    main()
