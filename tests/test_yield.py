# ------------------------------------------------------------------------------
# test_yield.py  Mismatch draws, trim and counts of the yield script
# ------------------------------------------------------------------------------
import importlib
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import model_twin  # noqa: E402
from test_model import design_params, design_taps  # noqa: E402

yield_script = importlib.import_module("yield")


def write_params(path, **changes):
    document = dict(design_params(**changes), r1_low=list(design_taps()), corner="tt")
    path.write_text(json.dumps(document))
    return str(path)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def test_missing_and_garbled_parameters_fail(tmp_path):
    with pytest.raises(yield_script.InputError, match="no such file"):
        yield_script.read_params(str(tmp_path / "none.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(yield_script.InputError):
        yield_script.read_params(str(garbled))
    document = json.loads(open(write_params(tmp_path / "p.json")).read())
    del document["r2b"]
    garbled.write_text(json.dumps(document))
    with pytest.raises(yield_script.InputError, match="missing r2b"):
        yield_script.read_params(str(garbled))
    document = json.loads(open(write_params(tmp_path / "p.json")).read())
    document["r1_low"] = document["r1_low"][::-1]
    garbled.write_text(json.dumps(document))
    with pytest.raises(yield_script.InputError, match="r1_low"):
        yield_script.read_params(str(garbled))
    document = json.loads(open(write_params(tmp_path / "p.json")).read())
    document["corner"] = "ff_hot"
    garbled.write_text(json.dumps(document))
    with pytest.raises(yield_script.InputError, match="tt"):
        yield_script.read_params(str(garbled))


def test_main_reports_an_input_error(tmp_path, capsys):
    assert yield_script.main([str(tmp_path / "none.json"), "--samples", "10"]) == 1
    assert "yield: error" in capsys.readouterr().err


def test_transistor_samples_are_read_from_the_logs(tmp_path):
    for index, (vref, tc, silicon) in enumerate([(598.0, 20.0, 50.0), (602.0, 30.0, 70.0), (600.0, 40.0, 60.0)]):
        folder = tmp_path / f"tt_sample_{index + 1}"
        folder.mkdir()
        (folder / "command.log").write_text(f"code = 16\nvref_untrimmed_mv = {vref}\ntc_ppm = {tc}\n"
                                            f"tc_silicon_ppm = {silicon}\n")
    (tmp_path / "tt_sample_9").mkdir()
    (tmp_path / "tt_sample_9" / "command.log").write_text("model_bench: false state\n")
    samples, logs = yield_script.read_transistor_samples(str(tmp_path))
    assert logs == 4 and len(samples) == 3
    text = yield_script.report(yield_script.summary(fake_figures()), samples, logs)
    assert "transistor_untrimmed_mean = 600.000" in text
    assert "transistor_untrimmed_sigma = 2.000" in text
    assert "transistor_samples = 3 of 4" in text


def test_missing_or_garbled_transistor_logs_fail(tmp_path):
    with pytest.raises(yield_script.InputError):
        yield_script.read_transistor_samples(str(tmp_path))
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "command.log").write_text("tc_ppm = twelve\n")
    with pytest.raises(yield_script.InputError, match="garbled"):
        yield_script.read_transistor_samples(str(tmp_path))


# ------------------------------------------------------------------------------
# Draws and counts
# ------------------------------------------------------------------------------
def fake_figures():
    return {"untrimmed": np.array([0.590, 0.600, 0.650]), "code": np.array([19, 16, 0]),
            "supplies": np.array([[0.5995, 0.600, 0.6005], [0.5975, 0.598, 0.5985], [0.640, 0.641, 0.642]]),
            "tc_kit": np.array([20.0, 50.0, 120.0]), "tc_silicon": np.array([30.0, 101.0, 80.0])}


def test_counts_of_known_samples():
    result = yield_script.summary(fake_figures())
    assert result["accuracy"] == pytest.approx(2 / 3)
    assert result["reach"] == pytest.approx(2 / 3)
    assert result["tc_kit_100"] == pytest.approx(2 / 3)
    assert result["tc_kit_40"] == pytest.approx(1 / 3)
    assert result["tc_silicon_100"] == pytest.approx(2 / 3)
    assert result["tc_silicon_100_and_accuracy"] == pytest.approx(1 / 3)
    assert result["at_end_code"] == pytest.approx(1 / 3)
    assert result["untrimmed_mean"] == pytest.approx(613.333, abs=1e-3)


def test_resistor_sigmas_follow_the_drawn_geometry():
    sigma = yield_script.segment_sigmas()
    # 20 segments of 2.85 x 75.4 um: 4.64 % / sqrt(214.9) / sqrt(20)
    assert sigma["r2a"] == pytest.approx(0.0464 / math.sqrt(2.85 * 75.37) / math.sqrt(20), rel=0.01)
    assert sigma["r3"] > sigma["r2a"]
    assert sigma["r1"].shape == (32,)
    assert sigma["r1"][-1] < sigma["r1"][0]


def test_offset_sigma_sums_pair_sinks_and_loads():
    pair = 10.89e-3 / math.sqrt(1440) * math.sqrt(2)
    assert yield_script.offset_sigma() == pytest.approx(math.sqrt(pair ** 2 + 0.33e-3 ** 2 + 0.43e-3 ** 2))


def test_no_mismatch_gives_the_nominal_part(monkeypatch):
    for name in ("RES_MATCH_PCT_UM", "PFET_LVT_VT_MV_UM", "PNP_IS_SIGMA", "PNP_BF_SIGMA", "SINKS_AT_INPUT_V",
                 "LOADS_AT_INPUT_V", "OFFSET_DRIFT_V"):
        monkeypatch.setattr(yield_script, name, 0.0)
    params, taps = design_params(), design_taps()
    figures = yield_script.run(params, taps, 4, seed=3)
    nominal = model_twin.solve(params, taps, 16, 27.0)
    assert np.allclose(figures["untrimmed"], nominal, atol=1e-12, rtol=0)
    assert len(set(figures["code"].tolist())) == 1


def test_draws_repeat_with_the_seed_and_spread():
    params, taps = design_params(), design_taps()
    first = yield_script.run(params, taps, 300, seed=5)
    second = yield_script.run(params, taps, 300, seed=5)
    assert np.array_equal(first["untrimmed"], second["untrimmed"])
    spread = np.std(first["untrimmed"]) * 1e3
    assert 2.0 < spread < 10.0
    trimmed = np.abs(first["supplies"][:, 1] - 0.6)
    assert trimmed.max() < 2e-3


def test_sample_file_holds_one_row_for_each_sample(tmp_path):
    params = write_params(tmp_path / "params.json")
    table = tmp_path / "yield.csv"
    assert yield_script.main([params, "--samples", "25", "--seed", "2", "--csv", str(table)]) == 0
    lines = table.read_text().splitlines()
    assert lines[0] == "vref_untrimmed_mv,code,tc_ppm,tc_silicon_ppm"
    rows = np.loadtxt(table, delimiter=",", skiprows=1)
    assert rows.shape == (25, 4)
    assert np.all((rows[:, 0] > 500) & (rows[:, 0] < 700))
