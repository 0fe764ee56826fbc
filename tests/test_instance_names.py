# ------------------------------------------------------------------------------
# test_instance_names.py  Unique instance names in the leaf netlists
# ------------------------------------------------------------------------------
import os
import re

import pytest

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLISTS  = os.path.join(ROOT, "build", "xschem")
LEAF_LIST = re.compile(r"^LEAF_CELLS\s*:=\s*(.+)$", re.MULTILINE)


class Garbled(Exception):
    pass


def leaf_cells():
    with open(os.path.join(ROOT, "mk", "analog.mk")) as stream:
        found = LEAF_LIST.search(stream.read())
    if not found:
        raise Garbled("mk/analog.mk names no LEAF_CELLS")
    return found.group(1).split()


def instances(text, where):
    """{subcircuit: [instance names in order]} of one netlist."""
    cards, found, current = [], {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise Garbled(f"{where}:{number}: continuation line with nothing before it")
            continue
        cards.append((number, line.split()))
    for number, fields in cards:
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None or len(fields) < 2:
                raise Garbled(f"{where}:{number}: .subckt inside {current} or without a name")
            current = fields[1]
            found[current] = []
        elif word == ".ends":
            if current is None:
                raise Garbled(f"{where}:{number}: .ends without .subckt")
            current = None
        elif word.startswith("."):
            continue
        else:
            if current is None:
                raise Garbled(f"{where}:{number}: instance {fields[0]} outside a subcircuit")
            if len(fields) < 3:
                raise Garbled(f"{where}:{number}: instance {fields[0]} without its nets")
            found[current].append(fields[0])
    if current is not None:
        raise Garbled(f"{where}: subcircuit {current} has no .ends")
    if not found:
        raise Garbled(f"{where}: no subcircuit")
    return found


def duplicates(text, where):
    """Instance names that occur more than once in a subcircuit, as 'cell: NAME'."""
    repeated = []
    for cell, names in instances(text, where).items():
        seen = set()
        for name in names:
            if name.lower() in seen:
                repeated.append(f"{cell}: {name}")
            seen.add(name.lower())
    return repeated


def netlist_duplicates(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise Garbled(f"cannot read {path}: {error.strerror} (make netlists)")
    return duplicates(text, os.path.relpath(path, ROOT))


# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", leaf_cells())
def test_leaf_netlist_has_unique_instance_names(cell):
    assert netlist_duplicates(os.path.join(NETLISTS, cell + ".spice")) == []


# ------------------------------------------------------------------------------
# The check itself
# ------------------------------------------------------------------------------
NETLIST = """** sch_path: example.sch
.subckt example vdd vss a b
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
+ m=1
XM2 b a vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt other vdd vss a
XM1 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


def test_names_reused_in_another_subcircuit_are_allowed():
    assert duplicates(NETLIST, "example") == []


@pytest.mark.parametrize("first, second", [("XMX", "xmx"), ("xmx", "XMX")])
def test_repeated_name_is_found_whatever_its_case(first, second):
    text = NETLIST.replace("XM1 a b", f"{first} a b").replace("XM2 b a", f"{second} b a")
    assert duplicates(text, "example") == [f"example: {second}"]


def test_netlist_without_ends_is_garbled():
    with pytest.raises(Garbled, match="no .ends"):
        duplicates(NETLIST.rsplit(".ends", 1)[0], "example")


def test_instance_outside_a_subcircuit_is_garbled():
    with pytest.raises(Garbled, match="outside"):
        duplicates("XM9 a b c d nfet\n" + NETLIST, "example")


def test_cut_instance_line_is_garbled():
    with pytest.raises(Garbled, match="without its nets"):
        duplicates(NETLIST.replace("XM2 b a vss vss sky130_fd_pr__nfet_01v8 L=1 W=1", "XM2"), "example")


def test_empty_netlist_is_garbled():
    with pytest.raises(Garbled, match="no subcircuit"):
        duplicates("** nothing\n", "example")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(Garbled, match="cannot read"):
        netlist_duplicates(str(tmp_path / "unaref_start.spice"))
