#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_bench.py  Trim at 27 C and 1.8 V, then measure
# ------------------------------------------------------------------------------
"""Signoff command bench for the trim rows.

One ngspice run chooses the code closest to 600 mV at 27 C and 1.8 V by
successive approximation, then measures Vref at 1.62, 1.8 and 1.98 V at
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
TEMP_STEP  = 5
TIMEOUT_S  = 1800

DECK = """unaref trim bench
.include {header}
.include {netlist}
.include {top}

* supply, control pins through their source impedance
vsup   supply 0 dc {vdd}
rsup   supply vdd 1
vpd    pdsrc  0 dc 0
rpd    pdsrc  pd 1k
{trim_sources}
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.include {nodeset}

.control
set num_threads=1
option temp=27
alter vsup dc=1.8

* successive approximation, largest code at or below target
* State lives in shell variables because every op starts a new plot.
set code = 0
foreach step 16 8 4 2 1
  let trial = $code + $step
{set_bits}
  op
  let vnow = v(vref)
  if vnow <= {target}
    set code = "$&trial"
  end
end

* closer of code and code + 1
let trial = $code
{set_bits}
op
let vnow = v(vref)
set below = "$&vnow"
if $code < 31
  let trial = $code + 1
{set_bits}
  op
  let vnow = v(vref)
  if abs(vnow - {target}) < abs($below - {target})
    set code = "$&trial"
  end
end
let trial = $code
{set_bits}
echo "code = $code"

* supply at 27 C
{supply_points}

* temperature at the corner supply
alter vsup dc={vdd}
dc temp {t_start} {t_stop} {t_step}
wrdata vref_temp.txt v(vref)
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


def supply_block():
    lines = []
    for supply in SUPPLIES_V:
        lines.append(f"alter vsup dc={supply}")
        lines.append("op")
        lines.append("let vref_mv = v(vref) * 1000")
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
                       vdd=vdd, trim_sources=trim_sources, nodeset=os.path.abspath("benches/nodeset.spice"), set_bits=set_bits_block(), target=TARGET_V,
                       supply_points=supply_block(), t_start=TEMP_START, t_stop=TEMP_STOP, t_step=TEMP_STEP)
    deck_path = os.path.join(run_dir, "trim.sp")
    with open(deck_path, "w") as stream:
        stream.write(deck)
    for stale in ("vref_temp.txt",):
        path = os.path.join(run_dir, stale)
        if os.path.exists(path):
            os.remove(path)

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
        temps, vref = measure.read_sweep(os.path.join(run_dir, "vref_temp.txt"))
        tc_ppm = measure.box_tc_ppm(temps, vref, TEMP_START, TEMP_STOP)
    except measure.MeasureError as error:
        sys.exit(f"trim_bench: {error}")

    print(f"code = {figures['code']:.0f}")
    for supply in SUPPLIES_V:
        print(f"vref_mv = {figures[f'vref_at_{int(round(supply * 100))}']:.4f}")
    print(f"tc_ppm = {tc_ppm:.3f}")


if __name__ == "__main__":
    main()
