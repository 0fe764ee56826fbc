#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# main_run.py  Vref against trim code and temperature at tt
# ------------------------------------------------------------------------------
"""The main job: every code at 27 C and 1.8 V, then code 16 from -40 to 125 C.

Each point is a settling start of the part in its own ngspice, as in the trim
bench, because several starts in one ngspice session can stop with a timestep
too small or land on a false solution of the behavioural res_xhigh_po. Code 16
at 27 C belongs to both lists and is started once.
"""
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import trim_bench  # noqa: E402

CELLS   = ("unaref_core", "unaref_amp", "unaref_bias", "unaref_start", "unaref_pins")
WORKERS = 8


def points():
    """Code and temperature of every start, each once."""
    return [(code, 27) for code in range(32)] + [(16, temp) for temp in trim_bench.TEMPS if temp != 27]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: main_run.py RUN_DIR KIT_LIB BUILD_DIR")
    run_dir, kit_lib, build = (os.path.abspath(argument) for argument in sys.argv[1:])
    top = os.path.join(build, "spice", "unaref_top.spice")
    needed = [kit_lib, top] + [os.path.join(build, "xschem", cell + ".spice") for cell in CELLS]
    missing = [path for path in needed if not os.path.isfile(path)]
    if missing:
        sys.exit("main_run: missing " + ", ".join(missing))
    os.makedirs(run_dir, exist_ok=True)

    header = os.path.join(run_dir, "header.spice")
    netlist = os.path.join(run_dir, "cells.spice")
    with open(header, "w") as stream:
        stream.write(f".lib {kit_lib} tt\n.temp 27\n")
    with open(netlist, "w") as stream:
        stream.write("".join(f".include {os.path.join(build, 'xschem', cell + '.spice')}\n" for cell in CELLS))

    jobs = points()

    def run(job):
        code, temp = job
        point = trim_bench.SettlingPoint(run_dir, header, netlist, top, prefix=f"main_c{code}_t{temp}_")
        return point(code, temp, 1.8)

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            values = dict(zip(jobs, pool.map(run, jobs)))
        temps = list(trim_bench.TEMPS)
        sweep = [values[(16, temp)] for temp in temps]
        tc_ppm = measure.box_tc_ppm(temps, sweep, -40, 125)
    except measure.MeasureError as error:
        sys.exit(f"main_run: {error}")

    print("Vref at 27 C and 1.8 V, tt, schematic (make run)")
    print("code  Vref/mV  step/mV")
    for code in range(32):
        step = "" if code == 0 else f"{(values[(code, 27)] - values[(code - 1, 27)]) * 1e3:7.2f}"
        print(f"{code:4d}  {values[(code, 27)] * 1e3:7.2f}  {step}")
    print()
    print("Vref at code 16 and 1.8 V, tt, schematic (make run)")
    print("temp/C  Vref/mV")
    for temp, value in zip(temps, sweep):
        print(f"{temp:6.1f}  {value * 1e3:7.3f}")
    print(f"box-method TC, -40 to 125 C: {tc_ppm:.1f} ppm/C")


if __name__ == "__main__":
    main()
