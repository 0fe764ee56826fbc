#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_core.py  Types out the unaref_core xschem schematic
# ------------------------------------------------------------------------------
"""Write xschem/unaref_core.sch from the design values below.

The core is regular (nine PNPs, 32 taps and switches, resistors made of equal
segments), so it is typed out by this script rather than drawn by hand. The
tap lengths follow from the first-order output equation, scaled by the ratio
of simulation to equation seen at code 16, 27 C, tt. The layout script reads
the same device list through devices().
"""
import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass, field

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------
R2_OHM        = 1.08e6     # CTAT resistor, Vbe1/R2 near 0.6 uA
R3_OHM        = 526.9e3    # R3/R2 = 0.4879, between the flattest kit and silicon TC
VBE1_V        = 0.6641     # Q1 emitter at 27 C, tt, from the core bench
VT_V          = 0.025865   # kT/q at 27 C
SIM_SCALE     = 1.0043     # simulated over first-order Vref at code 16
VREF_CODE16_V = 0.600
STEP_V        = 0.003      # trim step
CODES         = 32
CODE_NOMINAL  = 16

# res_xhigh_po, 2 kOhm/sq at the typical corner, drawn only at the kit widths
SHEET_OHM     = 2000.0
KIT_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
W_MATCH_UM    = 2.85       # R2a, R2b, R3, R1B: 0.07 % matching over the whole of R2
W_TAP_UM      = 5.73       # wide and long enough that Newton steps never reach the voltage where the model turns negative
R2_SEGMENTS   = 20         # 54 kOhm each, the pitch of the interleaved layout
R3_SEGMENTS   = 10         # 52.7 kOhm each, nearly the R2 segment, so heads scale alike

# mirror legs: two parallel stacks of three 4/20 in series, W/L of 8/60 at each leg
MIRROR_W_UM   = 4.0
MIRROR_L_UM   = 20.0       # longest pfet_01v8_lvt bin, so stacks give the area
MIRROR_STACKS = 2
MIRROR_SERIES = 3          # a third level: 1.5 times the area, less offset-like error after trim
CASCODE_W_UM  = 4.0
CASCODE_L_UM  = 2.0
SWITCH_W_UM   = 2.0
SWITCH_L_UM   = 0.15
LEGS          = (("A", "a"), ("B", "b"), ("O", "vref"))
PORTS         = ["vdd", "vss", "pg", "pc", "vref", "ax", "p"] + [f"sel{code}" for code in range(CODES)]


def head_ohm(width_um):
    return 188.2 / (width_um - 0.056 + 1.41)


def length_um(resistance_ohm, width_um):
    """Drawn length of a res_xhigh_po of the given width and resistance."""
    if width_um not in KIT_WIDTHS_UM:
        raise ValueError(f"{width_um} um is not a res_xhigh_po width of the kit")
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
# Device list
# ------------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    kind: str                  # pfet_01v8_lvt, nfet_01v8_lvt, pnp, res
    pins: dict                 # pin name to net
    width: float = 0.0
    length: float = 0.0
    note: str = ""
    group: str = ""            # layout group: mirror, cascode, pnp, r2a, r2b, r3, r1, switch
    extra: dict = field(default_factory=dict)


def resistor_chain(prefix, top, bottom, total_ohm, segments, width, group, note):
    nets = [top] + [f"{prefix.lower()}_{index}" for index in range(1, segments)] + [bottom]
    length = length_um(total_ohm / segments, width)
    return [Device(f"{prefix}_{index}", "res", {"P": nets[index], "M": nets[index + 1], "B": "vss"},
                   width, length, note if index == 0 else "", group) for index in range(segments)]


