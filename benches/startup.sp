unaref start-up after a 10 us supply ramp
* ------------------------------------------------------------------------------
* startup.sp  10 us ramp to the corner supply, code 16
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

* The ramp starts at 1 us from 1 mV: a ramp from t = 0, or from exactly
* zero, stops ngspice at 125 C with a timestep too small.
vsup   supply 0 pwl(0 1m 1u 1m 11u {vdd})
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
save v(vref) v(xref.xstart.s) v(xref.kick_n) v(xref.pc)
tran 0.2u 400u
wrdata startup_vref.txt v(vref)

* start-up state at the end
let last = length(v(vref)) - 1
let final_mv = v(vref)[last] * 1000
let s_end_v = v(xref.xstart.s)[last]
let kick_n_end_v = v(xref.kick_n)[last]
let pc_end_v = v(xref.pc)[last]
echo "vref_final_mv = $&final_mv"
echo "s_end_v = $&s_end_v"
echo "kick_n_end_v = $&kick_n_end_v"
echo "pc_end_v = $&pc_end_v"
.endc
.end
