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


def test_sag_after_reaching_the_final_value_is_the_low():
    # 0.6 V reached, sag to 310 mV, back to 0.6 V
    times, values = piecewise([(0, 0), (30e-6, 0.6), (50e-6, 0.31), (70e-6, 0.6), (200e-6, 0.6)])
    assert measure.low_after_reach(times, values, 0.9, 0.0) == pytest.approx(0.31, abs=1e-6)


def test_dip_before_reaching_ninety_percent_is_ignored():
    # plateau at 0.5 V and a dip to 0.4 V before the final rise
    times, values = piecewise([(0, 0), (10e-6, 0.5), (20e-6, 0.4), (30e-6, 0.6), (100e-6, 0.6)])
    assert measure.low_after_reach(times, values, 0.9, 0.0) == pytest.approx(0.54, abs=0.002)


def test_overshoot_is_not_a_low():
    high = piecewise([(0, 0), (30e-6, 0.6), (40e-6, 0.7), (50e-6, 0.6), (200e-6, 0.6)])
    low = piecewise([(0, 0), (30e-6, 0.6), (40e-6, 0.5), (50e-6, 0.6), (200e-6, 0.6)])
    assert measure.low_after_reach(*high, 0.9, 0.0) == pytest.approx(0.54, abs=0.002)
    assert measure.low_after_reach(*low, 0.9, 0.0) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.45, 0.35), (0.35, 0.45)])
def test_deeper_of_two_sags_is_taken_in_either_order(first, second):
    times, values = piecewise([(0, 0), (20e-6, 0.6), (30e-6, first), (40e-6, 0.6), (60e-6, second),
                               (80e-6, 0.6), (200e-6, 0.6)])
    assert measure.low_after_reach(times, values, 0.9, 0.0) == pytest.approx(0.35, abs=1e-6)


def test_low_window_starts_at_the_origin():
    # running, pd pulls Vref to zero, restart from the origin
    times, values = piecewise([(0, 0.6), (10e-6, 0.6), (20e-6, 0.0), (50e-6, 0.0), (80e-6, 0.6), (150e-6, 0.6)])
    assert measure.low_after_reach(times, values, 0.9, 0.0) == pytest.approx(0.0, abs=1e-6)
    assert measure.low_after_reach(times, values, 0.9, 50e-6) == pytest.approx(0.54, abs=0.002)


def test_part_that_never_starts_has_a_low_near_zero():
    times, values = piecewise([(0, 0), (100e-6, 0.002)])
    assert measure.low_after_reach(times, values, 0.9, 0.0) < 0.003


def test_low_needs_a_share_inside_zero_to_one():
    times, values = piecewise([(0, 0), (30e-6, 0.6), (100e-6, 0.6)])
    with pytest.raises(measure.MeasureError):
        measure.low_after_reach(times, values, 90, 0.0)


# ------------------------------------------------------------------------------
# Parts that never start or are still moving
# ------------------------------------------------------------------------------
def test_part_that_never_starts_settles_at_the_run_length():
    times, values = piecewise([(0, 0), (100e-6, 0.002)])
    assert measure.settle_time(times, values, 1e-6, floor=0.3) == pytest.approx(99e-6, abs=1e-12)


def test_negative_final_value_settles_at_the_run_length():
    times, values = piecewise([(0, 0), (100e-6, -0.004)])
    assert measure.settle_time(times, values, 1e-6, floor=0.3) == pytest.approx(99e-6, abs=1e-12)


def test_floor_leaves_a_started_part_alone():
    times, values = first_order(2e-6, 100e-6)
    assert measure.settle_time(times, values, 0.0, floor=0.3) == pytest.approx(2e-6 * math.log(100), rel=2e-3)


def test_run_ending_before_the_origin_is_refused():
    times, values = first_order(2e-6, 100e-6)
    with pytest.raises(measure.MeasureError, match="origin"):
        measure.settle_time(times, values, 200e-6)


def test_creep_at_the_end_is_still_moving():
    # 1 mV in the last 50 us of a 0.6 V signal, against 0.6 mV allowed
    times, values = piecewise([(0, 0), (20e-6, 0.599), (250e-6, 0.599), (300e-6, 0.6)])
    assert measure.still_moving(times, values, 50e-6, 0.001)
    times, values = piecewise([(0, 0), (20e-6, 0.5997), (250e-6, 0.5997), (300e-6, 0.6)])
    assert not measure.still_moving(times, values, 50e-6, 0.001)


def test_falling_creep_is_still_moving_too():
    times, values = piecewise([(0, 0), (20e-6, 0.601), (250e-6, 0.601), (300e-6, 0.6)])
    assert measure.still_moving(times, values, 50e-6, 0.001)


