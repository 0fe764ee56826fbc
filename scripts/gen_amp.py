#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_amp.py  Types out the error amplifier schematic
# ------------------------------------------------------------------------------

def fet(name, d, g, s, b, model, W, L, nf=1):
    w = float(W); fw = w / nf; k = (nf + 1) // 2
    ad = round(0.29 * fw * k, 4); pd = round((2 * fw + 0.58) * k, 4)
    return dict(name=name, d=d, g=g, s=s, b=b, model=model, W=W, L=L, nf=nf, ad=ad, pd=pd)


def stack(prefix, top, g, bot, b, model, W, L, n):
    nodes = [top] + [f"{prefix.lower()}{i}" for i in range(1, n)] + [bot]
    return [fet(f"{prefix}{chr(65+i)}", nodes[i], g, nodes[i+1], b, model, W, L) for i in range(n)]


# device groups with the reason for their sizes
groups = [
 ("tail", [fet("MT", "tail", "pt", "vdd", "vdd", "pfet_01v8_lvt", 7, 1)],
  "7/1: 1.4x the pt diode of the bias, 0.2 uA"),
 ("input pair, own well", [fet("M1", "f1", "inn", "tail", "tail", "pfet_01v8_lvt", 120, 8, 12),
                           fet("M2", "f2", "inp", "tail", "tail", "pfet_01v8_lvt", 120, 8, 12)],
  "120/8: 960 um2 each for 0.35 mV sigma, L = 8 keeps Vsg up when hot"),
 ("fold sinks", stack("MS1", "f1", "nb", "vss", "vss", "nfet_01v8", 4, 20, 2) + stack("MS2", "f2", "nb", "vss", "vss", "nfet_01v8", 4, 20, 2),
  "2 x 4/20 in series: low gm/I and 160 um2, so the sinks add little offset"),
 ("fold cascodes", [fet("MC1", "pm", "nb", "f1", "vss", "nfet_01v8", 8, 2), fet("MC2", "x1", "nb", "f2", "vss", "nfet_01v8", 8, 2)],
  "8/2 on nb: wide, so f1 and f2 sit near 0.2 V and the pair keeps its Vsd hot"),
 ("pfet load mirror", stack("MP1", "pm", "pm", "vdd", "vdd", "pfet_01v8_lvt", 4, 20, 2) + stack("MP2", "x1", "pm", "vdd", "vdd", "pfet_01v8_lvt", 4, 20, 2),
  "2 x 4/20 in series: x1 is referred to vdd, strong inversion for the offset"),
 ("second stage", [fet("MQ", "out", "x1", "vdd", "vdd", "pfet_01v8_lvt", 8, 8), fet("MN2", "out", "nb", "vss", "vss", "nfet_01v8", 2, 16)],
  "8/8 lvt, so MQ tracks the lvt pg mirror and still conducts while the loop rises (x1 about 0.3 V above pg). A standard-Vt MQ is off on the way up and pg undershoots by 0.13 V before it turns on (1.1 V peak). 2/16 sink at twice the nb leg"),
 ("start-up kick", stack("MK", "kd", "kick_n", "vdd", "vdd", "pfet_01v8", 0.42, 20, 4) +
   [fet("MKN", "kd", "kd", "vss", "vss", "nfet_01v8", 1, 16), fet("MKP", "pm", "kd", "vss", "vss", "nfet_01v8", 1, 16),
    fet("MKG", "out", "kd", "vss", "vss", "nfet_01v8", 3, 16), fet("MPD", "kd", "pd", "vss", "vss", "nfet_01v8", 1, 0.5),
    fet("MKR", "kd", "kick_n", "vss", "vss", "nfet_01v8", 1, 0.5)],
  "0.15 uA from four 0.42/20, mirrored from pm (x1 up) and three times from pg, so the loop starts with no bias. MKR empties kd at release, or its decaying current drifts the offset for 100 us."),
]

# header and pins
out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
       "T {unaref_amp: folded-cascode first stage, pfet second stage} -400 -560 0 0 0.4 0.4 {}",
       "T {P rising lowers x1, turns MQ on and lifts pg} -400 -520 0 0 0.25 0.25 {}"]
