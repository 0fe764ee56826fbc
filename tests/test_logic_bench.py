# ------------------------------------------------------------------------------
# test_logic_bench.py  Input errors of the decoder's Icarus benches
# ------------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_bench.py"

sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402


def test_figure_is_read():
    text = "1.8 V 27 C: vref 552.000 mV at code 0\nfailures = 12\n$finish called at 45300000000 (1ps)\n"
    assert logic_bench.read_figure(text, "failures") == 12
    assert logic_bench.read_figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text, message", [
    ("", "no line 'failures = N'"),
    ("unknown_outputs = 0\n", "no line 'failures = N'"),
    ("failures = 0\nfailures = 0\n", "printed 2 times"),
    ("failures = x\n", "garbled"),
    ("failures = -1\n", "garbled"),
    ("failures = 1.5\n", "garbled"),
])
def test_figure_errors(text, message):
    with pytest.raises(logic_bench.BenchError, match=re.escape(message)):
        logic_bench.read_figure(text, "failures")


def run_script(model, work):
    return subprocess.run([sys.executable, str(SCRIPT), "--model", str(model), "--work", str(work)],
                          capture_output=True, text=True, timeout=120)


def test_missing_model(tmp_path):
    result = run_script(tmp_path / "unaref_model.sv", tmp_path / "work")
    assert result.returncode != 0
    assert "unaref_model.sv does not exist" in result.stderr
    assert not result.stdout


def test_garbled_model(tmp_path):
    model = tmp_path / "unaref_model.sv"
    model.write_text("module unaref_model (input real vdd, input logic pd,\n")
    result = run_script(model, tmp_path / "work")
    assert result.returncode != 0
    assert "iverilog exited" in result.stderr
    assert not result.stdout
    assert "syntax error" in (tmp_path / "work" / "logic_bench.log").read_text()