def test_movement_before_the_quiet_span_does_not_count():
    times, values = piecewise([(0, 0), (20e-6, 0.6), (200e-6, 0.6), (240e-6, 0.61), (245e-6, 0.6), (300e-6, 0.6)])
    assert not measure.still_moving(times, values, 50e-6, 0.001)
    assert measure.still_moving(times, values, 60e-6, 0.001)


def test_run_shorter_than_the_quiet_span_is_refused():
    times, values = first_order(2e-6, 20e-6)
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.still_moving(times, values, 50e-6, 0.001)


def run_settle(path, *extra):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "settle.py"), str(path),
                           "--name", "settle_us", "--peak", "peak_mv", "--low", "low_mv", *extra],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": ""})


def write_wave(path, times, values):
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))


def test_settle_script_prints_peak_and_low_in_mv(tmp_path):
    times, values = piecewise([(0, 0), (10e-6, 0.4), (20e-6, 0.05), (40e-6, 0.7), (60e-6, 0.6), (80e-6, 0.45),
                               (100e-6, 0.6), (300e-6, 0.6)])
    path = tmp_path / "wave.txt"
    write_wave(path, times, values)
    result = run_settle(path)
    assert result.returncode == 0, result.stderr
    figures = measure.parse_figures(result.stdout, ["settle_us", "peak_mv", "low_mv"])
    assert figures["settle_us"] == pytest.approx(80 + 20 * 0.144 / 0.15, abs=0.01)
    assert figures["peak_mv"] == pytest.approx(700, abs=0.01)
    assert figures["low_mv"] == pytest.approx(450, abs=0.01)


def test_settle_script_fails_on_garbled_waveform(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0\n1e-6 0.3\n2e-6 0,6\n3e-6 0.6\n")
    result = run_settle(path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_settle_script_fails_on_empty_waveform(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    result = run_settle(path)
    assert result.returncode != 0
    assert "points" in result.stderr


def test_part_that_never_starts_gets_failing_figures(tmp_path):
    times, values = piecewise([(0, 0), (100e-6, 0.002)])
    path = tmp_path / "wave.txt"
    write_wave(path, times, values)
    result = run_settle(path, "--origin", "1e-6")
    assert result.returncode == 0, result.stderr
    figures = measure.parse_figures(result.stdout, ["settle_us", "peak_mv", "low_mv"])
    assert figures["settle_us"] == pytest.approx(99.0, abs=1e-3)
    assert figures["peak_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["low_mv"] < 3.0


def test_part_still_moving_at_the_end_gets_the_run_length(tmp_path):
    # 2 mV of creep in the last 50 us, inside the 1% band
    times, values = piecewise([(0, 0), (20e-6, 0.598), (250e-6, 0.598), (300e-6, 0.6)])
    path = tmp_path / "wave.txt"
    write_wave(path, times, values)
    result = run_settle(path, "--origin", "1e-6")
    assert result.returncode == 0, result.stderr
    assert measure.parse_figures(result.stdout, ["settle_us"])["settle_us"] == pytest.approx(299.0, abs=1e-3)


def test_late_settling_part_reads_its_own_time(tmp_path):
    # enters the band at 191 us, quiet over the last 50 us of 300 us
    times, values = piecewise([(0, 0), (20e-6, 0.5), (180e-6, 0.54), (200e-6, 0.6), (300e-6, 0.6)])
    path = tmp_path / "wave.txt"
    write_wave(path, times, values)
    result = run_settle(path, "--origin", "1e-6")
    assert result.returncode == 0, result.stderr
    assert measure.parse_figures(result.stdout, ["settle_us"])["settle_us"] == pytest.approx(198.0 - 1.0, abs=0.01)


def test_until_cuts_the_window_of_the_first_restart(tmp_path):
    # restart at 100 us settles at 140 us, a second one at 400 us
    times, values = piecewise([(0, 0.6), (100e-6, 0.0), (140e-6, 0.6), (400e-6, 0.6), (410e-6, 0.0),
                               (430e-6, 0.64), (470e-6, 0.6), (700e-6, 0.6)])
    path = tmp_path / "wave.txt"
    write_wave(path, times, values)
    first = run_settle(path, "--origin", "100e-6", "--until", "400e-6")
    second = run_settle(path, "--origin", "410e-6")
    assert first.returncode == 0 and second.returncode == 0, first.stderr + second.stderr
    first = measure.parse_figures(first.stdout, ["settle_us", "peak_mv", "low_mv"])
    second = measure.parse_figures(second.stdout, ["settle_us", "peak_mv", "low_mv"])
    assert first["settle_us"] == pytest.approx(40 * 0.594 / 0.6, abs=0.01)
    assert first["peak_mv"] == pytest.approx(600, abs=0.01)
    assert second["settle_us"] == pytest.approx(20 + 40 * 0.034 / 0.04, abs=0.01)
    assert second["peak_mv"] == pytest.approx(640, abs=0.01)
