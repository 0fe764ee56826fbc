unaref supply current, power-down and restart
* ------------------------------------------------------------------------------
* supply.sp  Running, a long and a short power-down, from one transient
* ------------------------------------------------------------------------------
* Ramp from 1 us, settled current before tpd1, pd high for tlong from tpd1,
* restart watched for twin, pd high again for tshort, restart watched for twin.
* The post of bench supply in signoff/unaref.toml reads the same times.
.include build/spice/unaref_top.spice

* 1 fF from every node to ground. Without it ngspice can spend many minutes on
* femtosecond steps where a node between two off devices has almost no capacitance.
.option cshunt=1e-15

.param tpd1   = 200u
.param tlong  = 100u
.param twin   = 300u
.param tshort = 10u
.param trel1  = {tpd1 + tlong}
.param tpd2   = {trel1 + twin}
.param trel2  = {tpd2 + tshort}
.param tstop  = {trel2 + twin}
.csparam tpd1  = {tpd1}
.csparam trel1 = {trel1}
.csparam tpd2  = {tpd2}
.csparam tstop = {tstop}
.csparam tmax  = 0.5e-6
.csparam tfine = 0.1e-6

* The corner at 0.9 us brings the step down before the ramp (startup.sp).
vsup   supply 0 pwl(0 1m 0.9u 1m 1u 1m 11u {vdd})
rsup   supply vdd   1
vpd    pdsrc  0     pwl(0 0 {tpd1} 0 {tpd1 + 10n} {vdd} {trel1} {vdd} {trel1 + 10n} 0
+                       {tpd2} 0 {tpd2 + 10n} {vdd} {trel2} {vdd} {trel2 + 10n} 0)
rpd    pdsrc  pd    1k
vt0    t0src  0     dc 0
rt0    t0src  trim0 1k
vt1    t1src  0     dc 0
rt1    t1src  trim1 1k
vt2    t2src  0     dc 0
rt2    t2src  trim2 1k
vt3    t3src  0     dc 0
rt3    t3src  trim3 1k
rt4    supply trim4 1k
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p
.include benches/zero_start.spice

.control
set num_threads=1
save v(vref) i(vsup) v(xref.xstart.s) v(xref.kick_n) v(xref.pc) v(vdd) v(xref.p) v(xref.ax) v(xref.pg) v(xref.xcore.b) v(xref.xcore.e2) v(xref.xstart.rr) v(xref.xstart.rr_1) v(xref.xstart.rr_2) v(xref.xstart.rr_3) v(xref.xstart.rb) v(xref.xstart.rb_1) v(xref.xstart.rb_2) v(xref.xstart.rb_3) v(xref.xstart.rb_4) v(xref.xstart.rb_5) v(xref.xstart.rb_6) v(xref.xstart.rb_7) v(xref.xamp.rl1) v(xref.xamp.rl2) v(xref.xcore.t1) v(xref.xcore.t2) v(xref.xcore.t3) v(xref.xcore.t4) v(xref.xcore.t5) v(xref.xcore.t6) v(xref.xcore.t7) v(xref.xcore.t8) v(xref.xcore.t9) v(xref.xcore.t10) v(xref.xcore.t11) v(xref.xcore.t12) v(xref.xcore.t13) v(xref.xcore.t14) v(xref.xcore.t15) v(xref.xcore.t16) v(xref.xcore.t17) v(xref.xcore.t18) v(xref.xcore.t19) v(xref.xcore.t20) v(xref.xcore.t21) v(xref.xcore.t22) v(xref.xcore.t23) v(xref.xcore.t24) v(xref.xcore.t25) v(xref.xcore.t26) v(xref.xcore.t27) v(xref.xcore.t28) v(xref.xcore.t29) v(xref.xcore.t30) v(xref.xcore.t31)
set sentinels = ( vref xref.p xref.ax xref.pg xref.pc xref.xcore.b xref.xcore.e2 xref.xstart.rr xref.xstart.rr_1 xref.xstart.rr_2 xref.xstart.rr_3 xref.xstart.rb xref.xstart.rb_1 xref.xstart.rb_2 xref.xstart.rb_3 xref.xstart.rb_4 xref.xstart.rb_5 xref.xstart.rb_6 xref.xstart.rb_7 xref.xamp.rl1 xref.xamp.rl2 xref.xcore.t1 xref.xcore.t2 xref.xcore.t3 xref.xcore.t4 xref.xcore.t5 xref.xcore.t6 xref.xcore.t7 xref.xcore.t8 xref.xcore.t9 xref.xcore.t10 xref.xcore.t11 xref.xcore.t12 xref.xcore.t13 xref.xcore.t14 xref.xcore.t15 xref.xcore.t16 xref.xcore.t17 xref.xcore.t18 xref.xcore.t19 xref.xcore.t20 xref.xcore.t21 xref.xcore.t22 xref.xcore.t23 xref.xcore.t24 xref.xcore.t25 xref.xcore.t26 xref.xcore.t27 xref.xcore.t28 xref.xcore.t29 xref.xcore.t30 xref.xcore.t31 )

* run, repeated once on a false state
* A node beyond the rails is a false solution of the kit's res_xhigh_po, not
* a state of the part. The run is repeated once at a finer step (design note
* 41), and a second one stops the run with an error. Gear integration as in
* startup.sp.
option method=gear
let attempt = 0
let false_state = 1
while false_state
  let attempt = attempt + 1
  if attempt gt 2
    echo "ERROR: false state of the behavioural resistors at the finer step too"
    quit 1
  end
  if attempt gt 1
    echo "false state of the behavioural resistors: run again at a finer step"
    let tstep = tfine
  else
    let tstep = tmax
  end
  tran $&tstep $&tstop 0 $&tstep
  let span_hi = vecmax(v(vdd)) + 0.5
  let false_state = 0
  foreach node $sentinels
    if (vecmax(v($node)) > span_hi) | (vecmin(v($node)) < -0.5)
      let false_state = 1
    end
  end
end
wrdata supply_vref.txt v(vref)

* running and power-down current, the last 50 us before each edge
let idd_from = tpd1 - 50e-6
let pd_from = trel1 - 50e-6
meas tran supply_avg avg i(vsup) from=$&idd_from to=$&tpd1
meas tran pd_avg avg i(vsup) from=$&pd_from to=$&trel1
let idd_ua = -supply_avg * 1e6
let idd_pd_ua = -pd_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_pd_ua = $&idd_pd_ua"

* restart after the long pulse, read just before the short one
meas tran restart_v find v(vref) at=$&tpd2
meas tran s_long_v find v(xref.xstart.s) at=$&tpd2
meas tran kick_n_long_v find v(xref.kick_n) at=$&tpd2
let restart_mv = restart_v * 1000
echo "vref_restart_mv = $&restart_mv"
echo "s_end_v = $&s_long_v"
echo "kick_n_end_v = $&kick_n_long_v"

* restart after the short pulse, at the end
let last = length(v(vref)) - 1
let short_mv = v(vref)[last] * 1000
let s_short_v = v(xref.xstart.s)[last]
let kick_n_short_v = v(xref.kick_n)[last]
let pc_end_v = v(xref.pc)[last]
echo "vref_short_mv = $&short_mv"
echo "s_short_end_v = $&s_short_v"
echo "kick_n_short_end_v = $&kick_n_short_v"
echo "pc_end_v = $&pc_end_v"
.endc
.end
