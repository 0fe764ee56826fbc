unaref operating point and headroom
* ------------------------------------------------------------------------------
* oppoint.sp  Headroom of every stacked path, pg, pc and tap resistance
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice

* 1 fF from every node to ground. Without it ngspice can spend many minutes on
* femtosecond steps where a node between two off devices has almost no capacitance.
.option cshunt=1e-15
.include benches/common_pins.spice

* Ramp from 1 us. 50 nA into P from tread gives the tap switch resistance;
* at ss and -40 C the switch is near threshold, and 1 uA read 347 kOhm. The
* operating point is read 1 us before tread, so tread must follow the start:
* it is the 200 us start limit, by which a part that meets it has settled.
vsup   supply 0 pwl(0 1m 1u 1m 11u {vdd})
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p
.include benches/zero_start.spice
.param tread = 200u
.csparam tread = {tread}
.csparam tlook = {tread - 1u}
.csparam tstop = {tread + 40u}
.csparam tlast = {tread + 39u}
itap   0 xref.p pwl(0 0 {tread} 0 {tread + 1u} 50n)

.control
set num_threads=1
* The point is the end of a real start. The transient operating point at tt
* and -40 C ran into a false solution of the behavioural res_xhigh_po.
tran 0.5u $&tstop

* false state of the behavioural res_xhigh_po
* A node beyond the rails is a false solution of the kit's res_xhigh_po, not
* a state of the part. The run is repeated once at a finer step (design note
* 41), and a second one stops the run with an error.
let span_hi = vecmax(v(vdd)) + 0.5
let false_state = 0
foreach node vref xref.p xref.ax xref.pg xref.pc xref.xcore.b xref.xcore.e2 xref.xstart.rr xref.xstart.rr_1 xref.xstart.rr_2 xref.xstart.rr_3 xref.xstart.rb xref.xstart.rb_1 xref.xstart.rb_2 xref.xstart.rb_3 xref.xstart.rb_4 xref.xstart.rb_5 xref.xstart.rb_6 xref.xstart.rb_7 xref.xamp.rl1 xref.xamp.rl2 xref.xcore.t1 xref.xcore.t2 xref.xcore.t3 xref.xcore.t4 xref.xcore.t5 xref.xcore.t6 xref.xcore.t7 xref.xcore.t8 xref.xcore.t9 xref.xcore.t10 xref.xcore.t11 xref.xcore.t12 xref.xcore.t13 xref.xcore.t14 xref.xcore.t15 xref.xcore.t16 xref.xcore.t17 xref.xcore.t18 xref.xcore.t19 xref.xcore.t20 xref.xcore.t21 xref.xcore.t22 xref.xcore.t23 xref.xcore.t24 xref.xcore.t25 xref.xcore.t26 xref.xcore.t27 xref.xcore.t28 xref.xcore.t29 xref.xcore.t30 xref.xcore.t31
  if (vecmax(v($node)) > span_hi) | (vecmin(v($node)) < -0.5)
    let false_state = 1
  end
end
if false_state
  echo "false state of the behavioural resistors: run again at a finer step"
  tran 0.5u $&tstop 0 0.1u
  let span_hi = vecmax(v(vdd)) + 0.5
  let false_state = 0
  foreach node vref xref.p xref.ax xref.pg xref.pc xref.xcore.b xref.xcore.e2 xref.xstart.rr xref.xstart.rr_1 xref.xstart.rr_2 xref.xstart.rr_3 xref.xstart.rb xref.xstart.rb_1 xref.xstart.rb_2 xref.xstart.rb_3 xref.xstart.rb_4 xref.xstart.rb_5 xref.xstart.rb_6 xref.xstart.rb_7 xref.xamp.rl1 xref.xamp.rl2 xref.xcore.t1 xref.xcore.t2 xref.xcore.t3 xref.xcore.t4 xref.xcore.t5 xref.xcore.t6 xref.xcore.t7 xref.xcore.t8 xref.xcore.t9 xref.xcore.t10 xref.xcore.t11 xref.xcore.t12 xref.xcore.t13 xref.xcore.t14 xref.xcore.t15 xref.xcore.t16 xref.xcore.t17 xref.xcore.t18 xref.xcore.t19 xref.xcore.t20 xref.xcore.t21 xref.xcore.t22 xref.xcore.t23 xref.xcore.t24 xref.xcore.t25 xref.xcore.t26 xref.xcore.t27 xref.xcore.t28 xref.xcore.t29 xref.xcore.t30 xref.xcore.t31
    if (vecmax(v($node)) > span_hi) | (vecmin(v($node)) < -0.5)
      let false_state = 1
    end
  end
  if false_state
    echo "ERROR: false state of the behavioural resistors at the finer step too"
    quit 1
  end
