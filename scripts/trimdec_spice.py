#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trimdec_spice.py  Gate netlist to SPICE subcircuit
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
import tempfile

SUPPLY_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cell library
# ------------------------------------------------------------------------------

def read_cell_pins(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    # Join continuation lines before looking for .subckt cards
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for match in re.finditer(r"^\s*\.subckt\s+(.+)$", text, re.IGNORECASE | re.MULTILINE):
        fields = match.group(1).split()
        pins = [field for field in fields[1:] if "=" not in field]
        cells[fields[0].lower()] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return cells


# ------------------------------------------------------------------------------
# Yosys JSON netlist
# ------------------------------------------------------------------------------

def load_module(path, top):
    try:
        with open(path, encoding="utf-8") as handle:
            design = json.load(handle)
    except FileNotFoundError:
        raise NetlistError(f"netlist {path} does not exist")
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}")

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"netlist {path} has no 'modules' object")
    module = modules.get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"netlist {path} has no module '{top}'")
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module '{top}' has no '{key}' object")
    return module


def port_nets(module):
    """Map each port bit to its subcircuit pin name, in port order."""
    pins = []
    net_names = {}
    directions = {}
    for name, port in module["ports"].items():
        bits = port.get("bits") if isinstance(port, dict) else None
        direction = port.get("direction") if isinstance(port, dict) else None
        if not isinstance(bits, list) or not bits or direction not in ("input", "output"):
            raise NetlistError(f"port '{name}' is malformed")
        offset = port.get("offset", 0)
        indices = range(offset, offset + len(bits))
        if port.get("upto", 0):
            indices = reversed(indices)
        for index, bit in zip(indices, bits):
            pin = f"{name}{index}" if len(bits) > 1 else name
            if pin.lower() in ("vdd", "vss"):
                raise NetlistError(f"port '{pin}' clashes with a supply pin")
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {pin} is tied to constant '{bit}'")
            if bit in net_names:
                raise NetlistError(f"ports {net_names[bit]} and {pin} share one net")
            net_names[bit] = pin
            directions[bit] = direction
            pins.append(pin)
    return pins, net_names, directions


# ------------------------------------------------------------------------------
# Instance cards
# ------------------------------------------------------------------------------

def build_instances(module, cell_pins, net_names, directions):
    instances = []
    driven = set()
    used = set()
    checked = False
    for index, (cell_name, cell) in enumerate(module["cells"].items()):
        if not isinstance(cell, dict) or not isinstance(cell.get("connections"), dict):
            raise NetlistError(f"cell '{cell_name}' is malformed")
        cell_type = str(cell.get("type", ""))
        pins = cell_pins.get(cell_type.lower())
        if pins is None:
            raise NetlistError(f"cell '{cell_name}' has type '{cell_type}', "
                               "which is not in the kit cell library")

        connections = {pin.upper(): bits for pin, bits in cell["connections"].items()}
        signal_pins = {pin.upper() for pin in pins if pin.upper() not in SUPPLY_NETS}
        extra = sorted(set(connections) - signal_pins)
        if extra:
            raise NetlistError(f"cell '{cell_name}' ({cell_type}) connects pins "
                               f"{', '.join(extra)} that the kit cell does not have")

        port_directions = cell.get("port_directions")
        if isinstance(port_directions, dict):
            port_directions = {pin.upper(): value for pin, value in port_directions.items()}
            checked = True
        else:
            port_directions = {}

        nodes = []
        for pin in pins:
            key = pin.upper()
            if key in SUPPLY_NETS:
                nodes.append(SUPPLY_NETS[key])
                continue
            bits = connections.get(key)
            if not bits:
                raise NetlistError(f"cell '{cell_name}' ({cell_type}) pin {pin} "
                                   "is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell '{cell_name}' ({cell_type}) pin {pin} "
                                   f"has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"cell '{cell_name}' ({cell_type}) pin {pin} "
                                   f"is tied to constant '{bit}', tie cells are "
                                   "not supported")
            if port_directions.get(key) == "output":
                if bit in driven or directions.get(bit) == "input":
                    raise NetlistError(f"cell '{cell_name}' ({cell_type}) pin {pin} "
                                       "drives a net that already has a driver")
                driven.add(bit)
            used.add(bit)
            nodes.append(net_names.setdefault(bit, f"n{bit}"))

        instances.append((f"x{index}", nodes, cell_type))

    # Drivers are only known when Yosys wrote the pin directions
    if checked:
        sinks = used | {bit for bit, direction in directions.items() if direction == "output"}
        for bit in sorted(sinks - driven):
            if directions.get(bit) != "input":
                raise NetlistError(f"net {net_names.get(bit, f'n{bit}')} has no driver")
    return instances


def render(top, pins, instances, source):
    counts = {}
    for _, _, cell_type in instances:
        counts[cell_type] = counts.get(cell_type, 0) + 1

    lines = [
        f"* Generated by scripts/trimdec_spice.py from the synthesised netlist {source}",
        f"* {len(instances)} cells from sky130_fd_sc_hd",
    ]
    for cell_type in sorted(counts):
        lines.append(f"*   {counts[cell_type]:3d}  {cell_type}")
    lines.append("")
    lines.append(f".subckt {top} {' '.join(pins + ['vdd', 'vss'])}")
    for name, nodes, cell_type in instances:
        lines.append(f"{name} {' '.join(nodes)} {cell_type}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, part = tempfile.mkstemp(prefix=".trimdec_spice.", dir=folder)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(part, path)
    except BaseException:
        if os.path.exists(part):
            os.remove(part)
        raise


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    default_library = os.path.join(pdk_root, pdk, "libs.ref", "sky130_fd_sc_hd",
                                   "spice", "sky130_fd_sc_hd.spice")

    parser = argparse.ArgumentParser(description="Convert the Yosys JSON netlist "
                                     "of the trim decoder to a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON gate netlist")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--top", default="unaref_trimdec", help="module to convert")
    parser.add_argument("--cell-library", default=default_library,
                        help="kit cell SPICE library")
    args = parser.parse_args()

    try:
        cell_pins = read_cell_pins(args.cell_library)
        module = load_module(args.netlist, args.top)
        pins, net_names, directions = port_nets(module)
        instances = build_instances(module, cell_pins, net_names, directions)
        if not instances:
            raise NetlistError(f"module '{args.top}' has no cells")
        text = render(args.top, pins, instances, os.path.basename(args.netlist))
        write_atomic(args.output, text)
    except (NetlistError, OSError) as error:
        # A stale subcircuit would hide the failure from make, so drop it.
        if os.path.exists(args.output):
            os.remove(args.output)
        print(f"trimdec_spice.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
