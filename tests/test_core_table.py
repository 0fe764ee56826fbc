# ------------------------------------------------------------------------------
# test_core_table.py  Layout device table against the schematic generator
# ------------------------------------------------------------------------------
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import core_table  # noqa: E402
import gen_core  # noqa: E402


def rows(text):
    return {match.group(1): match.group(0) for match in re.finditer(r"^\s*\{(\S+)\s.*\}$", text, re.M)}


def test_committed_table_is_current():
    with open(os.path.join(ROOT, "layout", "unaref_core_devices.tcl")) as stream:
        assert stream.read() == core_table.table()


def test_every_device_once_with_its_size():
    table = rows(core_table.table())
    devices = gen_core.devices()
    assert len(table) == len(devices)
    for device in devices:
        fields = table[device.name].strip("{} ").split()
        assert fields[1] == device.kind
        assert abs(float(fields[2]) - device.width) <= 0.005
        assert abs(float(fields[3]) - device.length) <= 0.005


def test_ports_in_schematic_order():
    match = re.search(r"^set ports \{(.*)\}$", core_table.table(), re.M)
    assert match.group(1).split() == gen_core.PORTS
