# unaref trial record: matching of the trimmed TC

This record lists the trials of the work on the trimmed TC over mismatch, kept or not, with their commands. The R1 trim corrects the level at 27 C through the PTAT weight, so an error that is not PTAT (the amplifier offset, mirror legs B and OUT, R2b) becomes a slope after trim. The work measured what each device group adds to that slope (`make contributions`, the contribution record) and enlarged the largest terms. Scratch folders under /tmp/runs are not kept.

## 1. Trials of the first session on this work

The run folders of these trials were lost with the machine's scratch space between sessions, and the branches that held the amplifier and start-up trials did not land. The figures are those noted when each run ended. The circuit was rebuilt in the second session from the sizes kept here.

| Trial | Command | Change | Result | Kept |
|---|---|---|---|---|
| Contribution record, commit 7812ac0 | `make contributions` | none | 46.5 ppm/C per sigma in all; amplifier 34.1 (loads 25.0, sinks 17.7, pair 13.4, fold cascodes 7.1), mirror legs 29.3 (B 23.5, OUT 15.3, A 8.4) | base |
| Second draw, commit 3852766 | `make trim-draw` (100 samples, seed 2) | none | tc_trimmed_mismatch 101.5 ppm/C at sample 20039; five samples without a figure (design note 83) | base |
| Legs 8/80 | contribution bench, core schematic | 2 x 2 of 4/40 | mirror legs 16.1 ppm/C | no |
| Legs 16/80 | the same | 4 x 2 of 4/20 | mirror legs 16.0 ppm/C | no |
| Legs 20/100 | the same, and `signoff sim signoff/unaref.toml startup --corner tt,ss_cold,ff_hot` | 4 x 5 units | mirror legs 12.9 ppm/C, but every start overshot to 720 to 790 mV | no |
| Legs 8/60 with the first amplifier sizing | `signoff sim signoff/unaref.toml trim --corner tt --samples 30 -j 5` | 2 x 3 of 4/20, bias, replica and kick detector scaled | tc_trimmed_mismatch 51.2 ppm/C at sample 19 (mean 21.7, sigma 9.4); tc_silicon_mismatch 105.7 ppm/C, 1 of 30 above 100 | yes (legs) |
| The same, start-up | `signoff sim signoff/unaref.toml startup supply --corner tt,ss_cold,ff_hot` | the same | startup_peak 681 mV at ff_hot, -40 C and pd_short_peak 703 mV at ff_hot, 125 C missed; settling 97.5 us at ss_cold | no (start-up) |
| Amplifier with degenerated loads | amplifier benches at three corners | pair 650/3, loads 2 x 12/20 on 0.9 MOhm, sinks 12/20, fold cascodes 3/8 lvt, kick switches across the load resistors | amplifier 14.6 ppm/C, offset sigma 0.335 mV (30 samples), supply 5.31 uA; start peak 629.0 mV at ff_hot, -40 C | rebuilt (section 2) |
| Amplifier x1 clamp | start-up benches at three corners | clamp on x1, floor MFR 2/20 | every start-up row met, peaks 602.3 mV; one of 30 samples at ss_cold stopped on a false state of an amplifier load resistor | hint only |

## 2. Trials of the second session

The amplifier and start-up were rebuilt on branch amp2 from commit 09738e2 (mirror legs of 2 x 3 units). Its trials t1 to t4 are listed in section 3. The trials below were run beside them on snapshots of that branch, committed in scratch clones (`snap` at the state of t2, `snap2` at the state of t4). Scratch decks copy the trim bench's first point (start at 27 C, 1.8 V, 10 us ramp, 400 us) of a sample and run `SPICE_USERINIT_DIR=<run>/spice ngspice -b <deck>`.

