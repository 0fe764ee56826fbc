# ------------------------------------------------------------------------------
# test_model.py  Block fits, numpy twin and SystemVerilog model
# ------------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
import model_bench  # noqa: E402
import model_blocks  # noqa: E402
import model_twin  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VT_27 = model_twin.BOLTZMANN_OVER_Q * model_twin.TR_K


def design_params(**changes):
    params = {
        "vg0_q1": 1.125, "eta_q1": 5.0, "vbe_tr_q1": 0.6641, "ic_ref_q1": 0.47e-6, "beta_tr_q1": 14.0,
        "xtb_q1": 1.692, "vg0_q2": 1.125, "eta_q2": 5.0, "vbe_tr_q2": 0.6079, "ic_ref_q2": 58e-9,
        "beta_tr_q2": 12.5, "xtb_q2": 1.692, "nf": 1.0, "r2a": 1.08e6, "r2b": 1.08e6, "r3": 526.9e3,
        "k_b": 1.0, "k_out": 1.0, "vos": 0.0, "vos_tc": 0.0, "vos_tc2": 0.0, "leak_a": 25e-12, "leak_ea": 0.85,
        "line_low": 0.0, "line_high": 0.0, "tc1": 0.0, "tc2": 0.0,
    }
    params.update(changes)
    return params


def design_taps():
    import gen_core
    return np.array(gen_core.tap_resistances())


# ------------------------------------------------------------------------------
# PNP fit
# ------------------------------------------------------------------------------
def synthetic_pnp_table(vg0, eta, nf, beta_tr, xtb):
    """Deck output for PNPs that follow the model exactly: temp, then Vbe and Ib of four devices."""
    temp_c = np.arange(-40.0, 126.0, 5.0)
    temp_k = temp_c + model_twin.KELVIN_OFFSET
    thermal = model_twin.BOLTZMANN_OVER_Q * temp_k
    gain = beta_tr * (temp_k / model_twin.TR_K) ** xtb
    columns = [temp_c]
    for emitters, vbe_tr in ((model_blocks.Q1_EMITTER_A, 0.66), (model_blocks.Q2_EMITTER_A, 0.60)):
        reference = emitters[0] * (beta_tr * 1.0) / (1 + beta_tr)
        for emitter in emitters:
            collector = emitter * gain / (1 + gain)
            ratio = temp_k / model_twin.TR_K
            vbe = (vg0 * (1 - ratio) + vbe_tr * ratio - eta * thermal * np.log(ratio)
                   + nf * thermal * np.log(collector / reference))
            columns += [vbe, -emitter / (1 + gain)]
    return np.column_stack(columns)


def test_pnp_fit_recovers_known_device():
    table = synthetic_pnp_table(vg0=1.17, eta=3.6, nf=1.02, beta_tr=15.0, xtb=1.8)
    params = model_blocks.fit_pnp(table)
    for unit in ("q1", "q2"):
        assert params[f"vg0_{unit}"] == pytest.approx(1.17, abs=1e-6)
        assert params[f"eta_{unit}"] == pytest.approx(3.6, abs=1e-4)
        assert params[f"beta_tr_{unit}"] == pytest.approx(15.0, rel=1e-6)
        assert params[f"xtb_{unit}"] == pytest.approx(1.8, rel=1e-6)
    assert params["nf"] == pytest.approx(1.02, rel=1e-6)
    assert params["vbe_tr_q1"] == pytest.approx(0.66, abs=1e-6)
    assert params["vbe_tr_q2"] == pytest.approx(0.60, abs=1e-6)


def test_pnp_fit_tells_the_units_apart():
    table = synthetic_pnp_table(vg0=1.17, eta=3.6, nf=1.0, beta_tr=15.0, xtb=1.8)
    table[:, 5] += 0.002
    params = model_blocks.fit_pnp(table)
    assert params["vbe_tr_q2"] == pytest.approx(0.602, abs=1e-6)
    assert params["vbe_tr_q1"] == pytest.approx(0.66, abs=1e-6)


