# unaref

unaref is a 600 mV current-mode sub-bandgap voltage reference for a SKY130
power-management chip, delivered as hard IP. It feeds the LDO and buck error
amplifiers, stays on in standby and draws about 5 uA from the 1.8 V domain.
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

The results below come from `signoff run signoff/unaref.toml` in `.ci/run`
on a clean clone of commit 7f4dd38, with unaref_core simulated from its
extracted layout (Magic, capacitance only), the other cells from their
xschem netlists with estimated wire loads and the decoder as synthesised
sky130_fd_sc_hd cells at transistor level. The corners are tt (1.8 V, 27 C),
ss_cold (ss, resistors and capacitors high, 1.62 V, -40 C) and ff_hot (ff,
low, 1.98 V, 125 C), and 30 fixed-seed mismatch samples at tt where a row
asks for them. No figure comes from a model yet. The verdict was SIGNOFF
OPEN: every failing row is in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Vref after trim, 1.62 to 1.98 V, 27 C | 597 to 603 mV | 598.29 mV | tt | met, every corner |
| Vref after trim, mismatch | 597 to 603 mV | 597.6 to 602.0 mV | 29 samples | sample 8 gives no value (false state), pending |
| box-method TC after trim | 100 ppm/C | 52.9 ppm/C | ff_hot | met, every corner (stretch 40 missed) |
| box-method TC after trim, mismatch | 100 ppm/C | 175.3 ppm/C | sample 4 | 3 of 29 above 100, missed, pending |
| PSRR at 1 kHz, 1 pF | 40 dB | 44.3 dB | ff_hot | met, every corner |
| loop phase margin | 50 deg | 64.4 deg | ff_hot | met, every corner |
| settling after a 10 us ramp to 1.62 V | 200 us | 161.3 us | ss_cold, -40 C | met, every corner, end and sample |
| Vref at the end of start-up | 550 to 650 mV | 574.8 mV | sample 4, -40 C | met, every corner, end and sample |
| supply current, 1.8 V, 27 C | 10 uA | 5.15 uA | tt | met (stretch 5 uA missed) |
| amplifier offset sigma | 2 mV | 1.04 mV | 30 samples | met |
| model against transistors | 1.5 mV | | | no model yet, pending |
| decoder bench, reset test, flow | | | | not built yet, pending |

The project's own rows, from the same run, are summarised below.

| Row | Limit | Worst | Status |
|---|---|---|---|
| TC after trim with the kit's resistor TC restored | 100 ppm/C | 46.0 ppm/C (ss_cold), 242.6 ppm/C (sample 4) | met at every corner, missed over the samples, pending |
| Vref at code 16 before trim, within the trim's reach | 554 to 646 mV | 584.9 to 612.8 mV over 29 samples | met |
| PSRR at 1 kHz with 6 dB of margin | 46 dB | 44.3 dB (ff_hot) | missed at ff_hot, pending |
| Vref deviation for a 1.62 to 1.98 V step in 1 us | 30 mV | 7.1 mV | met, every corner |
| headroom: mirror, cascode, tail, pair, fold sink | 150, 100, 80, 150, 100 mV | | met, every corner at -40 and 125 C |
| peak Vref during start-up and after pd release | 630 mV | 607.3 and 617.6 mV, 624.7 mV over the samples | met, every corner, end and sample |
| peak Vref while the supply is below 1.62 V, 1 ms ramp and dip to 0.6 V | 630 mV | 599.3 and 601.0 mV | met, every corner and end |
| start-up lets go, supply current with pd high | 0.1 V, 0.5 uA | 48 nA at 125 C | met, every corner and end |
| Vref after a 1 ms ramp and after a dip to 0.6 V | 550 to 650 mV | | met |

The whole circuit is stable at every corner and starts without overshoot at
every corner, end and mismatch sample, also while the supply is below its
range (the start-up holds pg at vdd until the supply has headroom, design
note 42). The kit's res_xhigh_po admits false solutions far beyond the rails;
every start holds its resistor-string joints at zero for the operating point
and repeats a run that lands on one at a finer step (design note 41), and one
of the 30 trim samples still ends on one. The trimmed TC over the samples
follows the untrimmed error, which the amplifier's offset sets, and misses
at 3 of 29 samples. The drawn core passes DRC and LVS, its balance bench
gives 600.45 mV at tt on the extracted layout, and its area is 37,742 um2
(`signoff run signoff/unaref_core.toml`, SIGNOFF PASS, see
`doc/layout.rst`). The crossings of process, supply and temperature are
recorded in `doc/crossings_record.md` (`make crossings`).

