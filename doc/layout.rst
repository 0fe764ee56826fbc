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
``make layout``. With two stacks of three devices in series, as committed,
the cell measures 311.0 by 168.1 um.

The blocks are listed in the table below, from the top of the cell down.

=================  ==========================================================  ==============
Block              Contents                                                    Size (um)
=================  ==========================================================  ==============
mirror             two rows of four units in one n-well; a unit is a stack     297.4 x 24.0
                   of three 4/20 pfet_01v8_lvt in series and its 4/2 cascode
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

Each leg (A, B and OUT) has ``MIRROR_STACKS`` stacks of ``MIRROR_SERIES``
devices in series, and each stack is drawn as one unit. The series devices
sit side by side in level order, level 0 at the vdd end and the last level
next to the cascode, and neighbours are joined by metal1. The top row holds
the units D, A0, B0, O0 and the lower row O1, B1, A1, D, so the two units of
every leg share the same centroid and the dummy units D sit at the row ends.
A dummy unit holds as many devices as a stack. Each device has the
generator's own n-tap ring inside a common n-well. The ring of level 0 is
tied to vdd by the source riser and the rings of the other series levels by
risers of their own, on the side facing the bus channel. Terminals of the
upper row reach the channel downwards and those of the lower row upwards, at
different places in each row so that the two sets of metal2 risers never
share a column. Only the leg nodes (ma, mb, mo) leave a unit, and the nodes
between levels stay inside it.

Four stacks are drawn as a second block of the same two rows with its own
bus channel, 2 um above the first, with stacks 2 and 3 in the places of 0
and 1. Nine metal2 columns right of the rows join each bus to its partner in
the lower channel. The script stops with an error for a single series
device or an odd number of stacks.

Each device added in series lengthens a unit by 23.0 um and a row by
91.8 um, and the rest of the core stays in place. The sizes of the drawn
cases are given in the table below, from ``signoff run
signoff/unaref_core.toml`` on each case, with the constants set in
``scripts/gen_core.py`` and both generated files remade by ``make
xschem/unaref_core.sch layout/unaref_core_devices.tcl layout``.

========  ======  ==============  ==============  =========  =========  ===================
Stacks    Series  Mirror (um)     Cell (um)       Area um2   Dummy      Verdict
                                                             devices
========  ======  ==============  ==============  =========  =========  ===================
2         2       205.5 x 24.0    224.6 x 168.1   37,742     6          SIGNOFF PASS
2         3       297.4 x 24.0    311.0 x 168.1   52,265     8          SIGNOFF PASS
2         4       389.2 x 24.0    402.8 x 168.1   67,701     10         SIGNOFF PASS
4         3       297.4 x 50.0    320.5 x 194.1   62,187     16         SIGNOFF FAIL (lvs)
4         4       389.2 x 50.0    412.3 x 194.1   80,009     20         SIGNOFF FAIL (lvs)
========  ======  ==============  ==============  =========  =========  ===================

DRC was clean and core_vref_balance was met in every case. With four stacks
LVS, and with it the planted fault, fails against the drawn schematic,
because ``gen_core.build()`` wires only stacks 0 and 1 of a leg to its leg
node and output and leaves the cascodes of stacks 2 and 3 on nets of their
own. The same layouts matched a netlist whose mirror lines were typed from
``gen_core.devices()`` (172 and 184 devices), so four stacks need the
schematic writer fixed before they can be signed off.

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
                           (vdd), two units of n + 1 devices for each pair of stacks of
                           n in series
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
capacitance only and simulated the core bench on that netlist. The run was
made by hand on the committed core (two stacks of three, commit 09738e2;
the core has not changed since), and the verdict was SIGNOFF PASS.

==================================  ============================================
Check                               Result
==================================  ============================================
DRC, KLayout deck and Magic         0 errors
LVS                                 148 devices and 39 ports match, shorted
                                    dummies dropped
extraction                          1876 fF of wiring capacitance
area (unaref_core.area_um2)         52,265 um2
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
tt         1.80    27 C     600.43            600.42            0.737
ss_cold    1.62    -40 C    599.60            599.59            0.485
ff_hot     1.98    125 C    598.91            598.91            0.991
=========  ======  =======  ================  ================  ============

The row core_vref_balance asks for 554 to 646 mV at every corner. On the
earlier core of two stacks of two, a ramp twice as slow gave 600.32 mV at
tt against 600.47 mV, so the ramp itself raises the figure by about
0.15 mV; that was not rerun on this core. Mismatch was not simulated, and
antenna and density rules were not run.

4. Build
========

``make layout`` writes ``build/layout/unaref_core.gds`` and
``make layout-png`` the picture ``doc/img/unaref_core_layout.png``.

.. image:: img/unaref_core_layout.png
