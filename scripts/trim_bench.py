#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_bench.py  Trim at 27 C and 1.8 V, then measure
# ------------------------------------------------------------------------------
"""Signoff command bench for the trim rows.

The bench chooses the code closest to 600 mV at 27 C and 1.8 V from the
reading at code 16, the 3 mV step and one neighbour, then measures Vref at
1.62, 1.8 and 1.98 V at 27 C and from -40 to 125 C at the corner's supply.
Every temperature begins with a start of the part, a 10 us supply ramp, in an
ngspice of its own: Newton from a guess, ngspice's DC sweeps and its
transient operating point, and a new start that follows another in the same
session, all landed on false solutions of the behavioural res_xhigh_po. The
start pauses every 50 us from 100 us and ends once Vref has moved by less
than 0.1 mV over the last 30 us with the start-up let go, or at 400 us. The
later points at 27 C change the trim and supply sources of the settled part
and resume it, with the same checks from 50 us after the change; they read
the same Vref as a start of their own to within a few microvolts. A resume
keeps the temperature of the start, so every other temperature is a start.
Each point reads the same header and netlist, so it draws the same mismatch
(same seed, same parse order). Figures are printed as "name = value".

ngspice drops the temperature coefficient of the res_xhigh_po body, so the
bench also runs the temperature sweep on a copy of the netlist in which the
body of every res_xhigh_po is scaled to its value at that temperature with the
kit's tc1 and tc2 (tc_silicon_ppm). Length and mult are scaled inversely, which
keeps w l mult and so every mismatch draw.
"""
import math
import os
import queue
import re
import subprocess
import sys
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TARGET_V   = 0.600
SUPPLIES_V = (1.62, 1.8, 1.98)
TEMP_START = -40
TEMP_STOP  = 125
TEMPS      = (-40, -10, 27, 50, 75, 100, 125)
STEP_V     = 0.003
STEP_S     = "0.5u"
RETRY_STEP = "0.2u"
FINE_STEP  = "0.1u"
FINE_MAX   = "0.1u"
DRIFT_MV   = 0.1
TIMEOUT_S  = 1800

# Settling checks of a start, paused and resumed in one session
FIRST_CHECK = "100u"
CHECK_EVERY = "50u"
QUIET_SPAN  = "30u"
LATEST      = "400u"

# Later points of a chained session, timed from their change
CHAIN_CHECK   = "50u"
CHAIN_LATEST  = "300u"
CHAIN_RAMP_S  = 1e-6
CHAIN_EDGE_S  = 10e-9
SESSION_STOP  = 2000e-6
MARK          = "@@trim_bench_done"

# res_xhigh_po body temperature coefficients of the kit model card
TC1_BASE   = -1.47e-3
TC1_PER_RS = -5e-7
TC2        = 2.7e-6
TNOM_C     = 25.0
SHEET_RS   = {"nom": 2000.0, "typical": 2000.0, "high": 2300.0, "low": 1700.0}
LENGTH_CUT = 0.0592

# A point outside this window is a false DC solution of the behavioural
# resistors, not a reference output, so the run fails instead of reporting it.
PLAUSIBLE_V = (0.3, 0.9)

# Nodes watched for a false state of the kit's res_xhigh_po during a start. A
# node beyond the rails is a solution of the resistor's behavioural body, not
# a state of the part (design note 41).
SENTINELS   = " ".join(["vref", "xref.p", "xref.ax", "xref.pg", "xref.pc", "xref.xcore.b", "xref.xcore.e2"]
                       + [f"xref.xcore.t{code}" for code in range(1, 32)]
                       + ["xref.xstart.rr"] + [f"xref.xstart.rr_{joint}" for joint in range(1, 4)]
                       + ["xref.xstart.rb"] + [f"xref.xstart.rb_{joint}" for joint in range(1, 8)]
                       + ["xref.xamp.rl1", "xref.xamp.rl2"])
RAIL_MARGIN_V = 0.5

