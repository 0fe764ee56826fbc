# ------------------------------------------------------------------------------
# test_measure.py  Box TC, settling and figure parsing
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

TEMPS = [-40 + 5 * step for step in range(34)]


# ------------------------------------------------------------------------------
# Box TC
# ------------------------------------------------------------------------------
def test_linear_slope_gives_its_ppm():
    values = [0.6 * (1 + 50e-6 * (t - 27)) for t in TEMPS]
    assert measure.box_tc_ppm(TEMPS, values, -40, 125) == pytest.approx(50.0, abs=0.05)


def test_parabola_uses_box_height_not_slope():
    # 1.65 mV bow peaking at 45 C, lowest at -40 C
    values = [0.6 - 1.65e-3 * ((t - 45) / 85) ** 2 for t in TEMPS]
    nominal = 0.6 - 1.65e-3 * ((27 - 45) / 85) ** 2
    expected = 1.65e-3 / (nominal * 165) * 1e6
    assert measure.box_tc_ppm(TEMPS, values, -40, 125) == pytest.approx(expected, rel=1e-4)


def test_order_of_points_does_not_matter():
    values = [0.6 + 1e-5 * t + 2e-7 * t * t for t in TEMPS]
    forward = measure.box_tc_ppm(TEMPS, values, -40, 125)
    backward = measure.box_tc_ppm(TEMPS[::-1], values[::-1], -40, 125)
    assert forward == pytest.approx(backward)


def test_rising_and_falling_slopes_give_the_same_tc():
    rising = [0.6 * (1 + 30e-6 * (t - 27)) for t in TEMPS]
    falling = [0.6 * (1 - 30e-6 * (t - 27)) for t in TEMPS]
    assert measure.box_tc_ppm(TEMPS, rising, -40, 125) == pytest.approx(
        measure.box_tc_ppm(TEMPS, falling, -40, 125), rel=1e-3)


def test_short_sweep_is_refused():
    temps = [t for t in TEMPS if t <= 100]
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm(temps, [0.6] * len(temps), -40, 125)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def first_order(tau, stop, step=1e-8, falling=False):
    times = [index * step for index in range(int(stop / step) + 1)]
    if falling:
        return times, [0.6 + 0.6 * math.exp(-t / tau) for t in times]
    return times, [0.6 * (1 - math.exp(-t / tau)) for t in times]


def test_first_order_settles_at_ln100_tau():
    times, values = first_order(2e-6, 100e-6)
    assert measure.settle_time(times, values, 0.0) == pytest.approx(2e-6 * math.log(100), rel=2e-3)


def test_falling_edge_settles_like_rising_edge():
    times, values = first_order(3e-6, 100e-6, falling=True)
    assert measure.settle_time(times, values, 0.0) == pytest.approx(3e-6 * math.log(100), rel=2e-3)


def test_origin_is_subtracted():
    times, values = first_order(1e-6, 50e-6)
    shifted = [t + 20e-6 for t in times]
    assert measure.settle_time(shifted, values, 20e-6) == pytest.approx(1e-6 * math.log(100), rel=2e-3)


def test_late_excursion_counts():
    times, values = first_order(1e-6, 100e-6)
    values = [v + (0.05 if 60e-6 <= t <= 61e-6 else 0.0) for t, v in zip(times, values)]
    assert measure.settle_time(times, values, 0.0) > 61e-6


def test_time_running_backwards_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0.0, 2e-6, 1e-6, 3e-6], [0.0, 0.6, 0.6, 0.6], 0.0)


# ------------------------------------------------------------------------------
# Files and figures
# ------------------------------------------------------------------------------
def test_read_sweep_rejects_garbled_line(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("-40 0.6\n-35 zero.six\n-30 0.6\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_sweep(str(path))


def test_read_sweep_rejects_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_sweep(str(tmp_path / "absent.txt"))


def test_read_sweep_rejects_too_few_points(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("-40 0.6\n125 0.6\n")
    with pytest.raises(measure.MeasureError, match="points"):
        measure.read_sweep(str(path))


def test_parse_figures_takes_last_value_and_needs_all():
    text = "code = 3\nnoise\ncode = 16\nvref_at_180 = 600.1\n"
    assert measure.parse_figures(text, ["code", "vref_at_180"]) == {"code": 16.0, "vref_at_180": 600.1}
    with pytest.raises(measure.MeasureError, match="not printed"):
        measure.parse_figures(text, ["code", "vref_at_162"])


def test_parse_figures_rejects_nan():
    with pytest.raises(measure.MeasureError):
        measure.parse_figures("code = nan\n", ["code"])


def test_check_range_names_the_point():
    with pytest.raises(measure.MeasureError, match="at -5"):
        measure.check_range([-10, -5, 0], [0.6, 1.62, 0.6], (0.3, 0.9), "Vref")


# ------------------------------------------------------------------------------
# Command-line wrappers
# ------------------------------------------------------------------------------
def test_settle_script_prints_microseconds(tmp_path):
    times, values = first_order(2e-6, 100e-6, step=1e-7)
    path = tmp_path / "wave.txt"
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "settle.py"), str(path),
                             "--name", "settle_us"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": ""})
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "settle_us"
    assert float(value) == pytest.approx(2 * math.log(100), rel=1e-2)


def test_settle_script_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "settle.py"),
                             str(tmp_path / "absent.txt"), "--name", "settle_us"],
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": ""})
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_trim_bench_needs_signoff_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trim_bench.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "missing SIGNOFF_HEADER" in result.stderr


