unaref with pd and trim left open, and every pin driven against its keeper
* ------------------------------------------------------------------------------
* openpins.sp  Open control pins, and pins driven against their keepers
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice

* 1 fF from every node to ground. Without it ngspice can spend many minutes on
* femtosecond steps where a node between two off devices has almost no capacitance.
.option cshunt=1e-15

* pd and trim open
* Currents are averaged over the last 100 us of the run, from tavg, the
* 200 us start limit, by which a part that meets it has settled.
.param tavg = 200u
.csparam tavg  = {tavg}
.csparam tstop = {tavg + 100u}
vsup   supply 0 pwl(0 1m 1u 1m 11u {vdd})
rsup   supply vdd 1
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p
.include benches/zero_start.spice

* every pin against its keeper at 1.98 V, whatever the corner supply
* pd and trim0 to trim3 are driven high and trim4 low, each through 1 kOhm, so
* the part is in power-down. The driver sources carry the keeper currents.
.param drive_v=1.98
vdsup  dsupply 0 pwl(0 1m 1u 1m 11u {drive_v})
rdsup  dsupply dvdd 1
vdhigh dhigh   0 pwl(0 1m 1u 1m 11u {drive_v})
vdlow  dlow    0 dc 0
rdpd   dhigh   dpd 1k
rdt0   dhigh   dt0 1k
rdt1   dhigh   dt1 1k
rdt2   dhigh   dt2 1k
rdt3   dhigh   dt3 1k
rdt4   dlow    dt4 1k
xdrv   dvdd 0 dvref dpd dt0 dt1 dt2 dt3 dt4 unaref
cdload dvref 0 1p

* the driven part's resistor-string joints held at zero for the start, as in zero_start.spice
.ic v(dvref)=0 v(xdrv.p)=0 v(xdrv.ax)=0 v(xdrv.xcore.b)=0 v(xdrv.xcore.e2)=0 v(xdrv.xcore.t1)=0
+ v(xdrv.xcore.t2)=0 v(xdrv.xcore.t3)=0 v(xdrv.xcore.t4)=0 v(xdrv.xcore.t5)=0 v(xdrv.xcore.t6)=0
+ v(xdrv.xcore.t7)=0 v(xdrv.xcore.t8)=0 v(xdrv.xcore.t9)=0 v(xdrv.xcore.t10)=0 v(xdrv.xcore.t11)=0
+ v(xdrv.xcore.t12)=0 v(xdrv.xcore.t13)=0 v(xdrv.xcore.t14)=0 v(xdrv.xcore.t15)=0 v(xdrv.xcore.t16)=0
+ v(xdrv.xcore.t17)=0 v(xdrv.xcore.t18)=0 v(xdrv.xcore.t19)=0 v(xdrv.xcore.t20)=0 v(xdrv.xcore.t21)=0
+ v(xdrv.xcore.t22)=0 v(xdrv.xcore.t23)=0 v(xdrv.xcore.t24)=0 v(xdrv.xcore.t25)=0 v(xdrv.xcore.t26)=0
+ v(xdrv.xcore.t27)=0 v(xdrv.xcore.t28)=0 v(xdrv.xcore.t29)=0 v(xdrv.xcore.t30)=0 v(xdrv.xcore.t31)=0
+ v(xdrv.xstart.rr)=0 v(xdrv.xstart.rr_1)=0 v(xdrv.xstart.rr_2)=0 v(xdrv.xstart.rr_3)=0 v(xdrv.xstart.rb)=0 v(xdrv.xstart.rb_1)=0
+ v(xdrv.xstart.rb_2)=0 v(xdrv.xstart.rb_3)=0 v(xdrv.xstart.rb_4)=0 v(xdrv.xstart.rb_5)=0
+ v(xdrv.xstart.rb_6)=0 v(xdrv.xstart.rb_7)=0
+ v(xdrv.xamp.rl1)=0 v(xdrv.xamp.rl1_1)=0 v(xdrv.xamp.rl1_2)=0 v(xdrv.xamp.rl2)=0 v(xdrv.xamp.rl2_1)=0 v(xdrv.xamp.rl2_2)=0

