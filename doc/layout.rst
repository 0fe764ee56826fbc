==================
unaref_core layout
==================

1. Floorplan
============

The core is drawn in Magic by ``layout/unaref_core.tcl``. Every device comes
from the kit's own Magic generators (``sky130_fd_pr__pfet_01v8_lvt``,
``sky130_fd_pr__nfet_01v8_lvt``, ``sky130_fd_pr__res_xhigh_po_2p85`` and
``_5p73``, ``sky130_fd_pr__pnp_05v5_W3p40L3p40``), and every wire is drawn by
the script itself. Sizes are read from ``layout/unaref_core_devices.tcl``,
which ``scripts/core_table.py`` types out from ``gen_core.devices()``, so a
change of size in the schematic generator reaches the layout through
``make layout``. The cell measures 224.6 by 168.7 um.

The blocks are listed in the table below, from the top of the cell down.

=================  ==========================================================  ==============
Block              Contents                                                    Size (um)
=================  ==========================================================  ==============
mirror             two rows of four units in one n-well; a unit is a stack     205.5 x 24.0
                   of two 4/20 pfet_01v8_lvt and its 4/2 cascode
bus channel        nine metal3 buses between the rows (vdd, pg, pc, ma, mb,    inside mirror
                   mo, a, b, vref)
array channel      metal3 tracks vss, a, b and vref above the resistors        205 x 6
R2 array           R2a and R2b interleaved, 40 segments and 2 dummies of       140.9 x 81.1
                   2.85 x 75.37 um in one substrate ring
R3 array           10 segments and 2 dummies of 2.85 x 73.70 um in one ring    41.0 x 79.4
PNP array          nine pnp_05v5_W3p40L3p40 at a 6.44 um pitch, Q1 centred     19.6 x 19.6
R1B                one 2.85 x 130.50 um segment in its own ring, right edge    3.25 x 135.1
tap string         31 segments of 5.73 um width at a 6.21 um pitch, tap        194 x 10
                   switches for even codes above and odd codes below
MSA                always-on switch, left of the R2 array                      3 x 4
=================  ==========================================================  ==============

1.1 Mirror
----------

Each leg (A, B and OUT) has two stacks, and each stack is drawn as one unit
of its two series devices side by side with the cascode at the end, joined
by metal1. The top row holds the units D, A0, B0, O0 and the lower row O1,
B1, A1, D, so the two units of every leg share the same centroid and the
dummy units D sit at the row ends. Each device has the generator's own n-tap
ring inside a common n-well, tied to vdd on the side facing the bus channel.
Terminals of the upper row reach the channel downwards and those of the
lower row upwards, at different places in each row so that the two sets of
metal2 risers never share a column.

1.2 Resistors
-------------

R2a takes the odd and R2b the even positions of the R2 array. Consecutive
segments of one resistor are two positions apart, so their joins alternate
between the ends. R2a joins on metal2 on the outer contact row of a pad, R2b
on metal3 on the inner row, and the R3 joins are metal1 between neighbouring
pads. The last end of each resistor is strapped to the array's own ring, which
is vss. The two arrays' rings are joined in metal1 and carry the vss port.

The tap string runs left to right from node b. Neighbouring pads are joined
in metal1 on alternate ends, so each join is a tap. The switch of each tap
sits over or under it, with its drain riser straight onto the join, its
source on the p bus of its side and its gate riser ending at the select's
label. R1B runs up the right edge from t31 to e2, which it meets at the top
of the PNP array.

1.3 PNP array
-------------

Q1 is the centre unit of the 3 by 3 array and the eight Q2 units surround it.
The collector rings of neighbouring units overlap as in the kit's own arrays,
and each base is strapped to its collector ring in metal1. The emitters of
the lower row leave downwards and the others upwards to the e2 buses above
and below the array, which are joined at its right side. The riser of Q1
passes the upper e2 bus and ends on the a track of the array channel.

1.4 Dummies and rings
---------------------

The layout holds dummies that the schematic does not. Each is shorted, so
LVS drops it, as listed in the table below.

=================  ======  ===========================================================
Dummy              Count   Connection
=================  ======  ===========================================================
R2 array ends      2       both ends on the array's ring (vss)
R3 array ends      2       both ends on the array's ring (vss)
mirror units D     6       source, drain, gate and ring of each device joined in metal1
                           (vdd)
=================  ======  ===========================================================

The substrate rings of the R2 and R3 arrays, the tap string, R1B, the PNP
collectors and every nfet switch are joined to vss in metal. Each switch ring
is strapped to the string ring, and the MSA ring to the R2 ring. The cascodes'
n-tap rings reach vdd only through the common n-well.

2. Ports
========

Every port is labelled on metal in the top cell, in the order of
``gen_core.PORTS``, as given in the table below.

==============  ==========  =================================================
Port            Layer       Place
==============  ==========  =================================================
vdd, pg, pc     metal3      left end of their mirror buses
vref            metal3      left end of the vref mirror bus
vss             metal3      vss track above the R2 array
ax              metal2      MSA source, left of the R2 array
p               metal3      upper p bus of the tap switches
sel0 to sel31   metal2      end of each switch's gate riser
==============  ==========  =================================================

3. Verification
===============

The figures below come from ``signoff run signoff/unaref_core.toml``, which
ran the kit's KLayout DRC deck and Magic's full rule set, matched Magic's
extraction against ``build/xschem/unaref_core.spice`` with Netgen, extracted
capacitance only and simulated the core bench on that netlist. The verdict
was SIGNOFF PASS.

==================================  ============================================
Check                               Result
==================================  ============================================
DRC, KLayout deck and Magic         0 errors
LVS                                 match, shorted dummies dropped
extraction                          1447 fF of wiring capacitance
area (unaref_core.area_um2)         37,875 um2
planted fault pnp_emitter_via       caught by LVS
==================================  ============================================

The core bench (``benches/core.sp``) ramps pg up from 1.3 V below vdd to
0.5 V below vdd in 4 ms, with pc 0.25 V below pg, sel16 at vdd and every other
select at ground, each through 1 kOhm, and 1 pF on vref. It prints
vref_balance_mv, the output where p first falls through ax, which is node a
at DC. The results are given in the table below, beside the same bench on
the schematic (``signoff sim signoff/unaref_core.toml core --schematic``).

=========  ======  =======  ================  ================  ============
Corner     vdd     Temp     Extracted (mV)    Schematic (mV)    pg (V)
=========  ======  =======  ================  ================  ============
tt         1.80    27 C     600.45            600.40            0.838
ss_cold    1.62    -40 C    599.93            599.88            0.563
ff_hot     1.98    125 C    598.47            598.42            1.123
=========  ======  =======  ================  ================  ============

The row core_vref_balance asks for 554 to 646 mV at every corner. At tt a
ramp twice as slow gave 600.32 mV, so the ramp itself raises the figure by
about 0.25 mV. Mismatch was not simulated, and antenna and density rules
were not run.

4. Build
========

``make layout`` writes ``build/layout/unaref_core.gds`` and
``make layout-png`` the picture ``doc/img/unaref_core_layout.png``.

.. image:: img/unaref_core_layout.png
