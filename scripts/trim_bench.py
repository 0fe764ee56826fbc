#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_bench.py  Trim at 27 C and 1.8 V, then measure
# ------------------------------------------------------------------------------
"""Signoff command bench for the trim rows.

One ngspice run chooses the code closest to 600 mV at 27 C and 1.8 V from
the reading at code 16, the 3 mV step and one neighbour, then measures Vref at 1.62, 1.8 and 1.98 V at
27 C and Vref from -40 to 125 C at the corner's supply, so every mismatch
sample keeps its own draw. Figures are printed as "name = value".
"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TARGET_V   = 0.600
SUPPLIES_V = (1.62, 1.8, 1.98)
TEMP_START = -40
TEMP_STOP  = 125
TEMPS      = (-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125)
STEP_V     = 0.003
STEP_S     = "0.25u"
STOP_S     = "70u"
LATE_S     = "60u"
DRIFT_MV   = 0.1
TIMEOUT_S  = 1800

# A point outside this window is a false DC solution of the behavioural
# resistors, not a reference output, so the run fails instead of reporting it.
PLAUSIBLE_V = (0.3, 0.9)

DECK = """unaref trim bench
.include {header}
.include {netlist}
.include {top}

* supply ramp to the level of vlevel, control pins through their source impedance
vlevel level  0 dc {vdd}
bsup   supply 0 v = v(level) * min(1, max(0, (time - 1u) / 10u))
rsup   supply vdd 1
vpd    pdsrc  0 dc 0
rpd    pdsrc  pd 1k
{trim_sources}
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.options itl1=400 itl2=400

.control
set num_threads=1
* Every point is a real start: a 10 us supply ramp and 60 us of settling.
* Newton from a guess, and ngspice's DC sweeps and transient operating
* points, can land on false solutions of the behavioural res_xhigh_po with
* the R1 string below ground.
option temp=27
alter vlevel dc=1.8

* code 16, then the code that the 3 mV step predicts
let trial = 16
{set_bits}
{settle}
set v16 = "$&vnow"
let estimate = floor(16 + ({target} - $v16) / {step} + 0.5)
if estimate < 0
  let estimate = 0
end
if estimate > 31
  let estimate = 31
end
set code = "$&estimate"
let trial = $code
{set_bits}
{settle}
set vcode = "$&vnow"

* the neighbour on the other side of the target
if $vcode < {target}
  let other = $code + 1
else
  let other = $code - 1
end
if other >= 0
  if other <= 31
    let trial = other
    set other = "$&other"
{set_bits}
{settle}
    if abs(vnow - {target}) < abs($vcode - {target})
      set code = "$other"
    end
  end
end
let trial = $code
{set_bits}
echo "code = $code"

* supply at 27 C
{supply_points}

* temperature at the corner supply
alter vlevel dc={vdd}
foreach tval {temps}
  option temp=$tval
{settle}
  echo "vref_temp $tval $&vnow"
end
.endc
.end
"""


def set_bits_block():
    lines = []
    for bit in range(5):
        lines.append(f"  let bit{bit} = floor(trial / {2 ** bit}) - 2 * floor(trial / {2 ** (bit + 1)})")
        lines.append(f"  let level{bit} = 1.8 * bit{bit}")
        lines.append(f"  alter vt{bit} dc=$&level{bit}")
    return "\n".join(lines)


def settle_block():
    """Start the part, take Vref at the end and its drift over the last 10 us."""
    return "\n".join([
        f"  tran {STEP_S} {STOP_S}",
        "  let vnow = v(vref)[length(v(vref)) - 1]",
        f"  meas tran vlate find v(vref) at={LATE_S}",
        "  let drift = (vnow - vlate) * 1000",
        '  echo "drift_mv $&vnow $&drift"',
    ])


def supply_block():
    lines = []
    for supply in SUPPLIES_V:
        lines.append(f"alter vlevel dc={supply}")
        lines.append(settle_block())
        lines.append("let vref_mv = vnow * 1000")
        lines.append(f'echo "vref_at_{int(round(supply * 100))} = $&vref_mv"')
    return "\n".join(lines)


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

    trim_sources = "\n".join(f"vt{bit}    t{bit}src  0 dc 0\nrt{bit}    t{bit}src  trim{bit} 1k" for bit in range(5))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], top=top,
                       vdd=vdd, trim_sources=trim_sources, set_bits=set_bits_block(), settle=settle_block(), target=TARGET_V, step=STEP_V,
                       supply_points=supply_block(), temps=" ".join(str(t) for t in TEMPS))
    deck_path = os.path.join(run_dir, "trim.sp")
    with open(deck_path, "w") as stream:
        stream.write(deck)

    try:
        result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=run_dir, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        sys.exit(f"trim_bench: ngspice did not finish in {TIMEOUT_S} s")
    with open(os.path.join(run_dir, "trim.log"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"trim_bench: ngspice exited {result.returncode}, see trim.log")

    try:
        figures = measure.parse_figures(result.stdout, ["code"] + [f"vref_at_{int(round(s * 100))}" for s in SUPPLIES_V])
        temps, vref = measure.parse_pairs(result.stdout, "vref_temp")
        if sorted(temps) != sorted(float(t) for t in TEMPS):
            raise measure.MeasureError(f"temperatures printed: {temps}")
        finals, drifts = measure.parse_pairs(result.stdout, "drift_mv")
        unsettled = [(v, d) for v, d in zip(finals, drifts) if abs(d) > DRIFT_MV]
        if unsettled:
            raise measure.MeasureError(f"Vref still moving at the end of a start: {unsettled[0][1]:.3f} mV in 10 us")
        measure.check_range(temps, vref, PLAUSIBLE_V, "Vref")
        measure.check_range(SUPPLIES_V, [figures[f"vref_at_{int(round(s * 100))}"] / 1000 for s in SUPPLIES_V],
                            PLAUSIBLE_V, "Vref")
        tc_ppm = measure.box_tc_ppm(temps, vref, TEMP_START, TEMP_STOP)
    except measure.MeasureError as error:
        sys.exit(f"trim_bench: {error}")

    print(f"code = {figures['code']:.0f}")
    for supply in SUPPLIES_V:
        print(f"vref_mv = {figures[f'vref_at_{int(round(supply * 100))}']:.4f}")
    print(f"tc_ppm = {tc_ppm:.3f}")


if __name__ == "__main__":
    main()
