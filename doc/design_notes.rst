===========================
unaref design failure notes
===========================

Each note records a failure met while the first cut was built, with its cause
and its fix. Figures are from runs at tt, 27 C and 1.8 V unless a note says
otherwise.

1. Miller capacitor injects supply ripple
=========================================

PSRR at 1 kHz was 34 dB in the first scratch run of the amplifier and core,
although pg followed vdd to within 0.003 dB. The output node of the
amplifier rides on vdd by design, so the 2 pF Miller capacitor passes a current
of 2 pi f Cc times the ripple into x1, and the first stage must cancel it with
an input error that reaches Vref with a gain near 6. An equal MIM capacitor
(CF) from vdd to the mirror diode node d1 now injects the same current on the
other side of the mirror, which cancels it at x1. The psrr bench gives 55 dB.

2. Input pair loses saturation when hot
=======================================

With a 480/0.5 input pair and nfet_01v8 loads, node P drifted away from A
above 30 C and Vref rose to 1.17 V at 125 C. The wide short pair sat near
zero Vsg, so its source was only 0.15 V above Vbe1, while the load Vgs held
its drains near 0.7 V. The pair is now 60/4 (the same 240 um2), whose larger
Vsg lifts the common source, and the loads are nfet_01v8_lvt, whose lower Vgs
keeps the drains down. The operating-point bench prints the pair's Vsd.

3. False operating points in ngspice
====================================

Several operating points converged to states that cannot exist: Vref at
1.4 to 1.6 V at 1.62 V supply, or the Q2 emitters 0.56 V below ground with
1.26 V across the R1 string. The trim bench chose wrong codes from them, a
temperature sweep jumped to 1.6 V at one point, and the loop bench once gave
-51 dB of loop gain. res_xhigh_po is a behavioural resistor whose value
depends on the voltage across it, so Newton from a guess can settle far from
the working point, and a tighter reltol (1e-4) made this more frequent. The
following changes were made:

- reltol is left at the default.
- The 3 mV tap segments are 5.73 um wide and 2 to 4 um long instead of about
  1 um long, so no Newton step comes near the field where the model's
  voltage coefficient turns the resistance negative.
- The nulling resistor RZ is res_high_po, a linear model, because the
  behavioural body left node xz singular in gmin stepping.
- The AC benches find their operating point by ngspice's transient
  operating point (optran, a 10 us supply ramp and 70 us of settling at a
  100 ns step, no Newton from a guess), which is the way the part itself
  starts. At a 250 ns step it once stopped with a timestep too small on the
  Tian probe.
- ngspice's DC temperature sweep, its transient operating point and a start
  that follows another in the same session still gave false points in
  mismatch samples (Vref at 1.6 V at one temperature, or hundreds of volts).
  Even the operating point at zero supply can be false: in one sample the
  Q2 emitters sat at 0.70 V with no supply, and the start that followed
  ended at 1.6 V. The trim bench therefore runs every point as a start of
  its own in a fresh ngspice, with the same header and netlist and so the
  same mismatch draw. It checks node e2 and node P at t = 0 and starts
  again from exact zero (uic) when either is above 50 mV, and it fails with a
  message when Vref still moves by more than 0.1 mV over the last 10 us or
  lies outside 0.3 to 0.9 V, instead of reporting a figure from it. The
  main run (make run) ran its 41 starts in one ngspice session until it
  stopped at 110 C with a timestep too small on the supply source, so it now
  uses the trim bench's starts too.

4. Start-up rings through the state with both PNPs off
======================================================

The first start-up pulled pg low with a 1/1 NMOS. Every supply ramp at 27 C
and -40 C ended in a limit cycle with Vref swinging between 0.2 and 1.5 V,
although a small step at the settled point decayed in 5 us. The hard pull
drove the core to several times its current, the amplifier saturated with x1
at ground, and when the start-up let go, pg rose faster than x1 could slew
back. The current fell through the state where both PNPs are off, where the
amplifier has no gain, and the start-up fired again. A hard pull-up on x1
gave the same cycle, and so did a 2 MOhm pull on pg at -40 C, because x1 was
left far from its working level at release. The start-up now charges x1
with a small current, so the amplifier output is already near its working
level when the comparator lets go, and pc is still pulled low so that the
cascodes conduct after power-down. With 0.3 uA (two 0.42/20 pfet_01v8 in
series) the cycle came back at ff, -40 C and 1.98 V, because that current
exceeds what the first stage can sink while its tail is still starved. Four
devices in series give about 0.15 uA, which the first stage overrides as soon
as the PNPs conduct.

5. Hysteresis device held the start-up on
=========================================

The first hysteresis device was a 0.42/20 nfet_01v8 switched by s straight
onto rr. At 1.8 V of gate drive it sank 4.8 uA, far above the 0.28 uA of the
replica leg, so rr never rose above node A and the start-up never let go.
The switch now feeds a sink that copies nb, about I/24, which moves the
release point from 1.11 to about 1.35 Vbe1/R2.

6. Narrow replica device mirrored high at low current
=====================================================

With the replica leg as one 1/20 device, rr read 8 % above node A at -40 C
and 0.4 uA, where it should read 10 % below, so the comparator released
while R2a and R2b carried all the current. The narrow-width shift of the
threshold in the kit model moves a 1 um device against the 4 um legs, and in
weak inversion a few millivolts are 10 % of current. The replica is now four
4/20 devices in series, the legs' own width.

7. Supply ramp from t = 0 stops ngspice at 125 C
================================================

At 125 C the startup and supply benches stopped with a timestep too small on
node vdd within the first 0.1 ns, with and without uic and with gear
integration. The ramp now starts at 1 us, after a flat zero, and settle_us
is counted from the start of the ramp (the settle script is given the
1 us origin).

8. Amplifier load offset
========================

A hand estimate of the first cut put the amplifier offset at 2.04 mV sigma,
at the 2 mV limit of amp_offset_sigma, because 2/8 nfet_01v8_lvt loads in
weak inversion add nearly as much offset as the input pair. Each load is now
two 4/8 devices in series (64 um2), and the second stage is two 5.6/8 in
series to keep its current density equal to the loads'. The phase margin at
tt fell from 69 to 61 deg with the larger loads.

9. A kit device size that never converges
=========================================

At ss and -40 C every operating point of the start-up cell failed, even with
all supplies at zero. A single nfet_01v8 of exactly 0.42/20 with every
terminal grounded fails gmin and source stepping there, while 0.42/19,
0.5/20 and 0.42/16 solve at once, and the same device solves at tt and ff.
The hysteresis sink MH2 is 0.42/19.

10. Supply rejection at ss_cold
===============================

With CF equal to CC the psrr bench gave 58 dB at tt but 29.5 dB at ss_cold.
In scratch runs at ss_cold, PSRR was 29 dB with CF at 30, 32, 35 or 36 um by
32 um and 47 dB at 33 or 34 um, while tt and ff_hot stayed above 44 dB over
the same range. CF is now 34 by 32 um. The cancellation has little margin,
and a robust fix (more first-stage transconductance, so that the Miller
current needs a smaller input error, or a first stage whose output is
referred to vdd) belongs to the corners-and-mismatch work.

11. Layout helper named like a Magic command
============================================

The first run of the layout script stopped inside the kit's device
generators with "wrong # args" 90 times. The script's grid-rounding helper
was called snap, which replaced Magic's own snap command that the generators
call. The helper is now ongrid.

12. Mirror risers of the two rows met in the bus channel
========================================================

The first extraction shorted vdd to pg, pc and vref. Both mirror rows used the
same offsets for their metal2 risers, and the units above and below one
another belong to different legs, so a riser going down from the upper row to
one bus overlapped a riser going up from the lower row to another. The lower
row now reaches its gates, rings, stack nodes and leg nodes at other x
positions, and the dummy units are shorted in metal1 on their own instead of
being wired to the buses.

13. Via cut lost at the minimum via size
========================================

LVS then found 34 resistors where the schematic has 35, because switch MS16
was open and R1S15 and R1S16 merged in series. The via1 on the t16 join had
been painted at exactly 0.26 um, the rule minimum, and the GDS held no cut
there, most likely because Magic's cut grid did not fit the area at that
position. Vias are now painted
with margin (via1 0.32 um, via2 0.34 um, mcon 0.23 um).

14. Unused gate contacts below the metal1 minimum area
======================================================

The first DRC run gave 33 KLayout and 99 Magic errors of met1.6. The
generator draws a gate contact on both sides of each tap switch, and the
unused one is 0.29 by 0.23 um of metal1, 0.067 um2. It is now grown by
0.4 um outwards, away from source and drain.

15. Comparator pair starved at zero current
===========================================

The first detector with its own bias kept the old comparator's nfet diode
load. At ss, -40 C, with node A and rr both at 0 V, the lvt pair's common
source sat about 0.5 V above ground while the diode needed about 0.75 V, so
the rr side carried nothing, cx rose to 0.58 V and the start-up never fired
(Vref stayed at 3 mV). The rr side of the pair now drains to ground, and cx
is loaded by a fixed sink of 0.625 of the tail, taken from the start-up's own
bias. A pair that is balanced, or starved, therefore reads as fire.

16. Narrow mirror device moved the hysteresis past the tail
===========================================================

With the nfet bias branch mirrored from pb by a 1/4 device against the 2/4
diode, it carried 17.9 nA instead of 13.4 nA at ss, -40 C. The sink on cx,
with its hysteresis part switched in, then exceeded the whole tail, and s
never released (Vref settled at 604.5 mV with the push on node A still on).
Every device on pb is now 2/4 like the diode except the two small loads, and
the ratios are set in the nfet sinks at W of 1 um or more.

17. A kick held until Q1 conducts overshoots
============================================

Once the detector had its own bias it fired from the start of the ramp, and
the kick, held until rr passed node A, gave a peak of 904 mV at ss, -40 C.
Near the end the core current doubled about every 2 us, so moving the release
(rr from 0.9 to 1.1 I R2, less hysteresis) changed the peak by less than
10 mV. The kick now stops once the core carries about four times the
start-up's bias current (10 to 20 % of its working current). From there to
the turn-on of Q1 a small current into node A (now about a third of the
bias current, 8 to 19 nA by the mirror ratio) gives the amplifier an error of
10 mV or more, so the loop carries itself through the state with both PNPs
off. The peak fell to between 626 and 657 mV (note 20).

18. Hang in the dead zone without the push on node A
====================================================

With the push on node A disabled, the return from a supply dip at ss, -40 C
ended at Vref = 115 mV. The core current was above the kick threshold, so the
kick was off, and the amplifier sat balanced on its offset with both PNPs
off, which is the case of DR5. The push on node A is what carries the loop
out of that state.

19. Vref follows a low supply
=============================

While the supply returned from 0.6 V, the copy switch in the A path
(nfet_01v8_lvt, gate at vdd) was off below about 1.4 V, and the first push
on node A, through a pfet switch, charged ax towards vdd. The comparator then
read node A above rr and kept firing. The switch is now an nfet_01v8_lvt
driven by s, which cannot pull ax above s less one threshold. Vref still
followed the supply to 1.27 V at ss, -40 C during the return, and to 1.17 V
with the push disabled, because below about 1.45 V the amplifier has no
headroom and drives pg to ground. The start-up cannot stop this through its
ports, so the dip and 1 ms ramp benches take their peak once the supply is
back at the corner value.

20. Overshoot left by the loop
==============================

After the kick has stopped, the core still rises from about 70 % to above
its working current within 2 to 4 us once Q1 conducts. The error that drives
this rise is the core's own, so the peak is set by the amplifier's
large-signal response. Weaker pushes on node A lowered it by a few millivolts
at ss, -40 C (686 mV at 30 nA, 651 mV at 15 nA, 642 mV at 7 nA of push at
tt), but the push must stay above four sigma of the amplifier's offset. The
peak rows stay open until the redesigned amplifier is in.

