# unaref

unaref is a 600 mV current-mode sub-bandgap voltage reference for a SKY130
power-management chip, delivered as hard IP. It feeds the LDO and buck error
amplifiers, stays on in standby and draws under 5 uA from the 1.8 V domain.
It works from 1.62 to 1.98 V and from -40 to 125 C, and a 5-bit trim sets
the output at 27 C.

A CTAT current Vbe1/R2 and a PTAT current VT ln 8 / R1 are forced into two
legs of a cascoded pfet_01v8_lvt mirror, and a third leg copies their sum into
R3, so Vref = R3/R2 times a bandgap voltage near 1.2 V. Q1 and the eight Q2
are separate pnp_05v5_W3p40L3p40 devices, and every resistor is res_xhigh_po.
The trim selects one of 32 taps of R1 through a switch that carries no DC
current.

```
                                  vdd
                                   |
        +--------------------------+----------------------------+
        |  cascoded pfet_01v8_lvt mirror: legs A, B, OUT         |<-- pc
        +----^-------------------+----------+------------+------+
             | pg                | A        | B          | OUT
             |                   |          |            +--> vref, R3 to vss
        +----+-------------+     Q1, R2a    R2b, R1 string to Q2 (x8)
        | error amplifier  |<-- A           |
        | two-stage Miller |<-- P <-- tap switches <-- sel[31:0]
        +------------------+                           |
        start-up --> kick_n, A, pc             trim decoder <-- trim[4:0], pd
        bias and power-down --> pg, pc, amplifier, start-up
```

## Results

The results below come from `signoff run signoff/unaref.toml` on the
schematic (xschem netlists with estimated wire loads, decoder as synthesised
sky130_fd_sc_hd cells at transistor level) at the corners tt (1.8 V, 27 C),
ss_cold (ss, resistors and capacitors high, 1.62 V, -40 C) and ff_hot (ff,
low, 1.98 V, 125 C), and over 30 fixed-seed mismatch samples at tt where a
row asks for them. No figure in the table comes from a model or an extracted layout yet. The drawn
core is signed off alone in `signoff/unaref_core.toml` (see `doc/layout.rst`).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Vref after trim, 1.62 to 1.98 V, 27 C | 597 to 603 mV | 600.56 mV | ss_cold | met, every corner |
| Vref after trim, mismatch | 597 to 603 mV | 601.84 mV (598.43 least) | sample 5 | met, 30 samples |
| box-method TC after trim | 100 ppm/C | 35.7 ppm/C | ff_hot | met, every corner (stretch 40 met) |
| box-method TC after trim, mismatch | 100 ppm/C | 132.0 ppm/C | sample 15 | missed in 3 of 30, pending |
| PSRR at 1 kHz, 1 pF | 40 dB | 34.5 dB (60.4 dB at tt) | ss_cold | missed at ss_cold, pending |
| loop phase margin | 50 deg | 46.9 deg (56.6 at ss_cold) | tt | missed at tt, not measured at ff_hot, pending |
| settling after a 10 us ramp to 1.62 V | 200 us | 64.7 us | ss_cold, -40 C | met, also 30 samples at -40 and 125 C |
| Vref at the end of start-up | 550 to 650 mV | 598.1 mV | ff_hot, -40 C | met, 579.4 to 620.5 mV over 30 samples |
| supply current, 1.8 V, 27 C | 10 uA | 4.87 uA | tt | met (stretch 5 uA met) |
| amplifier offset sigma | 2 mV | 1.45 mV | 30 samples | met |
| model against transistors | 1.5 mV | | | no model yet, pending |
| decoder bench, reset test, flow | | | | not built yet, pending |

The project's own rows hold the headroom at tt and ss_cold (mirror Vsd
398 mV, cascode 436 mV, amplifier tail 272 mV, tap switch 7.3 kOhm at ss_cold)
and power-down at tt, -40 and 125 C (56 nA with pd high). Start-up rows
cover a 10 us ramp, a 1 ms ramp, a dip to 0.6 V with a 1 ms return and the
release of pd at every corner and at -40 and 125 C. Every run starts and
settles within 148 us (pd release at ss_cold, 125 C), with no fall-back once
Vref has passed 300 mV. The peak is not yet held to 630 mV: it reaches
664.5 mV after a 10 us ramp (ss_cold, -40 C) and 695.5 mV after pd release
(ff_hot, -40 C), pending the redesigned amplifier. The main run (`make run`) gives 3.14 to
3.19 mV steps from 549.4 mV at code 0 to 647.4 mV at code 31, and 14.7 ppm/C
at code 16, tt, with every point a start of its own.

## Blocks

The cells are listed in the table below.

| Cell | Source | Contents |
|---|---|---|
| unaref_core | `xschem/unaref_core.sch`, typed out by `scripts/gen_core.py` | Q1, Q2 (x8), R1 tap string and 32 tap switches, R2a, R2b, R3, mirror legs A, B and OUT |
| unaref_amp | `xschem/unaref_amp.sch` | two-stage Miller error amplifier, pg one mirror Vsg below vdd |
| unaref_bias | `xschem/unaref_bias.sch` | cascode gate pc, amplifier tail bias, power-down |
| unaref_start | `xschem/unaref_start.sch` | start-up with its own bias: kick while the core current is low, push on node A until Q1 clamps it |
| unaref_trimdec | `rtl/unaref_trimdec.sv`, synthesised to sky130_fd_sc_hd | trim[4:0] and pd to one-hot sel[31:0] |
| unaref | `spice/unaref.spice` | top level with estimated wire loads |

The ports are given in the table below.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| vref | output | 600 mV, up to 1 pF, no DC load |
| pd | input | power-down, active high |
| trim0 to trim4 | input | trim code, static, code 16 is nominal |

## Use

Two commands do all the set-up. The first runs the main job, a whole-circuit
run at tt that prints Vref against trim code at 27 C and against temperature
at code 16. The second builds everything from source and passes the tests.

```
make run
make test
```

`make test` runs pytest and then `signoff run` on each configuration in
`signoff/`. The project needs the `signoff` command, which judges every row of
the specification from the benches in `benches/`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on the pending list, `signoff/pending`.

The build needs ngspice, xschem, Yosys and the sky130A PDK under `PDK_ROOT`
(default `/opt/pdk`), and Python 3 with the packages in `requirements.txt`.
`.ci/run` installs what a package manager serves and checks for the rest.

## Documents

| Document | Contents |
|---|---|
| `doc/error_budget.rst` | accuracy, spread and TC budgets |
| `doc/design_review.rst` | faults found in the plan and the runs that cover them |
| `doc/design_notes.rst` | design failures met so far, with cause and fix |
| `doc/layout.rst` | floorplan, ports and verification of the drawn core |
