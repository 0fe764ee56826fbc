# ------------------------------------------------------------------------------
# test_trim_bench.py  Trim bench points, chains and resistor TC
# ------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import main_run  # noqa: E402
import measure  # noqa: E402
import trim_bench  # noqa: E402

NETLIST = """.subckt unaref_core a b vss
XR2A_0 n1 a vss sky130_fd_pr__res_xhigh_po_2p85 l=75.3721 mult=1 m=1
XR1S0 t1 b vss sky130_fd_pr__res_xhigh_po_5p73 l=3.9166
+ mult=1 m=1
XRZ xz out vss sky130_fd_pr__res_high_po w=0.35 l=536.7 mult=1 m=1
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt l=20 w=4 mult=1 m=1
.ends
"""


# ------------------------------------------------------------------------------
# Body factor
# ------------------------------------------------------------------------------
def test_body_factor_at_the_kit_figures():
    # tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 /K, tc2 = 2.7e-6, tnom 25 C
    assert trim_bench.body_factor(125, 2000.0) == pytest.approx(1 - 0.247 + 0.027, rel=1e-9)
    assert trim_bench.body_factor(-40, 2000.0) == pytest.approx(1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2, rel=1e-9)
    assert trim_bench.body_factor(25, 2300.0) == 1.0


def test_body_factor_falls_with_temperature_and_sheet():
    assert trim_bench.body_factor(125, 2300.0) < trim_bench.body_factor(125, 1700.0) < 1.0


def test_sheet_resistance_from_the_header():
    header = ".include /kit/continuous/parameters_res_high.spice\n"
    assert trim_bench.sheet_resistance(header) == 2300.0
    assert trim_bench.sheet_resistance(header.replace("high", "low")) == 1700.0


def test_header_without_resistor_corner_fails():
    with pytest.raises(measure.MeasureError):
        trim_bench.sheet_resistance(".include models.spice\n")
    with pytest.raises(measure.MeasureError):
        trim_bench.sheet_resistance(".include parameters_res_odd.spice\n")


