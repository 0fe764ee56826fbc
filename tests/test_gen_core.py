# ------------------------------------------------------------------------------
# test_gen_core.py  Core schematic generator and tap grading
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import gen_core  # noqa: E402


def test_committed_schematic_matches_generator(tmp_path):
    output = tmp_path / "unaref_core.sch"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_core.py"), str(output)], check=True)
    with open(os.path.join(ROOT, "xschem", "unaref_core.sch")) as stream:
        assert output.read_text() == stream.read()


def test_taps_step_three_millivolts_in_the_first_order_equation():
    r1_low = gen_core.tap_resistances()
    assert len(r1_low) == 32
    assert all(later < earlier for earlier, later in zip(r1_low, r1_low[1:]))
    for code in range(32):
        r1_high = r1_low[0] - r1_low[code]
        vref = gen_core.vref_first_order(r1_low[code], r1_high)
        assert abs(vref - (0.600 + 0.003 * (code - 16))) < 1e-6


def test_length_inverts_the_kit_equation():
    for width in (2.85, 5.73):
        for resistance in (2e3, 1.08e6):
            length = gen_core.length_um(resistance, width)
            body = 2000.0 * (length - 0.0592) / (width - 0.056)
            assert abs(body + 2 * gen_core.head_ohm(width) - resistance) < 1e-6 * resistance


def test_width_off_the_kit_is_refused():
    with pytest.raises(ValueError):
        gen_core.length_um(54e3, 1.0)


def test_every_resistor_is_drawn_at_a_kit_width():
    for device in gen_core.devices():
        if device.kind == "res":
            assert device.width in gen_core.KIT_WIDTHS_UM, device.name


def test_segmented_resistors_add_up():
    totals = {}
    for device in gen_core.devices():
        if device.group in ("r2a", "r2b", "r3"):
            body = 2000.0 * (device.length - 0.0592) / (device.width - 0.056)
            totals[device.group] = totals.get(device.group, 0.0) + body + 2 * gen_core.head_ohm(device.width)
    assert abs(totals["r2a"] - gen_core.R2_OHM) < 1.0
    assert abs(totals["r2b"] - gen_core.R2_OHM) < 1.0
    assert abs(totals["r3"] - gen_core.R3_OHM) < 1.0

