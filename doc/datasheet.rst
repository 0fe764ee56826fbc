================
unaref datasheet
================

1. Description
==============

unaref is a 600 mV current-mode sub-bandgap voltage reference for the 1.8 V
domain of a SKY130 power-management chip, delivered as hard IP. A CTAT
current Vbe1/R2 and a PTAT current set by the R1 tap string are summed in a
cascoded pfet mirror and copied into R3, so the output is a scaled bandgap
voltage. A 5-bit trim selects one of 32 taps of R1 at about 3 mV a step, and
a start-up circuit with its own bias brings the loop out of the state with
no current. The part draws about 5 uA, stays on in standby, and can be
powered down.

Every figure below names its source: the real-number model, the transistor
circuit (the drawn core from its extracted layout, the other cells from
their schematics with estimated wire loads, the decoder as sky130_fd_sc_hd
cells at transistor level), the decoder's RTL, or a layout.

2. Pins
=======

The pins of unaref are listed below. pd and trim are 1.8 V CMOS inputs. Each
has a half-latch keeper that holds it at its default (running at code 16)
when it is left open from power-up. A pin that is driven away from its
default and then released is held by nothing and returns only through
junction leakage, so a pin that is used must stay driven.

=========  ======  =============================================  ===========
Pin        Type    Function                                       Open pin
=========  ======  =============================================  ===========
vdd        supply  1.62 to 1.98 V
vss        ground
vref       output  600 mV reference, for up to 1 pF of load
pd         input   power-down, active high                        low
trim4      input   trim code, most significant bit                high
trim3..0   input   trim code                                      low
=========  ======  =============================================  ===========

3. Operating conditions
=======================

The part is specified for the conditions below.

=======================  ======================================
Condition                Range
=======================  ======================================
Supply vdd               1.62 to 1.98 V
Junction temperature     -40 to 125 C
Load on vref             1 pF, no DC load
Trim                     set once at 27 C and 1.8 V
=======================  ======================================

4. Characteristics
==================

Every row of the specification and of the project's own review is listed
below with its limit, its typical (tt, 1.8 V, 27 C unless the row names
other points) and its worst figure over the corners tt, ss_cold (ss,
passives high, 1.62 V, -40 C) and ff_hot (ff, passives low, 1.98 V, 125 C)
and, where a row asks for them, 30 fixed-seed mismatch samples at tt. A row
marked pending is in ``signoff/pending`` with its reason and best figure.
The table is written by ``make datasheet`` (``scripts/datasheet_table.py``).
The rows tc_trimmed, tc_stretch and their mismatch forms are simulated with
ngspice's res_xhigh_po body, which drops the kit's resistor temperature
coefficients (tc1, tc2). The figure to expect of silicon is tc_silicon, the
same box TC with those coefficients restored: 59.9 ppm/C at tt and
65.4 ppm/C at ss_cold, so on silicon the stretch goal of 40 ppm/C is not
met.

.. include:: datasheet_rows.rst

5. Curves
=========

The curves below are drawn by ``make datasheet``
(``scripts/plot_datasheet.py``) from a sign-off run, from ``make run``
(every trim code at tt), from ``make psrr-plot`` and from ``make yield``.
They were drawn from the sign-off run of ``.ci/run`` on commit 32a2e94
and from ``make run``, ``make psrr-plot`` and ``make yield`` on commit
431abd4, whose circuit is the same. The row table of section 4 is from the
run it names. At ss_cold the rejection curve reads 53.3 dB at 1 kHz, while
the transient bench of the row psrr_1khz reads 75.7 dB at the same
operating point (Vref 599.32 mV, e2 0.744 V, b 0.794 V); at tt and ff_hot
the two agree within 0.8 dB. The cause of that difference is not found,
and it is listed in signoff/pending.

.. figure:: img/vref_temperature.png

   Trimmed output against temperature at the three corners (transistors).

.. figure:: img/vref_code.png

   Output against trim code at tt, 27 C (transistors).

.. figure:: img/psrr.png

   Supply rejection with a 1 pF load at the three corners (transistors).

.. figure:: img/startup.png

   Start-up after a 10 us supply ramp (transistors).

.. figure:: img/pd_release.png

   Restart after pd is released (transistors).

.. figure:: img/untrimmed_spread.png

   Output at code 16 before trim: the model's mismatch population beside the
   30 transistor samples, against the reach of the codes.

6. Noise
========

The output noise is an estimate from ngspice's .noise at the working point,
code 16 and 1 pF (``make noise``, ``doc/noise_record.md``). The kit's poly
resistor makes no thermal noise in ngspice, so the bench restores 4kT/R for
R3, R2a, R2b and R1. The flicker noise of Q1 sets most of it.

=========  ==============  ==================  =======================
Corner     1 kHz           0.1 to 10 Hz        10 Hz to 100 kHz
=========  ==============  ==================  =======================
tt         1645 nV/rtHz    75.5 uV rms         326 uV rms
ss_cold    1453 nV/rtHz    32.3 uV rms         307 uV rms
ff_hot     1589 nV/rtHz    78.1 uV rms         327 uV rms
=========  ==============  ==================  =======================

7. Trim and yield
=================

The trim is set at 27 C and 1.8 V to the code nearest 600 mV. Over 100,000
model samples with the kit's device sigmas (``make yield``,
``doc/yield_record.md``), every sample lies within the reach of the codes
before trim and within 600 ± 3 mV after it. The model's yield of the TC
after trim is not given here. Its trimmed-TC sigma is 14.8 ppm/C against
23.3 ppm/C over the transistor samples, so the model understates the spread
of the TC and would overstate its yield. The TC over the transistor samples
is the figure to use (section 4, rows tc_trimmed_mismatch and
tc_silicon_mismatch).

8. Area
=======

The drawn core (PNP array, resistor network, tap switches and mirror) is
measured by sign-off. The other blocks are not drawn yet. Their area is
estimated from their device areas and the core's ratio of drawn area to
device area, and the decoder from its routed die (``make datasheet``,
``scripts/area_estimate.py``). The figures below come from ``make
datasheet`` on the sign-off runs of ``.ci/run`` on commit 32a2e94, where
the drawn core measured 52,265 um2.

.. include:: datasheet_area.txt
   :literal:

.. figure:: img/unaref_core_layout.png

   The drawn core.

9. Views for integration
========================

The views an integrator takes are listed below. None of the built files is
kept in the repository, and the Makefile builds each of them.

=============================  ===============================================
View                           Source
=============================  ===============================================
Symbol                         ``xschem/unaref.sym``
SPICE netlist                  ``spice/unaref.spice`` with the cell netlists
                               from ``make netlists``
Real-number model              ``rtl/unaref_model.sv`` (with
                               ``rtl/unaref_trimdec.sv``)
Core layout (GDS)              ``make layout``, ``build/layout/unaref_core.gds``
=============================  ===============================================