pins = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("ipin", "pc"),
        ("ipin", "pt"), ("ipin", "pd"), ("ipin", "kick_n"), ("ipin", "nb")]
for i, (kind, lab) in enumerate(pins):
    out.append(f"C {{{kind}.sym}} -400 {-440 + 20 * i} 0 0 {{name=p_{lab} lab={lab}}}")

# devices with labelled pins, one group to a column
n = 0
x0 = 0
for title, devs, note in groups:
    out.append(f"T {{{title}}} {x0} -480 0 0 0.3 0.3 {{}}")
    for j, d in enumerate(devs):
        x = x0 + (j % 4) * 200; y = -400 + (j // 4) * 160
        m = d["model"]
        prop = (f"name={d['name']} L={d['L']} W={d['W']} nf={d['nf']} mult=1 ad={d['ad']} as={d['ad']} "
                f"pd={d['pd']} ps={d['pd']} nrd=0 nrs=0 sa=0 sb=0 sd=0 model={m} spiceprefix=X")
        out.append(f"C {{sky130_fd_pr/{m}.sym}} {x} {y} 0 0 {{{prop}}}")
        top, bot = (d["s"], d["d"]) if m.startswith("pfet") else (d["d"], d["s"])
        for (px, py, lab, flip) in [(x + 20, y - 30, top, 1), (x - 20, y, d["g"], 0), (x + 20, y + 30, bot, 1), (x + 20, y, d["b"], 1)]:
            n += 1
            out.append(f"C {{lab_pin.sym}} {px} {py} 0 {flip} {{name=l{n} sig_type=std_logic lab={lab}}}")
    out.append(f"T {{{note}}} {x0} {-400 + ((len(devs) - 1) // 4 + 1) * 160 - 60} 0 0 0.2 0.2 {{}}")
    x0 += 900

# compensation and wire loads
out.append(f"T {{compensation}} {x0} -480 0 0 0.3 0.3 {{}}")
out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x0} -380 0 0 {{name=CC model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}}")
out.append(f"C {{lab_pin.sym}} {x0} -410 0 1 {{name=lc1 sig_type=std_logic lab=xz}}")
out.append(f"C {{lab_pin.sym}} {x0} -350 0 1 {{name=lc2 sig_type=std_logic lab=x1}}")
out.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x0} -220 0 0 {{name=RZ W=0.35 L=536.7 model=res_high_po spiceprefix=X mult=1}}")
out.append(f"C {{lab_pin.sym}} {x0} -250 0 1 {{name=lc3 sig_type=std_logic lab=out}}")
out.append(f"C {{lab_pin.sym}} {x0} -190 0 1 {{name=lc4 sig_type=std_logic lab=xz}}")
out.append(f"C {{lab_pin.sym}} {x0 - 20} -220 0 0 {{name=lc5 sig_type=std_logic lab=vss}}")
out.append(f"T {{Cc 6 pF from pg to x1: above the pg pole of the 8 pF mirror gates, the second stage is a diode and pg follows vdd. RZ 500 kOhm res_high_po puts the zero in the left half plane.}} {x0 + 60} -400 0 0 0.2 0.2 {{}}")
out.append(f"C {{capa.sym}} {x0} -60 0 0 {{name=CW1 m=1 value=5f footprint=1206 device=\"wire load\"}}")
out.append(f"C {{lab_pin.sym}} {x0} -90 0 1 {{name=lc6 sig_type=std_logic lab=x1}}")
out.append(f"C {{lab_pin.sym}} {x0} -30 0 1 {{name=lc7 sig_type=std_logic lab=vss}}")
out.append(f"C {{capa.sym}} {x0 + 100} -60 0 0 {{name=CW2 m=1 value=5f footprint=1206 device=\"wire load\"}}")
out.append(f"C {{lab_pin.sym}} {x0 + 100} -90 0 1 {{name=lc8 sig_type=std_logic lab=tail}}")
out.append(f"C {{lab_pin.sym}} {x0 + 100} -30 0 1 {{name=lc9 sig_type=std_logic lab=vss}}")
print("\n".join(out))