21. Slow supply ramp at 125 C
=============================

A 1 ms ramp after 1 us of flat zero stopped ngspice at 125 C with a timestep
too small on vsup at 1 us, also with a 0.2 us step or a 0.1 us maximum step.
The first 0.3 V now come in 10 us, below any threshold in the part, and the
ramp to the corner supply takes 1 ms after that.

22. Replica gate area on pg
===========================

The first replica of the new start-up was an eighth leg of eight 4/20 in
series, twice the gate area of the old quarter leg. With it the loop bench
found its ff_hot operating point at Vref = 1.73 V with node P at -0.38 V, the
false point of note 3, although a transient start of the same deck settled at
602 mV within 16 us, and the margin at tt was 45.5 deg against 46.0 deg with
the old cell. The replica is now four 2/20 in series, still an eighth of a
leg at half the old gate area, and the bench gives 47.3 deg at tt, 56.6 deg at
ss_cold and 49.7 deg at ff_hot. At 2 um the narrow-width shift of note 6 moves
rr by a few percent, which the release tolerates, because at the working
point rr exceeds node A by about 45 % at -40 C. After the bias mirrors of note 23 were
enlarged, the ff_hot point was false again (Vref 1.73 V, node P at -0.57 V),
so the loop bench's operating point at ff_hot still depends on the netlist.

23. Bias mirrors that did not match
===================================

Over 30 mismatch samples at tt, -40 C, one start-up never let go (sample 28
ended with s high and Vref at 615.7 mV, the push still on node A). The pb
mirrors were 2/4 lvt devices in weak inversion at about 30 nA, where 3.9 mV
of threshold sigma is 14 % of current for each device, and release needed the
tail to exceed its own copy into the sink scaled by 0.75, a margin of 25 %.
The pb devices are now 1/20, near moderate inversion, the nfet sinks are
twice as wide, and the sink while firing is 0.7 of the tail, so the margins
are 30 % for release and 25 % for the preference to fire, each several
sigma.

24. Input pair in triode when hot
=================================

The lvt input pair loses most of its Vsg at 125 C (65 mV for a 120/8 device
at 0.1 uA at ff, against 0.49 V at ss and -40 C), so its source sits only a
little above Vbe1 = 0.46 V. Any nfet diode load at its drain (0.34 V for a
wide lvt device, 0.5 V and more for the long strong-inversion loads that
the offset needs) leaves the pair at tens of millivolts of Vsd. The first
stage is now a folded cascode. The pair drains into two sinks on nb
(nfet_01v8, 2 x 4/20 in series) and wide cascodes (8/2) with their gate on
nb as well, so the fold nodes sit one cascode Vgs below nb, near 0.15 V at
tt, and the load mirror is a pfet pair at the top. The pair keeps about
0.3 V of Vsd at ff and 125 C by design, and the sinks stay saturated
because the cascodes track them.

25. Miller capacitor to a ground-referenced node
================================================

The CF cancellation of note 10 needed a few percent of matching. The second
stage is now a pfet common source (MQ) from vdd with an nfet sink, and the
Miller capacitor CC runs from pg to x1, which sits on the pfet load mirror
and so is referred to vdd. Above the pg pole MQ acts as a diode and pg
follows vdd with no matched injection. A 1.62 to 1.98 V step in 1 us now
moves Vref by 6.1 mV at ss_cold
(``signoff sim signoff/unaref.toml linestep --corner ss_cold``), against
+344/-407 mV with the cancellation.

26. Second stage unstable with the mirror gates on pg
=====================================================

With 2 pF of Miller capacitance and a 4/40 second stage at 0.14 uA, every
start at tt ended in a relaxation cycle of about 40 us between 0.05 and
1.4 V of Vref. The second pole is gm of MQ over the 8 pF of mirror gates
on pg, near 25 kHz, and the loop crossed over above it. MQ now runs in
weak inversion at 0.28 uA (MN2 2/16 on nb), and CC is 55 by 55 um (about
6 pF). The loop bench gives 21.5 kHz and 84 deg at tt, 87 deg at ss_cold
and 78 deg at ff_hot
(``signoff sim signoff/unaref.toml loop --corner tt,ss_cold,ff_hot``).

27. pfet second stage cannot start from zero bias
=================================================

The kick of the first cut charged x1, whose nfet second stage pulled pg
down without any bias. With a pfet second stage a high x1 only turns MQ
off, and its sink hangs on nb, which is zero in the zero-current state, so
the loop stayed there with the kick on. The four 0.42/20 kick devices now
feed an nfet diode (MKN) that is mirrored twice: MKP draws the kick
current from pm, which the load mirror turns into the same current into
x1, and MKG pulls pg down with the same current. The loop starts with no
bias and overrides both once the PNPs conduct. With a 1:1 mirror on pg the
start at ss and -40 C took 186 us, close to the 200 us of startup_settle,
because 0.15 uA charges 14 pF on pg (see note 30).

28. lvt second stage cannot turn off when hot
=============================================

At ff, 1.98 V and 125 C the part settled at Vref = 483 mV with P 18.7 mV
below A and x1 at 1.82 V. x1 cannot rise above vdd less the Vsd of the load
mirror, and an lvt MQ still conducts more than the MN2 sink at 0.16 V of
Vsg when hot, so pg could not fall to the working level. MQ is now a
pfet_01v8 (standard threshold), which is off at that Vsg. As 16/2 it made
every transient at ff, 1.98 V and 125 C stall near 1 us, at the start of
the supply ramp, while 16/4 and the lvt device ran. It is 16/4.

29. AC solution at -40 C
========================

With the folded first stage the AC run of the psrr bench at ss_cold reads
16 to 20 dB from 10 Hz up, and 26 dB at ss, 1.8 V and -40 C, while at ss,
1.62 V and 27 C it reads 54 dB. The operating point before and after the
AC run is the working state, and in the AC solution P - A moves by only
0.6 mV per volt of supply while Vref moves by 158 mV per volt, which the
core equations do not allow. The same circuit in the time domain, from the
same operating point, gives 47.8 dB for 10 mV of 1 kHz ripple, and the line
step moves Vref by 1.08 mV for 0.36 V (about 50 dB). The psrr bench now takes
psrr_db from a 1 kHz transient and keeps the AC sweep for the curve of
rejection against frequency, whose ss_cold trace is not trusted. At tt the
two agree within 0.1 dB (56.1 and 56.2 dB). The transient gives 47.8 dB at
ss_cold and 59.2 dB at ff_hot. The device whose small-signal model goes
wrong at -40 C is not found yet, and the loop bench, which is an AC run too,
gives 87 deg at ss_cold while the start at that corner settles without
ringing.

30. Slow drift after the start-up lets go
=========================================

After the kick was released, Vref at tt crept by 1.3 mV over 200 us. The
kick mirror gate kd has no path to ground but its own diode, so its current
decays slowly and keeps pulling pm and pg. MKR now shorts kd to ground
while kick_n is high, and Vref settles within 0.1 mV by 80 us. The pg kick
is three times the pm kick (MKG 3/16), which brings the start at ss and
-40 C from 186 us to about 80 us. The trim bench's starts settle for 190 us
instead of 60 us, since the part now needs about 80 us.

31. Transient operating point at tt and -40 C
=============================================

With the new amplifier the transient operating point (optran) of the
oppoint bench at tt and -40 C landed on Vref = 1.66 V with e2 at -0.85 V
and b at -1.21 V, and later stopped on arithmetic overflow in the
res_xhigh_po bodies. The same corner starts cleanly from a supply ramp in
the transient, so the state is a false solution of the behavioural
resistors and not a second state of the circuit. The oppoint bench and the
psrr figure now read the end of a real start. The tap switch resistance is
taken from a 50 nA step into P, because a 1 uA step drove the switch at ss
and -40 C out of its linear region (347 kOhm against 6.9 kOhm).

32. Trim point at ss, 1.62 V and 125 C stops at the ramp
========================================================

The trim bench at ss_cold stopped at its 125 C point with a timestep too
small on vsup#branch at 1.00005 us, the start of the supply ramp, as in
notes 7 and 15. The startup bench at the same corner and temperature runs.
The trim rows at ss_cold are not measured with the folded-cascode amplifier
yet. At tt the trim bench gives 598.99 to 599.48 mV and 32.4 ppm/C, and at
ff_hot 598.51 to 599.01 mV and 28.1 ppm/C.

33. Start-up overshoot from a second stage that winds up off
=============================================================

With a standard-Vt MQ (16/4) Vref rose to 1110 mV at tt and -40 C after the
supply ramp and to 970 mV after pd was released. On the way up node A lies
above P, so the first stage drives x1 high and x1 follows pg through CC. MQ
then sits at a Vsg of about 0.7 V, well under its threshold at -40 C, and MN2
pulls pg down unopposed with a current that grows with the core current.
When P crosses A, x1 must slew about 0.2 V below pg at the small current of
the first stage before MQ conducts, and pg undershoots by 0.13 V meanwhile.

MQ is now an 8/8 pfet_01v8_lvt. It tracks the lvt pg mirror over corners and
temperature and conducts while the loop rises, so the Miller loop stays
closed and pg slews at the rate the first stage sets. Because this slows the
rise through the low-current range, two start-up sizes were changed as well.
The node A push stack (MJ, MJ2, MJ3) is three 1/10 instead of three 1/20,
which doubles the push and the A - P error that drives the rise. The kick
replica (MZ1, MZ2) is two 0.5/20 instead of two 1/20, so the kick lets go at
about 8 times the bias current instead of 4. Below that point the amplifier,
which is biased from the core current, was too weak to lift the loop within
200 us at ss and -40 C (254 us).

The start-up figures after the change are listed in the table below
(startup and supply benches, 0 samples).

========  ======  ==========  ==========  =========  ==========  ==========
Corner    Temp    Peak (mV)   Settle      Final      pd peak     pd settle
========  ======  ==========  ==========  =========  ==========  ==========
tt        -40 C   598.6       117.3 us    597.9      601.2       56.0 us
tt        125 C   597.8       84.9 us     592.4      599.7       74.0 us
ss_cold   -40 C   598.0       158.8 us    598.0      598.0       98.3 us
ss_cold   125 C   594.7       122.8 us    594.3      594.7       100.9 us
ff_hot    -40 C   603.4       85.5 us     597.6      621.1       48.0 us
ff_hot    125 C   605.8       85.3 us     587.2      606.1       74.1 us
========  ======  ==========  ==========  =========  ==========  ==========

The phase margin is 72.3 deg at tt, 77.9 deg at ss_cold and 65.8 deg at
ff_hot (84.3 deg at tt before). The final value at tt and -40 C moved from
about 604 mV (base waveform at 150 us) to 598 mV, probably because x1 now sits
about 0.3 V above pg and the drain voltage of the load mirror changes. The
trim bench has not been rerun.

34. R3/R2 between the kit and the silicon TC
============================================

With the first-cut amplifier and R3/R2 = 0.4889 the trim bench at tt gave
15.3 ppm/C on the kit's resistors and 54.0 ppm/C with their temperature
coefficient restored, because the restored tc1 makes every current rise
faster with temperature. R3/R2 = 0.4929 gave 26.4 and 25.8 ppm/C on the
extracted core. The folded-cascode amplifier then tilted the output down by
a further 3 mV or so over the range, to 60.7 and 16.4 ppm/C, and R3/R2 is now
0.4879 (R3 = 526.9 kOhm), which gave 25.9 and 20.5 ppm/C before the start-up
fix of note 33. Each figure is from
``signoff sim signoff/unaref.toml trim --corner tt --samples 0``.

35. Supply ramp from exactly zero stops ngspice at 125 C again
==============================================================

