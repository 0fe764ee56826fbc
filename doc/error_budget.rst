===================
unaref error budget
===================

1. Design basis
===============

unaref sums a CTAT current Vbe1/R2 and a PTAT current set by R1lo, the part of
the R1 string below the selected tap, and mirrors the sum into R3::

   I    = Vbe1/R2 + (1 + R1hi/R2) * VT*ln(8*(1 + R1hi/R2)) / R1lo
   Vref = R3 * I

R2a = R2b = 1.08 MOhm and R3 = 526.9 kOhm (R3/R2 = 0.4879, section 8), each
made of equal res_xhigh_po segments 2.85 um wide. Code 16 taps the string near
R1lo = 107 kOhm and R1hi = 19 kOhm (``scripts/gen_core.py --taps`` prints
every tap). The 32 codes step by close to 3 mV and reach from
48 mV below to 45 mV above the code 16 output. The budget is held against the
rows of the unaref specification after trim: 600 ± 3 mV at 27 C from 1.62 to
1.98 V, and a box-method TC of 100 ppm/C or less from -40 to 125 C, at every
corner and mismatch sample. One ppm/C is 0.099 mV of box height. The plan's
figures beside the first cut are those of the unaref architecture, section 3.

2. Sources of the figures
=========================

All figures are for the typical corner and come from four kinds of work:

- Kit figures by hand. Over sqrt(W L), threshold mismatch is 10.89 mV um for
  pfet_01v8_lvt and 5.456 mV um for nfet_01v8_lvt, and res_xhigh_po matches to
  4.64 % um. A W3p40 PNP has 0.13 x 1.662 % = 0.22 % of Is mismatch, with
  xti = 5 (1 + mm_is) from the same draw, and 0.45 x 5.537 % = 2.5 % of bf.
- Single-device operating points in ngspice. gm/I is 19.2 /V for an input
  device and 17.8 /V for a load device at 0.2 uA, and 4.5 /V for a mirror main
  device at 1.14 uA (Vsg 0.955 V). The effective beta is 14.0 for Q1 and 12.5
  for a Q2 unit at 27 C (8.8 and 7.9 at -40 C, 23.8 and 21.4 at 125 C). A tap
  switch junction leaks 25 pA at 125 C and 0.66 V.
- A hand solve (Python, kept outside the project) of the core's large-signal
  equations with the PNP fit of ``make pnp``, which keeps the emitter
  resistance VT/IE of each PNP (about 50 kOhm). It is within 0.3 mV of the
  hand-run at code 16 and is used for sensitivities only, with the trim taken
  as a continuous tap that sets 600 mV at 27 C.
- Hand-runs of the whole circuit at tt with code 16 (box 1.5 mV, PSRR 54 dB).

3. Sensitivities
================

An amplifier offset reaches Vref with a gain that rises with the code. The
expression (R3/R1lo)(1 + R1lo/R2) leaves out R1hi and the emitter resistance of
Q1 and Q2, and the hand solve gives about 11 % more, as shown below. The TC
column is the box height after trim for 1 mV of offset.

====  ==========  =========  ======================  ==========  ===========
Code  R1lo        R1hi       (R3/R1lo)(1+R1lo/R2)    Hand solve  TC per mV
====  ==========  =========  ======================  ==========  ===========
0     126.2 kOhm  0          4.67                    5.18        3.2 mV
16    106.9 kOhm  19.3 kOhm  5.43                    6.01        3.4 mV
31    93.5 kOhm   32.8 kOhm  6.14                    6.80        3.5 mV
====  ==========  =========  ======================  ==========  ===========

The other elements act on Vref at code 16 as listed below, for a 1 % change.
Leg B and R2b act like an amplifier offset, because they move node P against
node A, and trim cannot remove what they do to the slope.

==========================  ===============  =================
Element, +1 %               Vref at 27 C     Box after trim
==========================  ===============  =================
Mirror leg A                +3.2 mV          1.8 mV
Mirror leg B                -9.2 mV          5.1 mV
Mirror leg OUT, R3          +6.0 mV          3.3 mV
R2a                         +1.7 mV          1.8 mV
R2b                         -5.1 mV          5.1 mV
R1lo                        -2.9 mV          0 (PTAT)
Is of Q1                    -1.5 mV          0 (PTAT)
XTI of Q1, +0.05            0                4.3 mV
==========================  ===============  =================

4. Device mismatch
==================

