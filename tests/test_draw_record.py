# ------------------------------------------------------------------------------
# test_draw_record.py  Sample rows judged from each sample's figures
# ------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import draw_record  # noqa: E402

LIMITS = """
[[spec]]
name    = "tc_trimmed_mismatch"
figure  = "trim.tc_ppm"
max     = 100
unit    = "ppm/C"
samples = 30

[[spec]]
name    = "tc_stretch_mismatch"
figure  = "trim.tc_ppm"
max     = 40
samples = 30
stretch = true

[[spec]]
name    = "vref_trimmed_mismatch"
figure  = "trim.vref_mv"
min     = 597
max     = 603
unit    = "mV"
samples = 30

[[spec]]
name   = "tc_trimmed"
figure = "trim.tc_ppm"
max    = 100
"""


def write_config(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "own.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    return str(tmp_path / "own.toml")


def write_sample(tmp_path, number, text):
    folder = tmp_path / "out" / "spec" / "trim" / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def sample_text(tc, vrefs):
    return "code = 16\n" + "".join(f"vref_mv = {v}\n" for v in vrefs) + f"tc_ppm = {tc}\n"


def test_rows_with_samples_come_through_the_include(tmp_path):
    rows = draw_record.sample_rows(write_config(tmp_path), "trim")
    assert [row["name"] for row in rows] == ["tc_trimmed_mismatch", "vref_trimmed_mismatch"]


@pytest.mark.parametrize("order", [(20001, 20002), (20002, 20001)])
def test_worst_is_found_in_either_order(tmp_path, order):
    tcs = {order[0]: 101.5, order[1]: 35.0}
    for number, tc in tcs.items():
        write_sample(tmp_path, number, sample_text(tc, [600.1, 600.0, 599.9]))
    rows = draw_record.sample_rows(write_config(tmp_path), "trim")
    samples = draw_record.read_samples(str(tmp_path / "out"), "trim", "tt")
    result = draw_record.judge(rows[0], samples)
    assert result["worst"] == 101.5 and result["where"] == order[0]
    assert result["outside"] == [order[0]] and result["missing"] == []


def test_a_two_sided_row_takes_the_value_nearest_a_limit_or_beyond(tmp_path):
    write_sample(tmp_path, 20001, sample_text(20.0, [600.0, 602.5, 600.0]))
    write_sample(tmp_path, 20002, sample_text(20.0, [597.2, 600.0, 600.0]))
    rows = draw_record.sample_rows(write_config(tmp_path), "trim")
    samples = draw_record.read_samples(str(tmp_path / "out"), "trim", "tt")
    result = draw_record.judge(rows[1], samples)
    assert result["worst"] == 597.2 and result["where"] == 20002 and result["outside"] == []


def test_a_sample_without_figures_is_a_miss_not_a_skip(tmp_path):
    write_sample(tmp_path, 20001, sample_text(20.0, [600.0, 600.0, 600.0]))
    write_sample(tmp_path, 20002, "trim_bench: point08: ngspice exited 1, see point08.log\n")
    rows = draw_record.sample_rows(write_config(tmp_path), "trim")
    samples = draw_record.read_samples(str(tmp_path / "out"), "trim", "tt")
    text, verdicts = draw_record.record(rows, samples, "## Rows")
    assert verdicts == [("tc_trimmed_mismatch", False), ("vref_trimmed_mismatch", False)]
    assert "| tc_trimmed_mismatch | at most 100 | 20.000 ppm/C | 20001 | 0 | 1 | missed |" in text
    assert "trim_bench: point08: ngspice exited 1" in text


def test_every_sample_within_limits_is_met(tmp_path):
    write_sample(tmp_path, 20001, sample_text(20.0, [600.0, 600.0, 600.0]))
    rows = draw_record.sample_rows(write_config(tmp_path), "trim")
    samples = draw_record.read_samples(str(tmp_path / "out"), "trim", "tt")
    _, verdicts = draw_record.record(rows, samples, "## Rows")
    assert verdicts == [("tc_trimmed_mismatch", True), ("vref_trimmed_mismatch", True)]


def test_garbled_or_missing_input_fails(tmp_path):
    write_sample(tmp_path, 20001, "tc_ppm = eleven\n")
    with pytest.raises(draw_record.RecordError):
        draw_record.read_samples(str(tmp_path / "out"), "trim", "tt")
    with pytest.raises(draw_record.RecordError):
        draw_record.read_samples(str(tmp_path / "nowhere"), "trim", "tt")
    with pytest.raises(draw_record.RecordError):
        draw_record.sample_rows(str(tmp_path / "none.toml"), "trim")
    (tmp_path / "bad.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(draw_record.RecordError):
        draw_record.sample_rows(str(tmp_path / "bad.toml"), "trim")