Once the extracted core and the new amplifier and start-up were joined, the
startup, supply, oppoint, ramp and dip benches stopped at 125 C with a
timestep too small at 1 us, the start of the supply ramp, on nodes of the
amplifier and start-up that float while every device is off. The flat
zero of note 7 no longer helped. Every supply source now rests at 1 mV until
the ramp, which nothing in the part can tell from zero, and every run
completes. The trim bench also runs a start again at a 0.2 us step if
ngspice stops it with a timestep too small.

36. PSRR transient from a false operating point at ff_hot
=========================================================

The psrr bench took its transient's operating point at the full supply and
then removed the supply for 20 us. At ff_hot that operating point was a false
solution with node b at 2.88 V, above the supply, and the part was still out
of its working state at the ripple, which the bench's state check caught.
The transient now starts from a supply of 1 mV, like every other start, and
the AC sweep for the rejection curve (which needs the operating point at the
full supply) is a deck of its own, benches/psrr_ac.sp.

37. Trim starts still moving after 60 us
========================================

With the folded-cascode amplifier a start at -40 C took up to about 100 us
to settle, so the trim bench's drift check (0.1 mV over the last 10 us of a
70 us run) stopped it. A start now runs 130 us, and a start that still moves
is run again for 300 us before the bench gives up.

38. A mismatch sample that settled at 1.56 V
============================================

Before the start-up fix of note 33, sample 21 of the 30 at tt settled at
Vref = 1.557 V at -40 C and 1.8 V in the trim bench, a real start with no
drift. Nodes a and P sat balanced at 1.173 V, b at 1.235 V and e2 at 0.788 V,
with pg at 0.42 V and pc at 0.14 V, so the mirror legs ran in triode. The
cause was not found in the time available: Q1 at 1.173 V would carry several
milliamps in the kit model, which the legs cannot supply. The mismatch
runs after note 33 show whether the state is still reached; the README and
the pending list give that result.

39. False states at -40 C after the start-up fix
================================================

The whole-circuit run after the start-up fix of note 33 (``signoff run
signoff/unaref.toml`` on that commit) gave three faults, all at -40 C. Ten of
the 30 trim samples stopped with Vref far outside any real value (3.22 V in
sample 1), one start-up sample ended at -2.2e6 V, and at tt, -40 C the supply
bench drew 959 uA while running and 954 uA in power-down, with the start-up
request s stuck at the supply and Vref at 603 mV. Values above the supply
and of megavolts are false states of the behavioural res_xhigh_po, which
this kit's model can hold once a Newton step has taken a node far from its
working voltage. The start-up's bias and replica resistors are 0.35 um wide
(31.9 MOhm on a node that carries 23 to 57 nA), the only res_xhigh_po of the
part at that width, and are the first suspect. The cause was not confirmed
in the time available and the rows are listed in the pending list.

40. Rejection margin lost at ff_hot with the lvt second stage
=============================================================

Before the start-up fix of note 33 the psrr bench gave 59.2 dB at ff_hot;
after it, 44.3 dB, below the project's 46 dB row though above the
specification's 40 dB. The loop bench shows the cause: the DC loop gain at
ff_hot fell from 86 dB to 61 dB when MQ became an 8/8 pfet_01v8_lvt, whose
output resistance at ff and 125 C is low, so less of the supply ripple on
the mirror's Vsg is corrected at 1 kHz. No fix has been made yet. A longer
MQ, or a cascode on the second stage, is the first thing to try, with the
start-up peak rows run again beside it. The figures are from
``signoff run signoff/unaref.toml`` on commit 25e17b3.

41. False states of res_xhigh_po, guarded in the benches
========================================================

The false states of note 39 are solutions of the kit's res_xhigh_po body, not
states of the part. The body is a behavioural resistor whose value falls with
the voltage across it, r (1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2)), with
Efac near 1/L. Beyond about 7 V per micrometre of length the resistance turns
negative, and far beyond it each segment carries a nearly constant current of
about W / 320 Ohm (0.9 mA at 0.35 um, 18 mA at 5.73 um) against its voltage.
Two such segments in series can then hold any voltage, and a Newton step that
takes a joint far from its working voltage can land there. In trim sample 6
at 27 C, one step at 23.97 us put tap t18 at 10.3 V and t19 at -8.3 V, with
the current circulating through the on switch MS18 and the off switch MS19
(whose source was then far below its gate). At tt, -40 C the supply bench
started from an operating point with the start-up's replica string at
1e15 V, which drew the 954 uA of note 39 through MRC and held s high. No node
of the part can leave the rails in silicon.

Every start now holds the amplifier's inputs, node b, node e2, vref, the 31
taps and the joints of the start-up's resistor strings (labelled rr_1 to rr_3
and rb_1 to rb_7 for this) at zero while the operating point at the 1 mV
supply is found (benches/zero_start.spice, an .ic without uic), where every
node of the part sits within a millivolt of ground. The transient then
watches the same nodes and pg and pc. A node more than 0.5 V beyond the rails
marks a false state, and the run is repeated once at a finer step. A second
false state stops the bench with an error. A physical state of the part does
not depend on the time step, so the repeat cannot hide one. A start from
exact zero (uic), which the trim bench used before when the operating point
was false, crawled for more than 15 minutes at 125 C in two samples and is no
longer used. With these changes the supply bench at tt, -40 C draws 5.04 uA
and 0.5 nA in power-down and lets go (``signoff sim signoff/unaref.toml
supply --corner tt --samples 0``). With the first version of this guard,
which repeated a false start from exact zero, 29 of the 30 trim samples at tt
gave a figure (``signoff sim signoff/unaref.toml trim --corner tt --samples
30``): every false state was caught and repeated, and sample 24 was stopped
by signoff after 20 minutes in a start from exact zero at 125 C. That start,
held at zero instead, reached 600.8 mV in 29 s.
=======
The loop bench and the rejection curve take an operating point at the full
supply, for their AC sweeps, through optran. After the start-up's supply hold
of note 42 that operating point at ff_hot landed on the taps below ground
(Vref 1.74 V, node b at -0.35 V) whatever the ramp time. Both decks now give
Newton a first guess (.nodeset) with node b, the taps and e2 near their
working voltages, which is released once the solution is found, and the loop
bench gives 64.4 deg at ff_hot again (``signoff sim signoff/unaref.toml loop
--corner tt,ss_cold,ff_hot --samples 0``: 72.5, 78.1 and 64.4 deg).

42. Vref follows the supply back from a dip
===========================================

With the start-up of note 33 a 1 ms ramp from zero no longer lifts Vref
above 608 mV while the supply is below 1.62 V, but the return from a dip to
0.6 V still did. At -40 C Vref rose with the supply to 1188 mV at tt,
1244 mV at ss_cold and 1097 mV at ff_hot, and came back to 600 mV only once
the supply passed 1.4 to 1.5 V.

The collapse leaves pg near ground, so the mirror and the amplifier's bias
(MB1, gate on pg) conduct as soon as the supply returns, and node A climbs to
a Vbe of 0.85 to 1.05 V at the large current. The input pair then has less
than its Vsg between node A and the supply. Its tail sits at vdd, the first
stage carries no signal, and MQ and MN2 are left to balance at about 0.3 uA
each with pg near ground, since MN2 is biased from the core current. A start
at a fixed supply shows the same state: at 1.35 V, ss and -40 C it ends at
1159 mV. On a ramp from zero the core stays near zero current up to about
1.3 V, which is why the ramp row had not shown it. The lowest fixed supply
that gives a clean start at -40 C (peak at most 630 mV) is given in the
table below, from ``signoff sim signoff/unaref.toml startup --corner
tt,ss_cold --at vdd=1.25,1.35,1.45,1.55 --at temp=-40 --samples 0``, the
same at 1.40 and 1.50 V with ff_hot added, and the same with
``crossings/unaref_crossings.toml`` for sf_cold and fs_cold from 1.40 to
1.55 V. At 125 C no start overshot down to 1.0 V (sf_hot, fs_hot,
ff_hot_low), where Vref falls short of 600 mV instead.

========  ===========  ====================
Corner    Clean from   Next step down
========  ===========  ====================
ss_cold   1.45 V       1.40 V, peak 822 mV
tt        1.50 V       1.45 V, 617 mV
fs_cold   1.50 V       1.45 V, peak 635 mV
sf_cold   1.40 V
ff_hot    1.40 V
========  ===========  ====================

The start-up now holds pg at vdd, and so the core off, until the supply
exceeds the emitter voltage of a small PNP (QD, at the start-up's bias
current, within 30 mV of node A) plus the Vgs of a 2/4 nfet_01v8 (MD, gate
at vdd, against a 1/20 bias mirror). MX and MY turn the sense node into a
rail signal hok, and MH (1/0.5) pulls pg to vdd while hok is low. An nfet
sets the threshold because nfet_01v8 moves by 27 mV at the skewed corners
where pfet_01v8_lvt moves by 150 mV, and the part needs the most supply
where the lvt pfet is fast (fs). A detector on an lvt pfet, tried first in a
scratch deck of the start-up's bias and the detector alone, let go at
1.27 V at fs and 1.56 V at sf, the wrong way round.

The ramp bench prints the supply at which the hold lets go
(hold_release_v). At -40 C it is 1.51 V at tt, 1.52 V at ss_cold, 1.50 V at
ff_hot_low, 1.46 V at sf and 1.55 V at fs, so every corner keeps at least
50 mV to the clean start above and 70 mV to 1.62 V. At 125 C it is 0.86 to
0.91 V, and at ff and fs the hold does not engage at all, because MX leaks
enough to keep hok high. No hold is needed when hot. The detector draws
about two bias currents, and the supply current at tt and 27 C is 5.15 uA
against 5.07 uA.

The highest Vref while the supply is below 1.62 V is printed by the ramp and
dip benches (ramp_low_peak_mv, dip_low_peak_mv) and judged by the project
rows ramp_low_peak and dip_low_peak. The figures at -40 C are listed in the
table below.

========  ============  ============  ===========  ===========
Corner    Ramp before   Ramp after    Dip before   Dip after
========  ============  ============  ===========  ===========
tt        607.7 mV      211.2 mV      1188.3 mV    592.8 mV
ss_cold   597.1 mV      197.0 mV      1243.5 mV    596.8 mV
ff_hot    599.2 mV      549.6 mV      1096.9 mV    600.9 mV
========  ============  ============  ===========  ===========

The figures before come from ``signoff sim signoff/unaref.toml ramp dip
--corner tt,ss_cold,ff_hot --at temp=-40 --samples 0`` with these benches
and the start-up of commit 5f65f48, and those after from ``signoff sim
signoff/unaref.toml startup supply ramp dip --corner tt,ss_cold,ff_hot
--samples 0``, which also meets every other start-up row at both ends. The
dip figure after at ff_hot is from the same deck run by hand at a 0.4 us
step, because the bench's own run lands on a false state (note 43). The
crossings give at most 600.9 mV on the ramp and 600.5 mV in the dip.

43. False states after the supply hold
======================================

With the start-up of note 42 several starts land on false states of the
core's resistors, with nodes of the R1 string below ground. Each is listed
in the table below, with the value that the same deck gives at a 0.4 us step
in place of 0.5 us.

=============  =================  ======================  =========
Bench          Corner             False state             At 0.4 us
=============  =================  ======================  =========
dip, oppoint   ff_hot, -40 C      Vref 1.83 V, b -0.14 V  597 mV
loop (optran)  ff_hot, 125 C      Vref 1.74 V, b -0.35 V
trim           ss_cold, -40 C     Vref 1.50 V, b -1.49 V  595.6 mV
trim           ff_hot_low, -10 C  Vref 1.45 V, b -1.51 V  599.5 mV
trim           sf_cold, 50 C      Vref 1.39 V, b -1.38 V  600.7 mV
trim           fs_cold, 75 C      Vref 0.14 V, b 2.92 V   597.9 mV
=============  =================  ======================  =========

