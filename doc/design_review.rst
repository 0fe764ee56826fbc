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
     - R3/R2 from the PNP fit (1.2357 V, ratio 0.4856), set to 0.4889
       (R3 = 528 kOhm) where the whole circuit is flattest at 600 mV.
     - ``make pnp``, tc_trimmed (trim)
     - Covered by trim: 14.5 to 35.7 ppm/C at the three corners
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
     - pfet common-source second stage (MQ) from vdd, CC from pg to x1 on
       the pfet load mirror, so pg follows vdd by construction (see CR3).
     - psrr_1khz, psrr_margin (psrr, 1 kHz transient), pg_follow_db
     - Covered by psrr: 56.2, 47.8 and 59.2 dB at tt, ss_cold and ff_hot.
       The AC sweep at ss_cold disagrees (design note 16)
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
     - Release tied to Q1 holding node A (see SR2). The start-up charges
       the amplifier's x1 with 0.3 uA instead of pulling pg, so the loop
       never rings back into the state with both PNPs off. The locked row
       holds the final Vref within 550 to 650 mV.
     - startup_settle, startup_final (startup, -40 and 125 C)
     - Covered by startup (35.9 us worst). Mismatch samples not run yet.
   * - DR6
     - The offset gain depends on the tap, and XTI follows the Is draw, an
       untrimmable tilt. At 0.7 mV offset the top code reaches 100 ppm/C.
     - Moderate
     - Offset target 0.5 mV sigma, an XTI line in the error budget, yield from
       long model populations.
     - tc_trimmed_mismatch, amp_offset_sigma (amp), yield run
     - Open. Offset 0.97 mV sigma (amp bench, folded-cascode amplifier); the TC over samples (3 of 30 above 100 ppm/C) is from the first cut; no yield run.
   * - DR7
     - ngspice drops the res_xhigh_po TC (tc1 -2.47e-3 /K, tc2 2.7e-6), so a
       design tuned in simulation is near 55 ppm/C in silicon.
     - Moderate
     - The error budget uses the kit's tc1 and tc2. The model carries the
       resistor TC and gives the silicon figure.
     - The model's silicon TC figure
     - Open. No model yet, hand estimate only.
   * - DR8
     - Power-down pulls pg to vdd, which the start-up reads as no current,
       and its pull-down fights the pull-up.
     - Moderate
     - s = NOR(comparator output, pd) holds the start-up off in power-down.
     - pd_current (supply, -40 and 125 C)
     - Covered by supply: 50 nA or less with pd high
   * - DR9
     - A model fitted at one current misses the beta ratio of Q1 and a Q2
       unit, 0.8 to 1.4 mV of the 1.5 mV allowed.
     - Moderate
     - The PNP bench runs Q1 at 0.5 uA and a Q2 unit at 62.5 nA. The model
       takes the systematic offset from the amp bench.
     - model_agreement
     - Open. No model or model bench yet.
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
       no longer stalls at ff_hot (design note 15). The psrr figure and the
       oppoint figures come from the end of a real start, because the
       transient operating point still landed on the R1 string below ground
       at tt and -40 C. The AC sweeps (psrr curve, loop) still use it.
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
     - Line step 6.1 mV at ss_cold. Phase margin 84, 87 and 78 deg at tt,
       ss_cold and ff_hot
   * - SR1
     - After power-down the cascode gate pc stays at vdd and the reference
       never restarts.
     - Serious
     - The bias leg that makes nb is not cascoded, and the start-up pulls pc
       low while it charges x1, so every cascode conducts again.
     - pd_restart_final, pd_restart_settle (supply, -40 and 125 C)
     - Covered by supply: back to 598.7 mV within 58 us at -40 and 125 C
   * - SR2
     - A replica PNP with no R2 beside it conducts at -40 C while R2a and R2b
       carry all the core current, so the start-up lets go too early.
     - Serious
     - A quarter leg (four 4/20 in series) into 0.9 x 4 x R2 sets
       rr = 0.9 I R2, and a comparator fires while node A lies above rr.
       A sink of I/24 on rr while the start-up is on holds the release to
       I = 1.35 Vbe1/R2, at every temperature, well after Q1 conducts.
     - startup_final, pd_restart_final
     - Covered by startup and supply at every corner and both ends
   * - SR3
     - Ratios centred on the TC-free simulation leave silicon near 100 ppm/C
       once the mismatch tilts are added.
     - Moderate
     - None yet. R3/R2 is to be set between the two optima from the model,
       with a project row on the model's silicon TC.
     - The model's silicon TC row
     - Open. No model or row yet.
