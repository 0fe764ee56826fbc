# ------------------------------------------------------------------------------
# test_unaref_symbol.py  xschem symbol of unaref against the top level
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SYMBOL_DIR = os.path.join(ROOT, "xschem")
CASE = os.path.join(ROOT, "tests", "cases", "unaref_symbol.sch")
TOP = os.path.join(ROOT, "spice", "unaref.spice")
XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                        "libs.tech", "xschem", "xschemrc")

# net of each port in the test schematic
NETS = {"vdd": "supply", "vss": "ground", "vref": "out", "pd": "powerdown",
        "trim0": "t0", "trim1": "t1", "trim2": "t2", "trim3": "t3", "trim4": "t4"}


def top_ports():
    with open(TOP) as stream:
        text = stream.read().replace("\n+", " ")
    found = re.search(r"^\.subckt\s+unaref\s+(.*)$", text, re.MULTILINE)
    assert found, "spice/unaref.spice has no .subckt unaref line"
    return found.group(1).split()


def netlist(tmp_path):
    if not shutil.which("xschem"):
        pytest.fail("xschem is not installed")
    if not os.path.isfile(XSCHEMRC):
        pytest.fail(f"kit xschemrc missing: {XSCHEMRC}")
    os.makedirs(os.path.join(os.path.expanduser("~"), ".xschem"), exist_ok=True)
    subprocess.run(["xschem", "--rcfile", XSCHEMRC, "-n", "-s", "-q", "-x", "-o", str(tmp_path),
                    "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{SYMBOL_DIR}", CASE],
                   check=True, capture_output=True, text=True, timeout=120)
    path = tmp_path / "unaref_symbol.spice"
    assert path.is_file(), "xschem wrote no netlist"
    return path.read_text()


def test_symbol_netlists_to_the_top_level_subcircuit(tmp_path):
    lines = [line.split() for line in netlist(tmp_path).splitlines() if line.lower().startswith("xref")]
    assert len(lines) == 1, "expected one instance line for xref"
    words = lines[0]
    assert words[-1] == "unaref"
    assert words[1:-1] == [NETS[port] for port in top_ports()]


def test_top_level_ports():
    assert top_ports() == ["vdd", "vss", "vref", "pd", "trim0", "trim1", "trim2", "trim3", "trim4"]
