unaref line step 1.62 to 1.98 V in 1 us
* ------------------------------------------------------------------------------
* linestep.sp  Vref deviation for a supply step up and back
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice

* 1 fF from every node to ground. Without it ngspice can spend many minutes on
* femtosecond steps where a node between two off devices has almost no capacitance.
.option cshunt=1e-15
.include benches/common_pins.spice

* Ramp from 1 us to 1.62 V, settle until tup, step up at tup and back 200 us
* later, each edge 1 us long, and 200 us more to the end. tup is the 200 us
* start limit, by which a part that meets it has settled. The corner at 0.9 us
* brings the step down before the ramp (startup.sp).
.param tup   = 200u
.param tdown = {tup + 200u}
.param tend  = {tdown + 200u}
.csparam tup   = {tup}
.csparam tdown = {tdown}
.csparam tend  = {tend}
vsup   supply 0 pwl(0 1m 0.9u 1m 1u 1m 11u 1.62 {tup} 1.62 {tup + 1u} 1.98 {tdown} 1.98 {tdown + 1u} 1.62 {tend} 1.62)
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p
.include benches/zero_start.spice

.control
set num_threads=1
set sentinels = ( vref xref.p xref.ax xref.pg xref.pc xref.xcore.b xref.xcore.e2 xref.xstart.rr xref.xstart.rr_1 xref.xstart.rr_2 xref.xstart.rr_3 xref.xstart.rb xref.xstart.rb_1 xref.xstart.rb_2 xref.xstart.rb_3 xref.xstart.rb_4 xref.xstart.rb_5 xref.xstart.rb_6 xref.xstart.rb_7 xref.xamp.rl1 xref.xamp.rl2 xref.xcore.t1 xref.xcore.t2 xref.xcore.t3 xref.xcore.t4 xref.xcore.t5 xref.xcore.t6 xref.xcore.t7 xref.xcore.t8 xref.xcore.t9 xref.xcore.t10 xref.xcore.t11 xref.xcore.t12 xref.xcore.t13 xref.xcore.t14 xref.xcore.t15 xref.xcore.t16 xref.xcore.t17 xref.xcore.t18 xref.xcore.t19 xref.xcore.t20 xref.xcore.t21 xref.xcore.t22 xref.xcore.t23 xref.xcore.t24 xref.xcore.t25 xref.xcore.t26 xref.xcore.t27 xref.xcore.t28 xref.xcore.t29 xref.xcore.t30 xref.xcore.t31 )

* run, repeated once on a false state
* A node beyond the rails is a false solution of the kit's res_xhigh_po, not
* a state of the part. The run is repeated once at a finer step (design note
* 41), and a second one stops the run with an error. Gear integration as in
* startup.sp; at the 0.5 us step it reads the deviation within 0.13 mV of a
* trapezoidal run at 0.1 us.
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
    tran 0.1u $&tend 0 0.1u
  else
    tran 0.1u $&tend 0 0.5u
  end
  let span_hi = vecmax(v(vdd)) + 0.5
  let false_state = 0
  foreach node $sentinels
    if (vecmax(v($node)) > span_hi) | (vecmin(v($node)) < -0.5)
      let false_state = 1
    end
  end
end

* working state before the step
let before_up = tup - 1u
let before_down = tdown - 1u
let before_end = tend - 1u
meas tran vref_low find v(vref) at=$&before_up
meas tran e2_low find v(xref.xcore.e2) at=$&before_up
meas tran b_low find v(xref.xcore.b) at=$&before_up
meas tran kick_low find v(xref.kick_n) at=$&before_up
echo "state: vref $&vref_low e2 $&e2_low b $&b_low kick_n $&kick_low"
if (vref_low < 0.3) | (vref_low > 0.9) | (e2_low < 0.2) | (b_low < e2_low) | (kick_low < 0.8)
  echo "ERROR: the part is not in the working state before the step"
  quit 1
end

* deviation from the settled values
meas tran vref_high find v(vref) at=$&before_down
meas tran vref_back find v(vref) at=$&before_end
meas tran up_max max v(vref) from=$&tup to=$&before_down
meas tran up_min min v(vref) from=$&tup to=$&before_down
meas tran down_max max v(vref) from=$&tdown to=$&before_end
meas tran down_min min v(vref) from=$&tdown to=$&before_end
let up_over = abs(up_max - vref_high)
let up_under = abs(up_min - vref_high)
let down_over = abs(down_max - vref_back)
let down_under = abs(down_min - vref_back)
* larger of two values, (x + y + |x - y|) / 2
let up_dev = (up_over + up_under + abs(up_over - up_under)) / 2
let down_dev = (down_over + down_under + abs(down_over - down_under)) / 2
let step_dev_mv = (up_dev + down_dev + abs(up_dev - down_dev)) / 2 * 1000
let line_mv = (vref_high - vref_low) * 1000
echo "step_dev_mv = $&step_dev_mv"
echo "line_reg_mv = $&line_mv"
.endc
.end
