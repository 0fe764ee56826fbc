unaref start-up on a 1 ms supply ramp
* ------------------------------------------------------------------------------
* ramp.sp  1 ms ramp to the corner supply, code 16
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

* The first 0.3 V come in 10 us: a slower start stops ngspice at 125 C with a
* timestep too small on vsup at 1 us. Nothing in the part conducts below 0.3 V.
vsup   supply 0 pwl(0 1m 1u 1m 11u 0.3 1.011m {vdd})
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
save v(vref) v(supply) v(xref.xstart.hok) v(xref.xstart.s) v(xref.kick_n) v(xref.pc)
tran 0.5u 1.4m
wrdata ramp_vref.txt v(vref)

* highest Vref while the supply is below its range
let below = v(supply) lt 1.62
let ramp_low_peak_mv = vecmax(v(vref) * below) * 1000
echo "ramp_low_peak_mv = $&ramp_low_peak_mv"

* supply at which the start-up stops holding pg at vdd
let held = v(xref.xstart.hok) lt v(supply) / 2
let hold_release_v = vecmax(v(supply) * held)
echo "hold_release_v = $&hold_release_v"

* start-up state at the end
let last = length(v(vref)) - 1
let ramp_final_mv = v(vref)[last] * 1000
let s_end_v = v(xref.xstart.s)[last]
let kick_n_end_v = v(xref.kick_n)[last]
let pc_end_v = v(xref.pc)[last]
echo "ramp_final_mv = $&ramp_final_mv"
echo "s_end_v = $&s_end_v"
echo "kick_n_end_v = $&kick_n_end_v"
echo "pc_end_v = $&pc_end_v"
.endc
.end