.control
set num_threads=1
save v(vref) i(vsup) i(vdsup) i(vdhigh) i(vdlow) v(vdd) v(pd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xref.p) v(xref.ax) v(xref.pg) v(xref.pc) v(xref.xcore.b) v(xref.xcore.e2) v(xref.xstart.rr) v(xref.xstart.rr_1) v(xref.xstart.rr_2) v(xref.xstart.rr_3) v(xref.xstart.rb) v(xref.xstart.rb_1) v(xref.xstart.rb_2) v(xref.xstart.rb_3) v(xref.xstart.rb_4) v(xref.xstart.rb_5) v(xref.xstart.rb_6) v(xref.xstart.rb_7) v(xref.xamp.rl1) v(xref.xamp.rl2) v(xref.xcore.t1) v(xref.xcore.t2) v(xref.xcore.t3) v(xref.xcore.t4) v(xref.xcore.t5) v(xref.xcore.t6) v(xref.xcore.t7) v(xref.xcore.t8) v(xref.xcore.t9) v(xref.xcore.t10) v(xref.xcore.t11) v(xref.xcore.t12) v(xref.xcore.t13) v(xref.xcore.t14) v(xref.xcore.t15) v(xref.xcore.t16) v(xref.xcore.t17) v(xref.xcore.t18) v(xref.xcore.t19) v(xref.xcore.t20) v(xref.xcore.t21) v(xref.xcore.t22) v(xref.xcore.t23) v(xref.xcore.t24) v(xref.xcore.t25) v(xref.xcore.t26) v(xref.xcore.t27) v(xref.xcore.t28) v(xref.xcore.t29) v(xref.xcore.t30) v(xref.xcore.t31) v(dvdd) v(dvref) v(xdrv.p) v(xdrv.ax) v(xdrv.pg) v(xdrv.pc) v(xdrv.xcore.b) v(xdrv.xcore.e2) v(xdrv.xstart.rr) v(xdrv.xstart.rr_1) v(xdrv.xstart.rr_2) v(xdrv.xstart.rr_3) v(xdrv.xstart.rb) v(xdrv.xstart.rb_1) v(xdrv.xstart.rb_2) v(xdrv.xstart.rb_3) v(xdrv.xstart.rb_4) v(xdrv.xstart.rb_5) v(xdrv.xstart.rb_6) v(xdrv.xstart.rb_7) v(xdrv.xcore.t1) v(xdrv.xcore.t2) v(xdrv.xcore.t3) v(xdrv.xcore.t4) v(xdrv.xcore.t5) v(xdrv.xcore.t6) v(xdrv.xcore.t7) v(xdrv.xcore.t8) v(xdrv.xcore.t9) v(xdrv.xcore.t10) v(xdrv.xcore.t11) v(xdrv.xcore.t12) v(xdrv.xcore.t13) v(xdrv.xcore.t14) v(xdrv.xcore.t15) v(xdrv.xcore.t16) v(xdrv.xcore.t17) v(xdrv.xcore.t18) v(xdrv.xcore.t19) v(xdrv.xcore.t20) v(xdrv.xcore.t21) v(xdrv.xcore.t22) v(xdrv.xcore.t23) v(xdrv.xcore.t24) v(xdrv.xcore.t25) v(xdrv.xcore.t26) v(xdrv.xcore.t27) v(xdrv.xcore.t28) v(xdrv.xcore.t29) v(xdrv.xcore.t30) v(xdrv.xcore.t31)
tran 0.2u $&tstop

