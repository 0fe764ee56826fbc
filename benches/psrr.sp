unaref supply rejection at 1 kHz
* ------------------------------------------------------------------------------
* psrr.sp  Supply rejection with a 1 pF load
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

* Operating points see vsup alone, because vramp and vrip are zero at t = 0.
* In the transient vramp takes the supply to 1 mV within 1 ns, holds it there
* for 20 us and ramps it back in 10 us, and vrip adds 10 mV of 1 kHz ripple
* from 320 us.
vsup   supply ramp   dc {vdd} ac 1
vramp  ramp   ripple pwl(0 0 1n {0.001-vdd} 20u {0.001-vdd} 30u 0)
vrip   ripple 0      sin(0 0.01 1k 320u)
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
* rejection at 1 kHz in the time domain
* The figure comes from a real start and a transient, because the AC
* solution at -40 C reads up to 30 dB below it at ss (design note 29).
tran 0.5u 2320u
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
