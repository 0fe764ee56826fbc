unaref supply rejection at 1 kHz
* ------------------------------------------------------------------------------
* psrr.sp  Supply rejection with a 1 pF load
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice

* 1 fF from every node to ground. Without it ngspice can spend many minutes on
* femtosecond steps where a node between two off devices has almost no capacitance.
.option cshunt=1e-15
.include benches/common_pins.spice

* vramp holds the supply at 1 mV for 20 us and ramps it up in 10 us, so the
* operating point is taken at 1 mV: one at the full supply can be a false
* solution of the behavioural res_xhigh_po that the start does not leave.
* vrip adds 10 mV of 1 kHz ripple from 320 us. The corner at 19.9 us brings
* the step down before the ramp (startup.sp).
vsup   supply ramp   dc {vdd}
vramp  ramp   ripple pwl(0 {0.001-vdd} 19.9u {0.001-vdd} 20u {0.001-vdd} 30u 0)
vrip   ripple 0      sin(0 0.01 1k 320u)
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p
.include benches/zero_start.spice

.control
set num_threads=1
* rejection at 1 kHz in the time domain
* The figure comes from a real start and a transient, because the AC
* solution at -40 C reads up to 30 dB below it at ss (design note 29). The
* 2 us step still puts 500 points on each period of the ripple.
tran 0.5u 2320u 0 2u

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
  tran 0.5u 2320u 0 0.5u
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
meas tran vref_start find v(vref) at=319u
meas tran e2_start find v(xref.xcore.e2) at=319u
meas tran b_start find v(xref.xcore.b) at=319u
meas tran kick_start find v(xref.kick_n) at=319u
echo "state: vref $&vref_start e2 $&e2_start b $&b_start kick_n $&kick_start"
if (vref_start < 0.3) | (vref_start > 0.9) | (e2_start < 0.2) | (b_start < e2_start) | (kick_start < 0.8)
  echo "ERROR: the part is not in the working state before the ripple"
  quit 1
end
meas tran ripple_max max v(vref) from=1320u to=2320u
meas tran ripple_min min v(vref) from=1320u to=2320u
let psrr_db = -20 * log10((ripple_max - ripple_min) / 2 / 0.01)
echo "psrr_db = $&psrr_db"
.endc
.end