# Check at each pause of a start or a chained point
CHECK = """  let last = length(v(vref)) - 1
  if time[last] lt tcheck - 1n
    let stopped_us = time[last] * 1e6
    echo "ERROR: the transient stopped at $&stopped_us us"
    quit 1
  end
  let late = time ge (time[last] - {quiet_span})
  let swing_mv = (vecmax(v(vref) * late) - vecmin(v(vref) + 1 - late)) * 1000
  let released = (v(xref.xstart.s)[last] lt 0.05) & (v(xref.kick_n)[last] gt 0.9 * {supply})
  let quiet = (swing_mv lt {quiet_mv}) & released
"""

# Figures that every start and every chained point prints at its end
REPORT = """let last = length(v(vref)) - 1
let vnow = v(vref)[last]
let stop_us = time[last] * 1e6
echo "span_hi = $&span_hi"
echo "span_lo = $&span_lo"
echo "point = $&vnow"
echo "drift_mv = $&swing_mv"
echo "released = $&released"
echo "stop_us = $&stop_us"
"""

SETTLING_DECK = """unaref trim bench point
.include {header}
.include {netlist}
.include {top}

* supply ramp from 1 us, control pins through their source impedance; the
* corner at 0.9 us brings the step down before the ramp (startup.sp)
vsup   supply 0 pwl({ramp})
rsup   supply vdd 1
vpd    pdsrc  0 dc 0
rpd    pdsrc  pd 1k
{trim_sources}
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p
.include {zero_start}

* 1 fF from every node to ground. Without it ngspice can spend many minutes
* on steps of a few femtoseconds near the start of the ramp, where a node
* between two devices that are both off has almost no capacitance. It moves
* the start a little and leaves the settled Vref, which is all the bench reads.
.option cshunt=1e-15

.control
set num_threads=1
option temp={temp}
set sentinels = ( {sentinels} )

* A tighter truncation error than the default (trtol 7) keeps the step fine
* through the kicks, where most false states came at -40 C, for about 6 %
* more time a point. A start that stops on a timestep too small is run again
* at a finer step, first with the default trtol and then with Gear.
{integration}

* start, paused at each check until Vref is quiet and the start-up let go
* Each resume disturbs the trapezoidal rule a little: with a pause every
* 10 us Vref cycled by 0.15 mV at 1.62 V, so the checks are 50 us apart.
let tcheck = {first_check}
stop when time > $&tcheck
tran {step} {stop} 0 {max_step}
let done = 0
while done eq 0
  delete all
@CHECK@
  if quiet | (time[last] ge {latest} - 1n)
    let done = 1
  else
    let tcheck = tcheck + {check_every}
    stop when time > $&tcheck
    resume
  end
end

let span_hi = 0
let span_lo = 0
foreach node $sentinels
  if vecmax(v($node)) > span_hi
    let span_hi = vecmax(v($node))
  end
  if vecmin(v($node)) < span_lo
    let span_lo = vecmin(v($node))
  end
end
{report}.endc
.end
"""

# Commands for the next point of a chained session: new sources, then the
# same pauses as a start, timed from the change, and the sentinels watched
# from the change on. A false state ends the point at the next check.
CHAIN_STEP = """echo "next point of the chain"
{alters}
let tstart = time[length(time) - 1]
let tcheck = tstart + {first_check}
let tlatest = tstart + {latest}
let done = 0
while done eq 0
  delete all
  stop when time > $&tcheck
  resume
@CHECK@
  let since = time ge tstart
  let wild = 0
  foreach node $sentinels
    if (vecmax(v($node) * since) > {supply} + {rail_margin}) | (vecmin(v($node) * since) < -{rail_margin})
      let wild = 1
    end
  end
  if quiet | wild | (time[last] ge tlatest - 1n)
    let done = 1
  else
    let tcheck = tcheck + {check_every}
  end
end
let span_hi = 0
let span_lo = 0
foreach node $sentinels
  if vecmax(v($node) * since) > span_hi
    let span_hi = vecmax(v($node) * since)
  end
  if vecmin(v($node) * since) < span_lo
    let span_lo = vecmin(v($node) * since)
  end
end
{report}"""

SETTLING_DECK = SETTLING_DECK.replace("@CHECK@\n", CHECK)
CHAIN_STEP    = CHAIN_STEP.replace("@CHECK@\n", CHECK)




RAMP_END_S = 11e-6
SLOW_RAMP_END_S = 31e-6


def ramp_points(supply, end=RAMP_END_S):
    return [(0.0, 1e-3), (0.9e-6, 1e-3), (1e-6, 1e-3), (end, supply)]