def devices():
    """Every device of unaref_core with its nets, in schematic order."""
    r1_low = tap_resistances()
    found = []

    # mirror legs, stacks and cascodes
    for leg, node in LEGS:
        low = leg.lower()
        for stack in range(MIRROR_STACKS):
            top_net = "vdd"
            for level in range(MIRROR_SERIES):
                drain = f"m{low}" if level == MIRROR_SERIES - 1 else f"m{low}{stack}" + (f"_{level}" if level else "")
                found.append(Device(f"MM{leg}{stack}{level}", "pfet_01v8_lvt",
                                    {"D": drain, "G": "pg", "S": top_net, "B": "vdd"},
                                    MIRROR_W_UM, MIRROR_L_UM,
                                    "2 x 3 of 4/20: 480 um2 a leg, 0.19 % match" if leg == "A" and stack == 0 and level == 0 else "",
                                    "mirror", {"leg": leg, "stack": stack, "level": level}))
                top_net = drain
        for stack in range(MIRROR_STACKS):
            found.append(Device(f"MC{leg}{stack}", "pfet_01v8_lvt", {"D": node, "G": "pc", "S": f"m{low}", "B": "vdd"},
                                CASCODE_W_UM, CASCODE_L_UM,
                                "4/2 twice: low-Vov cascode" if leg == "A" and stack == 0 else "",
                                "cascode", {"leg": leg, "stack": stack}))

    # pnp array
    found.append(Device("Q1", "pnp", {"E": "a", "B": "vss", "C": "vss"}, group="pnp",
                        note="Q1 : Q2 = 1 : 8, nine separate W3p40L3p40 for their own mismatch draws"))
    for unit in range(8):
        found.append(Device(f"Q2{chr(ord('a') + unit)}", "pnp", {"E": "e2", "B": "vss", "C": "vss"}, group="pnp"))

    # ctat and output resistors
    found += resistor_chain("R2A", "a", "vss", R2_OHM, R2_SEGMENTS, W_MATCH_UM, "r2a", "20 x 54 kOhm: Vbe1/R2")
    found += resistor_chain("R2B", "b", "vss", R2_OHM, R2_SEGMENTS, W_MATCH_UM, "r2b", "20 x 54 kOhm: matches R2A")
    found += resistor_chain("R3", "vref", "vss", R3_OHM, R3_SEGMENTS, W_MATCH_UM, "r3", "10 x 52.7 kOhm: R3/R2 centred between kit and silicon TC")

    # r1 tap string, code 0 at node b
    taps = ["b"] + [f"t{code}" for code in range(1, CODES)]
    for code in range(CODES - 1):
        segment = r1_low[code] - r1_low[code + 1]
        found.append(Device(f"R1S{code}", "res", {"P": taps[code], "M": taps[code + 1], "B": "vss"},
                            W_TAP_UM, length_um(segment, W_TAP_UM), f"{segment:.0f} Ohm: one 3 mV step" if code == 0 else "",
                            "r1", {"code": code, "ohm": segment}))
    found.append(Device("R1B", "res", {"P": taps[-1], "M": "e2", "B": "vss"}, W_MATCH_UM,
                        length_um(r1_low[-1], W_MATCH_UM), f"{r1_low[-1]:.0f} Ohm: R1 below code 31", "r1",
                        {"ohm": r1_low[-1]}))

    # tap switches and the always-on copy in the A input
    for code in range(CODES):
        found.append(Device(f"MS{code}", "nfet_01v8_lvt", {"D": taps[code], "G": f"sel{code}", "S": "p", "B": "vss"},
                            SWITCH_W_UM, SWITCH_L_UM,
                            "2/0.15 lvt: Ron under 30 kOhm at 0.84 V gate drive" if code == 0 else "",
                            "switch", {"code": code}))
    found.append(Device("MSA", "nfet_01v8_lvt", {"D": "a", "G": "vdd", "S": "ax", "B": "vss"},
                        SWITCH_W_UM, SWITCH_L_UM, "always on: same RC in the A input as in the tap path", "switch"))
    return found