All but the sf_cold point are starts on the netlist with the kit's
resistor TC restored. With the start-up of commit 5f65f48 the same four trim
runs (``signoff sim crossings/unaref_crossings.toml trim --corner
ss_cold,fs_cold,sf_cold,ff_hot_low --samples 0`` on that commit) run to the
end. Up to 20 us the waveforms of the two start-ups agree within a few
millivolts, since the hold has let go at 10 us on a 10 us ramp, and in both
the kick turns on and off three times between 20 and 50 us at ss_cold,
-40 C. The state is therefore a matter of the Newton path. Of 100 us starts
at ff_hot and -40 C at seven steps from 0.3 to 0.7 us, two land on it with
this start-up and one with the old one. The loop bench's optran lands on it
at each of four steps from 90 to 120 ns, and the old start-up at none.
Without QD, or with MH at 0.42/1, that run is clean, and without MH it is
not, so the state follows the netlist rather than one device. The circuit
was not changed for it, and the rows are in the pending list until the
benches' guard against false states is in. At tt and -40 C none of these
runs landed on the false state of the rr string (note 39): s lets go and the
power-down current is 0.5 nA. This is also a matter of the path and not a
fix of note 39.

44. Rejection and accuracy lost at fs and 125 C
===============================================

At the crossing fs_hot (fs, 1.62 V, 125 C) the psrr bench gives 34.5 dB,
below the specification's 40 dB, and Vref settles at 579.2 mV. The loop
bench shows the cause: the DC loop gain is 52.4 dB against 81.7 dB at
sf_hot, P lies 3.4 mV below A, and x1 sits at 1.34 V, 0.28 V below the
supply. At fs the lvt pfets are fast by 155 mV of threshold, so the lvt MQ
needs almost no Vsg when hot, and x1 is pushed up to the edge of the load
mirror, where the first stage loses its gain. This is the state of note 28
in a milder form. The cause lies in the amplifier, which another change is
reworking; a standard-threshold or longer MQ, or more headroom for the load
mirror, is the first thing to try. ff_hot_low and ff_passive_high give 41.5
and 42.0 dB (57.5 and 58.6 dB of loop gain), above 40 dB and below the
project's 46 dB. The figures are from ``make crossings``
(doc/crossings_record.md).

45. Rejection at ff_hot set by the load mirror and the tail
===========================================================

The loop gain was not what limited the rejection of note 40. At ff_hot the
AC rejection is flat at 43.9 dB from 10 Hz to 1 kHz, and the input error
P - A carries -60 dB of the supply ripple, which the core multiplies by about
6. The error came from the first stage. The tail MT (7/1, L = 1) passes
73 nS times the ripple as common-mode current, and the load mirror turned a
part of it into a difference at x1, because MQ (8/8 lvt) needs only 0.35 V
of Vsg at ff and 125 C. That left the output device of the 2 x 4/20 load
stack at 0.26 V of Vsd against 0.23 V of Vdsat, while the diode side sat at
0.54 V, and the first-stage gain fell from 45 dB at tt to 35 dB. The same Vsd
difference moved the systematic offset at tt from -0.28 mV at -40 C to
-0.67 mV at 125 C.

The loop bench's 61 dB at ff_hot is lower again because of a load on pg
outside the amplifier. The power-down pull-up MP1 of unaref_bias
(pfet_01v8 1/0.15) leaks 27 nA into pg at ff and 125 C, with 50 nS of output
conductance against the amplifier's own 15 nS. A voltage-injected loop gain,
which does not see that load, reads 73.6 dB.

MQ is now 8/16 lvt. Its Vsg is about 0.1 V higher, so x1 sits about 0.15 V
above pm at every corner and the load stays saturated. The tail is two 20/1
in series, whose output resistance holds the tail current against the
ripple, and RZ is 1180 um of res_high_po (1.17 MOhm at tt, against 535 kOhm)
to put the zero back on the pg pole for the lower gm of MQ. MQ 4/16 alone
gave 58.6 dB of AC rejection at ff_hot but a phase margin of 34 deg there.
The figures before and after the whole amplifier change of notes 45 to 47
are listed in the table below (PM is the phase margin and Gain the DC loop
gain).

========  ===========  ==========  =========  =========  ===========  ==========
Corner    PSRR before  PSRR after  PM before  PM after   Gain before  Gain after
========  ===========  ==========  =========  =========  ===========  ==========
tt        55.8 dB      59.2 dB     72.6 deg   93.2 deg   86.0 dB      88.2 dB
ss_cold   50.8 dB      55.0 dB     78.1 deg   108.9 deg  83.2 dB      86.6 dB
ff_hot    44.3 dB      56.3 dB     64.6 deg   74.1 deg   60.9 dB      71.1 dB
========  ===========  ==========  =========  =========  ===========  ==========

The unity-gain frequency rose from 20 to 30 kHz at tt, and the zero now lies
below it at ss_cold, where the margin reads more than 90 deg. The figures
are from
``signoff sim signoff/unaref.toml loop psrr --corner tt,ss_cold,ff_hot
--samples 0``.

46. Offset of the fold devices and its drift over temperature
=============================================================

The amp bench gave 1.04 mV sigma over 30 samples, and the pair alone
accounts for 0.50 mV. The offset sensitivity to each device's threshold was
taken from the operating point of the loop bench at tt, with a 1 mV source in
series with one gate at a time. It is listed below in uV of P - A for 1 mV of
threshold, with the sigma that each group adds at 27 C from the kit's
matching constants.

=====================  ======  ======  ======  ===============
Device (one side)      -40 C   27 C    125 C   Sigma at 27 C
=====================  ======  ======  ======  ===============
Pair, 120/8            1000    1000    1000    0.50 mV
Sink, upper 4/20       1225    992     853     0.60 mV
Sink, lower 4/20       697     556     478     with the upper
Load, upper 4/20       532     409     344     0.80 mV
Load, lower 4/20       296     225     185     with the upper
Cascode, 8/2           103     83      54      0.10 mV
=====================  ======  ======  ======  ===============

The sinks and loads gave more offset than the pair, because at tt they
carry 2.8 and 1.8 times the pair current, and their share falls by about a
third from -40 to 125 C as the ratio of their gm to the pair's changes with
temperature. Over the samples this is a drift of about 0.44 mV sigma between
the temperature ends, which reaches the reference as a tilt of some
25 ppm/C for each sigma, on top of the systematic drift of note 45.

The tail now carries about 0.25 uA at tt instead of 0.20 uA, so the pair gm
is higher against the fold devices at the same fold current. The sinks are
three 6/20 in series and the loads three 4/20 in series, so the loads run at
a lower gm/I with more area, and the pair is 180/8. Larger areas were tried
and slowed the start-up (note 47). The amp bench now gives 0.59 mV sigma and
a mean of +0.03 mV over 28 samples (1.04 mV and -0.04 mV before). Samples 8
and 9 gave no figure: sample 8 stopped with a timestep too small at a core
PNP at 73 us, and sample 9 ended in a false state of the res_xhigh_po, with
Vref at the supply and e2 at -1.40 V. The offsets of the first six samples at
both temperature ends are listed below. The draws differ between the two
netlists, so the samples are not the same devices.

========  ============  ============  ============  ============
Sample    Before -40 C  Before 125 C  After -40 C   After 125 C
========  ============  ============  ============  ============
1         +0.23 mV      -0.38 mV      -0.66 mV      -0.54 mV
2         +0.95 mV      +0.35 mV      +0.24 mV      +0.04 mV
3         +0.63 mV      -0.08 mV      -0.08 mV      -0.06 mV
4         -3.04 mV      -2.44 mV      -0.25 mV      -0.17 mV
5         -0.88 mV      -1.05 mV      -0.10 mV      -0.30 mV
6         -0.39 mV      -0.62 mV      -0.23 mV      -0.27 mV
========  ============  ============  ============  ============

The change between the ends was 0.52 mV RMS over these samples before and
0.13 mV after, about 29 and 7 ppm/C at a PTAT gain of 5.6. The figures are
from
``signoff sim signoff/unaref.toml amp --corner tt --samples 30`` and
``signoff sim signoff/unaref.toml amp --corner tt --samples 6 --at
temp=-40,125``. With the new netlist every run at 125 C stopped at 2 ps with
a timestep too small at the kick node mk1, and -40 C sample 1 ended in a false
state with Vref at 3.31 V, so those seven points come from the same decks run
without uic.

47. Start-up slowed by gate area on nb, pm and the inputs
=========================================================

The first sizing for the offset of note 46 used a 240/8 pair, loads of four
8/20 and sinks of four 5.6/20 at 0.7 of the fold current. It would have given
about 0.5 mV, but the start at ss_cold and -40 C settled in 252 us, against
161 us before and the 200 us of startup_settle. While the core current is a
few nA the bias has to charge the gates on nb (sinks), on pm (loads) and the
pair on nodes A and P. Undoing one change at a time gave 197 us for the old
loads, 212 us for the old pair and 224 us for the old RZ. Sinks of four 8/20 at
the full fold current, with loads of three 4/20, took 214 us.

More tail current speeds the start, because the first stage has more current
to slew with while the core current is low. A tail of two 24/1 started in 167
us but overshot to 637 mV at tt and 125 C and to 640 mV after pd was released
at ff_hot and -40 C, above the 630 mV of the peak rows. Two 16/1 gave 218 us.
Two 20/1 with the sizes of note 46 give 184 us, a start-up peak of 619.2 mV at
ff_hot and 125 C and a restart peak of 613.1 mV at ff_hot and -40 C. The
single-change figures come from the startup and supply decks of ``signoff
sim``, rerun by hand with each amplifier netlist and the start-up file of
signoff. The final ones come from ``signoff sim signoff/unaref.toml startup
supply --corner tt,ss_cold,ff_hot --samples 0``.

48. Model offset taken at one temperature
=========================================

The first model bench took the amplifier's offset in operation from a
single pd-release start at the corner's temperature and held it constant.
At ff_hot that start runs at 125 C, where the offset is -0.33 mV, while the
whole-part starts give -0.13 mV from -40 to 27 C. The model then read 1.03 mV
low at 27 C, two thirds of the 1.5 mV of model_agreement. The offset is now
read at the end of pd-release starts at -40, 27 and 125 C, runs of their own
that the model is not compared with, and a parabola through the three gives
it at any temperature. The worst error at ff_hot fell to 0.30 mV.

49. Tap switch leakage in the model
===================================

Without junction leakage the model read 1.57 mV below the transistors at
125 C and tt, more than model_agreement allows. The 64 junctions of the tap
switches on the R1 string and node P leak about 23 pA each at 125 C, which
adds about 0.3 % to the string current above the tap. The model bench now
fits an Arrhenius law to one tap switch held off in a deck of its own, and the
model draws that current at every tap node and at node P. The error at 125 C
fell to 0.23 mV with the offset held constant.

50. Model start-up spun at zero delay
=====================================

The first model testbench hung in vvp. The start-up process waits until
ready_at, a real time in ns, but a remainder below the 1 ps precision rounds
to a zero delay, so the process woke at the same time forever. The model now
sets ready once less than 0.5 ps remains.

51. Whole-part starts still creep at 130 us
===========================================

Most starts of the trim bench's point deck move by 0.2 to 9 mV in their last
10 us at 130 us and are run again for 300 us. The model bench compares
millivolts, so every one of its starts runs 300 us at once, which saves the
first run and gives the model bench about 1.5 min a corner with two ngspice
processes.

52. Decoder netlist from Yosys's write_spice: cell pins by position
====================================================================

