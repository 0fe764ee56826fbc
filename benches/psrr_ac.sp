unaref supply rejection against frequency
* ------------------------------------------------------------------------------
* psrr_ac.sp  Supply rejection from 10 Hz to 1 MHz, 1 pF load
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

vsup   supply 0      dc {vdd} ac 1
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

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