* false state of the behavioural res_xhigh_po
* A node beyond the rails is a false solution of the kit's res_xhigh_po, not
* a state of the part. The run is repeated once at a finer step (design note
* 41), and a second one stops the run with an error.
let span_hi = vecmax(v(dvdd)) + 0.5
let false_state = 0
foreach node vref xref.p xref.ax xref.pg xref.pc xref.xcore.b xref.xcore.e2 xref.xstart.rr xref.xstart.rr_1 xref.xstart.rr_2 xref.xstart.rr_3 xref.xstart.rb xref.xstart.rb_1 xref.xstart.rb_2 xref.xstart.rb_3 xref.xstart.rb_4 xref.xstart.rb_5 xref.xstart.rb_6 xref.xstart.rb_7 xref.xamp.rl1 xref.xamp.rl2 xref.xcore.t1 xref.xcore.t2 xref.xcore.t3 xref.xcore.t4 xref.xcore.t5 xref.xcore.t6 xref.xcore.t7 xref.xcore.t8 xref.xcore.t9 xref.xcore.t10 xref.xcore.t11 xref.xcore.t12 xref.xcore.t13 xref.xcore.t14 xref.xcore.t15 xref.xcore.t16 xref.xcore.t17 xref.xcore.t18 xref.xcore.t19 xref.xcore.t20 xref.xcore.t21 xref.xcore.t22 xref.xcore.t23 xref.xcore.t24 xref.xcore.t25 xref.xcore.t26 xref.xcore.t27 xref.xcore.t28 xref.xcore.t29 xref.xcore.t30 xref.xcore.t31 dvref xdrv.p xdrv.ax xdrv.pg xdrv.pc xdrv.xcore.b xdrv.xcore.e2 xdrv.xstart.rr xdrv.xstart.rr_1 xdrv.xstart.rr_2 xdrv.xstart.rr_3 xdrv.xstart.rb xdrv.xstart.rb_1 xdrv.xstart.rb_2 xdrv.xstart.rb_3 xdrv.xstart.rb_4 xdrv.xstart.rb_5 xdrv.xstart.rb_6 xdrv.xstart.rb_7 xdrv.xcore.t1 xdrv.xcore.t2 xdrv.xcore.t3 xdrv.xcore.t4 xdrv.xcore.t5 xdrv.xcore.t6 xdrv.xcore.t7 xdrv.xcore.t8 xdrv.xcore.t9 xdrv.xcore.t10 xdrv.xcore.t11 xdrv.xcore.t12 xdrv.xcore.t13 xdrv.xcore.t14 xdrv.xcore.t15 xdrv.xcore.t16 xdrv.xcore.t17 xdrv.xcore.t18 xdrv.xcore.t19 xdrv.xcore.t20 xdrv.xcore.t21 xdrv.xcore.t22 xdrv.xcore.t23 xdrv.xcore.t24 xdrv.xcore.t25 xdrv.xcore.t26 xdrv.xcore.t27 xdrv.xcore.t28 xdrv.xcore.t29 xdrv.xcore.t30 xdrv.xcore.t31
  if (vecmax(v($node)) > span_hi) | (vecmin(v($node)) < -0.5)
    let false_state = 1
  end
