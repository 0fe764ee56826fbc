#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_core.py  Types out the unaref_core xschem schematic
# ------------------------------------------------------------------------------
"""Write xschem/unaref_core.sch from the design values below.

The core is regular (nine PNPs, 32 taps and switches), so it is typed out by
this script rather than drawn by hand. The tap lengths follow from the
first-order output equation, scaled by the ratio of simulation to equation
seen at code 16, 27 C, tt.
"""
import argparse
import math
import os
import sys
import tempfile

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------
R2_OHM        = 1.08e6     # CTAT resistor, Vbe1/R2 near 0.6 uA
R3_OHM        = 528.0e3    # output resistor, sets 600 mV at code 16
VBE1_V        = 0.6641     # Q1 emitter at 27 C, tt, from the core bench
VT_V          = 0.025865   # kT/q at 27 C
SIM_SCALE     = 1.0043     # simulated over first-order Vref at code 16
VREF_CODE16_V = 0.600
STEP_V        = 0.003      # trim step
CODES         = 32
CODE_NOMINAL  = 16

# res_xhigh_po, 2 kOhm/sq, W = 1 um body and heads at the typical corner
SHEET_OHM     = 2000.0
W_NARROW_UM   = 1.0
W_TAP_UM      = 5.73     # wide and long enough that Newton steps never reach the voltage where the model turns negative


def head_ohm(width_um):
    return 188.2 / (width_um - 0.056 + 1.41)


def length_um(resistance_ohm, width_um):
    """Drawn length of a res_xhigh_po of the given width and resistance."""
    body = resistance_ohm - 2.0 * head_ohm(width_um)
    if body <= 0.0:
        raise ValueError(f"{resistance_ohm:.1f} Ohm is below two heads at W = {width_um} um")
    return body * (width_um - 0.056) / SHEET_OHM + 0.0592


def vref_first_order(r1_low, r1_high):
    k = 1.0 + r1_high / R2_OHM
    current = VBE1_V / R2_OHM + k * VT_V * math.log(8.0 * k) / r1_low
    return SIM_SCALE * R3_OHM * current


def solve_r1_low(target_v, r1_high):
    low, high = 20e3, 400e3
    for _ in range(200):
        mid = 0.5 * (low + high)
        if vref_first_order(mid, r1_high) > target_v:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def tap_resistances():
    """R1 below each tap, code 0 at node B (largest R1lo, lowest Vref)."""
    targets = [VREF_CODE16_V + STEP_V * (code - CODE_NOMINAL) for code in range(CODES)]
    r1_low = [solve_r1_low(v, 0.0) for v in targets]
    for _ in range(50):
        top = r1_low[0]
        r1_low = [solve_r1_low(v, top - r) for v, r in zip(targets, r1_low)]
    return r1_low


# ------------------------------------------------------------------------------
# Schematic writer
# ------------------------------------------------------------------------------
class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, x, y, words, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, kind, x, y, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p_{net} lab={net}}}")

    def mos(self, kind, name, x, y, drain, gate, source, body, width, length, fingers=1, note=""):
        per = width / fingers
        drain_area = (fingers + 1) // 2 * per * 0.29
        source_area = (fingers + 2) // 2 * per * 0.29
        drain_perim = 2 * ((fingers + 1) // 2) * (per + 0.29)
        source_perim = 2 * ((fingers + 2) // 2) * (per + 0.29)
        self.lines.append(
            f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} L={length:g} W={width:g} nf={fingers} mult=1 "
            f"ad={drain_area:.4g} as={source_area:.4g} pd={drain_perim:.4g} ps={source_perim:.4g} "
            f"nrd=0 nrs=0 sa=0 sb=0 sd=0 model={kind} spiceprefix=X}}")
        up, down = (source, drain) if kind.startswith("pfet") else (drain, source)
        self.label(x + 20, y - 30, up, 1)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, down, 1)
        self.label(x + 20, y, body, 1)
        if note:
            self.text(x + 60, y - 10, note, 0.2)

    def pnp(self, name, x, y, emitter, base, collector):
        self.lines.append(f"C {{sky130_fd_pr/pnp_05v5.sym}} {x} {y} 0 0 {{name={name} model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}}")
        self.label(x + 20, y - 30, emitter, 1)
        self.label(x - 20, y, base)
        self.label(x + 20, y + 30, collector, 1)

    def res(self, name, x, y, plus, minus, body, width, length, note=""):
        self.lines.append(f"C {{sky130_fd_pr/res_xhigh_po.sym}} {x} {y} 0 0 {{name={name} W={width:g} L={length:.4f} model=res_xhigh_po spiceprefix=X mult=1}}")
        self.label(x, y - 30, plus, 1)
        self.label(x, y + 30, minus, 1)
        self.label(x - 20, y, body)
        if note:
            self.text(x + 30, y - 10, note, 0.2)

    def wire_load(self, name, x, y, net, farad):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={farad} footprint=1206 device=\"wire load\"}}")
        self.label(x, y - 30, net, 1)
        self.label(x, y + 30, "vss", 1)


