#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# main_report.py  Tables of the main run
# ------------------------------------------------------------------------------
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CODE_LINE = re.compile(r"^code_vref\s+(\d+)\s+(\S+)\s*$")


def read_codes(log_path):
    try:
        with open(log_path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {log_path}: {error.strerror}")
    codes = {}
    for line in lines:
        match = CODE_LINE.match(line)
        if match:
            try:
                codes[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"{log_path}: not a number: {line}")
    missing = [code for code in range(32) if code not in codes]
    if missing:
        raise measure.MeasureError(f"{log_path}: no Vref for codes {missing}")
    return codes


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: main_report.py RUN_DIR")
    run_dir = sys.argv[1]
    try:
        log_path = os.path.join(run_dir, "main.log")
        codes = read_codes(log_path)
        with open(log_path) as stream:
            temps, vref = measure.parse_pairs(stream.read(), "temp_vref")
        measure.check_range(temps, vref, (0.3, 0.9), "Vref")
        tc_ppm = measure.box_tc_ppm(temps, vref, -40, 125)
    except measure.MeasureError as error:
        sys.exit(f"main_report: {error}")

    print("Vref at 27 C and 1.8 V, tt, schematic (make run)")
    print("code  Vref/mV  step/mV")
    for code in range(32):
        step = "" if code == 0 else f"{(codes[code] - codes[code - 1]) * 1e3:7.2f}"
        print(f"{code:4d}  {codes[code] * 1e3:7.2f}  {step}")
    print()
    print("Vref at code 16 and 1.8 V, tt, schematic (make run)")
    print("temp/C  Vref/mV")
    for temp, value in zip(temps, vref):
        print(f"{temp:6.1f}  {value * 1e3:7.3f}")
    print(f"box-method TC, -40 to 125 C: {tc_ppm:.1f} ppm/C")


if __name__ == "__main__":
    main()
