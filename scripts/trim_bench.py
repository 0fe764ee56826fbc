#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_bench.py  Trim at 27 C and 1.8 V, then measure
# ------------------------------------------------------------------------------
"""Signoff command bench for the trim rows.

The bench chooses the code closest to 600 mV at 27 C and 1.8 V from the
reading at code 16, the 3 mV step and one neighbour, then measures Vref at
1.62, 1.8 and 1.98 V at 27 C and from -40 to 125 C at the corner's supply.
Every point is a start of the part, a 10 us supply ramp and 190 us of
settling, in an ngspice of its own: Newton from a guess, ngspice's DC sweeps
and its transient operating point, and a start that follows another in the
same session, all landed on false solutions of the behavioural res_xhigh_po.
Each point reads the same header and netlist, so it draws the same mismatch
(same seed, same parse order). Figures are printed as "name = value".
"""
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TARGET_V   = 0.600
SUPPLIES_V = (1.62, 1.8, 1.98)
TEMP_START = -40
TEMP_STOP  = 125
TEMPS      = (-40, -20, 0, 20, 27, 45, 70, 95, 125)
STEP_V     = 0.003
STEP_S     = "0.25u"
STOP_S     = "200u"
LATE_S     = "190u"
DRIFT_MV   = 0.1
TIMEOUT_S  = 1800

# A point outside this window is a false DC solution of the behavioural
# resistors, not a reference output, so the run fails instead of reporting it.
PLAUSIBLE_V = (0.3, 0.9)
FALSE_START_V = 0.05

DECK = """unaref trim bench point
.include {header}
.include {netlist}
.include {top}

* supply ramp from 1 us, control pins through their source impedance
vsup   supply 0 pwl(0 0 1u 0 11u {supply})
rsup   supply vdd 1
vpd    pdsrc  0 dc 0
rpd    pdsrc  pd 1k
{trim_sources}
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
option temp={temp}
tran {step} {stop}{uic}
let vnow = v(vref)[length(v(vref)) - 1]
let start_e2 = v(xref.xcore.e2)[0]
let start_p = v(xref.p)[0]
echo "start_e2 = $&start_e2"
echo "start_p = $&start_p"
meas tran vlate find v(vref) at={late}
let drift = (vnow - vlate) * 1000
echo "point = $&vnow"
echo "drift_mv = $&drift"
.endc
.end
"""


class Point:
    """One start of the part at a code, temperature and supply, in its own ngspice."""

    def __init__(self, run_dir, header, netlist, top, prefix="point"):
        self.run_dir, self.header, self.netlist, self.top = run_dir, header, netlist, top
        self.prefix = prefix
        self.count = 0

    def __call__(self, code, temp, supply):
        """Start from the zero-supply operating point, or from exact zero (uic) when
        that operating point is false: nodes of the R1 string are charged with
        the supply still at zero."""
        value = self.start(code, temp, supply, uic=False)
        if value is None:
            value = self.start(code, temp, supply, uic=True)
            if value is None:
                raise measure.MeasureError(f"code {code}, {temp} C, {supply} V: false start with uic too")
        return value

    def start(self, code, temp, supply, uic):
        self.count += 1
        name = f"{self.prefix}{self.count:02d}"
        sources = "\n".join(
            f"vt{bit}    t{bit}src  0 dc {1.8 if code >> bit & 1 else 0}\nrt{bit}    t{bit}src  trim{bit} 1k"
            for bit in range(5))
        deck = DECK.format(header=self.header, netlist=self.netlist, top=self.top, supply=supply,
                           trim_sources=sources, temp=temp, step=STEP_S, stop=STOP_S, late=LATE_S,
                           uic=" uic" if uic else "")
        with open(os.path.join(self.run_dir, name + ".sp"), "w") as stream:
            stream.write(deck)
        try:
            result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.run_dir, capture_output=True,
                                    text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise measure.MeasureError(f"{name}: ngspice did not finish in {TIMEOUT_S} s")
        with open(os.path.join(self.run_dir, name + ".log"), "w") as stream:
            stream.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise measure.MeasureError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
        figures = measure.parse_figures(result.stdout, ["point", "drift_mv", "start_e2", "start_p"])
        if max(abs(figures["start_e2"]), abs(figures["start_p"])) > FALSE_START_V:
            return None
        if abs(figures["drift_mv"]) > DRIFT_MV:
            raise measure.MeasureError(f"{name} (code {code}, {temp} C, {supply} V): Vref still moves "
                                       f"{figures['drift_mv']:.3f} mV in the last 10 us")
        measure.check_range([temp], [figures["point"]], PLAUSIBLE_V, "Vref")
        return figures["point"]


def choose_code(point):
    """Code 16, the code that the 3 mV step predicts, and its neighbour across the target."""
    v16 = point(16, 27, 1.8)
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


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit("trim_bench: missing " + ", ".join(missing) + " (run it from signoff)")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            sys.exit(f"trim_bench: {name} names no file: {os.environ[name]}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        sys.exit(f"trim_bench: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}")
    return vdd


def main():
    vdd = environment()
    run_dir = os.environ["SIGNOFF_DIR"]
    top = os.path.abspath("build/spice/unaref_top.spice")
    if not os.path.isfile(top):
        sys.exit(f"trim_bench: {top} is missing (make netlists)")
    point = Point(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], top)

    try:
        code, chosen = choose_code(point)
        supplies = [chosen if supply == 1.8 else point(code, 27, supply) for supply in SUPPLIES_V]
        sweep = [chosen if (temp == 27 and vdd == 1.8) else point(code, temp, vdd) for temp in TEMPS]
        tc_ppm = measure.box_tc_ppm(list(TEMPS), sweep, TEMP_START, TEMP_STOP)
    except measure.MeasureError as error:
        sys.exit(f"trim_bench: {error}")

    print(f"code = {code}")
    for value in supplies:
        print(f"vref_mv = {value * 1000:.4f}")
    print(f"tc_ppm = {tc_ppm:.3f}")
    for temp, value in zip(TEMPS, sweep):
        print(f"vref_{'m' if temp < 0 else ''}{abs(temp)}c_mv = {value * 1000:.4f}")


if __name__ == "__main__":
    main()