The error amplifier was reworked after that run (design notes 45 to 47):
a longer MQ, a stacked tail, a larger pair and fold stacks, and RZ of
about 1.17 MOhm. Figures with it are pending the next clean-clone run.

![unaref_core layout](doc/img/unaref_core_layout.png)

## Blocks

The cells are listed in the table below.

| Cell | Source | Contents |
|---|---|---|
| unaref_core | `xschem/unaref_core.sch`, typed out by `scripts/gen_core.py`; layout `layout/unaref_core.tcl` (Magic) | Q1, Q2 (x8), R1 tap string and 32 tap switches, R2a, R2b, R3 in 2.85 um segments, mirror legs A, B and OUT of 2 x 2 units |
| unaref_amp | `xschem/unaref_amp.sch` | two-stage Miller error amplifier: folded-cascode first stage on a pfet load, pfet second stage from vdd, so pg follows vdd |
| unaref_bias | `xschem/unaref_bias.sch` | cascode gate pc, amplifier tail bias, power-down |
| unaref_start | `xschem/unaref_start.sch` | start-up with its own bias: kick while the core current is low, push on node A until Q1 clamps it, pg held at vdd while the supply is below about 1.5 V at -40 C |
| unaref_pins | `xschem/unaref_pins.sch` | half-latch keepers that hold open pd and trim pins at their defaults (pd low, code 16) |
| unaref_trimdec | `rtl/unaref_trimdec.sv`, synthesised to sky130_fd_sc_hd, netlisted by Yosys's write_spice | trim[4:0] and pd to one-hot sel[31:0] |
| unaref | `spice/unaref.spice`, symbol `xschem/unaref.sym` | top level with estimated wire loads |
| unaref_model | `rtl/unaref_model.sv` | real-number model of the whole IP, Vref(T, VDD, trim, pd) and start-up delay |

The ports are given in the table below.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| vref | output | 600 mV, up to 1 pF, no DC load |
| pd | input | power-down, active high, held low when left open |
| trim0 to trim4 | input | trim code, static, held at code 16 when left open |

The keepers hold a pin that is left open from power-up. A pin that is
driven away from its default and then released is held by nothing, so a
pin that is used must stay driven.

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

Other targets are listed in the table below. They are not part of the tests.

| Target | Result |
|---|---|
| `make layout` | `build/layout/unaref_core.gds` from the Magic script (built by `make test` too) |
| `make layout-png` | `doc/img/unaref_core_layout.png` (needs KLayout's Python module) |
| `make psrr-plot` | rejection from 10 Hz to 1 MHz at the three corners, `doc/img/psrr.png` |
| `make crossings` | the block benches at the crossings of the ranges, `doc/crossings_record.md` |
| `make pnp` | Vbe(T) of Q1 and a Q2 unit and the fit of Vg0 and eta |
| `make model-params` | the model bench at tt, its parameters cached in `build/model/tt/` |
| `make yield` | trim-coverage yield over 100,000 model samples, `doc/yield_record.md` |
| `make noise` | output noise estimate at the three corners, `doc/noise_record.md` |
| `make logic`, `make flow` | the decoder's Icarus benches and its OpenROAD flow |
| `make datasheet` | the datasheet's row table, curves and area from a sign-off run |

The build needs ngspice, xschem, Yosys, Magic, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), KLayout and
the sky130A PDK under `PDK_ROOT`
(default `/opt/pdk`), and Python 3 with the packages in `requirements.txt`.
`.ci/run` installs what a package manager serves and checks for the rest.

## Documents

| Document | Contents |
|---|---|
| `doc/error_budget.rst` | accuracy, spread and TC budgets |
| `doc/design_review.rst` | faults found in the plan and the runs that cover them |
| `doc/design_notes.rst` | design failures met so far, with cause and fix |
| `doc/layout.rst` | floorplan, ports and verification of the drawn core |
| `doc/datasheet.rst` | the IP in one document: pins, conditions, every row, curves, noise, area |
| `doc/yield_record.md` | trim-coverage yield from the model |
| `doc/noise_record.md` | output noise estimate |
| `doc/crossings_record.md` | block benches at the crossings of process, supply and temperature |