| Trial | Command | Change | Result | Kept |
|---|---|---|---|---|
| Contribution bench, commit 09738e2 | `CONTRIBUTION_JOBS=2 signoff sim signoff/unaref.toml contributions --corner tt --samples 0 --schematic` | legs 2 x 3 | 41.7 ppm/C in all; legs A 6.0, B 16.8, OUT 10.9 (0.71 of 2 x 2); amplifier unchanged | yes |
| Draw on `snap` | `make trim-draw DRAW_JOBS=5` in the clone | state of t2 (MCL 1/1) | stopped after 12 samples: sample 20001 started into a high state (Vref 1.517 V, pg 0.10 V, nb 0.88 V) and its 125 C points ran for over 12 minutes each | no |
| Latch, bypass | sample 20001 first point | 2/4 pfet_01v8 from vdd across each load string, gate on pg | starts (600 mV), but pg sits at 0.735 V in operation, so the bypass shorts the strings | no |
| Latch, R / 3 | the same | load strings 2.85/140 | starts, peak 612.6 mV; from the high state as initial condition it stays there | no |
| Latch, old amplifier | the same, from the high state | amplifier and start-up of commit 09738e2 | returns to 601.7 mV | reference |
| Latch, no MCL | the same, from the high state, full and one third R | MCL removed | both return to 598 mV; a start from zero peaks at 744 mV | no |
| Latch, MCL with 1 Ohm in its drain | sample 20001 first point | ideal switch in series with MCL, diagnosis only | starts (597 mV): the high state depends on the path of the start | - |
| Scan, MCL 1/2 | scratch scan of the first point over seeds 20001 to 20052 at 27 C and 20001 to 20016 at -40 and 125 C | state between t3 and t4 (MCL 1/2 lvt, no capacitor on xs) | every start settled, 593.8 to 607.6 mV, peaks at most 607.6 mV | yes (MCL 1/2) |

## 3. Amplifier trials of the second session

The amplifier work ran in a worktree of branch amp2 from commit 09738e2 and landed as commit 7218ade. Its run folders were under /tmp/runs/amp. Scratch reruns of one deck copied a run folder's `run.sp` and `cells.spice`, added probes, and ran `SPICE_USERINIT_DIR=<run>/spice ngspice -b run.sp`.

