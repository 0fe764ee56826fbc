unaref error-amplifier offset in operation
* ------------------------------------------------------------------------------
* amp.sp  Input difference P - A of the closed loop
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

* 10 us supply ramp from 1 us
vsup   supply 0 pwl(0 1m 1u 1m 11u {vdd})
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
* The offset is read at the end of a real start, because Newton from a guess
* can land on a false solution of the behavioural res_xhigh_po.
tran 0.25u 300u uic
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
meas tran late_p find v(xref.p) at=280u
meas tran late_a find v(xref.ax) at=280u
let drift_uv = ((v(xref.p)[last] - v(xref.ax)[last]) - (late_p - late_a)) * 1e6
echo "vos_drift_uv = $&drift_uv"
.endc
.end
