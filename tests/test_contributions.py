# ------------------------------------------------------------------------------
# test_contributions.py  Tilt after trim and netlist changes of each term
# ------------------------------------------------------------------------------
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import contributions  # noqa: E402
import measure  # noqa: E402

NETLIST = """.subckt unaref_core vdd vss pg a
XMMA00 ma0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=4 nf=1 mult=1 m=1
XMMA01 ma pg ma0 vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=4
+ nf=1 mult=1 m=1
XR2A_0 n1 a vss sky130_fd_pr__res_xhigh_po_2p85 l=75.3721 mult=1 m=1
XR2A_1 vss n1 vss sky130_fd_pr__res_xhigh_po_2p85 l=75.3721 mult=1 m=1
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
.ends
.subckt unaref_amp vdd vss inp inn
XM1 f1 inn tail tail sky130_fd_pr__pfet_01v8_lvt l=8 w=180 nf=18 mult=1 m=1
XMS1A f1 nb n5 vss sky130_fd_pr__nfet_01v8 l=20 w=6 mult=1 m=1
XMMA00 x y z vss sky130_fd_pr__nfet_01v8 l=1 w=1 mult=1 m=1
.ends
"""

MODELS = """* bipolar models
.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.param  dkispp5x = 1.0046e+00
+ mm_bf = {0.45*sw_mm_bf*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.13*sw_mm_is*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model
.model sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model pnp level = 1
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
"""

KELVIN = {-40: 233.15, 27: 300.15, 125: 398.15}


def ptat(scale):
    return {t: scale * kelvin / KELVIN[27] for t, kelvin in KELVIN.items()}


# ------------------------------------------------------------------------------
# Tilt after trim
# ------------------------------------------------------------------------------
def test_a_ptat_change_is_trimmed_away():
    base = {-40: 0.599, 27: 0.600, 125: 0.5995}
    step = {t: base[t] + v for t, v in ptat(3e-3).items()}
    moved = {t: base[t] + v for t, v in ptat(2e-3).items()}
    assert contributions.tilt_after_trim(base, step, moved, 3.0) == pytest.approx(0.0, abs=1e-12)


def test_a_constant_change_tilts_by_the_temperature_ratio():
    base = {-40: 0.600, 27: 0.600, 125: 0.600}
    step = {t: base[t] + v for t, v in ptat(3e-3).items()}
    moved = {t: base[t] + 1e-3 for t in base}
    expected = (KELVIN[-40] - KELVIN[125]) / KELVIN[27] * 1e-3
    assert contributions.tilt_after_trim(base, step, moved, 1.0) == pytest.approx(expected, rel=1e-9)
    assert contributions.tilt_after_trim(base, step, moved, 2.0) == pytest.approx(expected / 2, rel=1e-9)


def test_a_falling_change_tilts_more_than_a_constant_one():
    base = {-40: 0.600, 27: 0.600, 125: 0.600}
    step = {t: base[t] + v for t, v in ptat(3e-3).items()}
    constant = {t: base[t] + 1e-3 for t in base}
    falling = {-40: 0.6013, 27: 0.601, 125: 0.6008}
    assert abs(contributions.tilt_after_trim(base, step, falling, 1.0)) > \
        abs(contributions.tilt_after_trim(base, step, constant, 1.0))


def test_tilt_sign_follows_the_change():
    base = {-40: 0.600, 27: 0.600, 125: 0.600}
    step = {t: base[t] + v for t, v in ptat(3e-3).items()}
    up = contributions.tilt_after_trim(base, step, {t: 0.601 for t in base}, 1.0)
    down = contributions.tilt_after_trim(base, step, {t: 0.599 for t in base}, 1.0)
    assert up == pytest.approx(-down) and up < 0


def test_tilt_needs_three_temperatures_and_a_step():
    base = {-40: 0.6, 27: 0.6, 125: 0.6}
    with pytest.raises(measure.MeasureError):
        contributions.tilt_after_trim(base, {-40: 0.603, 27: 0.603}, base, 1.0)
    with pytest.raises(measure.MeasureError):
        contributions.tilt_after_trim(base, base, base, 1.0)
    with pytest.raises(measure.MeasureError):
        contributions.tilt_after_trim(base, {t: 0.603 for t in base}, base, 0.0)


def test_ppm_and_quadrature():
    assert contributions.tilt_ppm(0.099e-3, 165) == pytest.approx(1.0)
    assert contributions.tilt_ppm(-0.99e-3, 165) == pytest.approx(-10.0)
    assert contributions.quadrature([3.0, -4.0]) == pytest.approx(5.0)
    assert contributions.quadrature([-4.0, 3.0]) == pytest.approx(5.0)


# ------------------------------------------------------------------------------
# Netlist changes
# ------------------------------------------------------------------------------
def test_instances_are_found_within_their_cell():
    lines = contributions.logical_lines(NETLIST)
    core = contributions.instances(lines, "unaref_core", r"XMMA\d+")
    amp = contributions.instances(lines, "unaref_amp", r"XMMA\d+")
    assert [lines[i].split()[0] for i in core] == ["XMMA00", "XMMA01"]
    assert [lines[i].split()[3] for i in amp] == ["z"]
    assert contributions.instances(lines, "unaref_amp", r"XM1") == [lines.index(next(l for l in lines if l.startswith("XM1 ")))]


