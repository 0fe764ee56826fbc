# ------------------------------------------------------------------------------
# test_amp_schematic.py  Amplifier schematic netlists with its ports
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PORTS = "vdd vss inp inn out pc pt pd kick_n nb"

# The oppoint and loop benches probe these nets inside the amplifier.
PROBED_NETS = ("tail", "f1", "f2", "pm", "x1")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """Netlist of xschem/unaref_amp.sch, made by the same rule as make netlists."""
    build = tmp_path_factory.mktemp("amp_build")
    target = build / "xschem" / "unaref_amp.spice"
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(
        ["make", "-C", str(ROOT), "--no-print-directory", f"BUILD={build}", str(target)],
        capture_output=True, text=True, env=environment, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return target.read_text().replace("\n+", " ").splitlines()


def instances(netlist, prefix):
    return [line.split() for line in netlist if line.upper().startswith(prefix)]


def test_subckt_line_holds_the_ports_in_order(netlist):
    assert f".subckt unaref_amp {PORTS}" in netlist


def test_every_port_but_pc_reaches_a_device(netlist):
    nets = {net for fields in instances(netlist, "X") + instances(netlist, "C") for net in fields[1:5]}
    for port in PORTS.split():
        if port != "pc":
            assert port in nets, port


def test_every_fet_gives_its_junction_areas(netlist):
    fets = instances(netlist, "XM")
    assert len(fets) > 20
    for fields in fets:
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        for key in ("ad", "as", "pd", "ps"):
            assert float(params[key]) > 0, fields[0]


def test_probed_nets_keep_their_names(netlist):
    nets = {net for fields in instances(netlist, "X") for net in fields[1:5]}
    for net in PROBED_NETS:
        assert net in nets, net


def test_compensation_uses_kit_devices(netlist):
    models = {fields[0]: fields for fields in instances(netlist, "X") if fields[0] in ("XCC", "XRZ")}
    assert "sky130_fd_pr__cap_mim_m3_1" in models["XCC"]
    assert "sky130_fd_pr__res_high_po_0p35" in models["XRZ"]


def test_load_string_joints_are_held_for_the_start(netlist):
    zero_start = (ROOT / "benches" / "zero_start.spice").read_text()
    strings = [fields for fields in instances(netlist, "X") if "res_xhigh_po" in " ".join(fields)]
    assert strings
    for fields in strings:
        for net in fields[1:3]:
            if net not in ("vdd", "vss"):
                assert f"v(xref.xamp.{net})=0" in zero_start, net
