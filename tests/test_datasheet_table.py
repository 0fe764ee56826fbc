# ------------------------------------------------------------------------------
# test_datasheet_table.py  Row table of the datasheet
# ------------------------------------------------------------------------------
import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet_table")


def run(tmp_path, run_dir, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "rows.rst"
    code = datasheet_table.main([str(run_dir), "--config", os.path.join(CASES, "config.toml"),
                                 "--name", "run 1", "--out", str(out)])
    return code, out


def test_rows_carry_typical_worst_source_and_status(tmp_path, monkeypatch):
    code, out = run(tmp_path, os.path.join(CASES, "run"), monkeypatch)
    assert code == 0
    text = out.read_text()
    assert "Figures from run 1." in text
    vout = text.split("   * - vout")[1].split("   * - ")[0]
    assert "599.2" in vout and "601.9 (ss_cold)" in vout and "transistors, extracted core" in vout
    settle = text.split("   * - settle")[1].split("   * - ")[0]
    assert "- 120" in settle and "210 (ss_cold" in settle and "missed, pending" in settle
    agreement = text.split("   * - agreement")[1]
    assert "- model" in agreement


def test_missing_or_garbled_run_stops_and_writes_nothing(tmp_path, monkeypatch, capsys):
    code, out = run(tmp_path, tmp_path / "none", monkeypatch)
    assert code == 1 and not out.exists()
    assert "report.json: missing" in capsys.readouterr().err

    garbled = tmp_path / "garbled"
    shutil.copytree(os.path.join(CASES, "run"), garbled)
    (garbled / "spec" / "values.csv").write_text("row,where,value\nvout,tt,abc\n")
    code, out = run(tmp_path, garbled, monkeypatch)
    assert code == 1 and not out.exists()
    assert "not a number" in capsys.readouterr().err