| Trial | Change | Command | Figures | Kept |
|---|---|---|---|---|
| t1 | Target amplifier: pair 650/3 nf=65 lvt; loads two 12/20 lvt a side on three res_xhigh_po 2.85/420 (joints rl1_1, rl1_2, rl1); MKL three 0.5/20 on kick_n across each string; sinks six 12/20; MC 3/8 nfet lvt. Joints in zero_start.spice. | `signoff sim signoff/unaref.toml loop psrr startup supply oppoint linestep ramp dip amp --corner tt,ss_cold,ff_hot -j 5 --out /tmp/runs/amp/t1` (default samples) | PM 72.6 deg, DC gain 83.8 dB, PSRR 68.6 dB (ff_hot); offset sigma 0.308 to 0.352 mV; idd 5.28 uA at tt. Missed: startup peak 742.3 mV (ff_hot, -40 C), 782.9 mV over samples; pd_short_peak 712.4 mV (ff_hot, 125 C); ramp_low_peak 687.8 mV, dip_low_peak 675.8 mV (ff_hot); ss_cold, -40 C pd restart never came back (false state, rl1 at -187649 V at 400 us); settle 102.7 us at ss_cold sample 22 | no |
| t1 diagnosis | none; ss_cold supply rerun at tmax 0.1 us, ff_hot startup with probes | scratch d1_su_ff, d1_sup_ss, d2_sup_ss_fine | the false state went away at the finer step (restart at 380 us). In the ff_hot start x1 waits near vdd while A is above P, and when P crosses A at 55 us x1 has 0.7 V to slew before MQ turns on: Vref 742 mV. Amp top string nodes added to the sentinels of every bench and trim_bench.py | - |
| t2 | t1 plus x1 clamp (MQS 0.42/8 lvt on x1, MNS 0.84/16 on nb, MCL 1/1 lvt source x1, gate xs, drain vss) and MFR 2/20 in unaref_start | `... --corner tt,ss_cold,ff_hot --samples 0 -j 5 --out /tmp/runs/amp/t2`; `signoff sim signoff/unaref.toml startup --corner ss_cold --samples 30 -j 5 --out /tmp/runs/amp/t2_mc` | every row met but the stretch supply row (5.41 uA at tt): startup peak 603.1 mV, pd peaks 613.5 / 614.0 mV (ff_hot, -40 C), settle 81.4 us, PM 69.8 deg, DC gain 84.0 dB, PSRR 68.6 dB. ss_cold 30 samples: peak 604.8 mV, settle 84.8 us, all 30 with figures | no (see t2 timing) |
| t2 timing | startup, amp at tt, ff_hot with 30 samples | `signoff sim signoff/unaref.toml startup amp --corner tt,ff_hot -j 5 --out /tmp/runs/amp/t2_mc2` (stopped by hand) | tt, 125 C samples ran 3 to over 25 min each (19 s on t1). Scratch (e_A to e_I, sample 5, 0 to 5 us): 3200 steps at 1 mV supply with x1 chattering by 0.1 mV; without MCL 2.8 s, MCL standard Vt 1/1 4.5 s, MCL lvt 1/2 4.6 s, lvt 1/0.5 and 1/1 minutes, caps on xs or x1 no cure. Full starts of samples 3, 5, 10, 13 with MCL 1/2: 16 to 30 s, peak 603.5 mV | - |
| t3 | t2 with MCL 1/2 lvt | `signoff sim signoff/unaref.toml loop psrr startup supply oppoint linestep ramp dip amp --corner tt,ss_cold,ff_hot -j 5 --out /tmp/runs/amp/t3` (default samples, 29 min 48 s) | every row met but the stretch supply row; startup peak 603.08 mV, pd peaks 614.0 / 613.6 mV, start peak over the samples 612.4 mV (ff_hot, -40 C, sample 29); offset sigma 0.304 to 0.344 mV; PM 69.7 deg. One sample without a figure: ff_hot, 125 C, sample 21 stopped at 8.65 us on a timestep too small | no |
| t3 diagnosis | scratch g_* and h_* on ff_hot, 125 C, sample 21 | scratch | as drawn it stops at 8.65 us; without MCL, with MFR 1/20, MCL standard Vt 1/1, MCL lvt 1/4, MCL body on x1, or 20 fF on xs it runs to the end. While MCL clamps, x1 follows xs and the loop x1, MQS, xs crosses unity near 50 MHz, above the x1 pole near 10 MHz. With 0.1 pF from xs to vdd (i_*): sample 21 runs to the end (peak 603.0 mV), ff_hot -40 C start peak 601.9 mV, pd peaks 612.4 / 612.4 mV, ss_cold -40 C settle 80.9 us, tt 125 C sample 5 in 18 s | - |
| t4 | t3 plus CXS, 7 x 7 MIM (about 0.1 pF) from xs to vdd | `signoff sim signoff/unaref.toml loop psrr startup supply oppoint linestep ramp dip amp --corner tt,ss_cold,ff_hot -j 5 --out /tmp/runs/amp/t4` (default samples, 35 min 22 s) | every row met but the stretch supply row (5.41 uA at tt): startup peak 602.13 mV, pd peaks 612.22 / 612.02 mV (ff_hot, -40 C), settle 80.7 us (ss_cold, -40 C), PM 70.1 deg, DC gain 83.9 dB, PSRR 68.4 dB (ff_hot); offset sigma 0.305 to 0.344 mV; sink headroom 157.1 mV, pair 172.5 mV. Samples: peak at most 607.9 mV (ff_hot, -40 C), settle at most 84.9 us (ss_cold, -40 C), all 30 ss_cold samples with figures; one tt, -40 C sample (20) stopped on a false state at both steps | yes |
| t4 contributions | t4 circuit | `CONTRIBUTION_JOBS=5 signoff sim signoff/unaref.toml contributions --corner tt --samples 0 --schematic -j 1 --out /tmp/runs/amp/t4_contrib` (14 min 15 s; --schematic because the bench reads the core's device names) | ppm/C per sigma: pair 11.53, fold cascodes 0.82, fold sinks 7.30, loads 4.43, load cascodes 0.87, load resistors 1.98; amplifier RSS 14.53; mirror legs A 5.98, B 16.79, OUT 10.89, cascodes 2.09; total 27.95 | - |
| t4 diagnosis | tt, -40 C, sample 20 rerun with probes | scratch j_s20, j2_s20 | the false state is in the core strings: P and A jump to -0.87 V and -1.0 V between 20 and 30 us during the kick, at both steps; the amp strings go out with them | - |
| faults | t4 circuit | `signoff run signoff/unaref.toml --only faults -j 4 --out /tmp/runs/amp/faults` | both patches apply (`patch -p1 --dry-run` in a copy). bias_leg_wide: supply_current 51.89 uA at tt (limit 10). amp_inputs_swapped: startup_final 114 to 178 mV at five runs, the sixth (ff_hot, -40 C) stopped on a timestep too small at 256 us | - |

`python3 -m pytest -q -p no:cacheprovider tests`: 273 passed. Commit 7218ade on amp2.

## 4. Runs of the final circuit

| Run | Command | Result | Kept |
|---|---|---|---|
| Startup, sample 20 | copy of the startup deck at tt, -40 C, sample 20 from amplifier trial t4, first step 0.05, 0.2 and 0.3 us, and the new control block with a third try at 0.2 us | 598.166 mV at each (design note 88) | yes |
| Second draw, commit 7218ade | `make trim-draw DRAW_JOBS=8` in the clone `snap2` (circuit of 7218ade) | stopped by hand after 84 minutes: 54 samples finished, tc_trimmed_mismatch within 59.9 ppm/C, tc_silicon_mismatch above 100 ppm/C at 3 (111.4 at the worst); sample 20005 74 minutes on one start at 125 C (second-draw record) | record |
| `.ci/run`, commit ac38cef | `.ci/run` on a clean clone, empty HOME | every row met; SIGNOFF FAIL for the pending row of tc_silicon_mismatch (92.2 ppm/C, removed) and for amp_inputs_swapped (one run stopped on a timestep too small); 58 min 52 s wall, 293.2 core-minutes user, shared with the draw for 32 minutes | - |
| Fault retry in the deck | `signoff sim signoff/unaref.toml startup --corner ff_hot --samples 0 --at temp=-40` on a copy with the fault patch and a startup deck that repeats a stopped run at the next step | the deck gave 116.6 mV at 0.1 us, but signoff read no value from the first try's error | no |

The scratch scan of section 2 ran `JOBS=3 python3 scan.py /work/wt_amp <folder> <seeds> [temp]` (a scratch script, not kept), which put the worktree's amplifier, bias and start-up netlists into the cells of trim sample 20001, set `.option seed` to each seed and ran the first point's deck with `SPICE_USERINIT_DIR=<run>/spice ngspice -b`. The latch trials of section 2 ran `SPICE_USERINIT_DIR=<run>/spice ngspice -b d2.sp` (start from zero) and `d3.sp` (the high state as `.ic`, uic) on copies of that sample's cells with the change named in each row.

## 5. The clamp's grind at 125 C and the faulted start (third session)

Scratch folders under /tmp/runs/s3. Hand runs of copied decks used `SPICE_USERINIT_DIR` pointed at the `spice` folder of the run they came from, so ngspice read signoff's start-up file. Design note 89 gives the reading.

| Trial | Command | Change | Result | Kept |
|---|---|---|---|---|
| Grind, reproduced | copy of point 15 of sample 20005 from the stopped draw (silicon point at 125 C), `ngspice -b` with a control block that reports each 0.1 us | none (MCL 1/2 lvt) | stalls near 1.61 us (supply about 0.1 V) after 89 time points; stopped by hand after 2 minutes | - |
| Grind, to 5 us | the same deck run to 5 us: as drawn; MCL removed; CXS removed; `trtol=7`; Gear | one change each | as drawn, no CXS and trtol 7 did not reach 5 us in 5 minutes (stopped by a time guard); no MCL 1.4 s, 33 points; Gear 98 s, 495 points, tiny steps at 0.73 us while vdd is 1 mV | - |
| Grind, MCL sizes | the same, to 5 us | MCL body on x1; 1/2 standard Vt; 1/4 lvt | 8.7 s (65 points); 1.6 s; 1.5 s | - |
| Point 15, whole | the whole point deck | 1/4 lvt, 1/2 standard Vt, 1/8 lvt, MCL removed | 601.256, 603.269, 601.256 and 601.261 mV, each settled at 150 us; standard Vt shifts Vref by 2 mV | no (standard Vt) |
| Scan of first 125 C points | `python3 scan.py l4,svt 7` (scratch script) over the first 125 C point of each of 63 samples | meant as 1/4 and 1/2 standard Vt, but those points include the cells without the kit's resistor TC, which the script did not edit, so both columns ran the circuit as drawn | 126 runs settled, 18 to 80 s each; not a comparison of the variants | - |
| Faulted starts, 1/4 | copies of the six start-up decks of amp_inputs_swapped from `.ci/run` on ac38cef, MCL edited in their cells | MCL 1/4 lvt | 113.1 (ff_hot, -40 C), 178.3, 120.7 (third try, after two false states), 152.6, 183.5, 151.9 mV | no |
| Start-up, 1/4 | `signoff sim signoff/unaref.toml startup --corner ff_hot`, then ss_cold and tt, in the worktree | MCL 1/4 lvt | ff_hot and tt met (peak 607.95 mV at ff_hot sample 16); ss_cold sample 7 (-40 C) stopped on a timestep too small at 68 us at the body of MJS; the same deck with 1/2 and 1/8 gives 597.973 mV | no |
| Faulted starts, 1/8 | as above | MCL 1/8 lvt | 158.2, 178.3, 118.1, 152.6, 162.3, 151.9 mV; no run stopped and none needed a second step | yes |
| Start-up, 1/8 | `signoff sim signoff/unaref.toml startup --corner ff_hot` (then ss_cold, tt) | MCL 1/8 lvt | every row met at the three corners with 30 samples: peak 602.4 mV at ff_hot, 608.6 mV at its worst sample; settle 80.5 us at ss_cold, 84.5 us at its worst sample | yes |
| Silicon points at 125 C, 1/8 | `python3 scan2.py l8 7` (scratch script) over the silicon point at 125 C of the 55 samples that had one | MCL 1/8 lvt | all 55 settled, 18 to 23 s each, 597.6 to 606.1 mV | yes |
| Other benches, 1/8 | `signoff sim signoff/unaref.toml supply ramp dip oppoint linestep --corner tt,ss_cold,ff_hot -j 7 --out /tmp/runs/s3/t_l8` | MCL 1/8 lvt | every row met; pd_restart_peak 612.4 mV; headroom 435/399/391/172/157 mV as before; supply current 5.41 uA at tt (stretch row missed as before) | yes |
| Second draw, commit 254d692 | `make trim-draw DRAW_JOBS=8` in the clone /tmp/runs/s3/draw (circuit with MCL 1/8) | MCL 1/8 lvt | ran to the end in 55 minutes: 99 samples gave every figure (tc_trimmed_mismatch within 59.9 ppm/C at sample 20024; tc_silicon_mismatch above 100 ppm/C at 5, 111.4 at the worst); sample 20098 gave none, its start at 100 C stopped at 6.2 us at every step and method (design note 90) | base |
| Sample 20098, causes | copy of its 100 C point: MCL 1/2; 10 fF and a 3 x 3 MIM on the joint of MFA; each of the bench's tries | one change each | MCL 1/2 stops at the same instant; 10 fF passes at the first try (596.098 mV) but not with Gear; the MIM stops | no |
| Sample 20098, ramps | the same deck with the supply ramp ending at 6, 31 and 61 us instead of 11 us | supply ramp | 596.098, 596.099 and 596.098 mV | yes, as a fifth try of the trim bench |
| Sample 20098, new bench | `python3 scripts/trim_bench.py` with signoff's variables pointed at a copy of the sample's cells | trim bench with the 30 us try | the 100 C point settles at its fifth try (596.099 mV); the sample gives tc_ppm 30.1 and tc_silicon_ppm 18.6 | yes |
| Datasheet runs, commit 431abd4 | `make run`, `make psrr-plot` and `make yield` in the clone /tmp/runs/s3/ds | none | main run TC 16.2 ppm/C at tt; rejection at 1 kHz 80.7 (tt), 53.3 (ss_cold) and 68.5 dB (ff_hot) | yes |
| `.ci/run`, commit 04eece0 | `.ci/run` on a clean clone, empty HOME, while the second draw shared the machine | MCL 1/8 | 69 of 71 rows met; the loop bench at ff_hot landed on a false state (e2 -0.82 V, Vref 1.62 V), so phase_margin and loop_dc_gain gave no value there; all four planted faults caught; `signoff run signoff/unaref_core.toml` PASS | base |
| Second draw, commit 30535d6 | `make trim-draw DRAW_JOBS=8` in the clone /tmp/runs/s3/draw2, sharing the machine with that CI run for 50 minutes | trim bench with the 30 us try | all 100 samples gave every figure; tc_trimmed_mismatch within 59.9 ppm/C (sample 20024), mean 25.3, sigma 11.7, 16 above 40; tc_silicon_mismatch above 100 ppm/C at 5 samples, 111.4 at the worst | yes |
| Loop at ff_hot, guess | copies of the CI deck of ff_hot: start-up joints in the guess; start-up and amplifier joints; a 50 ns optran step | one change each | false state (b -1.42 V); 84.1 dB and 69.6 deg; 84.0 dB and 70.0 deg | yes, the second and, as a retry, the third |
| Loop, three corners | `signoff sim signoff/unaref.toml loop --corner tt,ss_cold,ff_hot -j 3 --out /tmp/runs/s3/loop5` | the loop bench of commit b705330 | working state at the first try at each corner; 69.6 deg and 84.1 dB at ff_hot | yes |
| Loop retry path | the CI deck of ff_hot without the new guess, with the new control block | none | the first op lands on the false state, the 50 ns retry finds the working state and gives 84.0 dB and 70.0 deg | yes |
| `.ci/run`, commit 32a2e94 | `.ci/run` on a clean clone, empty HOME | loop bench guess and retry | SIGNOFF PASS for unaref (71 of 71 items, four faults caught) and unaref_core; 32 min 16 s wall, 203.0 core-minutes user | yes |
| Core schematic column | `signoff sim signoff/unaref_core.toml core --schematic --corner tt,ss_cold,ff_hot --out /tmp/runs/s3/core_sch` on 9406f41's parent | none | 600.42, 599.59 and 598.91 mV (the layout document's schematic column) | yes |
| pytest under load | `nice -n 19 python3 -m pytest -q -p no:cacheprovider tests` while the second draw held all 8 cores | none | 272 passed, 1 failed: test_transistor_level hit its 300 s ngspice time-out, starved at nice 19; in each later `.ci/run` all 274 passed in about 21 s | - |
| `.ci/run`, commit c061afd | `.ci/run` on a clean clone, empty HOME, machine otherwise idle | none after 32a2e94 but records and the loop retry path | SIGNOFF PASS for unaref (71 of 71, four faults caught) and unaref_core; 31 min 15 s wall, 212.7 core-minutes user | yes |
