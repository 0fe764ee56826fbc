unaref start-up after a 10 us supply ramp
* ------------------------------------------------------------------------------
* startup.sp  10 us ramp to the corner supply, code 16
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice

* 1 fF from every node to ground. Without it ngspice can spend many minutes on
* femtosecond steps where a node between two off devices has almost no capacitance.
.option cshunt=1e-15
.include benches/common_pins.spice

* The ramp starts at 1 us from 1 mV: a ramp from t = 0, or from exactly
* zero, stops ngspice at 125 C with a timestep too small. The corner at
* 0.9 us only adds a breakpoint, which brings the step down before the ramp:
* without it the 0.5 us step stops ngspice at 1 us at 27 C.
vsup   supply 0 pwl(0 1m 0.9u 1m 1u 1m 11u {vdd})
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p
.include benches/zero_start.spice

* run length
* A start that has settled and let go by tcheck ends there, and any other
* runs on to tstop, so that a part near the 200 us limit is judged on its
* final value. Vref then moves by less than 0.1 % over the last tquiet, as
* settle.py --quiet expects. tfine and tthird are the steps of repeated runs.
.csparam tcheck = 150e-6
.csparam tstop  = 300e-6
.csparam tquiet = 50e-6
.csparam tmax   = 0.5e-6
.csparam tfine  = 0.1e-6
.csparam tthird = 0.2e-6

.control
set num_threads=1
save v(vref) v(xref.xstart.s) v(xref.kick_n) v(xref.pc) v(vdd) v(xref.p) v(xref.ax) v(xref.pg) v(xref.xcore.b) v(xref.xcore.e2) v(xref.xstart.rr) v(xref.xstart.rr_1) v(xref.xstart.rr_2) v(xref.xstart.rr_3) v(xref.xstart.rb) v(xref.xstart.rb_1) v(xref.xstart.rb_2) v(xref.xstart.rb_3) v(xref.xstart.rb_4) v(xref.xstart.rb_5) v(xref.xstart.rb_6) v(xref.xstart.rb_7) v(xref.xamp.rl1) v(xref.xamp.rl2) v(xref.xcore.t1) v(xref.xcore.t2) v(xref.xcore.t3) v(xref.xcore.t4) v(xref.xcore.t5) v(xref.xcore.t6) v(xref.xcore.t7) v(xref.xcore.t8) v(xref.xcore.t9) v(xref.xcore.t10) v(xref.xcore.t11) v(xref.xcore.t12) v(xref.xcore.t13) v(xref.xcore.t14) v(xref.xcore.t15) v(xref.xcore.t16) v(xref.xcore.t17) v(xref.xcore.t18) v(xref.xcore.t19) v(xref.xcore.t20) v(xref.xcore.t21) v(xref.xcore.t22) v(xref.xcore.t23) v(xref.xcore.t24) v(xref.xcore.t25) v(xref.xcore.t26) v(xref.xcore.t27) v(xref.xcore.t28) v(xref.xcore.t29) v(xref.xcore.t30) v(xref.xcore.t31)
set sentinels = ( vref xref.p xref.ax xref.pg xref.pc xref.xcore.b xref.xcore.e2 xref.xstart.rr xref.xstart.rr_1 xref.xstart.rr_2 xref.xstart.rr_3 xref.xstart.rb xref.xstart.rb_1 xref.xstart.rb_2 xref.xstart.rb_3 xref.xstart.rb_4 xref.xstart.rb_5 xref.xstart.rb_6 xref.xstart.rb_7 xref.xamp.rl1 xref.xamp.rl2 xref.xcore.t1 xref.xcore.t2 xref.xcore.t3 xref.xcore.t4 xref.xcore.t5 xref.xcore.t6 xref.xcore.t7 xref.xcore.t8 xref.xcore.t9 xref.xcore.t10 xref.xcore.t11 xref.xcore.t12 xref.xcore.t13 xref.xcore.t14 xref.xcore.t15 xref.xcore.t16 xref.xcore.t17 xref.xcore.t18 xref.xcore.t19 xref.xcore.t20 xref.xcore.t21 xref.xcore.t22 xref.xcore.t23 xref.xcore.t24 xref.xcore.t25 xref.xcore.t26 xref.xcore.t27 xref.xcore.t28 xref.xcore.t29 xref.xcore.t30 xref.xcore.t31 )

* start, ended early when settled
* A node beyond the rails is a false solution of the kit's res_xhigh_po, not
* a state of the part. The run is repeated at a finer step (design note 41)
* and then at 0.2 us (note 88), and a third one stops the run with an error. Gear integration is
* used because the trapezoidal rule at the 0.5 us step rings on s by 17 mV
* once it lets go, and lands on false states through the kicks at ss, -40 C.
option method=gear
let attempt = 0
let false_state = 1
while false_state
  let attempt = attempt + 1
  if attempt gt 3
    echo "ERROR: false state of the behavioural resistors at every step"
    quit 1
  end
  let tstep = tmax
  if attempt eq 2
    echo "false state of the behavioural resistors: run again at a finer step"
    let tstep = tfine
  end
  if attempt eq 3
    echo "false state of the behavioural resistors: run again at 0.2 us"
    let tstep = tthird
  end
  let segment = 0
  let more = 1
  while more
    let segment = segment + 1
    if segment eq 1
      stop when time > $&tcheck
      tran $&tstep $&tstop 0 $&tstep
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
      let settled = (swing lt 1e-3 * v(vref)[last]) & (v(vref)[last] gt 0.3)
      let released = (v(xref.xstart.s)[last] lt 0.05) & (v(xref.kick_n)[last] gt 0.9 * v(vdd)[last])
      let early = settled & released
      let more = early eq 0
    end
  end
end
wrdata startup_vref.txt v(vref)

* start-up state at the end
let last = length(v(vref)) - 1
let final_mv = v(vref)[last] * 1000
let s_end_v = v(xref.xstart.s)[last]
let kick_n_end_v = v(xref.kick_n)[last]
let pc_end_v = v(xref.pc)[last]
let run_us = time[last] * 1e6
echo "vref_final_mv = $&final_mv"
echo "s_end_v = $&s_end_v"
echo "kick_n_end_v = $&kick_n_end_v"
echo "pc_end_v = $&pc_end_v"
echo "run_us = $&run_us"
.endc
.end
