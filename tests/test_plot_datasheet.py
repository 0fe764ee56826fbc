# ------------------------------------------------------------------------------
# test_plot_datasheet.py  Datasheet curves from small run folders
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet  # noqa: E402

PICTURES = ("vref_temperature.png", "vref_code.png", "psrr.png", "startup.png", "pd_release.png",
            "untrimmed_spread.png")


@pytest.fixture
def runs(tmp_path):
    shutil.copytree(CASES, tmp_path / "runs")
    return tmp_path / "runs"


def run_script(runs, out):
    return subprocess.run([sys.executable, str(SCRIPT), "--signoff", str(runs / "signoff"),
                           "--psrr", str(runs / "psrr_ac"), "--main-run", str(runs / "main_run"),
                           "--yield-run", str(runs / "yield.csv"), "--out", str(out)],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def test_printed_figures_keep_the_last_of_each_name(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: first try\ncode = 16\nvref_mv = 599.1\nvref_mv = 600.2\nstate: vref 0.6\nbad = x\n")
    assert plot_datasheet.read_figures(log) == {"code": 16.0, "vref_mv": 600.2}


def test_temperature_curves_follow_the_temperature_order(runs):
    curves = plot_datasheet.vref_against_temperature(runs / "signoff")
    assert list(curves) == ["tt", "ss_cold", "ff_hot"]
    assert curves["tt"][0] == pytest.approx(599.5 - 1e-4 * 80 ** 2)
    assert curves["tt"][-1] == pytest.approx(599.5 - 1e-4 * 85 ** 2)
    assert curves["ss_cold"][2] == pytest.approx(curves["tt"][2] - 1.0)
    assert curves["ff_hot"][2] == pytest.approx(curves["tt"][2] + 1.0)


def test_code_curve_takes_the_last_log_of_a_repeated_point(runs):
    codes, values = plot_datasheet.vref_against_code(runs / "main_run")
    assert codes == [0, 15, 16, 31]
    assert values == pytest.approx([552.3, 596.5, 599.6, 644.3])


def test_run_folder_skips_mismatch_samples(runs):
    startup = runs / "signoff" / "spec" / "startup"
    (startup / "tt_temp_-40_vdd_1.62_sample_1").mkdir()
    assert plot_datasheet.run_folder(startup, "tt", -40).name == "tt_temp_-40_vdd_1.62"


def test_run_folder_refuses_two_candidates(runs):
    startup = runs / "signoff" / "spec" / "startup"
    (startup / "tt_temp_-40_vdd_1.98").mkdir()
    with pytest.raises(plot_datasheet.InputError, match="found 2"):
        plot_datasheet.run_folder(startup, "tt", -40)


def test_samples_of_both_kinds(runs):
    model = plot_datasheet.untrimmed_samples(runs / "yield.csv")
    assert len(model) == 8 and model.min() == pytest.approx(594.8) and model.max() == pytest.approx(603.9)
    rows = plot_datasheet.read_values(runs / "signoff")
    assert list(plot_datasheet.transistor_samples(rows)) == pytest.approx([598.1, 601.7, 596.4, 603.0])


def test_netlist_kind_follows_the_layout_input(runs):
    report = plot_datasheet.read_report(runs / "signoff")
    assert plot_datasheet.netlist_kind(report) == "extracted core"
    del report["inputs"]["build/layout/unaref_core.gds"]
    assert plot_datasheet.netlist_kind(report) == "schematic"


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------
def test_writes_small_pngs(runs, tmp_path):
    pytest.importorskip("matplotlib")
    out = tmp_path / "img"
    result = run_script(runs, out)
    assert result.returncode == 0, result.stderr
    for name in PICTURES:
        picture = out / name
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert picture.stat().st_size < 100 * 1024


def remove(path):
    path.unlink()


def write(text):
    return lambda path: path.write_text(text)


GARBLED = [
    ("signoff/report.json", remove, "missing"),
    ("signoff/report.json", write("{\"name\": \"unaref\", "), "not JSON"),
    ("signoff/report.json", write("{\"name\": \"other\", \"figures\": {}}"), "not a report of unaref"),
    ("signoff/spec/values.csv", write("row,value\n"), "no rows"),
    ("signoff/spec/trim/ss_cold/command.log", remove, "missing"),
    ("signoff/spec/trim/ff_hot/command.log", write("vref_m40c_mv = 599\nvref_27c_mv = 600\n"), "vref_m10c_mv"),
    ("signoff/spec/startup/ff_hot_temp_125_vdd_1.62/startup_vref.txt", write("0 0\n1e-6 x\n"), "not a table"),
    ("signoff/spec/startup/tt_temp_-40_vdd_1.62/startup_vref.txt", write("0 0\n"), "fewer than two rows"),
    ("signoff/spec/supply/ss_cold_temp_-40/supply_vref.txt", write("0 0\n2e-6 0.1\n1e-6 0.2\n"), "backwards"),
    ("signoff/spec/supply/tt_temp_125/supply_vref.txt", write("0 0\n1e-6 nan\n"), "finite"),
    ("psrr_ac/ff_hot/psrr_curve.txt", remove, "missing"),
    ("main_run/main_c31_t27_01.log", write("point = \n"), "no 'point = '"),
    ("yield.csv", remove, "missing"),
    ("yield.csv", write("sample,vref_mv\n1,600\n2,601\n"), "no column"),
    ("yield.csv", write("sample,vref_untrimmed_mv\n1,600\n2,six hundred\n"), "line 3"),
]


@pytest.mark.parametrize("name, damage, message", GARBLED, ids=[f"{name}:{message}" for name, _, message in GARBLED])
def test_bad_input_stops_with_its_name_and_writes_nothing(runs, tmp_path, name, damage, message):
    damage(runs / name)
    out = tmp_path / "img"
    out.mkdir()
    kept = out / "kept.png"
    kept.write_bytes(b"earlier picture")
    result = run_script(runs, out)
    assert result.returncode != 0
    assert "plot_datasheet:" in result.stderr and message in result.stderr
    assert Path(name).name in result.stderr
    assert sorted(path.name for path in out.iterdir()) == ["kept.png"]
    assert kept.read_bytes() == b"earlier picture"


def test_missing_folder_of_make_run(runs, tmp_path):
    shutil.rmtree(runs / "main_run")
    result = run_script(runs, tmp_path / "img")
    assert result.returncode != 0 and "make run" in result.stderr
    assert not (tmp_path / "img").exists()