The decoder's transistor netlist is written by Yosys's write_spice from the
synthesised gates (``scripts/trimdec_spice.tcl``), in place of the project's
own converter. write_spice connects each cell by position, in the port order
of the cell's module, or in the order of its connections where it has no
module. The Liberty views have no supply pins and list the pins in another
order than the kit's SPICE, so a first netlist wired nor2_2 as A B Y VPWR VPB
VGND VNB against the kit's A B VGND VNB VPB VPWR Y. The script now connects
VPWR and VPB of every cell to vdd and VGND and VNB to vss, and declares each
kit cell to Yosys with ``hierarchy -generate`` and the pin positions of its
.subckt line. The pin names must be escaped (``io@1:\A``), because this Yosys
stops on an assertion otherwise. A kit pin left open would come out as an
_NC net, and the script stops on one. The subcircuit keeps its ports (trim0
to trim4, pd, sel0 to sel31, vdd, vss) by position. The transistor check of
every code in ``tests/test_trimdec.py`` and ``signoff sim
signoff/unaref.toml startup --corner tt --samples 0`` pass with it
(597.55 and 597.76 mV at -40 and 125 C).

53. Decoder flow: one-thread DRC and slack by scene
===================================================

The platform's KLayout DRC deck for sky130hd asks for four threads. KLayout
runs on one thread on these machines, so ``scripts/flow_bench.py`` gives
``make drc`` a run-time copy of the deck under ``build/flow`` with
``threads(1)``, and nothing of the flow is copied into the project. The
OpenSTA inside this OpenROAD names corners as scenes: ``report_worst_slack``
takes neither ``-corner`` nor ``-scenes``, and ``report_checks`` takes
``-scenes``. The flow's final step therefore lists the slack of every
endpoint with ``report_checks -scenes`` at each corner
(``flow/final_slack.tcl``), and the script fails when an output is missing
from a list, so an untimed select cannot pass. The SDC's 5 % derate survives
into ``6_final.sdc``, and the script checks that it is there.

56. Static weak pulls on the control pins cost microamps
=========================================================

A floating pd pin near mid-rail turns on MPD in the amplifier's second stage
against x1 and draws through-current in the pd inverters and the decoder, and
floating trim pins can leave every tap switch open. Pulls to the default code
(pd low, trim 10000) were sized first as single long devices with their gate
at a rail. At 1.98 V a 0.5/20 nfet_01v8 with its gate at vdd carries 3.2 to
6.7 uA, a 0.5/20 pfet_01v8 with its gate at ground 0.78 to 1.09 uA, and a
0.42/20 pfet_g5v0d10v5 0.29 to 0.45 uA (ss to ff, -40 to 125 C). Six of them
driven against would draw 50 to 400 times the 0.1 uA allowed. L stops at
20 um in the kit's model bins, so a pin would need a stack of some 80 pfets or
400 nfets, and a leaker biased near threshold needs a reference current of its
own that a rail-gated device sets in the same way.

Each pin now has a half-latch keeper in unaref_pins. A 0.42/1 inverter reads
the pin and drives a 0.5/20 keeper to the default rail (an nfet to vss for pd
and trim0 to trim3, a pfet to vdd for trim4). An open pin is held within a
microvolt of its rail at 125 C. A pin driven against its keeper turns the
keeper's gate to its source rail, so only leakage flows: 16 to 69 pA for all
six pins at 1.98 V. The keeper runs from vdd alone, so it works in power-down
and during start-up. At power-up a 10 x 10 um MIM capacitor (0.2 pF) ties each
pin to its default rail, so the pin starts on the right side of the inverter
while vdd is still below the keeper's threshold. A pin that is driven to the
other level and then released is held by nothing, and the keeper's drain
junction leaks it back to its default, slowly when cold.

The figures below come from ``signoff sim signoff/unaref.toml openpins --corner
tt,ss_cold,ff_hot --samples 0``. The pins are open on one part at the corner
supply, and driven against their keepers through 1 kOhm at 1.98 V on a second.

=========  ======  ===========  ==========  ==========  ============
Corner     Temp    Vref open    Idd open    trim4 open  Pins driven
=========  ======  ===========  ==========  ==========  ============
tt         -40 C   597.70 mV    5.15 uA     1.80 V      0.016 nA
tt         125 C   597.92 mV    5.22 uA     1.80 V      0.066 nA
ss_cold    -40 C   597.82 mV    4.36 uA     1.62 V      0.016 nA
ss_cold    125 C   598.55 mV    4.43 uA     1.62 V      0.066 nA
ff_hot     -40 C   597.41 mV    6.19 uA     1.98 V      0.017 nA
ff_hot     125 C   597.03 mV    6.37 uA     1.98 V      0.069 nA
=========  ======  ===========  ==========  ==========  ============

The open pd and trim0 to trim3 sit within 0.15 uV of vss in every run. The
same deck run by hand with the 1 ms supply ramp of the ramp bench, at ss_cold
and -40 C and at ff_hot and 125 C, ends at the same Vref with trim4 at the
supply and the other pins at vss.

With the pins open the part runs at code 16 untrimmed, so the Vref column is
the untrimmed output, and at ff_hot and 125 C it lies 0.03 mV inside the
597 mV of the open_pins_vref row.

57. Keeper of 0.42/20 voids the run at ss and -40 C
====================================================

The first nfet keepers were 0.42/20 nfet_01v8. At ss and -40 C the kit's
model of that size stops with "Pclm is not positive", and the openpins run at
ss_cold ended with every node at nan after the operating point failed. Single
devices at ss and -40 C show the same stop for the 0.42/20 and 1/20
pfet_01v8, which is why the trim4 keeper was drawn at 0.5/20 from the start,
while 0.5/20 passes for both types at every corner and temperature. The nfet
keepers are now 0.5/20 too.

58. Poly resistors are silent in .noise
=======================================

The first noise run left R3 out of the output noise altogether. ngspice turns
the body of the kit's res_xhigh_po into a B source, which makes no noise, so
only its two heads of about 45 ohm do. One kit resistor of R3's size alone
gives 0.0023 pA/rtHz at 27 C against the 0.178 pA/rtHz of 4kT/R, about 77
times too little. The noise bench now puts 4kT/R back for R3, R2a, R2b and
the two parts of R1 at code 16 as a current between the ends of each, from a
plain resistor of the body value shorted by a 0 V source whose current a CCCS
copies. R3 then adds 93.5 nV/rtHz at 1 kHz, against 93.4 nV/rtHz for the
4kTR of its 525 kOhm body. The start-up strings and the amplifier's RZ stay
silent.

That check resistor first had a free end. The operating point from the 10 us
ramp then landed on a false state of the core (b at -1.40 V, e2 at -0.73 V,
Vref at 1.62 V) at tt, and without it the same deck reached the working state.
The check resistor now sits across a 0 V source and its noise current is read
through a CCVS.

At 1 kHz the output noise is 1645 nV/rtHz at tt, 1453 at ss_cold and 1589 at
ff_hot. The flicker noise of Q1 in the kit's pnp_05v5 model gives 31 % of the
power at 1 kHz and 69 % at 0.1 Hz, the eight Q2 units 11 % at 1 kHz, the lower
part of R1 2 % and R3 0.3 %. The figures are an estimate from ``make noise``,
recorded in ``doc/noise_record.md``.

60. False state on the start-up's unnamed replica head
======================================================

In the trim bench over the 30 samples at tt after the amplifier rework,
sample 10 stopped at 100 C, code 17, on a false state at the finer step too
(a node at 2756 V). Its operating point at the 1 mV supply already had the
head of the start-up's replica string at -9.7e8 V. That node (the drain of
MRC and the comparator input) had no label in unaref_start, so it came out
as net6 and the guard of note 41 could not hold it at zero, and the bottom of
the bias string (net1) was unnamed as well. Both now carry labels (rr and
rb), and every start holds them at zero and watches them with the other
string joints. Sample 10 rerun by hand with the same header and the relabelled
netlist finishes: code 17, 13.9 ppm/C, 53.5 ppm/C with the resistor TC
restored. The core's R2a, R2b and R3 joints have names only by position in
the extraction and are still not held.

61. Longer mirror legs for the trimmed TC over mismatch
=======================================================

The trim run over 30 samples at tt gave 105.0 ppm/C at sample 26 (code 13,
608.6 mV untrimmed), 85.7 ppm/C at sample 4 and 82.1 ppm/C at sample 9,
against 16.6 ppm/C for the nominal part, and 141.8 ppm/C at sample 4 with
the resistor TC restored. The trimmed TC of a sample follows its untrimmed
error, and the mirror legs carry about half of that variance. At a fixed leg
current in strong inversion the current mismatch of a leg goes as 1/L, so
each stack of two 4/20 in series (W/L 8/40 for the leg, 0.27 %) was made a
stack of four, for about 0.14 %. Two sizes were tried, with the generator
and the layout script extended for the trial to any number of devices in
series. Both drawn cores passed DRC, LVS and core_vref_balance
(``signoff run signoff/unaref_core.toml``), and the core grew from 37742 to
67701 and 70923 um2 because each mirror row is twice as long. The figures
of the three sizes are given in the table below, with the worst point of
the start-up bench for settling and peak.

==================================  =============  =================  ===============
Figure                              2 x 2 of 4/20  2 x 4 of 4/20      2 x 4 of 8/20
==================================  =============  =================  ===============
Leg W/L, gate area                  8/40, 320 um2  8/80, 640 um2      16/80, 1280 um2
Leg mismatch, estimated             0.27 %         about 0.14 %       about 0.14 %
Phase margin, tt                    93.1 deg       no working state   62.1 deg
Phase margin, ss_cold               107.7 deg      no working state   78.2 deg
Phase margin, ff_hot                74.1 deg       72.8 deg           46.6 deg
Start-up settling                   184.0 us       226.5 us at 125 C  176.4 us
Start-up peak                       618.9 mV       653.2 mV at 125 C  752.4 mV
Start at -40 C                      every corner   none               every corner
Mirror, cascode Vsd, ss_cold -40 C  436, 398 mV    no working state   437, 397 mV
==================================  =============  =================  ===============

The 8/80 leg keeps the area low but does not start at -40 C at any of the
three corners (note 62). The 16/80 leg keeps the W/L and every DC figure of
the 8/40 leg, and its four times larger gate area on pg lowers the unity-gain
frequency from 31.3 to 22.7 kHz at tt and from 27.9 to 21.6 kHz at ff_hot.
The zero of RZ sits on the old pg pole (note 45), and the margin falls
below the 50 deg of phase_margin at ff_hot, and the start overshoots to 660
to 752 mV at five of the six points against the 630 mV of startup_peak.
Neither size is kept, the committed core is unchanged, and the trim run
over the samples was not made. A
longer leg needs either the bias leg and the start-up replica scaled with it
(note 62) or the amplifier compensation and the start-up drive retuned for
the larger gate area.

The figures come from
``signoff sim signoff/unaref.toml oppoint loop startup --corner
tt,ss_cold,ff_hot --samples 0 -j 2``, run once for each size and once for the
unchanged core.

62. Start-up held off at -40 C by a longer mirror leg
=====================================================

With each leg made two stacks of four 4/20 (W/L 8/80), the core stayed at
Vref of 0.09 to 0.13 V with e2 equal to b at -40 C at tt, ss_cold and
ff_hot, which is the state with both PNPs off, and the start-up had let go
(kick_n at vdd). The bias leg MB1 of unaref_bias (0.5/20) and the start-up
replica (four 2/20 in series) are sized as an eighth of an 8/40 leg by W/L.
At the pg of an 8/80 leg each carries about a quarter of a leg instead. The
replica then sets rr near 1.9 I R2 rather than 0.97 I R2, so node A never
lies above rr and the push on node A never acts. The larger bias current
also pulled pc down to 0.18 V at ss_cold and 125 C (0.42 V before), which
cut the cascode Vsd from 530 to 330 mV. At 125 C the part started, but
settled in 226.5 us at ss_cold and peaked at 653.2 mV at ff_hot. A leg of
another W/L must scale MB1 and the replica with it. The 16/80 leg of note 61 keeps the ratio and starts at
every corner.