The amplifier is a folded cascode. Its offset is the input pair's threshold
mismatch plus the current errors of the fold sinks and of the pfet loads,
each referred to the input through the ratio of its gm to the pair's gm.
Each load sits on about 0.9 MOhm of res_xhigh_po, so its own mismatch is
divided by one plus gm R (near 5), and the resistors' mismatch takes its
place. The devices are given below beside the plan's targets, with the
tilt after trim that each adds per sigma in the contribution record (tt,
design note 84).

================  ================================  ==================  ==============
Element           Device                            Tilt per sigma      Plan target
================  ================================  ==================  ==============
Input pair        pfet_01v8_lvt 650/3, 65 fingers   11.5 ppm/C          950 um2 each
Fold sinks        nfet_01v8 6 x 12/20 in series     7.3 ppm/C           low gm/I
Loads             pfet_01v8_lvt 2 x 12/20 on R      4.4 ppm/C           low gm/I
Load resistors    3 x res_xhigh_po 2.85/420 a side  2.0 ppm/C
Mirror leg        pfet_01v8_lvt 2 x 3 of 4/20       A 6.0, B 16.8,      0.3 %
                  (480 um2, 0.19 %)                 OUT 10.9 ppm/C
R2a, R2b          20 x W 2.85 um, L 75.4 um         1.3, 3.6 ppm/C      W 2 um or more
R3                10 x W 2.85 um, L 73.3 um         3.3 ppm/C           W 2 um or more
Q1, Q2 unit       pnp_05v5_W3p40L3p40               Q1 Is 9.4 ppm/C     kit
All terms         in quadrature                     28.0 ppm/C          
================  ================================  ==================  ==============

The amp bench gives an offset sigma of 0.31 to 0.34 mV over the 30 samples
at the three corners (amplifier trial t4), against 0.59 mV for the
amplifier of design notes 45 to 47, 1.04 mV for the first folded-cascode
sizing and 1.45 mV for the first cut. The contribution bench perturbs each
device by one sigma of the kit's matching at the operating point, so the
tilt per sigma includes the gain from each device to Vref and the way the
R1 trim turns a level error into slope (section 7). The R1 segments are 2
to 4 um long at W = 5.73 um and match to about 1 % each, which moves a
3 mV step by less than 0.05 mV.

5. Accuracy at 27 C after trim
==============================

The trim removes mismatch and process errors at 27 C while the part stays in
reach of the codes (section 6). The rest is shared as follows against ±3 mV.

================================  ==========  =========  ==============================
Term                              First cut   Plan       Obtained from
================================  ==========  =========  ==============================
Trim quantisation, half a step    ±1.5 mV     ±1.6 mV    string design, 3.0 mV steps
Step error from segment mismatch  ±0.1 mV     none       hand, kit figures
Line regulation, 1.62 to 1.98 V   ±0.4 mV     ±0.5 mV    estimate, DC not yet run
Margin                            ±1.0 mV     ±0.9 mV
Total                             ±3.0 mV     ±3.0 mV
================================  ==========  =========  ==============================

The line regulation assumes that the DC rejection is no worse than the 54 dB
of the hand-run at 1 kHz. The trim bench measures it at 1.62, 1.8 and 1.98 V.

6. Untrimmed spread against the trim span
=========================================

The spread before trim must stay inside the reach of the codes, 48 mV down and
45 mV up from code 16. The terms are summed in quadrature at code 16 below,
with the plan's targets beside the first cut.

===============================  ===========  ========  ==========  ========
Term (sigma at Vref)             First cut    Vref      Target      Vref
===============================  ===========  ========  ==========  ========
Amplifier offset, gain 6.0       1.34 mV      8.0 mV    0.5 mV      3.0 mV
Mirror legs A, B and OUT         0.55 %       6.3 mV    0.3 %       3.4 mV
R2a, R2b, R3 and R1lo            section 4    2.7 mV    W 2 um      1.4 mV
Q1 against Q2, Is and beta       kit          0.4 mV    kit         0.4 mV
Process and resistor corners     not run                            ±10 mV
Three sigma plus corners                      ±32 mV                ±24 mV
===============================  ===========  ========  ==========  ========

At ±32 mV before any corner, the first cut uses most of the reach, while
the plan's targets leave about 20 mV.

7. Temperature coefficient after trim
=====================================

Trimming R1 removes an error of PTAT shape exactly, but turns a constant error
into a tilt of 0.55 times that error across the range, and leaves the XTI
error, which is zero at 27 C. The box heights below are per sigma for mismatch
terms, which are summed in quadrature at 2.5 sigma and added to the rest.