def test_twin_reads_back_the_fitted_device():
    table = synthetic_pnp_table(vg0=1.17, eta=3.6, nf=1.01, beta_tr=15.0, xtb=1.8)
    params = design_params(**{key: value for key, value in model_blocks.fit_pnp(table).items()
                              if key in model_twin.SCALARS})
    for row in (0, 13, 33):
        vbe = model_twin.vbe(params, "q1", table[row, 0], model_blocks.Q1_EMITTER_A[1])
        assert vbe == pytest.approx(table[row, 3], abs=2e-6)
        emitter = model_twin.emitter_from_vbe(params, "q2", table[row, 0], table[row, 7])
        assert emitter == pytest.approx(model_blocks.Q2_EMITTER_A[1], rel=1e-4)


# ------------------------------------------------------------------------------
# Resistor, leakage and mirror fits
# ------------------------------------------------------------------------------
def resistor_log(r2a, r2b, r3, taps):
    string = (model_blocks.NODE_B_V - model_blocks.NODE_E2_V) / taps[0]
    lines = [f"ia = {model_blocks.NODE_A_V / r2a}", f"ib = {model_blocks.NODE_B_V / r2b + string}",
             f"ie2 = {string}", f"iref = {model_blocks.NODE_REF_V / r3}"]
    lines += [f"tap{code} = {model_blocks.NODE_E2_V + string * taps[code]}" for code in range(1, 32)]
    return "\n".join(lines) + "\n"


def test_resistor_fit_recovers_values():
    taps = design_taps()
    fit = model_blocks.fit_resistors(resistor_log(1.1e6, 1.05e6, 5.3e5, taps))
    assert fit["r2a"] == pytest.approx(1.1e6, rel=1e-9)
    assert fit["r2b"] == pytest.approx(1.05e6, rel=1e-9)
    assert fit["r3"] == pytest.approx(5.3e5, rel=1e-9)
    assert fit["r1_low"] == pytest.approx(list(taps), rel=1e-9)


def test_resistor_fit_refuses_a_false_state():
    taps = design_taps()
    log = resistor_log(1.1e6, 1.05e6, 5.3e5, taps).replace("tap5 = ", "tap5 = 300 + 0*")
    with pytest.raises(measure.MeasureError):
        model_blocks.fit_resistors(log.replace("tap5 = 300 + 0*", "tap5 = 3"))
    with pytest.raises(measure.MeasureError):
        model_blocks.fit_resistors(resistor_log(1.1e6, 1.05e6, 5.3e5, taps).replace("ie2 = ", "ie2 = -"))


def test_resistor_fit_needs_every_figure():
    log = resistor_log(1.1e6, 1.05e6, 5.3e5, design_taps())
    with pytest.raises(measure.MeasureError):
        model_blocks.fit_resistors("\n".join(line for line in log.splitlines() if not line.startswith("tap7 ")))


def test_leak_fit_recovers_arrhenius():
    temp_c = np.arange(-40.0, 126.0, 5.0)
    temp_k = temp_c + model_twin.KELVIN_OFFSET
    leak = 30e-12 * np.exp(-0.9 / model_twin.BOLTZMANN_OVER_Q * (1 / temp_k - 1 / (125 + model_twin.KELVIN_OFFSET)))
    fit = model_blocks.fit_leak(np.column_stack([temp_c, leak]))
    assert fit["leak_a"] == pytest.approx(30e-12, rel=1e-6)
    assert fit["leak_ea"] == pytest.approx(0.9, rel=1e-6)
    params = design_params(**fit)
    assert model_twin.junction_leak(params, 85.0) == pytest.approx(leak[25], rel=1e-6)


