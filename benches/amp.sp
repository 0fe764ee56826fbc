unaref error-amplifier offset in operation
* ------------------------------------------------------------------------------
* amp.sp  Input difference P - A of the closed loop
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

* 10 us supply ramp from 1 us
vsup   supply 0 pwl(0 0 1u 0 11u {vdd})
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
* The offset is read at the end of a real start, because Newton from a guess
* can land on a false solution of the behavioural res_xhigh_po.
tran 0.25u 70u uic
let last = length(v(vref)) - 1
let vos_mv = (v(xref.p)[last] - v(xref.ax)[last]) * 1000
echo "vos_mv = $&vos_mv"
meas tran late_p find v(xref.p) at=60u
meas tran late_a find v(xref.ax) at=60u
let drift_uv = ((v(xref.p)[last] - v(xref.ax)[last]) - (late_p - late_a)) * 1e6
echo "vos_drift_uv = $&drift_uv"
.endc
.end