# ------------------------------------------------------------------------------
# Netlist scaling
# ------------------------------------------------------------------------------
def parameters(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    fields = dict(field.split("=") for field in line.split() if "=" in field)
    return float(fields["l"]), float(fields["mult"])


def test_bodies_scale_and_area_stays():
    scaled = trim_bench.scale_resistors(NETLIST, 0.8)
    length, mult = parameters(scaled, "XR2A_0")
    assert length - 0.0592 == pytest.approx((75.3721 - 0.0592) * 0.8, rel=1e-6)
    assert mult == pytest.approx(1 / 0.8, rel=1e-6)
    length, mult = parameters(scaled, "XR1S0")
    assert length - 0.0592 == pytest.approx((3.9166 - 0.0592) * 0.8, rel=1e-6)


def test_other_devices_are_untouched():
    scaled = trim_bench.scale_resistors(NETLIST, 0.5)
    assert parameters(scaled, "XRZ") == (536.7, 1.0)
    assert parameters(scaled, "XM1") == (20.0, 1.0)


def test_netlist_without_xhigh_fails():
    with pytest.raises(measure.MeasureError):
        trim_bench.scale_resistors(".subckt x a b\nXM1 d g s b sky130_fd_pr__pfet_01v8_lvt l=1 w=1\n.ends\n", 0.9)


def test_resistor_without_length_fails():
    with pytest.raises(measure.MeasureError):
        trim_bench.scale_resistors("XR1 a b vss sky130_fd_pr__res_xhigh_po_2p85 mult=1\n", 0.9)


def test_extracted_line_without_mult_gets_one():
    scaled = trim_bench.scale_resistors("X1 n1 n2 vss sky130_fd_pr__res_xhigh_po_2p85 l=75.37\n", 0.8)
    length, mult = parameters(scaled, "X1")
    assert length - 0.0592 == pytest.approx((75.37 - 0.0592) * 0.8, rel=1e-6)
    assert mult == pytest.approx(1.25, rel=1e-6)


def test_false_state_is_a_node_beyond_the_rails():
    inside = {"span_hi": 1.80, "span_lo": -0.02}
    assert not trim_bench.SettlingPoint.false_state(inside, 1.8)
    assert trim_bench.SettlingPoint.false_state({"span_hi": 10.3, "span_lo": -0.02}, 1.8)
    assert trim_bench.SettlingPoint.false_state({"span_hi": 1.2, "span_lo": -8.3}, 1.8)
    assert not trim_bench.SettlingPoint.false_state({"span_hi": 2.1, "span_lo": 0.0}, 1.98)


# ------------------------------------------------------------------------------
# Settling starts
# ------------------------------------------------------------------------------
class CannedPoint(trim_bench.SettlingPoint):
    """A settling point whose starts return figures from a list, and that
    records the step of each start."""

    def __init__(self, answers):
        super().__init__("/nonexistent", "header.spice", "netlist.spice", "top.spice")
        self.answers = list(answers)
        self.steps = []

    def settle(self, code, temp, supply, netlist, step, max_step=None):
        self.steps.append(max_step)
        return dict(self.answers.pop(0)), f"point{len(self.steps):02d}"


def figures(**changes):
    base = {"point": 0.5993, "drift_mv": 0.02, "span_hi": 1.8, "span_lo": -0.01, "released": 1, "stop_us": 150.0}
    return dict(base, **changes)


def test_quiet_released_start_gives_its_point():
    point = CannedPoint([figures()])
    assert point(16, 27, 1.8) == pytest.approx(0.5993)
    assert point.steps == [None]


@pytest.mark.parametrize("changes", [{"drift_mv": 0.15}, {"released": 0}])
def test_start_still_moving_or_held_fails(changes):
    with pytest.raises(measure.MeasureError, match="still moves"):
        CannedPoint([figures(**changes, stop_us=400.0)])(16, 27, 1.8)


def test_false_state_is_run_again_at_the_finer_step():
    point = CannedPoint([figures(span_hi=10.3, span_lo=-8.3), figures(point=0.6011)])
    assert point(16, 27, 1.8) == pytest.approx(0.6011)
    assert point.steps == [None, trim_bench.FINE_MAX]


def test_second_false_state_fails():
    point = CannedPoint([figures(span_lo=-8.3), figures(span_lo=-8.3)])
    with pytest.raises(measure.MeasureError, match="finer step too"):
        point(16, -40, 1.62)


def test_point_outside_the_plausible_window_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        CannedPoint([figures(point=1.2)])(16, 125, 1.98)


def test_settling_deck_is_complete():
    point = trim_bench.SettlingPoint("/nonexistent", "h.spice", "n.spice", "t.spice")
    deck = point.deck("point01", 17, -40, 1.62, "n.spice", "0.5u", "0.1u", trim_bench.LATEST)
    assert "{" not in deck and "}" not in deck
    assert "tran 0.5u 400u 0 0.1u" in deck
    assert "let tcheck = 100u" in deck and "let tcheck = tcheck + 50u" in deck
    assert "pwl(0 0.001 9e-07 0.001 1e-06 0.001 1.1e-05 1.62)" in deck
    assert "vt0    t0src  0 pwl(0 1.62 1e-06 1.62)" in deck and "vt1    t1src  0 pwl(0 0 1e-06 0)" in deck
    assert "vt4    t4src  0 pwl(0 1.62 1e-06 1.62)" in deck
    assert "option temp=-40" in deck and ".option cshunt=1e-15" in deck


def test_seconds_of_ngspice_times():
    assert trim_bench.seconds("50u") == pytest.approx(50e-6)
    assert trim_bench.seconds("0.5m") == pytest.approx(0.5e-3)
    assert trim_bench.seconds("2e-6") == pytest.approx(2e-6)


# ------------------------------------------------------------------------------
# Chained points
# ------------------------------------------------------------------------------
class FakeSession:
    """A session whose blocks answer with figures from a list."""

    def __init__(self, answers):
        self.answers = answers
        self.sent = []
        self.closed = False

    def command(self, text):
        self.sent.append(text)
        answer = self.answers.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return "".join(f"{name} = {value}\n" for name, value in answer.items())

    def close(self):
        self.closed = True


class CannedChain(trim_bench.ChainedPoint):
    """Chained points on fake sessions; fresh starts come from their own list."""

    def __init__(self, sessions, fresh=()):
        super().__init__("/nonexistent", "header.spice", "netlist.spice", "top.spice")
        self.sessions = list(sessions)
        self.opened = []
        self.fresh = list(fresh)

    def open(self, name, deck):
        self.opened.append(deck)
        return self.sessions.pop(0)

    def settle(self, code, temp, supply, netlist, step, max_step=None):
        return dict(self.fresh.pop(0)), "fresh"


def test_points_at_one_temperature_share_a_session():
    session = FakeSession([figures(stop_us=100.0), figures(point=0.6023, stop_us=150.0),
                           figures(point=0.6021, stop_us=200.0)])
    point = CannedChain([session])
    assert point(16, 27, 1.8) == pytest.approx(0.5993)
    assert point(17, 27, 1.8) == pytest.approx(0.6023)
    assert point(17, 27, 1.62) == pytest.approx(0.6021)
    assert len(point.opened) == 1 and "tran 0.5u 2000u 0 0.5u" in point.opened[0]
    code_step, supply_step = session.sent[1], session.sent[2]
    assert "alter @vt0[pwl] = [ 0 0 1e-06 0 0.0001 0 0.00010001 1.8 ]" in code_step
    assert "alter @vt4" not in code_step and "alter @vsup" not in code_step
    assert "alter @vsup[pwl] = [ 0 0.001 9e-07 0.001 1e-06 0.001 1.1e-05 1.8 0.00015 1.8 0.000151 1.62 ]" \
        in supply_step
    assert "alter @vt0[pwl] = [ 0 0 1e-06 0 0.0001 0 0.00010001 1.8 0.00015 1.8 0.000151 1.62 ]" in supply_step
    assert "alter @vt4[pwl] = [ 0 1.8 1e-06 1.8 0.00015 1.8 0.000151 1.62 ]" in supply_step
    assert "kick_n)[last] gt 0.9 * 1.62" in supply_step and "> 1.62 + 0.5" in supply_step
    point.close()
    assert session.closed


def test_new_temperature_opens_a_new_session():
    first, second = FakeSession([figures()]), FakeSession([figures(point=0.5971)])
    point = CannedChain([first, second])
    point(16, 27, 1.8)
    assert point(16, 125, 1.8) == pytest.approx(0.5971)
    assert first.closed and not second.closed and len(point.opened) == 2


@pytest.mark.parametrize("answer", [figures(span_hi=10.3), figures(drift_mv=0.4), figures(point=1.5),
                                    measure.MeasureError("chain01: ngspice exited 1")])
def test_chained_point_that_fails_begins_a_new_session(answer):
    first, second = FakeSession([figures(), answer]), FakeSession([figures(point=0.6024), figures(point=0.6011)])
    point = CannedChain([first, second])
    point(16, 27, 1.8)
    assert point(17, 27, 1.8) == pytest.approx(0.6024)
    assert first.closed and not second.closed and len(point.opened) == 2
    assert "vt0    t0src  0 pwl(0 1.8 1e-06 1.8)" in point.opened[1]
    assert point(17, 27, 1.62) == pytest.approx(0.6011)
    assert len(point.opened) == 2


def test_session_near_its_end_is_not_continued():
    stop_us = trim_bench.SESSION_STOP * 1e6 - 200
    first, second = FakeSession([figures(stop_us=stop_us)]), FakeSession([figures(point=0.6022)])
    point = CannedChain([first, second])
    point(16, 27, 1.8)
    assert point(17, 27, 1.8) == pytest.approx(0.6022)
    assert first.closed and len(point.opened) == 2 and first.sent == [""]


def test_false_state_of_a_session_start_is_run_again_at_the_finer_step():
    session = FakeSession([figures(span_lo=-8.3)])
    point = CannedChain([session], fresh=[figures(point=0.6011)])
    assert point(16, -40, 1.62) == pytest.approx(0.6011)
    assert session.closed and point.session is None


# ------------------------------------------------------------------------------
# Points read once
# ------------------------------------------------------------------------------
def linear_part(calls):
    """Vref of a part with a 3 mV code step, 0.1 mV/V of line and 10 uV/C."""
    def point(code, temp, supply, netlist=None):
        calls.append((code, temp, supply))
        return 0.5964 + 0.003 * (code - 16) + 1e-4 * (supply - 1.8) + 1e-5 * (temp - 27)
    return point


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_no_point_is_started_twice(vdd):
    calls = []
    untrimmed, code, supplies, sweep = trim_bench.trim_and_sweep(linear_part(calls), vdd)
    assert len(calls) == len(set(calls))
    assert code == 17
    assert untrimmed == pytest.approx(0.5964)
    assert supplies == pytest.approx([0.5994 + 1e-4 * (supply - 1.8) for supply in trim_bench.SUPPLIES_V])
    assert sweep[trim_bench.TEMPS.index(27)] == pytest.approx(0.5994 + 1e-4 * (vdd - 1.8))
    assert sweep[0] == pytest.approx(0.5994 + 1e-4 * (vdd - 1.8) - 67e-5)


def test_main_run_starts_every_point_once():
    points = main_run.points()
    assert len(points) == len(set(points)) == 32 + len(trim_bench.TEMPS) - 1
    assert {(16, temp) for temp in trim_bench.TEMPS} <= set(points)


def test_session_start_that_stops_ngspice_is_run_at_the_retry_step():
    session = FakeSession([measure.MeasureError("point01: ngspice exited -24")])
    point = CannedChain([session], fresh=[figures(point=0.6012)])
    steps = []
    settle = point.settle
    point.settle = lambda code, temp, supply, netlist, step, max_step=None: \
        steps.append(step) or settle(code, temp, supply, netlist, step, max_step)
    assert point(16, 125, 1.98) == pytest.approx(0.6012)
    assert steps == [trim_bench.RETRY_STEP] and session.closed


def test_timestep_too_small_is_run_again():
    class Result:
        def __init__(self, returncode, stdout=""):
            self.returncode, self.stdout, self.stderr = returncode, stdout, ""
    assert trim_bench.SettlingPoint.worth_retry(Result(1, "Error: Timestep too small; time = 1e-06"))
    assert not trim_bench.SettlingPoint.worth_retry(Result(1, "Error: unknown subckt"))


def test_timestep_too_small_tries_default_trtol_then_gear_then_a_finer_step_then_a_slower_ramp(tmp_path):
    point = trim_bench.SettlingPoint.__new__(trim_bench.SettlingPoint)
    tried = []

    class Result:
        def __init__(self, returncode, stdout):
            self.returncode, self.stdout, self.stderr = returncode, stdout, ""

    def launch(code, temp, supply, netlist, step, max_step=None, integration=trim_bench.FIRST_TRY):
        tried.append((step, integration, point.ramp_end))
        return Result(1, "Error: Timestep too small; time = 6e-06"), f"point{len(tried):02d}"
    point.launch = launch
    with pytest.raises(trim_bench.measure.MeasureError, match="point05"):
        point.settle(16, 100, 1.8, "net", trim_bench.STEP_S)
    ramp, slow = trim_bench.RAMP_END_S, trim_bench.SLOW_RAMP_END_S
    assert tried == [(trim_bench.STEP_S, "option trtol=3", ramp), (trim_bench.RETRY_STEP, "option trtol=7", ramp),
                     (trim_bench.RETRY_STEP, "option method=gear", ramp),
                     (trim_bench.FINE_STEP, "option method=gear", ramp), (trim_bench.STEP_S, "option trtol=3", slow)]
    assert point.ramp_end == ramp


def test_slower_ramp_reaches_the_deck():
    point = trim_bench.SettlingPoint("run", "header.spice", "net.spice", "top.spice")
    point.ramp_end = trim_bench.SLOW_RAMP_END_S
    deck = point.deck("point01", 16, 27, 1.8, "net.spice", "0.5u", None, "400u")
    assert "3.1e-05 1.8" in deck and "1.1e-05 1.8" not in deck