==================================  ===============  ===================  ================
Term (box height)                   Obtained from    First cut            Plan
==================================  ===============  ===================  ================
Curvature, base current, leakage    tt hand-run      1.5 mV               2.5 mV
Trim residual, up to half a step    hand             0 to 0.8 mV          not listed
Amplifier offset                    hand, section 3  4.6 mV               1.7 mV
Mirror legs A, B and OUT            hand, section 3  3.5 mV               1.0 mV (OUT)
R2a, R2b and R3                     hand, section 3  1.5 mV               0.56 mV
PNP XTI, Q1 against Q2              hand             1.0 mV               0.6 mV
PNP beta mismatch                   hand             0.3 mV               in base current
PNP Is and R1lo                     PTAT, trimmed    0                    0
Sum, mismatch at 2.5 sigma                           17.5 mV, 177 ppm/C   7.8 mV, 78 ppm/C
==================================  ===============  ===================  ================

The simulated 1.5 mV holds two terms that the plan put lower. The betas of Q1
and a Q2 unit differ (14.0 and 12.5 at 27 C), which moves Vbe1 - Vbe2 by
0.20 mV and tilts the trimmed output by about 1.2 mV. The first cut's
R3/R2 = 0.4889, 0.7 % above the fitted 0.4856, took this up with the R1hi
term. The 63 tap switch
junctions on the string and on node P leak about 25 pA each at 125 C and raise
Vref by about 1.3 mV there in the hand solve, against the plan's 0.1 mV. The
trim residual is the PTAT tilt of a code that misses 600 mV by half a step.

With the plan's targets and the sensitivities of section 3 the sum is 9.4 mV
(95 ppm/C), with no margin, because the plan counted the OUT leg alone and no
R2b. An offset of 0.35 mV, 0.2 % per leg and resistors 2 um wide would give
about 7.6 mV (77 ppm/C).

8. Silicon estimate
===================

ngspice drops the kit's tc1 = -1.47e-3 - 5e-7 rs (-2.47e-3 /K at
rs = 2000 ohm/sq) and tc2 = 2.7e-6 (tnom 25 C) of the res_xhigh_po body, so
the simulated currents are PTAT. The trim bench therefore repeats its
temperature sweep on a copy of the netlist in which every res_xhigh_po body
is scaled to its value at each temperature with the corner's tc1 and tc2
(length scaled, mult scaled inversely, so every mismatch draw is kept), and
prints tc_silicon_ppm beside tc_ppm. The project row tc_silicon holds it to
100 ppm/C at every corner and mismatch sample.

With the first-cut amplifier and R3/R2 = 0.4889 the trim bench at tt gave
15.3 ppm/C as the kit simulates it and 54.0 ppm/C with the resistor TC
restored, in line with the hand estimate of 57 ppm/C. The output falls with
temperature in the first figure and rises in the second, so R3/R2 sets the
balance between them. It is now 0.4879 (R3 = 526.9 kOhm), where the two are
close with the folded-cascode amplifier. The figures at each corner and over
the samples are in the README.

9. Status
=========

The budget is kept current as the design proceeds, and a hand figure is
replaced by the run that measures it once that run exists. With the
amplifier of design notes 45 to 47 the amp bench gives an offset of
0.52 mV sigma over the 30 samples at tt, near the 0.5 mV target, with
0.13 mV RMS of change between -40 and 125 C. The trim bench over the same
samples (``signoff sim signoff/unaref.toml trim --corner tt --samples 30``
on commit f8121f5) gives an untrimmed spread of 594.7 to 608.8 mV (3.9 mV
sigma), a trimmed output within 598.1 to 601.5 mV, and a TC after trim of
105.0 ppm/C at the worst sample (1 of 29 above 100 ppm/C, the next 85.7) as
the kit simulates it, and 141.8 ppm/C with the resistor TC restored (3 of 29
above 100 ppm/C). The trimmed TC of a sample follows its untrimmed error at 8
to 12 ppm/C for each millivolt, about twice the 0.55 mV of box per millivolt
of section 7, so the terms that act like an offset (the amplifier, leg B and
R2b) are larger in the circuit than in the hand solve. Halving the mirror
legs' mismatch with longer devices doubled the gate load on pg and slowed
the loop past the start-up rows (design notes 61 to 63), so the mirror legs
stay at 0.27 %. Still hand estimates are the sensitivities, the resistor
sigmas, the base current and leakage terms.

