#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# area_estimate.py  Area estimate of the undrawn unaref blocks
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

MOS      = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
CAP      = re.compile(r"sky130_fd_pr__cap_mim_m3_\d", re.IGNORECASE)
RES      = re.compile(r"sky130_fd_pr__res_\w+_(\d)p(\d\d)\b", re.IGNORECASE)
PARAM    = re.compile(r"\b(w|l|nf|mult|mf)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
RES_HEAD = 2 * 2.0   # contact heads of a poly resistor, um of length


class InputError(Exception):
    pass


def device_area(line, path):
    """Drawn device area in um2 of one netlist line, 0 for a line that is no device."""
    params = {name.lower(): float(value) for name, value in PARAM.findall(line)}
    count = params.get("mult", 1.0) * params.get("mf", 1.0)
    if MOS.search(line):
        if "w" not in params or "l" not in params:
            raise InputError(f"{path}: MOSFET without W or L: {line.strip()}")
        return params["w"] * params["l"] * count
    if CAP.search(line):
        if "w" not in params or "l" not in params:
            raise InputError(f"{path}: capacitor without W or L: {line.strip()}")
        return params["w"] * params["l"] * count
    resistor = RES.search(line)
    if resistor:
        if "l" not in params:
            raise InputError(f"{path}: resistor without L: {line.strip()}")
        width = float(f"{resistor.group(1)}.{resistor.group(2)}")
        return width * (params["l"] + RES_HEAD) * count
    return 0.0


def netlist_area(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read: {error}")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    area = sum(device_area(line, path) for line in joined if line[:1].upper() == "X")
    if area == 0:
        raise InputError(f"{path}: no device found")
    return area


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate the drawn area of the blocks that have no layout.")
    parser.add_argument("netlists", nargs="+", help="xschem netlists of the undrawn blocks")
    parser.add_argument("--core-devices", required=True, help="netlist of the drawn core")
    parser.add_argument("--core-area", type=float, required=True, help="drawn core area in um2")
    parser.add_argument("--decoder-area", type=float, required=True, help="die area of the routed decoder in um2")
    options = parser.parse_args(argv)
    try:
        core_devices = netlist_area(options.core_devices)
        blocks = {Path(name).stem: netlist_area(name) for name in options.netlists}
    except InputError as error:
        print(f"area_estimate: error: {error}", file=sys.stderr)
        return 1
    # The drawn core's ratio of area to device area (its PNPs, rings and wiring
    # included) stands for the blocks that are not drawn yet.
    overhead = options.core_area / core_devices
    print(f"core_devices_um2 = {core_devices:.0f}")
    print(f"overhead = {overhead:.2f}")
    for name, area in blocks.items():
        print(f"{name}_devices_um2 = {area:.0f}")
    estimate = options.core_area + options.decoder_area + overhead * sum(blocks.values())
    print(f"ip_area_um2 = {estimate:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
