# unaref trial record: start and loop speed

This record lists the trials of the work on the start and loop speed, kept or not, with their commands. Scratch folders under /tmp/runs are not kept. A scratch run copies a run folder's `run.sp` and `cells.spice`, edits them, and runs `SPICE_USERINIT_DIR=<run>/spice ngspice -b run.sp`, with `scripts/settle.py` on its waveform as the bench's post does.

## 1. Whole-circuit runs

| Run | Command | Result | Kept |
|---|---|---|---|
| First integration (start-up T53, amplifier A12), commit 9d9c282 | `signoff sim signoff/unaref.toml startup supply ramp dip loop --corner tt,ss_cold,ff_hot --samples 0 -j 8` | settle 29 to 61 us, start peaks 653.5 and 677.0 mV at ff_hot, restart peak 747.9 mV at ff_hot, -40 C; DC gain 87.8 to 94.0 dB | base |
| Floor of four bias currents with node shunts, commit 64e7b2b | `signoff sim signoff/unaref.toml startup supply --corner tt,ss_cold,ff_hot --samples 0 -j 5` | settle 33.4 to 80.5 us, start peak 619.5 mV, restart peak 633.4 mV at ff_hot, -40 C, 1.98 V | no (push changed, note 79) |
| Comparator over 200 samples, commit 54c309b | `signoff sim crossings/unaref_start_offset.toml comparator --corner ss_cold --samples 200 --seed 7 -j 2` | start-up record | yes |
| Committed legs, core schematic | `signoff sim signoff/unaref.toml loop startup supply --corner tt,ss_cold,ff_hot --samples 0 --schematic -j 3` | leg trial record, section 3 | reference |
| Crossings, commit 54c309b | `make crossings CROSSINGS_JOBS=6` | stopped before the end; dip_low_peak 599.3 mV at ff_passive_high, -40 C | not recorded |
| `.ci/run`, commit 2240263 | `.ci/run` on a clean clone, empty HOME | SIGNOFF FAIL: 8 trim samples stopped (note 82); 4 of 4 faults caught; 34 min 28 s, 163.4 core-min | - |
| `.ci/run`, commit 3c8f671 | the same | 5 trim samples stopped; stopped by hand during the faults | - |
| `.ci/run`, commit 8466989 | the same | SIGNOFF FAIL: model bench type error (note 82); 22 min 32 s, 143.8 core-min | - |
| Model bench after the fix, commit 30ca598 | `signoff sim signoff/unaref.toml model --corner tt --samples 0` | model_agreement 0.3719 mV, model_tc_silicon 58.139 ppm/C | yes |
| Trim bench after the template change, commit 1ce5958 | `signoff sim signoff/unaref.toml trim --corner ff_hot --samples 0` | untrimmed 600.142 mV, tc_silicon 49.593 ppm/C, as in CI | yes |

## 2. Scratch trials

| Trial | Deck | Change | Result | Kept |
|---|---|---|---|---|
| g1 | startup ss_cold, 125 C, first integration | none, to 12 us | 389 s, 2414 of 2626 points in 5 to 8 us | - |
| g1 swap | the same | MXD and MXB exchanged | 440 s to 9 us | no |
| g1 none | the same | MXD and MXB removed | 533 s to 9 us | no |
| g1 all | the same | `save all`, to 7.7 us | 52 to 59 s; with `save all` to 9 us it ground again | - |
| s_a, u_a | supply ff_hot, -40 C, 1.98 V; startup ss_cold, -40 C | push MJ, MJ2, MJ3 1/20 | restart peak 620.7 mV, settle 82.7 us | yes (note 79) |
| s_b, u_b | the same | floor MFR 0.75/20 | 598.6 mV, 97.9 us | no |
| s_ab, u_ab | the same | both | 598.6 mV, 101.6 us | no |
| legs 16/80 | loop and startup decks of the committed-legs run | six mirror stacks as four 8/20 | leg trial record | no |
| tg asis, gear, trtol7 | trim point07 of sample 11, `.ci/run` of 2240263 | as is; Gear; trtol 7 | stopped; 597.798 mV; 597.798 mV | Gear, then trtol 7 first (note 82) |
| tg2 t7, rsh | point07 of samples 14, 18, 23, 25, 27, `.ci/run` of 3c8f671 | trtol 7; Gear with rshunt 1e12 | all five settle; one of five stops, Vref 0.07 mV off | trtol 7 (note 82) |

## 3. Trials of the helpers

The start-up trials T01 to T54 on the old amplifier, and v1 to v17 and w_c to w_f on the new one, are summarised with their figures in design notes 70 to 79. Each ran as a scratch copy of the startup or supply deck from `signoff sim signoff/unaref.toml startup supply --corner tt,ss_cold,ff_hot --samples 0`, at one corner while iterating and at the three before a change was kept. The amplifier trials A1 to A12, M1, B1a, B1b and B3 are summarised in design notes 77 and 78, which do not name every one, and ran as `signoff sim signoff/unaref.toml loop psrr startup supply --corner tt,ss_cold,ff_hot --samples 0 -j 2` with each amplifier netlist. The node-shunt and chaining trials are in notes 80 and 81. The run lengths of the operating-point, open-pin and line-step benches (read at 200 us instead of 300 us) were run side by side with `signoff sim signoff/unaref.toml oppoint --corner tt,ss_cold,ff_hot --samples 0 -j 1`, and the same for openpins, on the two lengths. Headroom moved by at most 0.007 mV and tap resistance by 0.7 % (commit dd96b0d). The per-trial tables of the helpers stayed in their scratch notes and are not kept here. Only the figures quoted in those notes survive.