end

* working state
* A point outside the working state stops the run with an error, so that no
* figure is judged from it.
meas tran vref_v find v(vref) at=$&tlook
meas tran e2_v find v(xref.xcore.e2) at=$&tlook
meas tran b_v find v(xref.xcore.b) at=$&tlook
meas tran kick_v find v(xref.kick_n) at=$&tlook
meas tran vdd_v find v(vdd) at=$&tlook
echo "state: vref $&vref_v e2 $&e2_v b $&b_v kick_n $&kick_v"
if (vref_v < 0.3) | (vref_v > 0.9) | (e2_v < 0.2) | (b_v < e2_v) | (kick_v < 0.5 * vdd_v)
  echo "ERROR: operating point is not the working state"
  quit 1
end

* headroom
meas tran pg_v find v(xref.pg) at=$&tlook
meas tran pc_v find v(xref.pc) at=$&tlook
meas tran ma_v find v(xref.xcore.ma) at=$&tlook
meas tran a_v find v(xref.xcore.a) at=$&tlook
meas tran mo_v find v(xref.xcore.mo) at=$&tlook
meas tran tail_v find v(xref.xamp.tail) at=$&tlook
meas tran f1_v find v(xref.xamp.f1) at=$&tlook
meas tran f2_v find v(xref.xamp.f2) at=$&tlook
meas tran x1_v find v(xref.xamp.x1) at=$&tlook
let mirror_vsd_mv = (vdd_v - ma_v) * 1000
let cascode_a_vsd_mv = (ma_v - a_v) * 1000
let cascode_out_vsd_mv = (mo_v - vref_v) * 1000
let tail_vsd_mv = (vdd_v - tail_v) * 1000
* smaller of two values, (x + y - |x - y|) / 2
let pair_a_vsd_mv = (tail_v - f1_v) * 1000
let pair_p_vsd_mv = (tail_v - f2_v) * 1000
let pair_vsd_mv = (pair_a_vsd_mv + pair_p_vsd_mv - abs(pair_a_vsd_mv - pair_p_vsd_mv)) / 2
let sink_vds_mv = (f1_v + f2_v - abs(f1_v - f2_v)) / 2 * 1000
let load_vsd_mv = (vdd_v - x1_v) * 1000
let second_vds_mv = pg_v * 1000
echo "mirror_vsd_mv = $&mirror_vsd_mv"
echo "cascode_a_vsd_mv = $&cascode_a_vsd_mv"
echo "cascode_out_vsd_mv = $&cascode_out_vsd_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "pair_vsd_mv = $&pair_vsd_mv"
echo "sink_vds_mv = $&sink_vds_mv"
echo "load_vsd_mv = $&load_vsd_mv"
echo "second_vds_mv = $&second_vds_mv"

* tap switch
let tap_drop = v(xref.p) - v(xref.xcore.t16)
meas tran tap_before find tap_drop at=$&tlook
meas tran tap_after find tap_drop at=$&tlast
let tap_ron_kohm = (tap_after - tap_before) / 50n / 1000
echo "tap_ron_kohm = $&tap_ron_kohm"
.endc
.end
