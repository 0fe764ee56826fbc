unaref error-amplifier offset in operation
* ------------------------------------------------------------------------------
* amp.sp  Input difference P - A of the closed loop
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice

* 1 fF from every node to ground. Without it ngspice can spend many minutes on
* femtosecond steps where a node between two off devices has almost no capacitance.
.option cshunt=1e-15
.include benches/common_pins.spice

* 10 us supply ramp from 1 us; the corner at 0.9 us brings the step down
* before the ramp (startup.sp)
vsup   supply 0 pwl(0 1m 0.9u 1m 1u 1m 11u {vdd})
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

* run length
* A start whose Vref has settled (0.1 % over tquiet), whose offset moves by
* less than 5 uV over tquiet and whose start-up has let go by tcheck ends
* there, and any other runs on to tstop. tfine is the step of a repeated run.
.csparam tcheck = 150e-6
.csparam tstop  = 300e-6
.csparam tquiet = 50e-6
.csparam tmax   = 0.5e-6
.csparam tfine  = 0.1e-6

.control
set num_threads=1
* The offset is read at the end of a real start, because Newton from a guess
* can land on a false solution of the behavioural res_xhigh_po.
set sentinels = ( vref xref.p xref.ax xref.pg xref.pc xref.xcore.b xref.xcore.e2 xref.xstart.rr xref.xstart.rr_1 xref.xstart.rr_2 xref.xstart.rr_3 xref.xstart.rb xref.xstart.rb_1 xref.xstart.rb_2 xref.xstart.rb_3 xref.xstart.rb_4 xref.xstart.rb_5 xref.xstart.rb_6 xref.xstart.rb_7 xref.xamp.rl1 xref.xamp.rl2 xref.xcore.t1 xref.xcore.t2 xref.xcore.t3 xref.xcore.t4 xref.xcore.t5 xref.xcore.t6 xref.xcore.t7 xref.xcore.t8 xref.xcore.t9 xref.xcore.t10 xref.xcore.t11 xref.xcore.t12 xref.xcore.t13 xref.xcore.t14 xref.xcore.t15 xref.xcore.t16 xref.xcore.t17 xref.xcore.t18 xref.xcore.t19 xref.xcore.t20 xref.xcore.t21 xref.xcore.t22 xref.xcore.t23 xref.xcore.t24 xref.xcore.t25 xref.xcore.t26 xref.xcore.t27 xref.xcore.t28 xref.xcore.t29 xref.xcore.t30 xref.xcore.t31 )

* start, ended early when settled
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
  let segment = 0
  let more = 1
  while more
    let segment = segment + 1
    if segment eq 1
      stop when time > $&tcheck
      tran $&tstep $&tstop 0 $&tstep uic
      delete all
    else
      resume
    end

    let span_hi = vecmax(v(vdd)) + 0.5
    let false_state = 0
    foreach node $sentinels
      if (vecmax(v($node)) > span_hi) | (vecmin(v($node)) < -0.5)
        let false_state = 1
      end
    end

    let last = length(v(vref)) - 1
    let reach = tstop
    if segment eq 1
      let reach = tcheck
    end
    if time[last] lt reach - 1n
      let stopped_us = time[last] * 1e6
      echo "ERROR: the transient stopped at $&stopped_us us"
      quit 1
    end
    let more = 0
    if (false_state eq 0) & (time[last] lt tstop)
      let early = 0
      let late = time ge (time[last] - tquiet)
      let swing = vecmax(v(vref) * late) - vecmin(v(vref) + 1 - late)
      let vos = v(xref.p) - v(xref.ax)
      let vos_swing = vecmax(vos * late) - vecmin(vos + 1 - late)
      let settled = (swing lt 1e-3 * v(vref)[last]) & (v(vref)[last] gt 0.3) & (vos_swing lt 5e-6)
      let released = (v(xref.xstart.s)[last] lt 0.05) & (v(xref.kick_n)[last] gt 0.9 * v(vdd)[last])
      let early = settled & released
      let more = early eq 0
    end
  end
end
let last = length(v(vref)) - 1

* working state
* A run that ends outside the working state stops with an error, so that no
* offset is judged from it.
let vref_v = v(vref)[last]
let e2_v = v(xref.xcore.e2)[last]
let b_v = v(xref.xcore.b)[last]
let kick_v = v(xref.kick_n)[last]
echo "state: vref $&vref_v e2 $&e2_v b $&b_v kick_n $&kick_v"
if (vref_v < 0.3) | (vref_v > 0.9) | (e2_v < 0.2) | (b_v < e2_v) | (kick_v < 0.8)
  echo "ERROR: the run did not end in the working state"
  quit 1
end

* offset
let vos_mv = (v(xref.p)[last] - v(xref.ax)[last]) * 1000
echo "vos_mv = $&vos_mv"
let back = time[last] - 20e-6
meas tran late_p find v(xref.p) at=$&back
meas tran late_a find v(xref.ax) at=$&back
let drift_uv = ((v(xref.p)[last] - v(xref.ax)[last]) - (late_p - late_a)) * 1e6
echo "vos_drift_uv = $&drift_uv"
.endc
.end
