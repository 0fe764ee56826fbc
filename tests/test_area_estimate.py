# ------------------------------------------------------------------------------
# test_area_estimate.py  Area estimate of the undrawn blocks
# ------------------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import area_estimate  # noqa: E402

CELLS = os.path.join(ROOT, "tests", "cases", "area_cells.spice")


def test_devices_are_summed():
    # 8 + 6 + 100 + 0.35 (96 + 4)
    assert abs(area_estimate.netlist_area(CELLS) - 149.0) < 1e-9


def test_estimate_scales_by_the_core_ratio(capsys):
    assert area_estimate.main([CELLS, "--core-devices", CELLS, "--core-area", "298",
                               "--decoder-area", "50"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["overhead"] == "2.00"
    assert lines["ip_area_um2"] == str(298 + 50 + 298)


def test_missing_or_empty_netlist_stops(tmp_path, capsys):
    assert area_estimate.main([str(tmp_path / "none.spice"), "--core-devices", CELLS,
                               "--core-area", "1", "--decoder-area", "1"]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert area_estimate.main([str(empty), "--core-devices", CELLS, "--core-area", "1", "--decoder-area", "1"]) == 1
    assert "no device" in capsys.readouterr().err
