# ------------------------------------------------------------------------------
# test_plot_psrr.py  PSRR curve reader and plot
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "plot_psrr.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import plot_psrr  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def write_curves(folder, text_for):
    for corner in CORNERS:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "psrr_curve.txt").write_text(text_for(corner))


def test_reads_frequency_and_rejection(tmp_path):
    path = tmp_path / "psrr_curve.txt"
    path.write_text(" 1.0e+01  6.0e+01 \n 1.0e+03  4.5e+01 \n 1.0e+05  3.0e+01 \n")
    frequency, rejection = plot_psrr.read_curve(path)
    assert list(frequency) == [10.0, 1000.0, 100000.0]
    assert list(rejection) == [60.0, 45.0, 30.0]


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        plot_psrr.read_curve(tmp_path / "psrr_curve.txt")


@pytest.mark.parametrize("text", ["", "10 60\n", "10 sixty\n1000 45\n", "0 60\n1000 45\n", "10 nan\n1000 45\n"])
def test_garbled_file_is_refused(tmp_path, text):
    path = tmp_path / "psrr_curve.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_psrr.read_curve(path)


def test_writes_small_png(tmp_path):
    pytest.importorskip("matplotlib")
    write_curves(tmp_path / "runs", lambda corner: "10 60\n1000 50\n100000 35\n")
    output = tmp_path / "psrr.png"
    subprocess.run([sys.executable, SCRIPT, str(tmp_path / "runs"), "--out", str(output)], check=True)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100 * 1024


def test_missing_corner_fails_with_message(tmp_path):
    write_curves(tmp_path / "runs", lambda corner: "10 60\n1000 50\n")
    os.remove(tmp_path / "runs" / "ff_hot" / "psrr_curve.txt")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "runs"), "--out", str(tmp_path / "psrr.png")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ff_hot" in result.stderr and "missing" in result.stderr
    assert not (tmp_path / "psrr.png").exists()
