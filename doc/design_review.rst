=====================
unaref design review
=====================

1. Review of the plan
=====================

The plan (the unaref architecture) was reviewed before any circuit was drawn,
in three independent passes that had no part in writing it. The passes worked
concrete cases against the unaref specification by reading and hand
calculation, and simulated nothing. The nine faults found (DR1 to DR9 in the
design review of the plan) were fixed in the plan. A second review of the
fixed plan worked three more cases (SR1 to SR3). No requirement was eased.
The review of the first circuit found CR1 to CR8, of which the start-up
cases CR4 and CR8 are listed here with their fix. Reading the netlists of
the closed circuit found the open-pin case PR1.

2. Findings
===========

The findings are listed below. A serious case breaks a binding row, and a
moderate one erodes its margin or leaves a figure unproven. The benches named
here run in ``signoff run signoff/unaref.toml`` at tt, ss_cold and ff_hot, and
the status says what they showed. The corners and the mismatch samples are
reported in the README and, where a row misses, in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - DR1
     - R3/R2 = 0.505 assumed a 1.19 V bandgap. The kit's PNP gives about
       1.234 V, so trimming to 600 mV leaves 125 ppm/C at tt.
     - Serious
     - R3/R2 from the PNP fit (1.2357 V, ratio 0.4856), then set to 0.4879
       (R3 = 526.9 kOhm) between the flattest kit and silicon TC (design
       note 34).
     - ``make pnp``, tc_trimmed, tc_silicon (trim)
     - Covered by trim: 18.5 to 52.9 ppm/C as the kit simulates it and
       33.7 to 46.0 ppm/C with the resistor TC restored, at the three
       corners
   * - DR2
     - At 1.62 V, ss, -40 C a pfet_01v8 mirror leaves pg near 0.16 V and no
       room for the cascode gate.
     - Serious
     - lvt mirror and cascodes, lvt input pair 60/4 in weak inversion in its
       own well.
     - op_*_headroom (oppoint, tt and ss_cold)
     - Covered by oppoint: every margin met at ss_cold (tail 272 mV)
   * - DR3
     - With pg near ground, ripple on the mirror Vsg reaches Vref with a gain
       of 3.4, and the loop allows only 28 to 31 dB at 1 kHz.
     - Serious
     - pfet common-source second stage (MQ) from vdd on a pfet load, so pg
       follows vdd by construction (see CR3). Since design note 77 CC runs
       from pg into the source of the load cascode.
     - psrr_1khz, psrr_margin (psrr, 1 kHz transient), pg_follow_db
     - Covered: 64.5 dB at worst (ss_cold) and 70.9 dB at best (1 kHz
       transient, ``.ci/run`` on commit 3c8f671), so psrr_margin (46 dB) is
       met as well. 59.3, 54.9 and 56.3 dB at tt, ss_cold and ff_hot on
       commit c66ed8e, and 44.3 dB at ff_hot before design note 45
   * - DR4
     - A tap switch at ss_cold has 0.84 V of drive. Its Ron puts a pole in the
       P input alone and the margin falls below 50 deg.
     - Serious
     - nfet_01v8_lvt 2/0.15 switches (0.68 kOhm at tt) and an always-on copy
       in the A input.
     - op_tap_ron (oppoint), phase_margin (loop)
     - Covered by oppoint (7.3 kOhm at ss_cold) and loop (62 deg or more)
   * - DR5
     - A start-up released on mirror current cannot tell whether the PNPs
       conduct, so an offset of the wrong sign leaves the core off or hung.
     - Serious
     - Release tied to Q1 holding node A (see SR2). The start-up kicks the
       amplifier only while the core carries less than about four times the
       start-up's own bias current, then pushes 10 to 20 nA into node A
       until Q1 clamps it, so the amplifier sees 10 mV or more of error in
       the state with both PNPs off. The locked row holds the final Vref
       within 550 to 650 mV.
     - startup_settle, startup_final (startup, -40 and 125 C),
       startup_final_mismatch, startup_settle_mismatch (30 samples)
     - Covered by startup (``.ci/run`` on commit 3c8f671): 82.7 us worst
       (ss_cold, -40 C). Every sample starts and lets go, 30 at tt (-40 and
       125 C) within 69.7 us and 30 at ss_cold, -40 C within 92.7 us, final
       586.1 to 613.4 mV
   * - DR6
     - The offset gain depends on the tap, and XTI follows the Is draw, an
       untrimmable tilt. At 0.7 mV offset the top code reaches 100 ppm/C.
     - Moderate
     - Offset target 0.5 mV sigma, an XTI line in the error budget, yield from
       long model populations.
     - tc_trimmed_mismatch, amp_offset_sigma (amp), yield run
     - Open. Offset 0.59 mV sigma over 30 samples (amp bench, ``.ci/run``
       on commit 3c8f671), 0.52 mV before the amplifier rework of design
       note 77, 1.04 mV
       before the rework of design note 46. The trim bench over the 30
       samples gave 105.0 ppm/C at the worst sample, 1 of 29 above
       100 ppm/C (attempt 4, signoff/pending). Longer mirror legs
       (attempts 5 and 6, design notes 61 to 63) slowed the loop past the
       start-up rows. The yield run (make yield, 100,000 model samples)
       meets 100 ppm/C in 99.8 % of the samples, a figure that the
       model's understated spread makes too high (RR3). Now RR10 and RR14
   * - DR7
     - ngspice drops the res_xhigh_po TC (tc1 -2.47e-3 /K, tc2 2.7e-6), so a
       design tuned in simulation is near 55 ppm/C in silicon.
     - Moderate
     - The error budget uses the kit's tc1 and tc2. The model carries the
       resistor TC and gives the silicon figure.
     - tc_silicon, tc_silicon_mismatch (trim), model_tc_silicon (model)
     - Covered at the corners on transistors and by the model (56.4,
       65.7 and 45.9 ppm/C at tt, ss_cold and ff_hot). Over the 30 CI
       samples 92.2 ppm/C at the worst (``.ci/run`` on commit 32a2e94);
       5 of 100 samples of the second draw above 100 ppm/C (111.4 at the
       worst), in signoff/pending. The yield run understates the spread (RR3)
   * - DR8
     - Power-down pulls pg to vdd, which the start-up reads as no current,
       and its pull-down fights the pull-up.
     - Moderate
     - pd cuts the start-up's bias, holds kick_n high, s low and the pc
       pull-down off, and leaves rr undriven. The start-up never acts on pg.
     - pd_current (supply, -40 and 125 C)
     - Covered by supply: 56 nA or less with pd high
   * - DR9
     - A model fitted at one current misses the beta ratio of Q1 and a Q2
       unit, 0.8 to 1.4 mV of the 1.5 mV allowed.
     - Moderate
     - The PNP bench runs Q1 at 0.5 uA and a Q2 unit at 62.5 nA. The model
       takes the systematic offset from the amp bench.
     - model_agreement
     - Covered by the model bench, which fits each PNP with its own base
       current: 0.37 mV worst at tt (0.30 mV at ss_cold and ff_hot)
   * - CR1
     - At fs, 1.62 V and 125 C the input pair sat at 54 and 73 mV of Vsd
       and Vref rose to 649 mV. The headroom rows ran only at tt and ss_cold.
     - Serious
     - Folded-cascode first stage. The pair drains into nb sinks under wide
       cascodes on nb, so its drains sit near 0.15 V at every corner.
     - op_pair_headroom (150 mV), op_sink_headroom, op_tail_headroom
       (oppoint, every corner at -40 and 125 C)
     - Covered by oppoint: pair Vsd 328 mV or more (ff_hot, 125 C), sinks
       123 mV or more and tail 290 mV or more (ss_cold, -40 C)
   * - CR2
     - The transient operating point of the psrr bench at ff_hot landed on
       Vref = 1.82 V with the R1 string below ground, and a figure was
       printed from it.
     - Serious
     - psrr, loop, oppoint, amp and linestep check Vref (0.3 to 0.9 V), e2
       above 0.2 V, b above e2 and kick_n released, and otherwise stop with
       an error, which signoff counts as a run with no value. The amplifier
       no longer stalls at ff_hot (design note 28). The psrr figure and the
       oppoint figures come from the end of a real start, because the
       transient operating point still landed on the R1 string below ground
       at tt and -40 C. The AC sweeps (psrr curve, loop) still use it,
       from a first guess near the working state. Every start holds the
       resistor-string joints at zero for its operating point at the 1 mV
       supply and repeats, at a finer step, a run in which a node leaves
       the rails, a false state of the kit's res_xhigh_po (design note 41).
     - The benches themselves
     - Covered: every corner and end starts into the working state in
       psrr, oppoint, loop, amp and linestep
   * - CR3
     - The Miller capacitor tied pg to a ground-referenced x1. 34.5 dB at
       1 kHz at ss_cold rested on the CF window, and a 1 us step of 0.36 V
       moved Vref by +344/-407 mV.
     - Serious
     - CF removed. x1 sits on a pfet load mirror, MQ is a pfet from vdd and
       CC (6 pF) with RZ runs from pg to x1.
     - psrr_margin, line_step (linestep), phase_margin (loop)
     - Covered: line step 8.5 mV at most, phase margin 93.1, 107.7 and
       74.1 deg at tt, ss_cold and ff_hot, psrr_margin met at every corner
       (design note 45, .ci/run on commit c66ed8e). The rejection curve is
       redrawn (make psrr-plot, design note 65), about 33 dB at 100 kHz
   * - SR1
     - After power-down the cascode gate pc stays at vdd and the reference
       never restarts.
     - Serious
     - The bias leg that makes nb is not cascoded, and the start-up pulls pc
       low while it kicks the amplifier, so every cascode conducts again.
     - pd_restart_final, pd_restart_settle (supply, every corner, -40 and
       125 C)
     - Covered by supply: back to 598.5 to 602.2 mV within 148 us (ss_cold,
       125 C) at every corner and both ends
   * - SR2
     - A replica PNP with no R2 beside it conducts at -40 C while R2a and R2b
       carry all the core current, so the start-up lets go too early.
     - Serious
     - An eighth leg (four 2/20 in series) into 0.97 x 8 x R2 sets
       rr = 0.97 I R2, and a comparator with its own bias fires while node A
       lies above rr. A sink of 0.625 of its tail on the output, 0.7 while
       it fires, holds the release until rr exceeds node A by some tens of
       millivolts, after Q1 conducts, at every temperature.
     - startup_final, startup_let_go, pd_restart_final, pd_restart_let_go
     - Covered by startup and supply at every corner and both ends
   * - SR3
     - Ratios centred on the TC-free simulation leave silicon near 100 ppm/C
       once the mismatch tilts are added.
     - Moderate
     - R3/R2 = 0.4879, set from the trim bench's two figures on
       transistors (design note 34), checked against the model's
       silicon figure.
     - tc_trimmed, tc_silicon and their mismatch rows (trim),
       model_tc_silicon (model)
     - Corners covered. No centring of R3/R2 meets both TC rows over the
       samples (signoff/pending), so the spread itself must fall
   * - CR4
     - Start-up peaks near 750 mV at -40 C and falls back to about 10 mV at
       ss_cold before it starts. After pd is released it peaks near 830 mV.
     - Serious
     - The kick stops at a fixed fraction of the core current and a small
       push on node A carries the loop to the turn-on of Q1 (design notes
       17 and 20). The second stage is an lvt pfet that keeps conducting
       while the loop rises, so the loop never winds up (design note 33).
     - startup_peak, startup_fall_back and their mismatch rows (startup),
       pd_restart_peak, pd_restart_fall_back (supply), ramp_peak, dip_peak
     - Covered at the corners: peak 618.9 mV after a 10 us ramp and
       613.2 mV after pd release, no fall-back below 300 mV (.ci/run on
       commit c66ed8e). Over the samples 5 of 60 runs peak above 630 mV at
       125 C, 633.6 mV at most, since the amplifier rework of design notes
       45 to 47. Open, in signoff/pending
   * - CR8
     - The comparator's tail comes from the current it detects, and at
       ss_cold its NOR has a dead band for cx from 0.45 to 0.75 V, so at zero
       current it decides on leakage and offset.
     - Serious
     - A bias of 31.9 MOhm of res_xhigh_po from vdd (23 to 57 nA),
       off in power-down. A balanced or starved pair reads as fire, a gain
       stage gives a rail-to-rail cy, and the logic has lvt pull-ups. A
       separate current detector, biased the same way, runs the kick.
     - startup rows over 30 samples at -40 and 125 C, ramp_* (1 ms ramp),
       dip_* (0.6 V, 1 ms return), pd_restart_* at every corner
     - Covered: every run and sample starts and lets go (s at 0.5 mV or
       less, kick_n at vdd at the end). Below about 1.45 V at -40 C Vref
       follows the supply up to 1.27 V and may fall back before the supply
       is in range (design note 19), which no row covers yet
   * - CR5
     - res_xhigh_po at W = 1 um cannot be drawn (kit widths 0.35 to 5.73 um
       only).
     - Moderate
     - R2a, R2b and R3 are series chains of equal 2.85 um segments, R1B is
       2.85 um and the tap segments 5.73 um. The start-up's resistors are
       0.35 um.
     - lvs of unaref_core (signoff/unaref_core.toml), generator tests
     - Covered: LVS matches the drawn core
   * - CR6
     - The TC rows were met on a simulation without resistor TC, and the
       silicon figure was on no row.
     - Moderate
     - The trim bench reruns its sweep with every res_xhigh_po body scaled
       by the kit's tc1 and tc2, and R3/R2 is centred between the two
       figures (design note 34).
     - tc_silicon, tc_silicon_mismatch (trim)
     - Covered at the corners (33.7 to 46.0 ppm/C). Samples open
   * - CR7
     - The trim bench drove the trim pins at 1.8 V at a 1.62 V supply.
     - Moderate
     - The pins follow the supply of the corner.
     - trim
     - Fixed
   * - PR1
     - A pd pin left open near mid-rail turns on the second-stage
       pull-down against x1 and draws through-current in the pd inverter
       and the decoder. Open trim pins select no tap, and node P leaks
       towards ground at 125 C, so the loop drives Vref to a rail.
     - Moderate
     - Each control pin has a half-latch keeper to its default (pd low,
       trim 10000) and a 0.2 pF MIM capacitor to that rail for power-up
       (design notes 56 and 57). A static pull would cost microamps.
     - open_pins_vref, open_pins_default, open_pins_pull (openpins, every
       corner at -40 and 125 C)
     - Covered: the open part runs at code 16 at every corner and end, and
       the six pins driven against their keepers draw under 0.1 nA. A pin
       driven away from its default and released is not held