def test_mos_sigma_from_the_kit_constants():
    lines = contributions.logical_lines(NETLIST)
    assert contributions.mos_sigma(lines[2]) == pytest.approx(10.89e-3 / math.sqrt(80))
    pair = next(l for l in lines if l.startswith("XM1 "))
    sink = next(l for l in lines if l.startswith("XMS1A "))
    assert contributions.mos_sigma(pair) == pytest.approx(10.89e-3 / math.sqrt(1440))
    assert contributions.mos_sigma(sink) == pytest.approx(3.356e-3 / math.sqrt(120))
    with pytest.raises(measure.MeasureError):
        contributions.mos_sigma("XR1 a b vss sky130_fd_pr__res_xhigh_po_2p85 l=10")


def test_gate_shift_adds_a_source_on_the_gate_only():
    lines = contributions.logical_lines(NETLIST)
    index = contributions.instances(lines, "unaref_core", r"XMMA01")[0]
    out = contributions.with_gate_shift(lines, index, 1.5e-3)
    assert out[index].split()[:5] == ["XMMA01", "ma", "shifted_xmma01", "ma0", "vdd"]
    assert out[index + 1] == "vshift_xmma01 shifted_xmma01 pg dc 0.0015"
    assert len(out) == len(lines) + 1


def test_string_sigma_and_scaling_keep_the_head_cut():
    lines = contributions.logical_lines(NETLIST)
    indices = contributions.instances(lines, "unaref_core", r"XR2A_\d+")
    expected = 4.64e-2 / math.sqrt(2.85 * 75.3721) / math.sqrt(2)
    assert contributions.string_sigma(lines, indices) == pytest.approx(expected)
    out = contributions.with_resistors_scaled(lines, indices, 1.01)
    new = contributions.parameter(out[indices[0]], "l")
    assert new - 0.0592 == pytest.approx((75.3721 - 0.0592) * 1.01, rel=1e-5)


def test_pnp_copy_fixes_the_mismatch_terms():
    lines = contributions.logical_lines(NETLIST)
    indices = contributions.instances(lines, "unaref_core", r"XQ1")
    out = contributions.with_pnp_shift(lines, indices, MODELS, 6.5e-3, 0.0)
    text = "\n".join(out)
    assert ".subckt  pnp_shifted c b e mult=1" in text
    assert "+ mm_is = 0.0065" in text and "+ mm_bf = 0" in text
    assert "XQ1 vss vss a pnp_shifted" in text
    assert "AGAUSS" not in text


def test_garbled_models_and_netlists_fail():
    lines = contributions.logical_lines(NETLIST)
    indices = contributions.instances(lines, "unaref_core", r"XQ1")
    with pytest.raises(measure.MeasureError):
        contributions.with_pnp_shift(lines, indices, MODELS.replace("mm_is", "mm_xx"), 1e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        contributions.with_pnp_shift(lines, indices, "* no bipolar here\n", 1e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        contributions.parameter("XMMA00 a b c d sky130_fd_pr__pfet_01v8_lvt w=4", "l")
    with pytest.raises(measure.MeasureError):
        contributions.resistor_width("XR a b vss sky130_fd_pr__res_xhigh_po l=10")


def test_terms_cover_every_group_present():
    lines = contributions.logical_lines(NETLIST)
    found = contributions.terms(lines, MODELS)
    names = [(label, name) for label, name, _, _, _ in found]
    assert ("mirror leg A", "XMMA00") in names and ("mirror leg A", "XMMA01") in names
    assert ("amplifier input pair", "XM1") in names and ("amplifier fold sinks", "XMS1A") in names
    assert ("R2a", "R2a") in names and ("Q1 Is and XTI", "Q1 Is and XTI") in names
    assert sum(1 for label, _ in names if label == "mirror leg A") == 2


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
LOG = """contributions: starting
term amplifier input pair | XM1 | 0.287 mV | -3.00
term amplifier input pair | XM2 | 0.287 mV | +4.00
term R3 | R3 | 0.100 % | -12.00
group_r3_ppm = 12.00
"""


def test_record_adds_groups_in_quadrature():
    text = contributions.record_tables(LOG)
    assert "| amplifier input pair | 2 | 5.00 |" in text
    assert "| R3 | 1 | 12.00 |" in text
    assert "| all | 3 | 13.00 |" in text
    assert "| amplifier input pair | XM1 | 0.287 mV | -3.00 |" in text


def test_record_of_a_garbled_or_empty_log_fails():
    with pytest.raises(measure.MeasureError):
        contributions.record_tables(LOG.replace("| -3.00", "| minus three"))
    with pytest.raises(measure.MeasureError):
        contributions.record_tables("total_ppm = 1\n")