63. Longer mirror legs with the bias leg and the start-up scaled
================================================================

The legs were made two stacks of four 4/20 in series (W/L 8/80, 640 um2),
with the generator and layout of note 61, and every device on pg that is
sized as a W/L fraction of a leg was lengthened with them. The bias leg MB1
became two 0.5/20 in series (MB1B added above it) and the start-up replica
eight 2/20 in series (MR5 to MR8), each an eighth of a leg as before. The
drawn core passed DRC, LVS and core_vref_balance (598.9 to 600.4 mV) in
``signoff run signoff/unaref_core.toml``, at 67701 um2 against 37742 um2.

The part then started at -40 C at every corner, which the 8/80 leg of note
62 never did, and the operating points, headroom rows and supply current
held. Settling took 226 to 374 us. At ss_cold and -40 C the kick fired and
released several times up to 122 us and then stayed off with Vref near
60 mV, a tenth of the working current, and the core crept on the push into
node A alone until 350 us. The kick detector (MZ1 and MZ2, two 0.5/20) was
sized as I/16 of an 8/40 leg and carried I/8 of the new leg, so kx rose at
four times the bias current instead of eight. As the one correction it was
made four 0.5/20 in series, I/16 of the 8/80 leg.

The figures of the three states are given in the table below, as the worst
point over tt, ss_cold and ff_hot at -40 and 125 C.

====================================  ================  ================  =================
Figure                                2 x 2 of 4/20     8/80, MB1 and     8/80, MB1,
                                                        replica scaled    replica, MZ scaled
====================================  ================  ================  =================
Phase margin, tt, ss_cold, ff_hot     93.1, 107.7,      77.1, 89.1,       75.6, 89.0,
                                      74.1 deg          59.5 deg          59.3 deg
Unity-gain frequency, tt              31.3 kHz          17.6 kHz          19.5 kHz
Start-up settling (limit 200 us)      184.0 us          373.7 us          236.4 us
Start-up peak (limit 630 mV)          618.9 mV          692.3 mV          670.9 mV
Restart after pd, settling            114.4 us          282.9 us          172.7 us
Restart after pd, peak                613.1 mV          732.6 mV          728.6 mV
Mirror, cascode Vsd, ss_cold -40 C    436, 398 mV       not settled       434, 399 mV
Supply current, tt                    5.18 uA           5.15 uA           5.15 uA
Supply current with pd high, worst    0.309 uA          0.308 uA          0.308 uA
====================================  ================  ================  =================

With MZ scaled one start of six still misses startup_settle (236.4 us at
ss_cold, -40 C), and three of six miss startup_peak (670.9 mV at ff_hot,
125 C) and pd_restart_peak (728.6 mV at ff_hot, -40 C). The doubled gate
area on pg lowers the unity-gain frequency and the phase margin, as with
the 16/80 leg of note 61, and the start overshoots on the slower loop. The
leg's Vsg also rose by about 150 mV (pg at 0.631 V against 0.786 V at tt,
-40 C) while pc and so the mirror Vsd stayed where they were, which takes
the same amount from the leg's saturation margin. That margin and its
effect on the mismatch of the cascodes were not examined.

The change is not kept, the committed core is unchanged, and the trim run
over the 30 samples was not made. A longer leg now needs the amplifier
compensation retuned for the gate area on pg (note 45), since scaling the
start-up restores the start but not the overshoot. MB1 keeps its line in
``unaref_bias.sch``, so the bias_leg_wide fault still applies, but a W of
5 um in one of two series devices raises the bias current about 1.8 times
instead of ten, and that fault was not run against the change.

The figures come from ``signoff sim signoff/unaref.toml oppoint loop
startup supply --corner tt,ss_cold,ff_hot --samples 0 -j 2``, run once
before and once after the MZ change, and the first column from the same
command on the unchanged core (the supply bench alone, the others from note
61).

64. Trim bench ran every start twice
====================================

In the first clean-clone run of the whole configuration after the amplifier
rework, every start of the trim bench was still moving at 130 us (by 0.35 to
10 mV in its last 10 us) and was run again for 300 us, so a sample took 39
starts and the trim bench alone held the run past 20 minutes. The loop of
design notes 45 to 47 settles with a time constant near 17 us after its
slower start, where the first amplifier had settled within 120 us. Each
start now runs 250 us and is judged on its last 10 us, and only a start that
still moves is run for 400 us. The run was stopped and started again with
this change.

65. Rejection curve at ff_hot from a false operating point
==========================================================

After the amplifier rework and the pin keepers, ``make psrr-plot`` stopped at
ff_hot: its operating point at the full supply came out with Vref at
1.74 V, e2 at -6.69 V and b at 2.86 V, a false solution of the resistor
bodies, which the deck's state check refused. The first guess held the
core's nodes but left the start-up's resistor strings free. With the
start-up's string joints (rr, rr_1 to rr_3, rb, rb_1 to rb_7) guessed at
ground as well, the same deck at ff_hot finds the working state (Vref
597.0 mV, e2 0.399 V, b 0.484 V). The loop bench, which passes at every
corner, is unchanged.

66. Start-up peak over the samples after the amplifier rework
=============================================================

In ``.ci/run`` on commits a25a53b and c66ed8e, 5 of the 60 start-up runs over
the samples peaked above the project's 630 mV, all at tt, 125 C and 1.62 V
(633.6 mV at sample 18), where the first folded-cascode amplifier gave
624.7 mV at most. The corners peak at 618.9 mV. The reworked amplifier
(notes 45 to 47) has a slower loop, and the start-up's push on node A ends
before the loop has caught Vref, so Vref runs a few millivolts further past
its final value when hot. This cause is read from the figures, not from a
run made to show it. No fix is made yet; the row stays in the pending list.

67. Planted bias fault no longer caught after the amplifier rework
==================================================================

In ``.ci/run`` on commit a25a53b the planted fault bias_leg_wide (MB1 ten
times too wide) no longer failed supply_current: the part drew 7.39 uA
against 10 uA. The reworked amplifier runs its tail near 0.25 uA, so ten
times the bias current no longer lifts the whole part past the limit. The
fault now draws MB1 a hundred times too wide (a misplaced decimal point),
and a patched copy draws 50.9 uA (``signoff sim signoff/unaref.toml supply
--corner tt``); the CI run on c66ed8e catches it.

68. Start benches ringing and slow at a coarse step
===================================================

The start benches ran 400 to 900 us transients at a 0.2 us step (0.1 us for
the line step), and the trim bench ran every point for 250 us. At a 0.5 us
step the trapezoidal rule rang on the start-up request s by 17 mV from one
time point to the next once s had let go (startup at ss_cold, -40 C), and
landed on a false state of the resistor bodies through the kicks at 22 us,
so that run was repeated at 0.05 us. Gear integration at 0.5 us gives
neither (813 time points and 29 s against 212 s) and settles within 3 us
and 1.2 mV of the 0.2 us trapezoidal figures. A supply ramp that starts at
1 us after a 0.5 us step stopped ngspice with a timestep too small on a
decoder output (linestep, tt). A flat corner of the supply waveform at
0.9 us adds a breakpoint that cuts the step before the ramp and removes it.

The start, supply, ramp, dip, line-step, open-pin and offset benches now use
Gear at 0.5 us. A start that has settled at its check (Vref within 0.1 %
over 50 us, s low, kick_n high) ends there, and any other runs on to a
length that reads a part settling near 200 us on its final value. settle.py
reads a part that still moves by more than 0.1 % over the last 50 us, or
never passes 0.3 V, as settling for the whole run. The trim bench keeps the
trapezoidal rule, because Gear took 1.7 to 2.4 times as long a point. It
pauses a start at 100 us and every 50 us after it, with ngspice's stop and
resume, and ends it once Vref stays within 0.1 mV for 30 us with the
start-up let go, so no start is run twice. Pauses every 10 us disturbed the
trapezoidal rule enough to leave Vref cycling by 0.15 mV with a 70 us
period at 1.62 V, and pauses 50 us apart do not. The figures come from
``signoff sim signoff/unaref.toml startup supply ramp dip linestep --corner
tt,ss_cold,ff_hot --samples 0 -j 2`` on the circuit of commit bfaa98f with
the old and the new decks.

69. Fall-back figure set by the crossing sample, and dead parts
===============================================================

The fall-back rows took the lowest Vref after its first rise through
300 mV, so the sample at the crossing set every figure (300.03 to
302.8 mV), and a sag to 310 mV after reaching 600 mV would have passed.
They now take the lowest Vref after it first reaches 90 % of its final
value. A clean start then reads 537.6 to 545.6 mV at the corners, and a sag
after the start reads its own depth: after the 100 us pd pulse at ff_hot
and 125 C, Vref reached 90 % and sagged to 423 mV on the circuit of commit
bfaa98f, which the old rule hid.

With the amplifier's inputs exchanged (tests/faults/amp_inputs_swapped.patch)
the part sits at 98 to 161 mV with s high. settle.py stopped on the
unreached final value, which signoff counted as an error and not as a catch.
It now prints the run's length as the settling time and the measured
figures, so startup_final fails at all six points (96.6 to 170.2 mV) in
``signoff sim signoff/unaref.toml startup --corner tt,ss_cold,ff_hot`` on a
patched copy.

70. Amplifier without bias for the first 100 us of a start
==========================================================

The amplifier's nb came only from MB1, a copy of the core current on pg,
so with the core off the amplifier had no bias. At ss, 1.62 V, -40 C nb
stayed near zero until 40 us and the tail node sat at the input level
until 150 us, while the kick fired and let go five times. The 5 pF of sink
gates on nb and the 7 pF between the pair's gates and its well need about
3 and 4 pC before the first stage works, 20 us each at the start-up's bias
current. unaref_start now drives nb (a new port) through a follower (MFF)
from a replica of MB2 (MFA) fed from pb (MFR) while s is high, so nb is up
within 10 us of pb. After s lets go the follower's gate node vr is
discharged by a 64th of the bias current, and the floor fades over 10 to
20 us. Switching the floor off at once cost 35 us (a 70 mV dip while Vref
stood at 90 %). With a floor of eight bias currents the start at ss_cold,
-40 C settled in 83.7 us on the old amplifier (196.2 us before). The floor
is four bias currents since note 79. The figures come from scratch runs of
the deck that ``signoff sim signoff/unaref.toml startup --corner ss_cold
--samples 0`` writes, with the start-up netlist changed.

71. Start-up bias lagging a fast supply ramp
============================================

The start-up's own bias pb is a 1/20 diode on 25 to 32 MOhm, about 23 nA
at ss, -40 C. During the 10 us ramp the 1 pF of pfet gates on pb rose with
vdd and only the resistor pulled pb back, so at the end of the ramp the bias
current was 4 % of its value and reached 63 % only at 16 us. Every current
of the start-up came late, and the kick detector, its sink still off, let go
at 19 us with Vref at 30 mV. A 0.8 pF capacitor from pb to vss
overcorrected: four to five times the bias current at the end of the ramp,
which doubled the kick threshold at 125 C, and Vref peaked at 737 to
804 mV at ss, 125 C. CPB, a 9 x 9 um MIM capacitor (0.16 pF), holds the
bias current between 0.79 and 1.34 of its final value from the end of the
ramp at ss_cold and ff_hot, -40 and 125 C (block deck of unaref_start with
the ramp, not committed).

72. Kick without hysteresis
===========================

The kick let go when the core passed eight bias currents and fired again
just below, so at ss_cold, -40 C it toggled five times between 20 and
70 us. The detector's sink now has a part (MZH) that is switched in while
the kick is on. The kick lets go at 12 bias currents (30 to 60 % of the
working current over the corners) and fires again below eight. At 16 bias
currents the kick never let go at ff, 125 C, where the 0.5/20 detector
devices read low, and Vref settled at 767 mV.

