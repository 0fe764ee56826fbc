unaref supply rejection against frequency
* ------------------------------------------------------------------------------
* psrr_ac.sp  Supply rejection from 10 Hz to 1 MHz, 1 pF load
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

vsup   supply 0      dc {vdd} ac 1
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

* Newton's first guess for the operating point at the full supply: node b,
* the taps and e2 near their working voltages and the start-up's string
* joints at ground. From zero it can land on a false solution of
* res_xhigh_po with the taps below ground (design note 41), and at ff_hot
* without the start-up joints it landed on e2 at -6.7 V (design note 65);
* the state check below stops such a run.
.nodeset v(vref)=0.600 v(xref.p)=0.560 v(xref.ax)=0.560 v(xref.xcore.b)=0.500 v(xref.xcore.e2)=0.420
+ v(xref.xcore.t1)=0.497 v(xref.xcore.t2)=0.495 v(xref.xcore.t3)=0.492 v(xref.xcore.t4)=0.490 v(xref.xcore.t5)=0.487 v(xref.xcore.t6)=0.485
+ v(xref.xcore.t7)=0.482 v(xref.xcore.t8)=0.479 v(xref.xcore.t9)=0.477 v(xref.xcore.t10)=0.474 v(xref.xcore.t11)=0.472 v(xref.xcore.t12)=0.469
+ v(xref.xcore.t13)=0.466 v(xref.xcore.t14)=0.464 v(xref.xcore.t15)=0.461 v(xref.xcore.t16)=0.459 v(xref.xcore.t17)=0.456 v(xref.xcore.t18)=0.454
+ v(xref.xcore.t19)=0.451 v(xref.xcore.t20)=0.448 v(xref.xcore.t21)=0.446 v(xref.xcore.t22)=0.443 v(xref.xcore.t23)=0.441 v(xref.xcore.t24)=0.438
+ v(xref.xcore.t25)=0.435 v(xref.xcore.t26)=0.433 v(xref.xcore.t27)=0.430 v(xref.xcore.t28)=0.428 v(xref.xcore.t29)=0.425 v(xref.xcore.t30)=0.423
+ v(xref.xcore.t31)=0.420
+ v(xref.xstart.rr)=0 v(xref.xstart.rr_1)=0 v(xref.xstart.rr_2)=0 v(xref.xstart.rr_3)=0
+ v(xref.xstart.rb)=0 v(xref.xstart.rb_1)=0 v(xref.xstart.rb_2)=0 v(xref.xstart.rb_3)=0 v(xref.xstart.rb_4)=0
+ v(xref.xstart.rb_5)=0 v(xref.xstart.rb_6)=0 v(xref.xstart.rb_7)=0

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

* rejection against frequency
ac dec 20 10 1meg
let rejection = -db(v(vref))
meas ac psrr_ac_db find rejection at=1k
let follow = db(v(xref.pg))
meas ac pg_follow_db find follow at=1k
let ripple = db(v(vdd) - v(xref.pg))
meas ac pg_vsg_ripple_db find ripple at=1k
meas ac psrr_100k_db find rejection at=100k
wrdata psrr_curve.txt rejection
.endc
.end