def build():
    r1_low = tap_resistances()
    sheet = Sheet()
    sheet.text(-400, -700, "unaref_core: PNP pair, R1 tap string, R2, R3, cascoded mirror (typed out by scripts/gen_core.py)", 0.4)

    # ports
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "pg"), ("ipin", "pc"), ("opin", "vref"),
             ("opin", "ax"), ("opin", "p")] + [("ipin", f"sel{code}") for code in range(CODES)]
    for index, (kind, net) in enumerate(ports):
        sheet.pin(kind, -400, -600 + 20 * index, net)

    # mirror legs
    for column, (leg, node) in enumerate([("A", "a"), ("B", "b"), ("O", "vref")]):
        x = 0 + 300 * column
        sheet.mos("pfet_01v8_lvt", f"MM{leg}", x, -500, f"m{leg.lower()}", "pg", "vdd", "vdd", 4, 20,
                  note="4/20: Vov near 0.3 V, leg match")
        sheet.mos("pfet_01v8_lvt", f"MC{leg}", x, -400, node, "pc", f"m{leg.lower()}", "vdd", 4, 2,
                  note="4/2: low-Vov cascode")

    # pnp array
    sheet.pnp("Q1", 0, -200, "a", "vss", "vss")
    for unit in range(8):
        sheet.pnp(f"Q2{chr(ord('a') + unit)}", 150 + 100 * unit, -200, "e2", "vss", "vss")
    sheet.text(0, -270, "Q1 : Q2 = 1 : 8, nine separate W3p40L3p40 for their own mismatch draws", 0.2)

    # ctat and output resistors
    sheet.res("R2A", 0, 0, "a", "vss", "vss", W_NARROW_UM, length_um(R2_OHM, W_NARROW_UM), "1.08 MOhm: Vbe1/R2")
    sheet.res("R2B", 300, 0, "b", "vss", "vss", W_NARROW_UM, length_um(R2_OHM, W_NARROW_UM), "1.08 MOhm: matches R2A")
    sheet.res("R3", 600, 0, "vref", "vss", "vss", W_NARROW_UM, length_um(R3_OHM, W_NARROW_UM), "528 kOhm: R3/R2 from the PNP fit")

    # r1 tap string, code 0 at node b
    taps = ["b"] + [f"t{code}" for code in range(1, CODES)]
    for code in range(CODES - 1):
        segment = r1_low[code] - r1_low[code + 1]
        sheet.res(f"R1S{code}", 1000, 200 + 100 * code, taps[code], taps[code + 1], "vss", W_TAP_UM,
                  length_um(segment, W_TAP_UM), f"{segment:.0f} Ohm: one 3 mV step")
    sheet.res("R1B", 1000, 200 + 100 * (CODES - 1), taps[-1], "e2", "vss", W_NARROW_UM,
              length_um(r1_low[-1], W_NARROW_UM), f"{r1_low[-1]:.0f} Ohm: R1 below code 31")

    # tap switches
    for code in range(CODES):
        sheet.mos("nfet_01v8_lvt", f"MS{code}", 1400, 200 + 100 * code, taps[code], f"sel{code}", "p", "vss", 2, 0.15,
                  note="2/0.15 lvt: Ron under 30 kOhm at 0.84 V gate drive" if code == 0 else "")
    sheet.mos("nfet_01v8_lvt", "MSA", 1400, 0, "a", "vdd", "ax", "vss", 2, 0.15,
              note="always on: same RC in the A input as in the tap path")

    # wire loads
    sheet.wire_load("CW1", 1800, -500, "pg", "20f")
    sheet.wire_load("CW2", 1900, -500, "p", "15f")
    sheet.wire_load("CW3", 2000, -500, "ax", "10f")
    sheet.text(1800, -580, "estimated wire loads", 0.2)
    return "\n".join(sheet.lines) + "\n", r1_low


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", help="schematic to write")
    parser.add_argument("--taps", action="store_true", help="print R1 below each tap")
    args = parser.parse_args()
    try:
        text, r1_low = build()
    except ValueError as error:
        sys.exit(f"gen_core: {error}")
    if args.taps:
        for code, value in enumerate(r1_low):
            print(f"code {code:2d}  R1lo {value / 1e3:8.3f} kOhm  R1hi {(r1_low[0] - value) / 1e3:7.3f} kOhm")
    folder = os.path.dirname(os.path.abspath(args.output))
    handle, scratch = tempfile.mkstemp(dir=folder, suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(scratch, args.output)


if __name__ == "__main__":
    main()