def test_mirror_fit_at_the_working_current():
    pg = np.linspace(0.5, 1.3, 401)
    leg_a = 4e-6 * (1.3 - pg)
    table = np.column_stack([pg, leg_a, 1.002 * leg_a, 0.997 * leg_a])
    fit = model_blocks.fit_mirror(table, 1.1e-6)
    assert fit["k_b"] == pytest.approx(1.002, rel=1e-9)
    assert fit["k_out"] == pytest.approx(0.997, rel=1e-9)
    assert fit["pg_v"] == pytest.approx(1.3 - 1.1e-6 / 4e-6, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        model_blocks.fit_mirror(table, 9e-6)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
CORE = """* core
.subckt unaref_core vdd vss pg pc vref ax p sel0
X1 a vss vss sky130_fd_pr__res_xhigh_po_2p85 l=75.37
X2 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 t5 sel5 p vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=0.15
X5 a pc ma vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
.ends unaref_core
"""


def test_core_lines_are_sorted_by_device():
    parts = model_blocks.split_core(CORE)
    assert [len(parts[kind]) for kind in ("res", "pnp", "pfet", "nfet")] == [1, 2, 1, 1]
    assert model_blocks.q2_units(parts) == 1
    assert "w=2 l=0.15" in parts["nfet"][0]
    assert "xleak nd 0 ns 0" in model_blocks.leak_deck("header.spice", parts)
    assert "a_leg pc ma vdd" in model_blocks.mirror_deck("header.spice", parts, 1.8, 0.25)


def test_netlist_without_core_fails():
    with pytest.raises(measure.MeasureError):
        model_blocks.split_core(CORE.replace("unaref_core", "other"))
    with pytest.raises(measure.MeasureError):
        model_blocks.split_core(CORE.replace(".ends unaref_core", ""))
    with pytest.raises(measure.MeasureError):
        model_blocks.split_core(CORE.replace("vss vss a sky130", "vss vss n1 sky130"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "pnp_block.txt"
    path.write_text("-40 0.7 oops\n")
    with pytest.raises(measure.MeasureError):
        model_blocks.read_columns(str(path), 3)
    with pytest.raises(measure.MeasureError):
        model_blocks.read_columns(str(tmp_path / "missing.txt"), 3)
    path.write_text("1 2\n3 4\n5 6\n7 8\n9 10\n")
    with pytest.raises(measure.MeasureError):
        model_blocks.read_columns(str(path), 3)


# ------------------------------------------------------------------------------
# Twin equations
# ------------------------------------------------------------------------------
def test_twin_gives_the_banba_output_for_matched_devices():
    # Q1 and a Q2 unit alike, no leakage or offset, code 0 (no R1 above the tap):
    # Vref = R3 (Vbe1 / R2 + nf VT ln 8 / R1)
    taps = design_taps()
    params = design_params(vbe_tr_q2=0.6641, ic_ref_q2=0.47e-6, beta_tr_q2=14.0, leak_a=0.0)
    vref = model_twin.solve(params, taps, 0, 27.0)
    current = params["nf"] * VT_27 * math.log(8) / taps[0]
    node_a = model_twin.vbe(params, "q1", 27.0, current)
    expected = params["r3"] * (node_a / params["r2a"] + current)
    assert vref == pytest.approx(expected, rel=1e-7)


def test_offset_raises_the_output_with_the_expected_gain():
    taps = design_taps()
    params = design_params(leak_a=0.0)
    step = 1e-3
    gain = (model_twin.solve(dict(params, vos=step), taps, 16, 27.0) - model_twin.solve(params, taps, 16, 27.0)) / step
    hand = params["r3"] / taps[16] * (1 + taps[16] / params["r2b"])
    assert gain > 0
    assert gain == pytest.approx(hand, rel=0.2)


def test_codes_step_up_by_about_3_mv():
    taps = design_taps()
    values = [model_twin.solve(design_params(), taps, code, 27.0) for code in range(32)]
    steps = np.diff(values)
    assert np.all(steps > 2.5e-3) and np.all(steps < 3.5e-3)


def test_resistor_tc_and_line():
    taps = design_taps()
    params = design_params(line_low=0.01, line_high=0.002)
    assert model_twin.solve(params, taps, 16, 27.0, 1.62) - model_twin.solve(params, taps, 16, 27.0) \
        == pytest.approx(-0.18 * 0.01, rel=1e-6)
    assert model_twin.solve(params, taps, 16, 27.0, 1.98) - model_twin.solve(params, taps, 16, 27.0) \
        == pytest.approx(0.18 * 0.002, rel=1e-6)
    # a uniform resistor TC scales every current down, so Vref (a ratio of resistors) hardly moves
    warm = design_params(tc1=-2.47e-3, tc2=2.7e-6)
    assert model_twin.resistor_factor(warm, 125.0) == pytest.approx(1 - 0.247 + 0.027, rel=1e-9)
    assert model_twin.resistor_factor(warm, 25.0) == 1.0


def test_leakage_moves_vref_only_when_hot():
    taps = design_taps()
    dry = design_params(leak_a=0.0)
    wet = design_params(leak_a=25e-12)
    assert abs(model_twin.solve(wet, taps, 16, -40.0) - model_twin.solve(dry, taps, 16, -40.0)) < 1e-6
    assert abs(model_twin.solve(wet, taps, 16, 125.0) - model_twin.solve(dry, taps, 16, 125.0)) > 2e-4


def test_twin_broadcasts_over_samples():
    taps = design_taps()
    params = design_params()
    table = np.vstack([taps, taps * 1.01])
    values = model_twin.solve({k: np.full(2, v) for k, v in params.items()}, table, 16, 27.0)
    assert values[0] == pytest.approx(model_twin.solve(params, taps, 16, 27.0), rel=1e-9)
    assert values[1] < values[0]


def test_box_tc():
    temps = (-40, 27, 125)
    values = np.array([[0.599], [0.600], [0.6005]])
    assert model_twin.box_tc_ppm(temps, values, 0.600)[0] == pytest.approx(1.5e-3 / (0.6 * 165) * 1e6)


# ------------------------------------------------------------------------------
# SystemVerilog model against the twin
# ------------------------------------------------------------------------------
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")

POINTS = [(16, 27.0, 1.8), (0, -40.0, 1.62), (31, 125.0, 1.98), (8, 85.0, 1.7), (24, 0.0, 1.9), (16, 125.0, 1.8)]


def model_testbench(params, taps, extra=""):
    timing = dict(params, start_delay=20e-6, pd_delay=10e-6, vdd_on=1.5)
    overrides = model_bench.sv_overrides(timing, list(taps), params["tc1"], params["tc2"])
    lines = []
    for code, temp, vdd in POINTS:
        lines.append(f"        trim = {code}; vdd = {vdd}; dut.temp_c = {temp}; #1 "
                     f"$display(\"point {code} {temp} {vdd} %.12e\", vref);")
    return f"""`timescale 1ns / 1ps
module tb;
    real vdd, vref;
    logic pd;
    logic [4:0] trim;
    unaref_model #({overrides}) dut (.vdd(vdd), .pd(pd), .trim(trim), .vref(vref));
    initial begin
        vdd = 0.0; pd = 1'b0; trim = 16;
        #1000 vdd = 1.8;
        #10000 $display("early %.12e", vref);
        #11000 $display("ready %.12e", vref);
{chr(10).join(lines)}
{extra}
        $finish;
    end
endmodule
"""


def run_model(tmp_path, text):
    bench = tmp_path / "tb.sv"
    bench.write_text(text)
    compiled = tmp_path / "tb.vvp"
    sources = [os.path.join(ROOT, "rtl", name) for name in ("unaref_model.sv", "unaref_trimdec.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + sources + [str(bench)], check=True,
                   capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True, timeout=60)
    return result.stdout


@needs_icarus
def test_model_and_twin_agree(tmp_path):
    taps = design_taps() * 1.03
    params = design_params(vos=0.4e-3, vos_tc=2e-6, vos_tc2=1e-8, k_b=1.001, k_out=0.998, line_low=0.002, line_high=0.001,
                           tc1=-2.47e-3, tc2=2.7e-6, leak_a=40e-12, vbe_tr_q2=0.6069, eta_q2=5.2)
    output = run_model(tmp_path, model_testbench(params, taps))
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "point":
            found[(int(fields[1]), float(fields[2]), float(fields[3]))] = float(fields[4])
    assert len(found) == len(POINTS)
    for (code, temp, vdd), value in found.items():
        assert value == pytest.approx(model_twin.solve(params, taps, code, temp, vdd), abs=1e-7)


@needs_icarus
def test_model_start_up_and_power_down(tmp_path):
    taps = design_taps()
    extra = """        trim = 16; vdd = 1.8; dut.temp_c = 27.0; #1;
        pd = 1'b1; #1 $display("pd %.12e", vref);
        pd = 1'b0; #5000 $display("pd_early %.12e", vref);
        #6000 $display("pd_ready %.12e", vref);
        vdd = 1.0; #1 $display("low %.12e", vref);"""
    output = run_model(tmp_path, model_testbench(design_params(), taps, extra))
    values = dict((line.split()[0], float(line.split()[1])) for line in output.splitlines()
                  if line.split() and line.split()[0] in ("early", "ready", "pd", "pd_early", "pd_ready", "low"))
    assert values["early"] == 0.0
    assert values["ready"] == pytest.approx(model_twin.solve(design_params(), taps, 16, 27.0), abs=1e-7)
    assert values["pd"] == 0.0 and values["pd_early"] == 0.0 and values["low"] == 0.0
    assert values["pd_ready"] == pytest.approx(values["ready"], abs=1e-9)


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------
def test_bench_without_signoff_environment_stops(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        model_bench.environment()
    assert "missing SIGNOFF_HEADER" in str(stop.value)


def test_bench_with_missing_netlist_stops(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit) as stop:
        model_bench.environment()
    assert "names no file" in str(stop.value)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(SystemExit) as stop:
        model_bench.environment()
    assert "not a number" in str(stop.value)


def test_model_output_must_be_whole():
    temps = " ".join(str(temp) for temp in model_bench.TEMPS)
    good = ["start_half 0", "start_done 0.6", "pd_high 0", "pd_half 0", "pd_done 0.6", "kit_code 16",
            "silicon_code 16"]
    good += [f"kit_point {temp} 0.6" for temp in model_bench.TEMPS]
    good += [f"{tag} {temp} 0.6" for tag in ("kit_sweep", "silicon_sweep") for temp in model_bench.SWEEP_TEMPS]
    assert model_bench.parse_model("\n".join(good))["kit_code"] == 16
    with pytest.raises(measure.MeasureError):
        model_bench.parse_model("\n".join(good[:-1]))
    with pytest.raises(measure.MeasureError):
        model_bench.parse_model("\n".join(good).replace("kit_point 27 0.6", "kit_point 27 x"))
    with pytest.raises(measure.MeasureError):
        model_bench.parse_model("\n".join(good).replace("kit_point 27 0.6", "kit_point 27 nan"))
    assert temps


def test_settle_after_reads_the_wave(tmp_path):
    wave = tmp_path / "wave.txt"
    times = np.linspace(0, 300e-6, 601)
    values = 0.6 * (1 - np.exp(-np.clip(times - 20e-6, 0, None) / 10e-6))
    wave.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))
    settle = model_bench.settle_after(str(wave), 10e-6)
    assert settle == pytest.approx(10e-6 + 10e-6 * math.log(100), rel=0.02)
    wave.write_text("0 0.1\n1e-6 oops\n")
    with pytest.raises(measure.MeasureError):
        model_bench.settle_after(str(wave), 0.0)


# ------------------------------------------------------------------------------
# Whole-part starts
# ------------------------------------------------------------------------------
def test_start_deck_keeps_the_wave_and_offset():
    start = model_bench.Start("/nonexistent", "h.spice", "n.spice", "t.spice", "part_27c_")
    deck = start.deck("part_27c_01", 16, 27, 1.8, "n.spice", "0.5u", None, "400u")
    assert "wrdata part_27c_01_vref.txt v(vref)" in deck and 'echo "vos_mv = $&vos_now"' in deck
    assert deck.index("vos_now") < deck.index(".endc")
    assert "let tcheck = 100u" in deck and "if quiet | (time[last] ge 400u - 1n)" in deck
    assert "vpd    pdsrc  0 dc 0" in deck


def test_release_start_is_checked_from_the_release():
    start = model_bench.Start("/nonexistent", "h.spice", "n.spice", "t.spice", "release_27c_",
                              pd_release=model_bench.PD_RELEASE_S)
    deck = start.deck("release_27c_01", 16, 27, 1.8, "n.spice", "0.5u", None, start.latest)
    assert "vpd    pdsrc  0 pwl(0 1.8 0.00015 1.8 0.00015001 0)" in deck
    assert "let tcheck = 250u" in deck and "tran 0.5u 550u 0 0.5u" in deck
    assert "if quiet | (time[last] ge 550u - 1n)" in deck