end
if false_state
  echo "false state of the behavioural resistors: run again at a finer step"
  tran 0.2u $&tstop 0 0.05u
  let span_hi = vecmax(v(dvdd)) + 0.5
  let false_state = 0
  foreach node vref xref.p xref.ax xref.pg xref.pc xref.xcore.b xref.xcore.e2 xref.xstart.rr xref.xstart.rr_1 xref.xstart.rr_2 xref.xstart.rr_3 xref.xstart.rb xref.xstart.rb_1 xref.xstart.rb_2 xref.xstart.rb_3 xref.xstart.rb_4 xref.xstart.rb_5 xref.xstart.rb_6 xref.xstart.rb_7 xref.xamp.rl1 xref.xamp.rl2 xref.xcore.t1 xref.xcore.t2 xref.xcore.t3 xref.xcore.t4 xref.xcore.t5 xref.xcore.t6 xref.xcore.t7 xref.xcore.t8 xref.xcore.t9 xref.xcore.t10 xref.xcore.t11 xref.xcore.t12 xref.xcore.t13 xref.xcore.t14 xref.xcore.t15 xref.xcore.t16 xref.xcore.t17 xref.xcore.t18 xref.xcore.t19 xref.xcore.t20 xref.xcore.t21 xref.xcore.t22 xref.xcore.t23 xref.xcore.t24 xref.xcore.t25 xref.xcore.t26 xref.xcore.t27 xref.xcore.t28 xref.xcore.t29 xref.xcore.t30 xref.xcore.t31 dvref xdrv.p xdrv.ax xdrv.pg xdrv.pc xdrv.xcore.b xdrv.xcore.e2 xdrv.xstart.rr xdrv.xstart.rr_1 xdrv.xstart.rr_2 xdrv.xstart.rr_3 xdrv.xstart.rb xdrv.xstart.rb_1 xdrv.xstart.rb_2 xdrv.xstart.rb_3 xdrv.xstart.rb_4 xdrv.xstart.rb_5 xdrv.xstart.rb_6 xdrv.xstart.rb_7 xdrv.xcore.t1 xdrv.xcore.t2 xdrv.xcore.t3 xdrv.xcore.t4 xdrv.xcore.t5 xdrv.xcore.t6 xdrv.xcore.t7 xdrv.xcore.t8 xdrv.xcore.t9 xdrv.xcore.t10 xdrv.xcore.t11 xdrv.xcore.t12 xdrv.xcore.t13 xdrv.xcore.t14 xdrv.xcore.t15 xdrv.xcore.t16 xdrv.xcore.t17 xdrv.xcore.t18 xdrv.xcore.t19 xdrv.xcore.t20 xdrv.xcore.t21 xdrv.xcore.t22 xdrv.xcore.t23 xdrv.xcore.t24 xdrv.xcore.t25 xdrv.xcore.t26 xdrv.xcore.t27 xdrv.xcore.t28 xdrv.xcore.t29 xdrv.xcore.t30 xdrv.xcore.t31
    if (vecmax(v($node)) > span_hi) | (vecmin(v($node)) < -0.5)
      let false_state = 1
    end
  end
  if false_state
    echo "ERROR: false state of the behavioural resistors at the finer step too"
    quit 1
  end
end

* open pins
meas tran open_avg avg i(vsup) from=$&tavg to=$&tstop
let idd_open_ua = -open_avg * 1e6
let last = length(v(vref)) - 1
let vref_open_mv = v(vref)[last] * 1000
echo "vref_open_mv = $&vref_open_mv"
echo "idd_open_ua = $&idd_open_ua"
let pd_open_v = v(pd)[last]
let trim0_open_v = v(trim0)[last]
let trim1_open_v = v(trim1)[last]
let trim2_open_v = v(trim2)[last]
let trim3_open_v = v(trim3)[last]
let trim4_open_v = v(trim4)[last]
echo "pd_open_v = $&pd_open_v"
echo "trim0_open_v = $&trim0_open_v"
echo "trim1_open_v = $&trim1_open_v"
echo "trim2_open_v = $&trim2_open_v"
echo "trim3_open_v = $&trim3_open_v"
echo "trim4_open_v = $&trim4_open_v"

* distance of the open pins from their defaults
let pin_error = abs(pd_open_v)
foreach level $&trim0_open_v $&trim1_open_v $&trim2_open_v $&trim3_open_v
  if abs($level) > pin_error
    let pin_error = abs($level)
  end
end
if abs(v(vdd)[last] - trim4_open_v) > pin_error
  let pin_error = abs(v(vdd)[last] - trim4_open_v)
end
let pin_error_mv = pin_error * 1000
echo "pin_error_mv = $&pin_error_mv"

* pins driven against their keepers
meas tran high_avg avg i(vdhigh) from=$&tavg to=$&tstop
meas tran low_avg avg i(vdlow) from=$&tavg to=$&tstop
meas tran driven_avg avg i(vdsup) from=$&tavg to=$&tstop
let pull_na = (low_avg - high_avg) * 1e9
let idd_driven_ua = -driven_avg * 1e6
echo "pull_na = $&pull_na"
echo "idd_driven_ua = $&idd_driven_ua"
.endc
.end
