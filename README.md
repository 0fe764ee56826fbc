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
        | two-stage, casc. |<-- P <-- tap switches <-- sel[31:0]
        +------------------+                           |
        start-up --> kick_n, A, pc             trim decoder <-- trim[4:0], pd
        bias and power-down --> pg, pc, amplifier, start-up
```

## Results

The results below come from `.ci/run` on a clean clone of commit 32a2e94
with an empty HOME, which ended with SIGNOFF PASS for both configurations:
`signoff run signoff/unaref.toml` met all 71 items of its specification
check and caught all four planted faults, and `signoff run
signoff/unaref_core.toml` passed DRC, LVS, extraction, its row and its
planted fault. The later commits change documents, records, the pending
list's wording and one retry path of the loop bench, which that run did not
take (design note 91); `.ci/run` on a clean clone of commit c061afd, which
holds them all but this paragraph, also ended with SIGNOFF PASS for both
configurations, in 31 min 15 s of wall time and 212.7 minutes of user time
on a machine with nothing else running. unaref_core is simulated from its extracted layout
(Magic, capacitance only), the other cells from their xschem netlists with
estimated wire loads and 1 fF from every node to ground, and the decoder as
synthesised sky130_fd_sc_hd cells at transistor level. The corners are tt
(1.8 V, 27 C), ss_cold (ss, resistors and capacitors high, 1.62 V, -40 C)
and ff_hot (ff, low, 1.98 V, 125 C). The 30 fixed-seed mismatch samples run
at tt where a row asks for them, and the start-up's sample rows run at tt
(-40 and 125 C) and again at ss_cold, 1.62 V, -40 C. Every row with its
typical and worst figure and its source is in the datasheet,
`doc/datasheet.rst`. The rows of the specification are summarised below.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Vref after trim, 1.62 to 1.98 V, 27 C | 597 to 603 mV | 600.9 mV | ss_cold | transistors | met |
| Vref after trim, mismatch | 597 to 603 mV | 601.5 mV | sample 10 | transistors | met |
| box-method TC after trim, without the kit's resistor TC | 100 ppm/C | 16.5 ppm/C | ff_hot | transistors | met; 65.4 ppm/C at ss_cold with the kit's resistor TC (stretch 40 missed) |
| box-method TC after trim, mismatch, without the kit's resistor TC | 100 ppm/C | 37.6 ppm/C | sample 14 | transistors | met on the 30 CI samples (stretch 40 met there); 59.9 ppm/C over the 100 samples of a second draw (stretch 40 missed at 16) |
| PSRR at 1 kHz, 1 pF | 40 dB | 68.6 dB | ff_hot | transistors | met |
| loop phase margin | 50 deg | 69.6 deg | ff_hot | transistors | met |
| settling after a 10 us ramp to 1.62 V | 200 us | 80.5 us | ss_cold, -40 C | transistors | met at every corner and end |
| the same over the samples | 200 us | 65.5 us at tt, 84.5 us at ss_cold | tt, -40 C, sample 20; ss_cold, -40 C, sample 25 | transistors | met, 30 samples at tt (both ends) and 30 at ss_cold, -40 C |
| Vref at the end of start-up | 550 to 650 mV | 594.3 mV | tt, -40 C, sample 19 | transistors | met |
| supply current, 1.8 V, 27 C | 10 uA | 5.41 uA | tt | transistors | met (stretch 5 uA missed) |
| amplifier offset sigma | 2 mV | 0.31 mV | 30 samples | transistors | met |
| model against transistors, five temperatures | 1.5 mV | 0.36 mV | tt | model | met |
| decoder logic bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | Icarus | RTL | met |
| routed decoder: violations, slack slow and fast (5 % derate) | 0, 0 ns | 0, 1.496 ns, 0.568 ns | OpenROAD | routed layout | met |

The project's own rows, from the same run, are summarised below.

| Row | Limit | Worst | Status |
|---|---|---|---|
| settling after the ramp, after a 100 us and a 10 us pd pulse, corners and samples | 100 us | 80.5 us (start, ss_cold), 84.5 us (samples at ss_cold), 72.7 and 69.1 us (restarts) | met |
| loop gain at 1 Hz | 80 dB | 84.1 dB (ff_hot) | met at every corner |
| peak Vref during start-up, corners and samples | 630 mV | 602.4 mV (corners), 606.3 mV (samples) | met |
| peak Vref after a 100 us and a 10 us pd pulse | 630 mV | 612.4 and 612.3 mV (ff_hot, -40 C) | met |
| lowest Vref after reaching 90 % of its final value (start, restarts, samples) | 300 mV | 423.6 mV (restart after a 100 us pd pulse, ff_hot, 125 C) | met |
| peak Vref while the supply is below 1.62 V, 1 ms ramp and dip to 0.6 V | 630 mV | 600.6 and 600.5 mV | met, every corner and end |
| TC after trim with the kit's resistor TC restored | 100 ppm/C | 65.4 ppm/C (ss_cold), 92.2 ppm/C (sample 14) | met at every corner and on the 30 CI samples; 5 of the 100 samples of the second draw above 100 (111.4 ppm/C), listed in signoff/pending |
| the same from the model | 100 ppm/C | 71.2 ppm/C (ss_cold) | met |
| Vref at code 16 before trim, within the trim's reach | 554 to 646 mV | 600.9 mV (corners), 606.0 mV (samples) | met |
| PSRR at 1 kHz with 6 dB of margin | 46 dB | 68.6 dB | met |
| Vref deviation for a 1.62 to 1.98 V step in 1 us | 30 mV | 5.9 mV | met |
| headroom: mirror, cascode, tail, pair, fold sink | 150, 100, 80, 150, 100 mV | 435, 399, 391, 172, 157 mV | met, every corner at -40 and 125 C |
| start-up lets go, supply current with pd high | 0.1 V, 0.5 uA | 0.3 mV, 48.4 nA | met, every corner and end |
| open pins: Vref, distance from default, current driven against | 550 to 650 mV, 50 mV, 100 nA | 598.3 mV, 0.2 uV, 0.07 nA | met, every corner and end |

The start settles within 100 us at every corner and end and over the
samples that ran, with peaks within 612.4 mV, and the loop keeps
84.1 dB of gain and 69.6 deg of margin at its worst corner (design notes 70
to 80 and 86 to 91). The start-up's release threshold lies 6.3 sigma of its own spread from
the dead zone (`doc/startup_record.md`). The TC after trim over the samples
follows the matching work of design notes 84 to 90: over the 30 CI samples it is within 37.6 ppm/C, and within 92.2 ppm/C with the kit's resistor TC restored. Over a second draw of 100 samples (`make trim-draw` on commit 30535d6, `doc/trim_draw_record.md`) every sample gave its figures: the trimmed TC is within 59.9 ppm/C (mean 25.3, sigma 11.7 ppm/C), and with the kit's resistor TC restored 5 samples lie above 100 ppm/C, 111.4 at the worst (signoff/pending). The model agrees with the
transistors within 0.36 mV, and the decoder passes its benches and routes
clean. The drawn core passes DRC and LVS, and its area is 52,265 um2
(`doc/layout.rst`); the whole IP is estimated at 130,248 um2 in the
datasheet (section 8). The output noise is about 1.6 uV/rtHz at
1 kHz, an estimate made on an earlier amplifier (`doc/noise_record.md`).
The crossings of process, supply and temperature are recorded in
`doc/crossings_record.md`, made on commit c111397; its rerun on commit 54c309b did not finish in time. The run of commit 32a2e94 took 32 min 16 s of
wall time, 203.0 minutes of user time and 2.4 minutes of system time on 8
cores, with only short simulations of the loop bench beside it for its
first minutes; the run of commit 8466989 took 143.8 core-minutes, so this
one took 1.41 times the core time on the same machine. The time of each
bench of this run is in `doc/ci_time_record.md`.

![unaref_core layout](doc/img/unaref_core_layout.png)

## Blocks

The cells are listed in the table below.

| Cell | Source | Contents |
|---|---|---|
| unaref_core | `xschem/unaref_core.sch`, typed out by `scripts/gen_core.py`; layout `layout/unaref_core.tcl` (Magic) | Q1, Q2 (x8), R1 tap string and 32 tap switches, R2a, R2b, R3 in 2.85 um segments, mirror legs A, B and OUT of 2 x 3 units |
| unaref_amp | `xschem/unaref_amp.sch` | two-stage error amplifier: folded-cascode first stage on a cascoded pfet load degenerated by res_xhigh_po, small lvt pfet second stage from vdd, so pg follows vdd; cascode compensation from pg into the load cascode's source; a clamp that holds the second stage's gate near threshold during a start |
| unaref_bias | `xschem/unaref_bias.sch` | cascode gate pc, amplifier tail bias, power-down |
| unaref_start | `xschem/unaref_start.sch` | start-up with its own bias: kick with hysteresis while the core current is low, an amplifier bias floor while the start is requested, push on node A until Q1 clamps it, pg held at vdd while the supply is below about 1.5 V at -40 C |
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
| `make contributions` | tilt after trim of each mismatch term at tt, `doc/contribution_record.md` |
| `make trim-draw` | the trim bench over a second draw of 100 samples (seed 2), `doc/trim_draw_record.md` |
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
| `doc/startup_record.md` | the start-up's decision margins over 200 samples |
| `doc/leg_trial.md` | trial of longer mirror legs on the fast loop, not kept |
| `doc/ci_time_record.md` | time of each bench in the last CI run |
| `doc/contribution_record.md` | tilt after trim that each mismatch term adds |
| `doc/trim_draw_record.md` | the trim rows over a second draw of 100 samples |
| `doc/matching_trial.md` | trials of the work on the trimmed TC over mismatch |
