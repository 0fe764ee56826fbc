unaref operating point and headroom
* ------------------------------------------------------------------------------
* oppoint.sp  Headroom of every stacked path, pg, pc and tap resistance
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

vsup   supply 0 dc {vdd}
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p
itap   0 xref.p dc 0 ac 1

.control
set num_threads=1
* Operating points come from a 10 us supply ramp and 490 us of settling, the
* way the part starts. Newton from a guess can land on a false solution of
* the behavioural res_xhigh_po with the R1 string below ground.
optran 0 0 0 100n 500u 10u
op

* working state
* A point outside the working state stops the run with an error, so that no
* figure is judged from it.
let vref_v = v(vref)
let e2_v = v(xref.xcore.e2)
let b_v = v(xref.xcore.b)
let kick_v = v(xref.kick_n)
echo "state: vref $&vref_v e2 $&e2_v b $&b_v kick_n $&kick_v"
if (vref_v < 0.3) | (vref_v > 0.9) | (e2_v < 0.2) | (b_v < e2_v) | (kick_v < 0.5 * v(vdd))
  echo "ERROR: operating point is not the working state"
  quit 1
end

* headroom
let pg_v = v(xref.pg)
let pc_v = v(xref.pc)
let mirror_vsd_mv = (v(vdd) - v(xref.xcore.ma)) * 1000
let cascode_a_vsd_mv = (v(xref.xcore.ma) - v(xref.xcore.a)) * 1000
let cascode_out_vsd_mv = (v(xref.xcore.mo) - v(vref)) * 1000
let tail_vsd_mv = (v(vdd) - v(xref.xamp.tail)) * 1000
let pair_a_vsd_mv = (v(xref.xamp.tail) - v(xref.xamp.f1)) * 1000
let pair_p_vsd_mv = (v(xref.xamp.tail) - v(xref.xamp.f2)) * 1000
* smaller of two values, (x + y - |x - y|) / 2
let pair_vsd_mv = (pair_a_vsd_mv + pair_p_vsd_mv - abs(pair_a_vsd_mv - pair_p_vsd_mv)) / 2
let sink_vds_mv = (v(xref.xamp.f1) + v(xref.xamp.f2) - abs(v(xref.xamp.f1) - v(xref.xamp.f2))) / 2 * 1000
let load_vsd_mv = (v(vdd) - v(xref.xamp.x1)) * 1000
let second_vds_mv = v(xref.pg) * 1000
echo "pg_v = $&pg_v"
echo "pc_v = $&pc_v"
echo "mirror_vsd_mv = $&mirror_vsd_mv"
echo "cascode_a_vsd_mv = $&cascode_a_vsd_mv"
echo "cascode_out_vsd_mv = $&cascode_out_vsd_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "pair_vsd_mv = $&pair_vsd_mv"
echo "sink_vds_mv = $&sink_vds_mv"
echo "load_vsd_mv = $&load_vsd_mv"
echo "second_vds_mv = $&second_vds_mv"
print v(xref.xamp.tail) v(xref.xamp.f1) v(xref.xamp.f2) v(xref.xamp.pm) v(xref.xamp.x1) v(xref.pg) v(xref.nb) v(xref.pt) v(xref.p) v(xref.ax) v(vref)

ac lin 1 1 1
let ron = abs(v(xref.p) - v(xref.xcore.t16)) / 1000
let ron_kohm = ron
echo "tap_ron_kohm = $&ron_kohm"
.endc
.end
