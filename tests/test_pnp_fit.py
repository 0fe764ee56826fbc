# ------------------------------------------------------------------------------
# test_pnp_fit.py  Checks of the PNP bandgap fit
# ------------------------------------------------------------------------------

import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "pnp_fit.py"

spec = importlib.util.spec_from_file_location("pnp_fit", SCRIPT)
pnp_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pnp_fit)

K_OVER_Q = 1.380649e-23 / 1.602176634e-19
TR_K = 300.15
TEMP_C = np.arange(-40.0, 125.0 + 2.5, 5.0)


# ------------------------------------------------------------------------------
# Synthetic Vbe(T)
# ------------------------------------------------------------------------------

def synthetic_vbe(vg0, eta, vbe_tr, temp_c=TEMP_C, log_sign=-1.0, vt_scale=1.0):
    temp_k = temp_c + 273.15
    ratio = temp_k / TR_K
    thermal = vt_scale * K_OVER_Q * temp_k
    return vg0 * (1 - ratio) + vbe_tr * ratio + log_sign * eta * thermal * np.log(ratio)


def write_table(path, temp_c, vbe_q1, vbe_q2, header="# temp_c vbe_q1_v vbe_q2_v"):
    lines = [header, ""]
    lines += [f"{t: .8e} {a: .8e} {b: .8e}" for t, a, b in zip(temp_c, vbe_q1, vbe_q2)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture
def good_table(tmp_path):
    return write_table(tmp_path / "pnp_vbe.txt", TEMP_C,
                       synthetic_vbe(1.17, 3.6, 0.66),
                       synthetic_vbe(1.12, 4.4, 0.61))


# ------------------------------------------------------------------------------
# Recovery of known parameters
# ------------------------------------------------------------------------------

def test_recovers_both_devices(good_table, tmp_path):
    output = tmp_path / "pnp_fit.json"
    result = run_script(good_table, "--json", output)
    assert result.returncode == 0, result.stderr

    figures = parse_figures(result.stdout)
    assert figures["vg0_q1_v"] == pytest.approx(1.17, abs=1e-3)
    assert figures["eta_q1"] == pytest.approx(3.6, abs=0.05)
    assert figures["vg0_q2_v"] == pytest.approx(1.12, abs=1e-3)
    assert figures["eta_q2"] == pytest.approx(4.4, abs=0.05)
    assert figures["residual_max_q1_uv"] < 1.0
    assert figures["residual_max_q2_uv"] < 1.0

    document = json.loads(output.read_text())
    assert document["vg0_q1_v"] == pytest.approx(1.17, abs=1e-6)
    assert document["inputs"]["tr_k"] == TR_K
    assert len(document["inputs"]["temp_c"]) == len(TEMP_C)


def test_design_ratio_against_hand_value(good_table):
    # 1.17 + 2.6 * 0.0272007 V at 315.65 K gives 1.240722 V
    result = run_script(good_table)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["vbg_flat_v"] == pytest.approx(1.240722, abs=2e-5)
    assert figures["r3_over_r2"] == pytest.approx(0.600 / 1.240722, abs=2e-5)
    assert figures["r3_over_r2"] == pytest.approx(0.48359, abs=2e-5)


def test_flat_value_is_turning_point():
    vg0, eta, vbe_tr, t0_k = 1.17, 3.6, 0.66, 315.65
    temp_c = np.linspace(-40.0, 125.0, 3301)
    vbe_ptat = synthetic_vbe(vg0, eta - 1.0, vbe_tr, temp_c)
    temp_k = temp_c + 273.15

    # K that puts the turning point of Vbe + K VT at t0_k
    slope = (vbe_tr - vg0) / TR_K - (eta - 1.0) * K_OVER_Q * (math.log(t0_k / TR_K) + 1)
    k_factor = -slope / K_OVER_Q
    total = vbe_ptat + k_factor * K_OVER_Q * temp_k
    peak = np.argmax(total)
    assert temp_k[peak] == pytest.approx(t0_k, abs=0.1)
    assert total[peak] == pytest.approx(pnp_fit.flat_sum(vg0, eta), abs=1e-6)


# ------------------------------------------------------------------------------
# Sensitivity to model errors
# ------------------------------------------------------------------------------

def test_wrong_log_sign_is_caught():
    vbe = synthetic_vbe(1.17, 3.6, 0.66, log_sign=+1.0)
    fit = pnp_fit.fit_vbe(TEMP_C + 273.15, vbe)
    assert abs(fit["eta"] - 3.6) > 0.05


def test_wrong_sign_model_does_not_fit():
    # Hold eta at its true value with the sign flipped and refit the rest
    temp_k = TEMP_C + 273.15
    vbe = synthetic_vbe(1.17, 3.6, 0.66)
    matrix, _ = pnp_fit.model_matrix(temp_k)
    wrong = vbe + 3.6 * matrix[:, 2]
    coefficients, *_ = np.linalg.lstsq(matrix[:, :2], wrong, rcond=None)
    residual = wrong - matrix[:, :2] @ coefficients
    assert np.max(np.abs(residual)) > 1e-3
    assert abs(pnp_fit.fit_vbe(temp_k, vbe)["eta"] - 3.6) < 1e-6


def test_doubled_thermal_voltage_is_caught():
    vbe = synthetic_vbe(1.17, 3.6, 0.66, vt_scale=2.0)
    fit = pnp_fit.fit_vbe(TEMP_C + 273.15, vbe)
    assert abs(fit["eta"] - 3.6) > 0.05


def test_descending_temperatures_are_accepted(tmp_path):
    table = write_table(tmp_path / "down.txt", TEMP_C[::-1],
                        synthetic_vbe(1.17, 3.6, 0.66)[::-1],
                        synthetic_vbe(1.12, 4.4, 0.61)[::-1])
    result = run_script(table)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["eta_q1"] == pytest.approx(3.6, abs=0.05)


# ------------------------------------------------------------------------------
# Rejected inputs
# ------------------------------------------------------------------------------

def bad_table(tmp_path, name):
    path = tmp_path / name
    vbe_q1 = synthetic_vbe(1.17, 3.6, 0.66)
    vbe_q2 = synthetic_vbe(1.12, 4.4, 0.61)
    if name == "garbled.txt":
        write_table(path, TEMP_C, vbe_q1, vbe_q2)
        lines = path.read_text().splitlines()
        lines[8] = lines[8].replace("e-01", "e-O1")
        path.write_text("\n".join(lines) + "\n")
    elif name == "short_row.txt":
        write_table(path, TEMP_C, vbe_q1, vbe_q2)
        path.write_text(path.read_text() + "1.3e+02 4.5e-01\n")
    elif name == "empty.txt":
        path.write_text("# temp_c vbe_q1_v vbe_q2_v\n\n")
    elif name == "few.txt":
        write_table(path, TEMP_C[:4], vbe_q1[:4], vbe_q2[:4])
    elif name == "unsorted.txt":
        order = np.arange(len(TEMP_C))
        order[[3, 4]] = order[[4, 3]]
        write_table(path, TEMP_C[order], vbe_q1[order], vbe_q2[order])
    elif name == "repeated.txt":
        temp_c = TEMP_C.copy()
        temp_c[5] = temp_c[4]
        write_table(path, temp_c, vbe_q1, vbe_q2)
    return path


@pytest.mark.parametrize("name, message", [
    ("missing.txt",   "no such file"),
    ("garbled.txt",   "expected three numbers"),
    ("short_row.txt", "expected three numbers"),
    ("empty.txt",     "empty"),
    ("few.txt",       "at least 5"),
    ("unsorted.txt",  "monotonic"),
    ("repeated.txt",  "monotonic"),
])
def test_bad_input_fails_without_output(tmp_path, name, message):
    table = bad_table(tmp_path, name)
    output = tmp_path / "pnp_fit.json"
    result = run_script(table, "--json", output)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
    assert not output.exists()
    assert not list(tmp_path.glob("*.json")) and not list(tmp_path.glob(".pnp_fit.*"))