3. Review of the closed circuit
===============================

The circuit with its drawn core, the model, the decoder's flow and the
datasheet was reviewed on commit bfaa98f: ``.ci/run`` on a clean clone with
an empty HOME, a reading of the netlists, benches, scripts, start-up
waveforms, layout picture and documents, cases simulated outside CI through
``signoff sim``, and one more pass that looked for faults by reading only.
Its findings are RR1 to RR13. The status gives what this design's runs
showed and what is left for later work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - RR1
     - The model bench fits the amplifier's offset through P - A read from
       the same whole-part starts with which model_agreement compares the
       model at three of its five temperatures.
     - Moderate
     - The offset and its drift from a block deck of unaref_amp alone;
       fitted and predicted figures labelled.
     - model_agreement (model)
     - Open, for the model work that follows the matching work
   * - RR2
     - startup_settle was met by 1.9 % (196.2 us at ss_cold, -40 C), the
       sample rows ran at tt only, and three of ten samples at ss_cold,
       -40 C missed 200 us. The README claimed every sample.
     - Serious
     - A fast start (design notes 70 to 80) and project rows at 100 us
       over the corners and over 30 samples at tt and at ss_cold, -40 C.
       The README says which samples ran.
     - startup_settle_fast, startup_settle_fast_mismatch,
       startup_*_mismatch_cold (startup)
     - Met in ``.ci/run`` on commit 3c8f671: 82.7 us at ss_cold, -40 C;
       30 samples at tt within 69.7 us and 30 samples at ss_cold, -40 C
       within 92.7 us, none above 618.5 mV
   * - RR3
     - The yield record's 99.8 % comes from a model whose TC sigma is
       14.8 ppm/C against 23.3 ppm/C over the transistor samples.
     - Moderate
     - Model mismatch terms calibrated against two draws of transistor
       samples.
     - The yield record against the samples
     - Open, for the model work
   * - RR4
     - The start-up comparator (4/1 pair) released 6 to 23 mV from the
       dead zone at -40 C, 2 to 5 sigma of its own offset.
     - Moderate
     - 16/2 pair, tail and sink ratio from two matched pairs (design notes
       73 and 76).
     - 200 samples of benches/start_comparator.sp at ss, 1.62 V, -40 C
       (start-up record)
     - Met: release 17.5 mV mean, 5.8 mV sigma, 6.3 sigma from the dead
       zone; no release with no current in 200 samples; fire point 43.9
       sigma from the working point
   * - RR5
     - The fall-back rows read the minimum from the sample where Vref first
       crosses 300 mV, so a sag after reaching 600 mV passed.
     - Moderate
     - Minimum after Vref first reaches 90 % of its final value (design
       note 69).
     - startup_fall_back, pd_restart_fall_back and their sample forms
     - Fixed
   * - RR6
     - A part that never starts made the settle script stop with an error,
       so amp_inputs_swapped was not caught.
     - Moderate
     - The run's length as settling time and the final Vref as measured
       (design note 69).
     - amp_inputs_swapped caught by startup_final
     - Fixed
   * - RR7
     - unaref_start held two instances named MX.
     - Minor
     - The power-down clamp is MXC.
     - tests/test_instance_names.py over every leaf netlist
     - Fixed
   * - RR8
     - The core schematic is written by a script, and the layout's device
       table by a second one.
     - Moderate
     - The core drawn by hand in xschem with vectored instances.
     - LVS of the drawn core
     - Open, for the model work
   * - RR9
     - ``.ci/run`` took 74 min 40 s on 8 cores, 530 core-minutes.
     - Moderate
     - Faster starts, starts that end once settled, trim points chained in
       one ngspice (design notes 68, 80 and 81).
     - The time of each bench in the CI time record
     - See the README and the CI time record for the figures
   * - RR10
     - Trimmed TC over mismatch 104.0 ppm/C at one of 30 samples after six
       attempts.
     - Serious
     - A measured contribution table and changes at the largest terms, on
       the faster loop.
     - tc_trimmed_mismatch, tc_silicon_mismatch
     - Contribution table made (46.5 to 28.0 ppm/C per sigma). In
       ``.ci/run`` on commit 32a2e94 tc_trimmed_mismatch is within
       37.6 ppm/C and tc_silicon_mismatch within 92.2 ppm/C (sample 14);
       over the second draw of 100 (commit 30535d6) within 59.9 ppm/C, and
       111.4 ppm/C with the resistor TC (RR14, signoff/pending)
   * - RR11
     - At fs, 1.62 V, 125 C the loop's DC gain fell to 62.8 dB, with x1 at
       1.257 V and 363 mV left on the load mirror.
     - Serious
     - Cascoded load and a small lvt MQ (0.5/8) in strong inversion, so x1
       sits near 0.87 V there (design note 77).
     - loop_dc_gain (80 dB, every corner), ``make crossings``
     - Met at fs, 1.62 V, 125 C: 87.8 dB, x1 0.872 V, load stack 747 mV
       (crossings runs of the loop and operating point). The off pfet MP1
       of unaref_bias (1/0.15) carries 60 to 80 % of the conductance on pg
       at the hot fast corners, which a longer device would remove; not
       changed yet
   * - RR12
     - A 10 us pd pulse at tt restarted with a 631.9 mV peak.
     - Moderate
     - The restart after a long and a short pulse held to the same rows.
     - pd_restart_* and pd_short_* (supply)
     - Met in ``.ci/run`` on commit 3c8f671: peaks 620.7 and 604.5 mV
       (ff_hot, -40 C, 1.98 V), settling within 77.8 and 75.2 us
   * - RR13
     - R3 sits in its own ring beside the R2 array, so a gradient moves
       R3/R2.
     - Moderate
     - R3 interleaved with R2a and R2b in one common-centroid array.
     - LVS and core_vref_balance of the redrawn core
     - Open, for the matching work
   * - RR14
     - tc_trimmed_mismatch held on the 30 CI samples only; a second draw
       of 100 reached 101.5 ppm/C.
     - Serious
     - Larger legs, amplifier loads on resistors (notes 84 to 87).
     - make trim-draw
     - Met: 59.9 ppm/C over 100 draw samples; with resistor TC 5 above
       100 (111.4), listed
   * - RR15
     - TC rows omitted the dropped resistor TC; model yields overstated.
     - Moderate
     - Rows name the resistor model; model yield withdrawn.
     - README, datasheet
     - Fixed