73. Start-up comparator offset
==============================

The comparator (MC1 and MC2, 4/1 lvt) had about 7.7 mV of offset sigma for
the pair, and its threshold came from the ratio of a sink mirrored from pb
through nbs to a tail on pb, with MC3 and MCN in the chain. The pair is now
16/2 (2.7 mV). The tail MC0 is fed from pbc, a pfet diode (MCD) on a copy
(MCT) of nbs, so that the sink-to-tail ratio is set by MC4 against MCT and
MC0 against MCD only, and the tail and the sink rise together while nbs
settles. The margins over 200 samples are in the start-up record.

74. Amplifier bias floor during the supply hold
===============================================

With the floor of note 70 the 1 ms supply ramp at ff_hot, -40 C peaked at
830.2 mV, and the dip at 832.1 mV, while the supply was below 1.62 V
(598 to 601 mV before). The floor was on through the whole supply hold
(s high, pb up) and x1 sat at vdd from the push. When the hold let go at
1.50 V the boosted MN2 and the kick pulled pg from 1.5 to 0.47 V in 12 us,
before the amplifier had headroom. The floor's replica is now switched by
hs as well (MFH, a 1/1 pfet that is off while the hold is on), and the
ramp at ff_hot, -40 C peaks at 597.6 mV. The start at ss_cold, -40 C took
0.6 us longer. The figures come from ``signoff sim signoff/unaref.toml
startup supply ramp dip oppoint loop psrr --corner tt,ss_cold,ff_hot
--samples 0 -j 2`` and a scratch run of its ramp deck.

75. Restart overshoot from the push on node A
=============================================

A push of twice the bias current into node A (MJ, one 1/10) started the
part at ss_cold, -40 C 3 us sooner than two thirds of it (three 1/10 in
series), but after the 100 us pd pulse at tt, -40 C it held s on too long.
pb took 12 us to fall from vdd after pd, the kick fired, let go and fired
again, and s let go only at 524 us with Vref at 600 mV, so the restart
peaked at 645.3 mV, and at 645.0 mV at ff_hot, 125 C. With three 1/10 in
series the restart at tt, -40 C peaks at 606.0 mV. The figures come from
the run of note 74 and scratch runs of its supply deck.

76. Kick fired before its detector had current
==============================================

After the pd pulse at ff_hot, 125 C, 1.98 V, pb took 3 to 12 us to come
down from vdd and nbs followed it. The kick started at once, while the
detector's sink on nbs was not yet up, so it let go at 504 us with Vref at
50 mV, fired again at 509 us, and the core then climbed back unaided to a
642.4 mV overshoot. The kick is now enabled through MNC (1/1 lvt pfet on
pbc) in the source of MN1, so it cannot start before the comparator's tail
has current, and MCP (0.42/1) holds nbs at vss in power-down, so that nbs,
pbc and the kick wait for pb after pd. MCT, MC4 and MC5 were halved in area
(8/2, 5/2 and 0.6/2 from 16/4, 10/4 and 1.2/4), because their 104 um2 of
gates on nbs held the kick 11 to 18 us after pd at one bias current. The
restart at ff_hot, 125 C then peaked at 602.7 mV, and the start at
ss_cold, -40 C settled in 86.7 us, both on the amplifier before note 77.
The figures come from scratch runs of the supply and startup decks that
signoff writes.

77. Fall-back and restart overshoot with cascode compensation
=============================================================

With the compensation capacitor moved from x1 to lc2, the source of the
output cascode MPC2, the start at ff_hot, 125 C fell back to 230 mV at
61 us, and the restart after the 100 us pd pulse there peaked at 1460 mV
(123 mV at its lowest). x1 now carries only the gate of MQ (0.5/8, about
0.1 pF), so nothing slows it when the two sides of the fold are out of
balance. In the start, nb and pt rise with the core current, and the sinks
pull x1 down through MC2 before the load mirror follows, because pm
carries about 2.6 pF of load gates. x1 fell to 0.2 V, MQ turned fully on
and lifted pg by 0.2 V in 1 us. In the restart, the lvt tail still
conducted with pt a few tens of millivolts below vdd while nb (6 pF of sink
gates) lagged, so the pair current exceeded the sinks, f2 rose to 0.8 V,
x1 went to the top and MN2 pulled pg down alone.

Larger sinks (three 9/20) cured the start but left the restart at 836 mV,
and a Miller capacitor from pg to x1 alongside (15 x 15 and 22 x 22 um)
cost phase margin (44.1 and 33.4 deg with the 16/80 legs at ff_hot) and
still peaked at 1209 mV. MXD (nfet_01v8 0.5/20, drain x1, gate f2) was
added instead. It pulls x1 down only while the fold node f2 stands far
above its working level of about 0.2 V, that is while the pair current
exceeds the sinks, and it is off in operation (38 pA at fs, 1.62 V,
125 C). With it all six starts and nine restarts reached their final value
without overshoot (598.6 to 600.7 mV) on the start-up of commit bfaa98f,
and the supply current at tt rose from 5.175 to 5.186 uA. The figures come
from the startup and supply decks of ``signoff sim signoff/unaref.toml
startup supply --corner tt,ss_cold,ff_hot --samples 0`` on commit bfaa98f,
rerun with each amplifier netlist.

78. No start in the supply ramp at ff, 125 C
============================================

With MXD of note 77 the supply ramp at ff_hot, 125 C never started. Vref
stood at 2.3 mV at the end of the run with kick_n low and s high. In the
state with no current the leaky lvt tail lifts f2 with no sink current to
hold it, so MXD pulled x1 down and MQ held pg at vdd against the kick. MXB
(nfet_01v8 0.5/20, gate nb) is now in series with MXD, so the catch acts
only once the bias is partly up. The ramp at ff_hot, 125 C then started
(598.9 mV final and peak), and the loop kept its figures (94.05 dB,
66.4 kHz, 89.1 deg at tt). The figures come from ``signoff sim
signoff/unaref.toml ramp dip --corner tt,ss_cold,ff_hot --samples 0 -j 2``.

79. Start overshoot of the fast loop under the bias floor
=========================================================

The start-up of notes 70 to 76 and the amplifier of notes 77 and 78 were
sized apart, and together the start at ff_hot overshot to 653.5 mV at
-40 C and 677.0 mV at 125 C, and the restart after pd at ff_hot, -40 C,
1.98 V to 747.9 mV. In the last part of the approach x1 sits at lc2 with
MPC2 in triode and MQ off, so pg slews at the rate of MN2 on the floored
nb, and x1 needs about 1.2 us to come back from the top once A passes P.
With a floor of eight bias currents nb stood at twice its working value at
the end of the hold. The floor is now four bias currents (MFR 1/20). Six
bias currents gave 617.9 mV at ff_hot, 125 C but 654 mV for the restart at
ff_hot, -40 C, 1.98 V, where the bias current is 1.4 times its 1.62 V value
and the kick current 2 to 2.5 times. Faster kicks (MKP 2/16, a pull-up on
x1 while kicking) started the part at ss_cold, -40 C in 53 to 62 us but
left x1 pinned at lc2 after the release, and the hot corners overshot to
703 to 1242 mV. With four bias currents and the node shunts of note 80
the starts settle in 33.4 to 80.5 us and peak at 619.5 mV at most, but the
restart after the long pd pulse at ff_hot, -40 C, 1.98 V still peaked at
633.4 mV. The push on node A was then cut from two thirds to a third of the
bias current (MJ, MJ2 and MJ3 from 1/10 to 1/20), which brought that
restart to 620.7 mV and moved the start at ss_cold, -40 C from 80.5 to
82.7 us. Three bias currents in the floor instead gave 598.6 mV there but
97.9 us at ss_cold, -40 C. The trials come from scratch copies of the decks
of ``signoff sim signoff/unaref.toml startup supply --corner tt,ss_cold,ff_hot
--samples 0``.

80. Femtosecond steps on nodes between two off devices
======================================================

With the amplifier of notes 77 and 78 ngspice could spend many minutes on
steps of 10^-13 to 10^-12 s early in the supply ramp. In the first
integration run six of 30 start-deck runs took 374 to 1219 s against 11 to
52 s for the others, and trim, operating-point and open-pin runs ground in
the same way. The node between MXD and MXB, both off at that supply, has
about 0.1 fF and no conductance but the junctions, and it jumped by tens of
nV between accepted points. Removing the two devices ended the grind in the
trim deck but not in every start deck, since other series stacks of long
devices (the kick and push chains) leave such nodes too. A width of
0.55 um, a length of 19 um, a maximum step of 0.2 or 0.1 us, trtol 7 and
itl4 100 did not help. Every bench that starts the part now adds 1 fF from
each node to ground (``.option cshunt=1e-15``), less than the wiring of any
drawn node, and the grind is gone (supply at tt 52.6 s against 1219 s).
The shunts move a start: on the first integration circuit the start peak at
tt, -40 C rose from 606.0 to 618.9 mV and the restart peak at tt from
623.0 to 631.7 mV. A start's peak depends on the capacitance of the nodes
of the kick and push chains at that level, and the rows are judged with the
shunts. The figures come from copies of the decks of ``signoff sim
signoff/unaref.toml startup supply ramp dip loop --corner tt,ss_cold,ff_hot
--samples 0 -j 8`` with and without the option, and ``signoff sim
signoff/unaref.toml startup supply --corner tt,ss_cold,ff_hot --samples 0
-j 5`` with it.

81. Trim points at 27 C chained in one ngspice
==============================================

The trim bench started every point of a set from zero, 17 starts a set,
about 9 s of each in the first 40 us. The points at 27 C on the nominal
netlist (code 16, one or two neighbours, the two other supplies) now run in
one ngspice in pipe mode. The first is a start, and each later point moves
the trim pins (10 ns edges) and the supply (1 us ramp) of the settled part
and resumes it, with the start's checks from 50 us after the change. A
resume keeps the temperature of the start (Vref stayed at 600.142 mV after
``option temp=125``), so each temperature remains a start. At ss and ff,
-40, 27 and 125 C, chained points read the Vref of fresh starts to within
3 uV. The change from code 16 to 15 at tt, 1.8 V (four pins at once) twice
landed on a false state of the resistor bodies. A chained point that does so
stops at its next check and opens a new session with a start of its own, so
the figures stay those of a start. A set now takes 14 to 16 ngspice runs.
The figures come from a scratch driver that ran both kinds side by side on
the decks of ``signoff sim signoff/unaref.toml trim --corner ss_cold,ff_hot
--samples 0``.

82. Trim points stopped on a timestep too small
===============================================

In ``.ci/run`` on commit 2240263 eight of the 30 trim samples at tt gave no
value. One point of each (for example sample 11, code 16, 100 C, 1.8 V)
stopped at 6.07 us of the supply ramp with a timestep too small on the
node between MFA and the four 1/16 devices of the start-up's floor replica,
and its retry at the finer step (0.2 us, still trapezoidal at trtol 3)
stopped at the same place. The same deck with Gear integration, or with
the default trtol of 7, settles to 597.798 mV. A retry with Gear alone
(``.ci/run`` on commit 3c8f671) left five other samples (14, 18, 23, 25
and 27) stopped at the same node, each of which settles with the default
trtol of 7 at 0.2 us (597.445, 599.861, 597.267, 598.409 and 595.720 mV),
while 1 TOhm from every node to ground cured four of them and moved Vref by
0.07 mV. The retry now runs at 0.2 us with the default trtol, and then with
Gear, and the first try keeps the trapezoidal rule at trtol 3. The figures
come from copies of the points' decks from those runs, with signoff's own
ngspice settings. In ``.ci/run`` on commit 8466989 every trim
sample gave a figure, but the model bench's own deck method did not take
the new integration argument and stopped with a type error at every
corner; it now passes it on.