10. Model figures
=================

The real-number model (``rtl/unaref_model.sv``) solves the equations of
section 1 with the PNP fit, the resistors, the mirror ratios and the tap
switch leakage of block decks at each corner, and with the amplifier offset
of three whole-part starts (``scripts/model_bench.py``). It agrees with the
transistors within 0.37 mV at -40, 0, 27, 85 and 125 C at every corner (row
model_agreement, 0.37 mV worst in ``.ci/run`` on commit c66ed8e), so it can stand in for them where a population is needed.

Two silicon TC figures are kept. trim.tc_silicon_ppm is a transistor figure,
the trim bench's sweep of the whole circuit with every res_xhigh_po body
scaled to the kit's tc1 and tc2. model.tc_silicon_ppm is a model figure, the
model trimmed at 27 C and 1.8 V to the code nearest 600 mV and swept on a
5 C grid with tc1 and tc2 on every resistor (row model_tc_silicon, 100 ppm/C
at every corner). Both are listed below with the kit TC beside them, from
``signoff sim signoff/unaref.toml trim`` and ``model`` at each corner.

=========  =================  ====================  =================  ====================
Corner     trim.tc_ppm        trim.tc_silicon_ppm   model.tc_ppm       model.tc_silicon_ppm
=========  =================  ====================  =================  ====================
tt         16.6 ppm/C         49.3 ppm/C            18.8 ppm/C         56.5 ppm/C
ss_cold    17.2 ppm/C         56.5 ppm/C            14.3 ppm/C         60.9 ppm/C
ff_hot     20.1 ppm/C         40.3 ppm/C            24.9 ppm/C         45.9 ppm/C
=========  =================  ====================  =================  ====================

All four columns are from ``.ci/run`` on commit c66ed8e.
The model reads a few ppm/C above the trim bench at tt, mostly because its
finer grid finds the full box. Mismatch comes from the yield run
(``make yield``, ``doc/yield_record.md``), which draws the device sigmas of
section 2 over 100,000 samples at tt. The silicon TC there has a mean of
61.8 ppm/C and a sigma of 29.6 ppm/C, and 89.0 % of the samples meet
100 ppm/C (26.3 % meet 40 ppm/C). These yields are too high, because the
model's trimmed-TC sigma (14.8 ppm/C) was below that of the transistor
samples (23.3 ppm/C, design review RR3), and they were drawn on the circuit
before the matching work of design notes 84 to 87. The 29 transistor samples of the trim
bench give 58.4 and 34.6 ppm/C and three misses. Both therefore say that the
silicon TC misses 100 ppm/C in about one part in ten. In the model the misses
follow the amplifier offset (correlation -0.71 with the silicon TC, and a mean
offset magnitude of 0.99 mV among the misses against 0.55 mV over all
samples) and the leg B ratio, which acts like an offset (section 3).

11. Start-up decision margin
============================

The start-up must tell the state with no core current, and the dead zone in
which the mirror runs but both PNPs are off, from the working point, and it
must do so with its own mismatch. Its comparator releases the start request
once the replica node rr stands above node A by the release threshold, and
fires it again below a lower threshold. At ss, 1.62 V, -40 C, where the
states lie closest, the dead zone puts rr - a at -19 mV (A at rr / 0.97) and
the working point at 381 mV. The threshold's own spread is set by the 16/2
lvt pair (2.7 mV of offset sigma) and by the sink-to-tail ratio of MC4
against MCT and MC0 against MCD (about 5 % sigma at 8/2 and 5/2). The
budget and the measured figures are given below, the latter from 200
samples of benches/start_comparator.sp (start-up record).

=====================================  ===============  ===============
Figure                                 Budget           200 samples
=====================================  ===============  ===============
Release threshold, mean                                 17.5 mV
Release threshold, sigma               under 9 mV       5.8 mV
Distance to the dead zone              4 sigma          36.5 mV, 6.3 sigma
Release with no current                never            never, 200 of 200
Fire point at the working point, mean                   115.6 mV (6.0 mV sigma)
Distance to the working point          4 sigma          265.4 mV, 43.9 sigma
=====================================  ===============  ===============

The measured sigma is about twice the pair's offset, because the ratio's
devices were halved in area to let the kick start sooner after power-down
(design note 76). Four sigma of it is 23 mV, inside the 36.5 mV to the dead
zone. The whole part's starts over the samples are judged in CI by the
startup rows at tt, -40 and 125 C, and at ss_cold, -40 C.