def test_parse_pairs_keeps_order_and_rejects_garbled_lines():
    text = "vref_temp -40 0.599\nnoise\nvref_temp 27 0.600\nvref_temp 125 0.598\n"
    assert measure.parse_pairs(text, "vref_temp") == ([-40.0, 27.0, 125.0], [0.599, 0.600, 0.598])
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.parse_pairs(text + "vref_temp 5\n", "vref_temp")
    with pytest.raises(measure.MeasureError, match="need at least 3"):
        measure.parse_pairs("vref_temp 27 0.6\n", "vref_temp")


def test_main_run_names_missing_inputs(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "main_run.py"), str(tmp_path / "run"),
                             str(tmp_path / "nokit.lib.spice"), str(tmp_path / "build")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr and "nokit.lib.spice" in result.stderr


# ------------------------------------------------------------------------------
# Start-up peak and fall-back
# ------------------------------------------------------------------------------
def piecewise(points, step=1e-7):
    """Linear segments through (time, value) points, sampled every step."""
    times, values = [], []
    stop = points[-1][0]
    count = int(round(stop / step)) + 1
    for index in range(count):
        t = index * step
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        times.append(t)
    return times, values


def test_peak_of_an_overshoot():
    times, values = piecewise([(0, 0), (10e-6, 0), (20e-6, 0.75), (40e-6, 0.6), (100e-6, 0.6)])
    assert measure.peak_after(times, values, 0.0) == pytest.approx(0.75, abs=1e-6)


def test_peak_ignores_what_comes_before_the_origin():
    times, values = piecewise([(0, 0.9), (5e-6, 0.9), (10e-6, 0.6), (100e-6, 0.6)])
    assert measure.peak_after(times, values, 20e-6) == pytest.approx(0.6, abs=1e-6)


def test_fall_back_after_the_first_rise_is_caught():
    times, values = piecewise([(0, 0), (10e-6, 0.4), (20e-6, 0.01), (40e-6, 0.6), (100e-6, 0.6)])
    assert measure.low_after_rise(times, values, 0.3, 0.0) == pytest.approx(0.01, abs=1e-6)


def test_clean_rise_keeps_the_low_at_the_level():
    times, values = piecewise([(0, 0), (30e-6, 0.6), (100e-6, 0.6)])
    assert measure.low_after_rise(times, values, 0.3, 0.0) == pytest.approx(0.3, abs=0.003)


def test_falling_edge_is_not_a_rise():
    # running at 0.6 V, supply dip to zero, clean recovery
    times, values = piecewise([(0, 0.6), (10e-6, 0.6), (20e-6, 0.0), (50e-6, 0.0), (80e-6, 0.6), (150e-6, 0.6)])
    assert measure.low_after_rise(times, values, 0.3, 0.0) >= 0.3


def test_signal_that_never_rises_is_refused():
    times, values = piecewise([(0, 0), (100e-6, 0.01)])
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.low_after_rise(times, values, 0.3, 0.0)


def run_settle(path, *extra):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "settle.py"), str(path),
                           "--name", "settle_us", "--peak", "peak_mv", "--low", "low_mv", *extra],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": ""})


def test_settle_script_prints_peak_and_low_in_mv(tmp_path):
    times, values = piecewise([(0, 0), (10e-6, 0.4), (20e-6, 0.05), (40e-6, 0.7), (60e-6, 0.6), (300e-6, 0.6)])
    path = tmp_path / "wave.txt"
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))
    result = run_settle(path)
    assert result.returncode == 0, result.stderr
    figures = measure.parse_figures(result.stdout, ["settle_us", "peak_mv", "low_mv"])
    assert figures["peak_mv"] == pytest.approx(700, abs=0.01)
    assert figures["low_mv"] == pytest.approx(50, abs=0.01)


def test_settle_script_fails_on_garbled_waveform(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0\n1e-6 0.3\n2e-6 0,6\n3e-6 0.6\n")
    result = run_settle(path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_settle_script_fails_when_vref_never_starts(tmp_path):
    times, values = piecewise([(0, 0), (100e-6, 0.002)])
    path = tmp_path / "wave.txt"
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))
    result = run_settle(path)
    assert result.returncode != 0