83. Trim points at 100 C stopped through every retry
====================================================

In the trim run over a second draw of 100 samples at tt (``make
trim-draw`` on commit 3852766, ``doc/trim_draw_record.md``) five samples
(20002, 20021, 20025, 20038 and 20095) gave no value. In each a start at
100 C stopped 5.95 to 6.04 us into the supply ramp with a timestep too
small on the node of note 82 (xstart.net20, MFA over the floor replica),
at the first try, at trtol 7 and with Gear at 0.2 us alike. A 30 us ramp
stopped at the same node at 11.2 us. Gear at 0.1 us took the point of
sample 20021 through to 596.297 mV, and so did Gear at 0.2 us with gmin
1e-11 (596.554 mV, not used, since it changes the circuit). The bench now
tries Gear at 0.1 us as a fourth step. The figures come from copies of the
point's deck with signoff's own ngspice settings.

84. Trimmed TC failed on a second draw of samples
=================================================

tc_trimmed_mismatch was met over the 30 fixed samples of CI (91.2 ppm/C at
sample 26, ``.ci/run`` on commit 8466989), but a second draw of 100 samples
at tt missed it (101.5 ppm/C at sample 20039, ``make trim-draw`` on commit
3852766, the second-draw record). The R1 trim sets the 27 C level through
the PTAT weight, so a level error that is not PTAT becomes a slope across
the range. The contribution bench (``make contributions``) perturbs each
device by one sigma of the kit's mismatch, trims at 27 C and reads the box
TC that is left. On commit 7812ac0 it gave 46.5 ppm/C in all, of which the
amplifier's loads gave 25.0, its fold sinks 17.7 and its pair 13.4, and
mirror legs B and OUT 23.5 and 15.3. The offset of the amplifier reaches
Vref with a gain near 6, and legs B and OUT act as it does. The resistors
and PNPs, which the plan had budgeted first, gave less than 10 each.

85. Mirror legs of 2 x 3 units
==============================

A third 4/20 level in each stack of the mirror legs (8/60, 480 um2 a leg)
lowers the legs' terms to 0.71 of their 2 x 2 figures (A 6.0, B 16.8,
OUT 10.9 ppm/C, contribution bench on commit 09738e2), more than the square
root of the area alone, because the longer legs also sit at a lower gm/I.
Larger legs were tried (trial record of the matching work). Legs of 20/100
gave 12.9 ppm/C but every start overshot to 720 to 790 mV, a trial whose
cause was not taken further, and 8/80 and 16/80 gave 16.1 and 16.0 ppm/C
for more gate area on pg. The bias leg (MB1, MB1B), the start-up
replica (six 2/20) and the kick detector (three 0.5/20) keep their ratio to
a leg. The drawn core grew from 37,742 to 52,265 um2 and passes DRC and LVS
(``signoff run signoff/unaref_core.toml`` on commit 09738e2).

86. Amplifier loads degenerated by resistors
============================================

The amplifier's load mirror (three 4/20 lvt in series a side) and fold sinks
(three 6/20) gave 25.0 and 17.7 ppm/C of the trimmed-TC spread (note 84).
Larger MOS loads slow the pm node and the start, so each load is now two
12/20 lvt on about 0.9 MOhm of res_xhigh_po (three 2.85/420 segments, about
150 mV at tt). The resistor sets the load current, and the MOS mismatch
reaches it divided by one plus gm R, near 5. The sinks are six 12/20 in
series (1440 um2 a side), the pair 650/3 lvt in 65 fingers, and the fold
cascodes 3/8 lvt, which keep their Vds with the longer sinks. The first cut
(amplifier trial t1) overshot every start at ff_hot, -40 C to 742 mV: x1
waited near vdd while A was above P and had 0.7 V to slew when P crossed A.
Three 0.5/20 pfets across each resistor string, on kick_n, let the loads
carry the kick's current, which the dip at ss_cold, -40 C needs.

87. x1 clamp, its chatter and a start into a high state
=======================================================

A replica of the second stage (MQS 0.42/8 lvt on x1 against MNS 0.84/16 on
nb) pulls xs low once MQ carries less than half of MN2, and MCL then pulls
x1 down, so x1 waits near the MQ threshold and the crossing of P over A
turns MQ on without a slew. The start peak at ff_hot, -40 C fell from 742
to 603 mV (amplifier trials t2 and t3). Drawn 1/1 lvt, MCL made x1 chatter
by 0.1 mV at 1 mV supply and 125 C, because the loop through x1, MQS and
xs crosses unity near 50 MHz, above the x1 pole near 10 MHz; tt, 125 C
starts took 3 to over 25 minutes and one ff_hot, 125 C sample stopped on a
timestep too small. The same circuit also started into a second, high
state at one sample of a trim run over the second draw (sample 20001,
27 C, 1.8 V): pg at 0.10 V, nb at 0.88 V and Vref at 1.517 V held for the
rest of the run, with the pair's inputs near 1.1 V and its tail starved.
MCL is now 1/2 lvt with 0.1 pF from xs to vdd. With MCL 1/2, before the
capacitor was added, 52 starts at 27 C and 16 each at -40 and 125 C (seeds
20001 and up, scratch copies of the trim bench's first point) all settled
between 593.8 and 607.6 mV. In the trim run over the second draw, on
the final circuit with the capacitor, 54 samples finished and every one of
their starts settled, but sample 20005 spent 74 minutes on its start at
125 C (point 15) without finishing before the run was stopped, so a start
at 125 C could still grind on the clamp; note 89 gives the cause and
the fix (MCL 1/8).

88. A start on a false state at both steps
==========================================

With the degenerated amplifier one start of 180 in the startup bench (tt,
-40 C, 1.62 V, sample 20, amplifier trial t4) landed on a false state of
the resistor bodies at the 0.5 us step and again at 0.1 us: nodes P, A, B,
e2 and the R1 taps went to -0.9 to -2.3 V from about 25 us on. The same
deck with a first step of 0.05, 0.2 or 0.3 us settles to 598.166 mV. The
startup bench now tries 0.2 us third, and the copy of that deck with the
new control block gives 598.166 mV on its third try.
In ``.ci/run`` on commit ac38cef the planted fault amp_inputs_swapped was
not counted as caught, because one of its six start-up runs (ff_hot,
-40 C, 1.62 V) stopped on a timestep too small at 256 us instead of giving
the low Vref of a part that never starts. A trial that repeated such a run
inside the deck at the next step gave 116.6 mV at 0.1 us, but signoff
still read the run as giving no value from the first try's error in the
same log, so the trial was not kept and the fault stays open in
signoff/pending.

89. The clamp's grind at 125 C, and a faulted start that stopped
================================================================

Sample 20005 of the second draw spent 74 minutes on one start at 125 C
(its silicon point at code 15) without finishing. A copy of that deck
stopped advancing near 1.6 us, on the supply ramp at about 0.1 V; with
MCL removed it passed 5 us in 1.4 s of 33 time points, and with Gear
integration it passed in 98 s of 495 points, taking tiny steps at 0.73 us
while the supply was still 1 mV. So the trapezoidal steps of the trim
bench rang in the loop through MCL, MQS and xs, where every device is far
below threshold; the 0.1 pF on xs alone did not stop it (the deck without
CXS also stalled). A weaker MCL lowers that loop's gain: at 1/4 and 1/8
lvt and at 1/2 standard Vt the deck passed 5 us in about 1.5 s. Standard
Vt moved that point's settled Vref by 2 mV against the deck without MCL,
while 1/4 and 1/8 lvt left it within 5 uV, since xs sits near 1.65 V in
operation and an lvt MCL is off. With 1/4, one start of sixty at ss_cold,
-40 C (sample 7) stopped on a timestep too small at 68 us at the body of
MJS in the start-up, where 1/2 and 1/8 both settle to 597.97 mV. MCL is
now 1/8 lvt. In copies of the trim decks, every silicon start at 125 C
that the stopped draw had written (55 samples) settled in 18 to 23 s, and
sample 20005 gives 601.26 mV. The start peak at ff_hot, -40 C is 602.4 mV
on the schematic (608.6 mV at its worst sample), so the clamp still does
its work.

The same change gave the planted fault amp_inputs_swapped its six
figures: in copies of the six faulted start-up decks of the CI run on
commit ac38cef, with only MCL changed, Vref ends at 118 to 178 mV and no
run stops, where the ff_hot, -40 C run had stopped on a timestep too small
at a kick edge. Such a part oscillates through the kick detector, so its
runs are sensitive to any change of the circuit; the fault is judged
again in each CI run.

90. A trim point at 100 C stopped at every step again
=====================================================

In ``make trim-draw`` on commit 254d692 (MCL 1/8), 99 of the 100 samples
gave every figure, but sample 20098 gave none: its start at 100 C, code
15, 1.8 V stopped 6.1 to 6.3 us into the supply ramp (vdd near 0.93 V)
with a timestep too small on the node between MFA and the floor replica
of the start-up (the node of notes 82 and 83), at the first try, at trtol
7 and with Gear at 0.2 and 0.1 us alike. The same deck with MCL 1/2
stopped at the same instant, so the clamp change did not cause it. At
the last point ngspice accepted, the joints of the amplifier's kick
stacks (four 0.42/20 pfets on kick_n) stood at -0.14 V and, 1 us
earlier, -0.86 V, pulled down as kick_n fell and turned the long devices
on; 10 fF on the MFA joint let the trapezoidal try through but not the
Gear tries, and a 3 x 3 um MIM capacitor there did not help, so no
circuit change was kept. The same deck over a supply ramp of 5, 30 or
60 us instead of 10 us settles to 596.098 to 596.099 mV, the value the
10 fF copy also reached, so the point is a single settled state and only
the route to it fails. The trim bench now tries a 30 us ramp after its
four tries at the 10 us ramp. The cause at that node is not removed: in
note 83 a 30 us ramp of an earlier circuit stopped there too.

91. The loop bench at ff_hot on a false state
=============================================

In ``.ci/run`` on commit 04eece0 the loop bench at ff_hot found its
operating point on a false solution of the behavioural resistors (e2 at
-0.82 V, Vref at 1.62 V), so phase_margin and loop_dc_gain gave no value
there; the run before the clamp change (commit ac38cef) had found the
working state. The bench's Newton guess held the core's nodes but not the
joints of the start-up's strings (note 65) nor those of the amplifier's
load resistors, which came with the degenerated loads. With the start-up
joints alone a copy of that deck landed on another false state (b at
-1.42 V); with the amplifier's joints near their working voltages as well
it found the working state (84.1 dB, 69.6 deg), and so did the original
deck at a 50 ns step (84.0 dB, 70.0 deg). The loop bench now gives both
strings' joints in its guess and seeks a false state once more at 50 ns;
``signoff sim signoff/unaref.toml loop --corner tt,ss_cold,ff_hot`` then
found the working state at the first try at all three corners. The
second try, run on the CI deck of ff_hot without the new guess, found the
working state (84.0 dB, 70.0 deg) once the return ratio named its first
AC sweep by the plot it landed in: a second op numbers the AC plots anew,
so the bench's fixed name ac1 read nothing.

92. The AC rejection curve at ss_cold disagrees with the PSRR row
================================================================

``make psrr-plot`` on commit 431abd4 reads 53.3 dB at 1 kHz at ss_cold,
flat from 10 Hz, while the transient bench of psrr_1khz reads 75.7 dB there
(``.ci/run`` on commits ac38cef and 32a2e94) from the same operating point
(Vref 599.32 mV, e2 0.744 V, b 0.794 V). At tt and ff_hot the two agree
within 0.8 dB; before the amplifier rework the AC curve read about 65 dB
at ss_cold. The cause is not found and nothing is fixed: the row is judged
by the transient bench and met, the datasheet states the difference, and
signoff/pending lists it (psrr-ac-ss-cold).