# A start at 100 C stopped through all three of the first tries on one node
# of the start-up's supply hold, 6 us into the ramp, in a few samples of a
# second draw; Gear at half the retry step took it through (design note 83).
# In a later draw one sample stopped there at every step and method, and a
# supply ramp of 30 us instead of 10 us took it through to the same settled
# Vref as 5 and 60 us ramps (design note 90); the figure is a settled point,
# which the route to it does not change.
FIRST_TRY   = "option trtol=3"
RETRY_TRIES = ((RETRY_STEP, "option trtol=7"), (RETRY_STEP, "option method=gear"), (FINE_STEP, "option method=gear"))
SLOW_RAMP_TRY = (STEP_S, FIRST_TRY, SLOW_RAMP_END_S)


def pwl_text(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def pin_points(code, bit, supply):
    level = supply if code >> bit & 1 else 0
    return [(0.0, level), (1e-6, level)]


def trim_sources(code, supply):
    return "\n".join(f"vt{bit}    t{bit}src  0 pwl({pwl_text(pin_points(code, bit, supply))})\n"
                     f"rt{bit}    t{bit}src  trim{bit} 1k" for bit in range(5))


def seconds(text):
    """Seconds from an ngspice time such as 50u."""
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


class SettlingPoint:
    """One start that pauses at each check and ends once Vref is quiet, so no
    start is run twice for its length."""

    FIGURES = ["point", "drift_mv", "span_hi", "span_lo", "released", "stop_us"]
    ramp_end = RAMP_END_S

    def __init__(self, run_dir, header, netlist, top, prefix="point"):
        self.run_dir, self.header, self.netlist, self.top = run_dir, header, netlist, top
        self.prefix = prefix
        self.count = 0
        self.zero_start = os.path.abspath("benches/zero_start.spice")
        self.first_check, self.latest = FIRST_CHECK, LATEST

    def __call__(self, code, temp, supply, netlist=None):
        """One start. A start that ngspice stops with a timestep too small is
        run again at other steps and integration and then over a slower supply
        ramp; one that lands on a false state of the behavioural resistors is
        run once more at a finer step."""
        netlist = netlist or self.netlist
        figures, name = self.settle(code, temp, supply, netlist, STEP_S)
        return self.judge(code, temp, supply, netlist, figures, name)

    def judge(self, code, temp, supply, netlist, figures, name):
        if self.false_state(figures, supply):
            figures, name = self.settle(code, temp, supply, netlist, STEP_S, FINE_MAX)
            if self.false_state(figures, supply):
                raise measure.MeasureError(f"{name} (code {code}, {temp} C, {supply} V): false state of the "
                                           f"behavioural resistors at the finer step too (nodes from "
                                           f"{figures['span_lo']:.4g} to {figures['span_hi']:.4g} V)")
        if not self.settled(figures):
            raise measure.MeasureError(f"{name} (code {code}, {temp} C, {supply} V): Vref still moves "
                                       f"{figures['drift_mv']:.3f} mV in the last {QUIET_SPAN}s, or the "
                                       f"start-up holds on, at {figures['stop_us']:.0f} us")
        measure.check_range([temp], [figures["point"]], PLAUSIBLE_V, "Vref")
        return figures["point"]

    @staticmethod
    def false_state(figures, supply):
        return figures["span_hi"] > supply + RAIL_MARGIN_V or figures["span_lo"] < -RAIL_MARGIN_V

    @staticmethod
    def settled(figures):
        return figures["drift_mv"] < DRIFT_MV and figures["released"] == 1

    def settle(self, code, temp, supply, netlist, step, max_step=None):
        tries = [(step, FIRST_TRY, RAMP_END_S)] + [(retry, integration, RAMP_END_S)
                                                   for retry, integration in RETRY_TRIES] + [SLOW_RAMP_TRY]
        if step == RETRY_STEP:
            tries = tries[1:]
        for step, integration, ramp_end in tries:
            self.ramp_end = ramp_end
            try:
                result, name = self.launch(code, temp, supply, netlist, step, max_step, integration)
            finally:
                self.ramp_end = RAMP_END_S
            if result.returncode == 0 or not self.worth_retry(result):
                break
        if result.returncode != 0:
            raise measure.MeasureError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
        return measure.parse_figures(result.stdout, self.FIGURES), name

    @staticmethod
    def worth_retry(result):
        return "Timestep too small" in result.stdout + result.stderr

    def deck(self, name, code, temp, supply, netlist, step, max_step, stop, integration=FIRST_TRY):
        return SETTLING_DECK.format(report=REPORT, header=self.header, netlist=netlist, top=self.top, supply=supply,
                                    ramp=pwl_text(ramp_points(supply, self.ramp_end)),
                                    trim_sources=trim_sources(code, supply),
                                    temp=temp, step=step, max_step=max_step or step, stop=stop,
                                    sentinels=SENTINELS, zero_start=self.zero_start, first_check=self.first_check,
                                    check_every=CHECK_EVERY, quiet_span=QUIET_SPAN, quiet_mv=DRIFT_MV,
                                    latest=self.latest, integration=integration)

    def next_name(self):
        self.count += 1
        return f"{self.prefix}{self.count:02d}"

    def launch(self, code, temp, supply, netlist, step, max_step=None, integration=FIRST_TRY):
        name = self.next_name()
        with open(os.path.join(self.run_dir, name + ".sp"), "w") as stream:
            stream.write(self.deck(name, code, temp, supply, netlist, step, max_step, self.latest, integration))
        try:
            result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.run_dir, capture_output=True,
                                    text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise measure.MeasureError(f"{name}: ngspice did not finish in {TIMEOUT_S} s")
        with open(os.path.join(self.run_dir, name + ".log"), "w") as stream:
            stream.write(result.stdout + result.stderr)
        return result, name


# ------------------------------------------------------------------------------
# Chained points
# ------------------------------------------------------------------------------
class Session:
    """ngspice in pipe mode: the deck's start, then commands one block at a time."""

    def __init__(self, run_dir, name, deck):
        self.name = name
        with open(os.path.join(run_dir, name + ".sp"), "w") as stream:
            stream.write(deck)
        self.log = open(os.path.join(run_dir, name + ".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", name + ".sp"], cwd=run_dir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.lines = queue.Queue()
        threading.Thread(target=self.read, daemon=True).start()

    def read(self):
        for line in self.process.stdout:
            self.log.write(line)
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text):
        """Output of the commands up to the mark echoed after them."""
        try:
            self.process.stdin.write(f"{text}\necho {MARK}\n")
            self.process.stdin.flush()
        except OSError:
            pass
        output = []
        deadline = time.monotonic() + TIMEOUT_S
        while True:
            try:
                line = self.lines.get(timeout=max(1.0, deadline - time.monotonic()))
            except queue.Empty:
                self.process.kill()
                raise measure.MeasureError(f"{self.name}: ngspice did not answer in {TIMEOUT_S} s")
            if line is None:
                raise measure.MeasureError(f"{self.name}: ngspice exited {self.process.wait()}, "
                                           f"see {self.name}.log")
            if line.strip() == MARK:
                return "".join(output)
            output.append(line)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


class ChainedPoint(SettlingPoint):
    """Settling points at one temperature and netlist taken in one ngspice:
    the first is a start from zero, and each later one sets the trim and
    supply sources of the settled part and resumes until it is quiet again.
    A chained point that lands on a false state, stays unsettled or stops
    ngspice begins a new session with a start of its own, and a session whose
    start stops ngspice is followed by a start at the retry step."""

    def __init__(self, run_dir, header, netlist, top, prefix="point"):
        super().__init__(run_dir, header, netlist, top, prefix)
        self.session = None
        self.key = None
        self.state = None

    def __call__(self, code, temp, supply, netlist=None):
        netlist = netlist or self.netlist
        if self.session is not None and self.key == (temp, netlist) \
                and self.state["stop_s"] + seconds(CHAIN_LATEST) + CHAIN_RAMP_S < SESSION_STOP:
            try:
                figures = self.step(code, supply)
            except measure.MeasureError:
                figures = None
            if figures is not None and not self.false_state(figures, supply) and self.settled(figures) \
                    and PLAUSIBLE_V[0] <= figures["point"] <= PLAUSIBLE_V[1]:
                return figures["point"]

        self.close()
        name = self.next_name()
        deck = self.deck(name, code, temp, supply, netlist, STEP_S, None, f"{SESSION_STOP * 1e6:.0f}u")
        try:
            self.session = self.open(name, deck)
            figures = measure.parse_figures(self.session.command(""), self.FIGURES)
        except measure.MeasureError:
            self.close()
            figures, name = self.settle(code, temp, supply, netlist, RETRY_STEP)
            return self.judge(code, temp, supply, netlist, figures, name)
        if self.false_state(figures, supply):
            self.close()
            return self.judge(code, temp, supply, netlist, figures, name)
        self.key = (temp, netlist)
        self.state = {"code": code, "supply": supply, "ramp": ramp_points(supply),
                      "pins": [pin_points(code, bit, supply) for bit in range(5)],
                      "stop_s": figures["stop_us"] * 1e-6}
        return self.judge(code, temp, supply, netlist, figures, name)

    def open(self, name, deck):
        return Session(self.run_dir, name, deck)

    def step(self, code, supply):
        """The next point of the open session. The supply moves over a 1 us
        ramp, and every trim pin that changes moves over CHAIN_EDGE_S from the
        same instant, so that ngspice takes small steps through the change."""
        start = self.state["stop_s"]
        alters = []
        if supply != self.state["supply"]:
            self.state["ramp"] += [(start, self.state["supply"]), (start + CHAIN_RAMP_S, supply)]
            alters.append(f"alter @vsup[pwl] = [ {pwl_text(self.state['ramp'])} ]")
        for bit, points in enumerate(self.state["pins"]):
            old, new = points[-1][1], (supply if code >> bit & 1 else 0)
            if new != old:
                edge = CHAIN_RAMP_S if self.state["code"] >> bit & 1 and code >> bit & 1 else CHAIN_EDGE_S
                points += [(start, old), (start + edge, new)]
                alters.append(f"alter @vt{bit}[pwl] = [ {pwl_text(points)} ]")
        self.state.update(code=code, supply=supply)
        text = CHAIN_STEP.format(report=REPORT, alters="\n".join(alters), first_check=CHAIN_CHECK, latest=CHAIN_LATEST,
                                 quiet_span=QUIET_SPAN, quiet_mv=DRIFT_MV, check_every=CHECK_EVERY, supply=supply,
                                 rail_margin=RAIL_MARGIN_V)
        figures = measure.parse_figures(self.session.command(text), self.FIGURES)
        self.state["stop_s"] = figures["stop_us"] * 1e-6
        return figures

    def close(self):
        if self.session is not None:
            self.session.close()
        self.session, self.key, self.state = None, None, None


# ------------------------------------------------------------------------------
# Resistor temperature coefficient restored
# ------------------------------------------------------------------------------
RESISTOR_LINE = re.compile(r"^x\S+\s.*\bsky130_fd_pr__res_xhigh_po(_\dp\d\d)?\b", re.IGNORECASE)
LENGTH_PARAM  = re.compile(r"\bl\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
MULT_PARAM    = re.compile(r"\bmult\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


def sheet_resistance(header_text):
    """Sheet resistance of res_xhigh_po at the corner, from the header's parameter file."""
    found = re.findall(r"parameters_res_(\w+)\.spice", header_text)
    if len(found) != 1 or found[0] not in SHEET_RS:
        raise measure.MeasureError(f"header names resistor corner {found or 'none'}, expected one of {sorted(SHEET_RS)}")
    return SHEET_RS[found[0]]


def body_factor(temp, sheet_ohm):
    delta = temp - TNOM_C
    return 1.0 + (TC1_BASE + TC1_PER_RS * sheet_ohm) * delta + TC2 * delta * delta


def scale_resistors(netlist_text, factor):
    """Netlist with every res_xhigh_po body scaled by factor; w l mult kept."""
    lines = netlist_text.splitlines()
    joined, count = [], 0
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out = []
    for line in joined:
        if RESISTOR_LINE.match(line):
            length = LENGTH_PARAM.search(line)
            if not length:
                raise measure.MeasureError(f"res_xhigh_po line without l: {line.strip()}")
            new_length = LENGTH_CUT + (float(length.group(1)) - LENGTH_CUT) * factor
            line = LENGTH_PARAM.sub(f"l={new_length:.6g}", line, count=1)
            # Magic's extraction writes no mult, which then defaults to 1.
            mult = MULT_PARAM.search(line)
            if mult:
                line = MULT_PARAM.sub(f"mult={float(mult.group(1)) / factor:.8g}", line, count=1)
            else:
                line += f" mult={1.0 / factor:.8g}"
            count += 1
        out.append(line)
    if count == 0:
        raise measure.MeasureError("the netlist holds no res_xhigh_po")
    return "\n".join(out) + "\n"


def silicon_netlists(run_dir, netlist, header, temps):
    """One netlist copy for each temperature, with the body TC restored."""
    with open(header) as stream:
        sheet_ohm = sheet_resistance(stream.read())
    with open(netlist) as stream:
        text = stream.read()
    paths = {}
    for temp in temps:
        path = os.path.join(run_dir, f"silicon_{'m' if temp < 0 else ''}{abs(temp)}c.spice")
        with open(path, "w") as stream:
            stream.write(scale_resistors(text, body_factor(temp, sheet_ohm)))
        paths[temp] = path
    return paths


def choose_code(point, v16):
    """Code 16, the code that the 3 mV step predicts, and its neighbour across the target."""
    code = min(31, max(0, int(math.floor(16 + (TARGET_V - v16) / STEP_V + 0.5))))
    readings = {16: v16}
    if code not in readings:
        readings[code] = point(code, 27, 1.8)
    other = code + 1 if readings[code] < TARGET_V else code - 1
    if 0 <= other <= 31:
        if other not in readings:
            readings[other] = point(other, 27, 1.8)
        if abs(readings[other] - TARGET_V) < abs(readings[code] - TARGET_V):
            code = other
    return code, readings[code]


def trim_and_sweep(point, vdd):
    """Code 16, the chosen code, Vref at the three supplies and over temperature
    at vdd. A point already read at 27 C is not started again."""
    untrimmed = point(16, 27, 1.8)
    code, chosen = choose_code(point, untrimmed)
    supplies = [chosen if supply == 1.8 else point(code, 27, supply) for supply in SUPPLIES_V]
    at_27 = dict(zip(SUPPLIES_V, supplies))
    sweep = [at_27[vdd] if (temp == 27 and vdd in at_27) else point(code, temp, vdd) for temp in TEMPS]
    return untrimmed, code, supplies, sweep


def main():
    vdd, = measure.signoff_environment("trim_bench", ["SIGNOFF_VDD"])
    run_dir = os.environ["SIGNOFF_DIR"]
    top = os.path.abspath("build/spice/unaref_top.spice")
    if not os.path.isfile(top):
        sys.exit(f"trim_bench: {top} is missing (make netlists)")
    if not os.path.isfile("benches/zero_start.spice"):
        sys.exit("trim_bench: benches/zero_start.spice is missing")
    point = ChainedPoint(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], top)

    try:
        untrimmed, code, supplies, sweep = trim_and_sweep(point, vdd)
        tc_ppm = measure.box_tc_ppm(list(TEMPS), sweep, TEMP_START, TEMP_STOP)
        silicon = silicon_netlists(run_dir, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], TEMPS)
        silicon_sweep = [point(code, temp, vdd, netlist=silicon[temp]) for temp in TEMPS]
        tc_silicon_ppm = measure.box_tc_ppm(list(TEMPS), silicon_sweep, TEMP_START, TEMP_STOP)
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"trim_bench: {error}")
    finally:
        point.close()

    print(f"code = {code}")
    print(f"vref_untrimmed_mv = {untrimmed * 1000:.4f}")
    for value in supplies:
        print(f"vref_mv = {value * 1000:.4f}")
    print(f"tc_ppm = {tc_ppm:.3f}")
    print(f"tc_silicon_ppm = {tc_silicon_ppm:.3f}")
    for temp, value in zip(TEMPS, sweep):
        print(f"vref_{'m' if temp < 0 else ''}{abs(temp)}c_mv = {value * 1000:.4f}")
    for temp, value in zip(TEMPS, silicon_sweep):
        print(f"vref_silicon_{'m' if temp < 0 else ''}{abs(temp)}c_mv = {value * 1000:.4f}")


if __name__ == "__main__":
    main()