# ------------------------------------------------------------------------------
# Schematic writer
# ------------------------------------------------------------------------------
PIN_OFFSETS = {
    "pfet_01v8_lvt": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "nfet_01v8_lvt": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pnp":           {"E": (20, -30), "B": (-20, 0), "C": (20, 30)},
    "res":           {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, x, y, words, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, points, net):
        """A path of wire segments, each ending on a corner so every joint is an endpoint."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.lines.append(f"N {x0} {y0} {x1} {y1} {{lab={net}}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, kind, x, y, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p_{net} lab={net}}}")

    def place(self, device, x, y):
        """Place a device; return its pin positions."""
        if device.kind.endswith("fet_01v8_lvt"):
            width, length = device.width, device.length
            area_d, area_s = width * 0.29, width * 0.29
            perim = 2 * (width + 0.29)
            self.lines.append(
                f"C {{sky130_fd_pr/{device.kind}.sym}} {x} {y} 0 0 {{name={device.name} L={length:g} W={width:g} nf=1 "
                f"mult=1 ad={area_d:.4g} as={area_s:.4g} pd={perim:.4g} ps={perim:.4g} "
                f"nrd=0 nrs=0 sa=0 sb=0 sd=0 model={device.kind} spiceprefix=X}}")
        elif device.kind == "pnp":
            self.lines.append(f"C {{sky130_fd_pr/pnp_05v5.sym}} {x} {y} 0 0 "
                              f"{{name={device.name} model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}}")
        else:
            code = f"{device.width:.2f}".replace(".", "p")
            self.lines.append(f"C {{sky130_fd_pr/res_xhigh_po_{code}.sym}} {x} {y} 0 0 "
                              f"{{name={device.name} L={device.length:.4f} model=res_xhigh_po_{code} spiceprefix=X mult=1}}")
        if device.note:
            self.text(x + 40, y - 10, device.note, 0.2)
        return {pin: (x + dx, y + dy) for pin, (dx, dy) in PIN_OFFSETS[device.kind].items()}


def draw_chain(sheet, chain, x, y_top, per_column, pitch_x=100, pitch_y=70):
    """A resistor chain in columns, each read downwards, wired end to end; bodies to vss."""
    previous = None
    for index, device in enumerate(chain):
        column, row = divmod(index, per_column)
        pins = sheet.place(device, x + column * pitch_x, y_top + row * pitch_y)
        sheet.label(*pins["B"], "vss")
        if previous is not None:
            px, py = previous
            if row:
                sheet.wire([previous, pins["P"]], device.pins["P"])
            else:
                # up the gap between columns to the top of the next one
                riser = px + pitch_x // 2
                sheet.wire([previous, (px, py + 20), (riser, py + 20), (riser, pins["P"][1] - 20),
                            (pins["P"][0], pins["P"][1] - 20), pins["P"]], device.pins["P"])
        previous = pins["M"]
    return previous


def build():
    found = devices()
    by_name = {device.name: device for device in found}
    sheet = Sheet()
    sheet.text(-700, -980, "unaref_core: cascoded mirror, PNP pair, R2, R3, R1 tap string (typed out by scripts/gen_core.py)", 0.4)

    # ports
    for index, net in enumerate(PORTS):
        kind = "iopin" if net in ("vdd", "vss") else ("opin" if net in ("vref", "ax", "p") else "ipin")
        sheet.pin(kind, -700, -900 + 20 * index, net)

    # mirror: vdd rail, stacks, pg bus, cascodes
    level_y = [-680 - 120 * (MIRROR_SERIES - 1 - level) for level in range(MIRROR_SERIES)]
    rail_y, pg_y = level_y[0] - 100, -740
    leg_x = {"A": 0, "B": 500, "O": 1000}
    rail_points, pg_points, node_pins = [], [], {}
    for leg, node in LEGS:
        low = leg.lower()
        join_y = -590
        for stack in range(MIRROR_STACKS):
            x = leg_x[leg] + 160 * stack
            levels = [sheet.place(by_name[f"MM{leg}{stack}{level}"], x, level_y[level]) for level in range(MIRROR_SERIES)]
            upper, lower = levels[0], levels[-1]
            cascode = sheet.place(by_name[f"MC{leg}{stack}"], x, -500)
            for pins in levels + [cascode]:
                sheet.label(*pins["B"], "vdd", 1)
            sheet.wire([upper["S"], (upper["S"][0], rail_y)], "vdd")
            rail_points.append((upper["S"][0], rail_y))
            for level, (above, below) in enumerate(zip(levels, levels[1:])):
                sheet.wire([above["D"], below["S"]], f"m{low}{stack}" if level == 0 else f"m{low}{stack}_{level}")
            for pins in levels:
                sheet.wire([pins["G"], (pins["G"][0] - 20, pins["G"][1]), (pins["G"][0] - 20, pg_y)], "pg")
            pg_points.append((upper["G"][0] - 20, pg_y))
            sheet.wire([lower["D"], (lower["D"][0], join_y), cascode["S"]], f"m{low}")
            sheet.label(*cascode["G"], "pc")
            node_pins.setdefault(leg, []).append(cascode["D"])
        (x0, _), (x1, _) = node_pins[leg][0], node_pins[leg][1]
        sheet.wire([(leg_x[leg] + 20, join_y), (leg_x[leg] + 180, join_y), (leg_x[leg] + 240, join_y)], f"m{low}")
        sheet.label(leg_x[leg] + 240, join_y, f"m{low}", 1)
        sheet.wire([node_pins[leg][0], (x0, -440), (x1, -440), node_pins[leg][1]], node)
    rail_points.sort()
    sheet.wire([(-600, rail_y)] + rail_points, "vdd")
    sheet.label(-600, rail_y, "vdd")
    pg_points.sort()
    sheet.wire([(-600, pg_y)] + pg_points, "pg")
    sheet.label(-600, pg_y, "pg")

    # leg A: Q1, R2a and the always-on switch
    vss_y = 400
    a_x = leg_x["A"] + 20
    q1 = sheet.place(by_name["Q1"], a_x - 20, -300)
    sheet.wire([(a_x, -440), (a_x, -400), (a_x, -360), q1["E"]], "a")
    sheet.wire([(a_x, -400), (a_x - 60, -400)], "a")
    sheet.label(a_x - 60, -400, "a")
    sheet.wire([q1["C"], (q1["C"][0], vss_y)], "vss")
    sheet.wire([q1["B"], (q1["B"][0] - 20, q1["B"][1]), (q1["B"][0] - 20, vss_y)], "vss")
    r2a = [by_name[f"R2A_{index}"] for index in range(R2_SEGMENTS)]
    sheet.wire([(a_x, -360), (a_x + 100, -360), (a_x + 100, -330)], "a")
    end = draw_chain(sheet, r2a, a_x + 100, -300, 10, 80, 70)
    sheet.label(*end, "vss", 1)
    msa = sheet.place(by_name["MSA"], a_x + 300, -390)
    sheet.wire([(a_x + 100, -360), (a_x + 150, -360), (a_x + 150, -420), msa["D"]], "a")
    sheet.label(*msa["G"], "vdd")
    sheet.label(*msa["B"], "vss", 1)
    sheet.label(*msa["S"], "ax", 1)

    # leg B: R2b to ground, R1 string to the Q2 units
    b_x = leg_x["B"] + 20
    sheet.wire([(b_x, -440), (b_x, -400), (b_x, -330)], "b")
    r2b = [by_name[f"R2B_{index}"] for index in range(R2_SEGMENTS)]
    end = draw_chain(sheet, r2b, b_x, -300, 10, 80, 70)
    sheet.label(*end, "vss", 1)
    sheet.wire([(b_x, -400), (b_x + 220, -400)], "b")
    sheet.label(b_x + 220, -400, "b", 1)
    sheet.text(b_x + 230, -430, "R1 tap string on node b, below", 0.2)

    # leg OUT: R3
    o_x = leg_x["O"] + 20
    sheet.wire([(o_x, -440), (o_x, -400), (o_x, -330)], "vref")
    sheet.wire([(o_x, -400), (o_x + 200, -400)], "vref")
    sheet.label(o_x + 200, -400, "vref", 1)
    r3 = [by_name[f"R3_{index}"] for index in range(R3_SEGMENTS)]
    end = draw_chain(sheet, r3, o_x, -300, 5, 80, 70)
    sheet.label(*end, "vss", 1)

    # q2 units on e2
    q2_points = []
    for unit in range(8):
        pins = sheet.place(by_name[f"Q2{chr(ord('a') + unit)}"], 1500 + 120 * unit, -300)
        sheet.wire([pins["E"], (pins["E"][0], -380)], "e2")
        q2_points.append((pins["E"][0], -380))
        sheet.wire([pins["C"], (pins["C"][0], vss_y)], "vss")
        sheet.wire([pins["B"], (pins["B"][0] - 20, pins["B"][1]), (pins["B"][0] - 20, vss_y)], "vss")
    sheet.wire(q2_points, "e2")
    sheet.wire([q2_points[0], (q2_points[0][0] - 100, -380)], "e2")
    sheet.label(q2_points[0][0] - 100, -380, "e2")
    sheet.label(1400, vss_y, "vss")
    sheet.wire([(1400, vss_y), (2500, vss_y)], "vss")
    sheet.label(-100, vss_y, "vss")
    sheet.wire([(-100, vss_y), (200, vss_y)], "vss")

    # r1 tap string and switches, taps by label
    string_x, switch_x, top_y = 1500, 1800, 600
    p_points = []
    for code in range(CODES - 1):
        device = by_name[f"R1S{code}"]
        pins = sheet.place(device, string_x, top_y + 100 * code)
        sheet.label(*pins["B"], "vss")
        if code > 0:
            sheet.wire([(string_x, top_y + 100 * code - 70), pins["P"]], device.pins["P"])
    sheet.label(string_x, top_y - 30, "b", 1)
    r1b = sheet.place(by_name["R1B"], string_x, top_y + 100 * (CODES - 1))
    sheet.wire([(string_x, top_y + 100 * (CODES - 1) - 70), r1b["P"]], "t31")
    sheet.label(*r1b["B"], "vss")
    sheet.label(*r1b["M"], "e2", 1)
    for code in range(CODES):
        device = by_name[f"MS{code}"]
        pins = sheet.place(device, switch_x, top_y + 100 * code - 30)
        sheet.label(*pins["D"], device.pins["D"], 1)
        sheet.label(*pins["G"], device.pins["G"])
        sheet.label(*pins["B"], "vss", 1)
        sheet.wire([pins["S"], (pins["S"][0] + 80, pins["S"][1])], "p")
        p_points.append((pins["S"][0] + 80, pins["S"][1]))
    for code in range(1, CODES):
        sheet.label(string_x, top_y + 100 * code - 50, f"t{code}", 1)
    sheet.wire(p_points, "p")
    sheet.label(p_points[-1][0], p_points[-1][1] + 40, "p", 1)
    sheet.wire([p_points[-1], (p_points[-1][0], p_points[-1][1] + 40)], "p")
    return "\n".join(sheet.lines) + "\n", tap_resistances()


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
